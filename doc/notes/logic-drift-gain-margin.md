# Gain margin of the drift case

The logic bench's case `drift_across_the_carry` locks at N = 12 in band 31 at 25% overlap with the ff fine gain, then raises the free-running frequency by 1.5 fine ranges over 20 µs, so that band tracking crosses the 31 to 32 boundary and the next. NORM_GAIN must end within 8% of fREF over the local fine gain.

## What was seen

In the run `signoff sim signoff/basalt_tick.toml logic --out build/chk_logic` of 2026-12-22 (274 s of CPU), NORM_GAIN was 0.57% low at lock and 8.07% low after the drift, and `logic.failures` read 1. LOCK held and the peak |PHE| was 5.43 TDC steps, as before. The case alone on a scratch copy with the RTL of b529c8e (cocotb's runner, 2026-12-22, 15 s of CPU) gave +0.09% at lock and -7.43% after.

## Cause

The band changes take about 7.5% off NORM_GAIN against the local gain in both designs. Their gain correction assumes a drift that scales the ring, as a change of VREG does, while the case adds the same frequency to every code. The design review raises that difference as R34 (Review of logic, model and corners), and it is not built. The case passed before with 0.57% to spare, and the repair of the band change at the end of search (the note on the COARSE glitch after band search) moved the calibration's own error from +0.09% to -0.57%, because the first cycle of gain normalisation now drives the search's result instead of band 32. The gain measurement's quantisation moves that error by a few percent with the phase history, so the case cannot rely on 0.57%.

## Fix

None in the logic yet. The case keeps its 8% check and stands as a listed miss. The drift that R34 asks for, built from the ring's measured VREG sensitivity so that it scales every band, is the stimulus that the correction is designed for. A scratch copy of the case made the same rise of 1.5 fine ranges a scaling of every band, 5.5% at the end (cocotb's runner on the RTL of this change, 2026-12-22, 12 s of CPU). It crossed bands 31, 32 and 33 with a peak |PHE| of 5.48 steps, and NORM_GAIN ended 2.44% low against the scaled ring's gain, from the same -0.57% at lock. The case's error figure takes the fine gain of the unscaled tables, so with R34's drift it has to take the scale as well.
