# Counter simulation workarounds

Three problems stopped the first counter and capture runs. None is a fault of the circuit, but each one stops or slows a bench, so the benches carry a workaround for each.

## Operating point at the cold fast corner

**Seen.** At ff (-40 °C) ngspice could not find the operating point of the counter, and also of two toggle flops alone. Gmin stepping, source stepping and the default transient operating point all failed with NaN on every node. At tt and ss the same deck converged. Shunts of 1e11 ohm or more on every node did not help, and 1e10 ohm helped but drains a dynamic node by about 35 mV in 150 ps.

**Cause.** Each TSPC stack leaves nodes with no DC path (the output stage while CK is low, and stack inner nodes). At -40 °C the leakage that ties them is too small for the Newton solve.

**Fix.** Find the operating point by a short transient of 100 ps at 1 ps steps, with `optran 0 0 0 1p 100p 0` in the control block. This transient ignores `.ic`, so the capture bench presets a count with switches on the count nodes that open before the first CKV edge.

**Run.** Counter alone at ff with 3.6 GHz CKV, 2026-12-20, before and after the change.

## Time step collapse on a carry

**Seen.** The capture bench's carry case at ff stopped with "Timestep too small" at the 31 to 32 carry, with a 2 ps step limit, in both trap and gear. It ran with a 1.5 ps or 1 ps limit, or with `reltol=1e-4`, and it ran with the default tolerance when the count was preset to 0 or 60.

**Fix.** The capture bench runs with `reltol=1e-4`. Every capture bench run since then has completed.

**Run.** `benches/capture.py --corner ff --parts carry`, first FREF point of start count 31, 2026-12-20.

## Analysis run twice in batch mode

**Seen.** A deck whose control block runs the analysis took twice as long as its own timing report, and printed each measure twice.

**Cause.** `ngspice -b` runs the deck's analysis again after the control block ends, even when the block has already run it.

**Fix.** End the control block with `quit`. A counter start-up run at ff fell from 32 s to 15 s of CPU time, with the same waveform.
