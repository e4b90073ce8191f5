# Regulator start-up

## Design

The analog start-up only brings VREG up, and the logic decides when the supply has settled. While the bypass across the reference filter is closed, `ref` follows the unfiltered divider (`tap`, 0.786·VDD) through any supply ramp, within a few millivolts once VDD is above about 0.5 V. VREG_OK tells the logic that VDD is above a lockout and VREG is within 5% of the divider's target. The logic leaves reset, holds HOLD high through its SETTLE state, and drops HOLD once two rate readings 1 µs apart agree within 1 MHz. The bypass then opens and `ref` keeps the settled divider's target on the 53 Hz filter. There is no timer, and no element is lifted by the supply's own edge.

| Signal | Condition | Level | Active while |
|--------|-----------|-------|--------------|
| `vdd_ok` | `lock` above `bias` | VDD above `bias`/0.478 (rise) or `bias`/0.496 (fall) | always, tap chosen by HOLD |
| `rise_ok` | VREG above `rise` | 95% of the unfiltered target | HOLD high, forced high when HOLD is low |
| `brown_ok` | VREG above `ref` less about 80 mV | about 85% of the filtered target | always |
| VREG_OK | all three, qualified | 100 ns after the last one is met, at once when one fails | |
| bypass closed | PD, HOLD or `vdd_ok` low | | |

The divider gives the taps `tap`, `rise` (95% of `tap`), `lock_f` (0.496·VDD) and `lock_r` (0.478·VDD). The lockout is a mirror comparator without a tail. An nmos_lvt l=40n copy of the bias reference's diode (gate on `bias`) sinks against the tap's device, so the lockout sits at `bias`/ratio. `bias` is 0.248, 0.261 and 0.269 V at ss, tt and ff and 0.234 to 0.281 V at the crossings, so the rising lockout is about 0.52 to 0.59 V over the five corners. With three sigma of its estimated offset it stays under 0.655 V at ff. The brown-out comparator sets its offset with rvt devices on `ref` against lvt devices on VREG, 67 mV at every corner (it moves by under 1.5 mV over the five corners), and 12 against 8 instances add about 14 mV.

HOLD, not VREG_OK, selects the rise levels, so the cell holds no state of its own. While HOLD is high (reset and SETTLE) VREG_OK needs VREG within 5% of the unfiltered target and VDD above the rising lockout. Once HOLD is low, VREG_OK falls only on a brown-out, when VREG drops 80 mV under `ref` or VDD falls under the falling lockout. A ±5% supply step after the release moves `tap` and VDD but leaves `ref` and VREG where they were, so VREG_OK stays high. The logic asserts its reset while VREG_OK is low, which sets HOLD high and brings back the rise levels.

With HOLD low a settled supply has one DC solution: VREG near its target, every condition met, VREG_OK high and the bypass open. The dco, supply and loop benches expect the regulator in this state.

The comparators that set a level are drawn as parallel instances. Under the 20 mV per-device model the rise comparator (16 instances a side of the pair, 8 of the degenerated loads) has about 8 to 9 mV of offset sigma at its input, the brown-out comparator about 11 mV and the lockout about 12 mV, which is 25 mV of VDD. These figures are estimates from the instance counts and were not simulated over seeds.

The bypass is one pmos_sram device of 8 fins, driven by a NOR of PD, HOLD and the inverted lockout. The logic gates are lvt. Under PD the rise and brown-out comparators' tails are pulled low, so that their pairs' sources do not float, because the operating point with PD high failed at tt and ff with them floating. The start-up section has 137 transistors, against 18 before.

## Testbench

The `startup` bench ramps VDD from 0 V in 100 ns, 10 µs and 1 ms with PD low. HOLD is driven through a logic-type inverter pair from VDD, high from the start, as the logic's SETTLE state would drive it. The bench first runs each ramp with HOLD high. It takes a reading every 1 µs after VREG_OK, each the DCO's rate sensitivity to VREG times VREG's mean over 64 reference cycles (256 ns), and finds the first reading that agrees with the one before within 1 MHz. The sensitivity is measured in the same run, at code 32/256 with VREG from a source at ±27 mV. The bench then runs the ramp again with HOLD dropped one reference cycle after that reading and measures the 10 µs after it.

Each run is made of segments. A segment after the first starts from the node voltages at the end of the one before, held as initial conditions while ngspice solves its operating point, so the devices' internal nodes are solved again and the waveforms join to within the printed precision (0.1 µV). A segment that waits for VREG_OK ends when VREG_OK, seen through a 20 ns RC in the bench (`watch`), crosses half the settled supply, about 14 ns after VREG_OK's own edge. The run with HOLD released starts from the end of that segment, because the two runs are the same until then, and its waveforms are those of the first run up to that point.

| Ramp | Segments, with their largest step | Ring |
|------|-----------------------------------|------|
| 100 ns | to VREG_OK (2 ns), then to 4 µs after the ramp (2 ns) | on transistors in the first segment, for at most 1 µs after the ramp |
| 10 µs | to VREG_OK (5 ns), then to 8 µs after the ramp (5 ns) | measured current |
| 1 ms | to 65% of the ramp (100 ns), to VREG_OK (5 ns), then to 8 µs after the ramp (100 ns) | measured current |

The ring's measured current, quadratic in VREG, replaces it after the first segment of the 100 ns ramp and loads the regulator throughout the 10 µs and 1 ms ramps. Every segment runs with trap, trtol=1 and chgtol=1e-18, for the reason given under Failures met. The bench prints the ngspice CPU time of every segment, of every ramp and of the whole bench.

| Figure | Meaning |
|--------|---------|
| `vreg_error_pct` | error of VREG from the unfiltered divider's target when VREG_OK rises, worst over the ramps (at most 5%) |
| `startup_us_RAMP` | VREG_OK rise after VDD reaches 95% of its final value, negative when VREG_OK rises during the ramp |
| `vdd_at_ok_RAMP` | VDD when VREG_OK rises |
| `error_pct_RAMP` | the error at the VREG_OK rise for that ramp |
| `release_us_RAMP` | time of HOLD's release from the start of the ramp |
| `release_error_pct_RAMP` | error of VREG at the release against the settled divider's target |
| `drift_mv_RAMP` | largest move of VREG in the 10 µs after the release |

The bench fails when VREG_OK does not rise within the segment that waits for it, falls after it has risen, when no two readings agree, when a run stops early, or when a segment's table and its printed end state disagree.

## Results

Every bench that holds the settled regulator starts it from the regulator solved alone with HOLD high and released in a short transient, because with HOLD low its operating point failed in about half the decks at tt and ff (`doc/notes/regulator-operating-point.md`). The supply bench's seeded operating points, which failed with this start-up section at first, then converged at every seed and corner.

The whole bench ran at every corner, from `PYTHONPATH=$PWD .venv/bin/python benches/startup.py --corner C` on 2026-12-21, with the three corners side by side. VREG_OK rose once on every ramp at every corner and stayed high. `startup.vreg_error_pct` is 1.589, 1.306 and 1.317% at tt, ss and ff, each from the 100 ns ramp.

| Corner | Ramp | VREG_OK | Start-up time | VDD at VREG_OK | Error at VREG_OK | HOLD release | Error at release | Drift in 10 µs |
|--------|------|---------|---------------|----------------|------------------|--------------|------------------|----------------|
| tt | 100 ns | 0.3695 µs | 0.2745 µs | 0.700 V | 1.589% | 2.373 µs | 0.300% | 0.011 mV |
| tt | 10 µs | 7.782 µs | -1.718 µs | 0.545 V | 0.664% | 11.79 µs | 0.300% | 0.011 mV |
| tt | 1 ms | 764.6 µs | -185.4 µs | 0.535 V | 0.240% | 1002 µs | 0.300% | 0.011 mV |
| ss | 100 ns | 0.4689 µs | 0.3739 µs | 0.665 V | 1.306% | 2.473 µs | 1.088% | 0.009 mV |
| ss | 10 µs | 7.723 µs | -1.777 µs | 0.514 V | 0.565% | 11.73 µs | 1.088% | 0.009 mV |
| ss | 1 ms | 753.4 µs | -196.6 µs | 0.501 V | 0.808% | 1001 µs | 1.088% | 0.009 mV |
| ff | 100 ns | 0.2825 µs | 0.1875 µs | 0.735 V | 1.317% | 2.286 µs | 0.188% | 0.015 mV |
| ff | 10 µs | 7.642 µs | -1.858 µs | 0.562 V | 0.486% | 11.65 µs | 0.188% | 0.015 mV |
| ff | 1 ms | 754.6 µs | -195.4 µs | 0.555 V | 0.126% | 1002 µs | 0.188% | 0.015 mV |

On the 100 ns ramp the first two readings after VREG_OK agree, so HOLD drops 2 µs after VREG_OK. On the 10 µs ramp the first readings differ by 83 to 470 MHz while VDD still ramps, and HOLD drops at the fourth, 1.65 to 1.79 µs after the ramp ends. On the 1 ms ramp the readings step by 1.7 to 4.7 MHz while VDD ramps, so none agree until the ramp has ended, and HOLD drops 1.4 to 1.6 µs after it. The error at the release is the same on every ramp at a corner, so VREG has settled by then.

On the 1 ms ramp the 100 ns qualification adds under 0.1 mV of supply. At tt the lockout was the last of the three conditions to be met there, so the rising lockout is about 0.535 V at tt, and VDD at VREG_OK puts it near 0.50 and 0.555 V at ss and ff. The ss figure lies under the 0.52 V that `bias`/0.478 gives. A DC sweep of VDD at tt with HOLD low put the falling lockout between 0.50 and 0.525 V. The falling lockout at ss and ff, the brown-out level and the spread of every level over seeds were not simulated.

The ngspice CPU time of each part follows, with the three corners side by side and other runs on the machine. The first segment of the 100 ns ramp, with the ring on transistors, is most of the bench. Run again at tt as the only run of this work, 2026-12-21, while other runs kept the machine's load average at 7 to 9, the bench printed the same figures in 590 s of ngspice CPU (ring segment 381 s) and 9 min 53 s of wall time. No run was made on an idle machine.

| Corner | Ring current | Rate sensitivity | DCO runs | Ring segment | 100 ns ramp | 10 µs ramp | 1 ms ramp | Whole bench | Wall time |
|--------|--------------|------------------|----------|--------------|-------------|------------|-----------|-------------|-----------|
| tt | 1.7779 mA | 5.261 GHz/V | 30 s | 308 s | 335 s | 25 s | 110 s | 501 s | 8 min 23 s |
| ss | 1.2728 mA | 3.220 GHz/V | 29 s | 234 s | 260 s | 22 s | 112 s | 422 s | 7 min 5 s |
| ff | 2.6299 mA | 8.071 GHz/V | 29 s | 362 s | 392 s | 24 s | 103 s | 549 s | 9 min 11 s |

`signoff sim signoff/basalt_tick.toml startup --corner tt`, run on 2026-12-21 with the venv's python first on PATH (the bench imports scipy, which the system python lacks), printed the same figures and met the row at 1.589% against at most 5%. It took 611 s of ngspice CPU and 10 min 26 s of wall time, with other runs on the machine (load average about 6), and its output is under build/signoff/basalt_tick.sim.startup/.

The runs of this section were made on the cell with half the scaler's mirror current sourced into the drive node and a 40 pF output capacitor. The cell as merged sources a third and has 55 pF (`doc/notes/regulator-impedance-scaler.md`), and the startup bench's figures on it are those of the sign-off run that the README quotes.

## Failures met

**A bypass gate on VREG_OK made the operating point fail.** With the bypass open, ngspice's gmin stepping pulls the 300 MΩ `ref` node towards ground (it is at 30% of `tap` with 10 nS of gmin). The error amplifier then loses its input common mode, and the benches' ideal 1.7 mA load drives VREG to about -2 V. A gate on VREG_OK closes the bypass again, and the search has no solution to follow. With that gate the regulator alone failed its operating point at tt and ff. The bypass now takes the lockout instead of VREG_OK. The logic holds HOLD high whenever VREG_OK is low, and the lockout covers the supply at which the logic cannot do so, so the bypass is closed in every state in which VREG_OK is low. With this gate the regulator alone converged with 1.7 and 2 mA loads and in the supply bench's seed deck at tt, ss, ff and ff_hot_low (12 of 12 decks).

**A latch through VREG_OK made the operating point fail.** Rise and fall levels switched by VREG_OK itself form a latch, and with it the operating point failed at tt and ff with the bypass held closed. HOLD now selects the levels.

**A floating stack node.** A complex gate that masked the rise condition with HOLD had a series PMOS pair with both devices off in the operating point, so its middle node was set by leakage alone. A PMOS on `rise_ok`, gated by HOLD, now masks the condition, and the three conditions meet in a NAND whose stack is tied in the operating point.

**Time step too small at the start-up gates' edges.** The 10 µs ramp stopped with a time step too small at 7.73 µs at tt as the NAND switched, the 100 ns ramp at 66 to 86 ns as the lockout switched, and the 1 ms ramp at 757 to 769 µs at tt, ss and ff. ngspice named an unrelated node (`xhold.mid`, the HOLD driver's inner node). On the 1 ms ramp at tt the stop came at 764.6 µs, 0.535 V of supply, as `qual` crossed the threshold of the qualification's inverter. It came at the same time with Gear, with the sparse solver, with itl4=200, with the default chgtol and with a 10 ns largest step. A copy of the cell without that inverter and the output stage ran past it, and a copy with a Schmitt trigger in place of the inverter stopped at its edge.

The stop is the solver's, not the circuit's. Two lvt inverters in a deck of their own, the first driven through 290 kΩ and 0.5 pF from a 1 µs ramp at a fixed 0.7 V supply, stop in the same way with a 100 ns largest step and run with 5 ns, while the same pair drawn with ngspice's built-in level 1 MOSFET runs with 100 ns. As ngspice's source for its transient loop and its OSDI load reads, ngspice starts the retry of a step that did not converge from the last Newton iterate, and the BSIM-CMG devices, loaded through OSDI, take their bias from that iterate, where the built-in models predict it from the accepted points. One Newton failure at an edge therefore makes every shorter step fail too, down to the smallest, and the node named is the first in ngspice's list.

The fix is in the step control, which must keep the step short where a gate switches. chgtol=1e-18 lets it see the nodes that carry only their wire load (0.15 fF at 0.5 V is 0.08 fC, under the default of 10 fC), so it cuts the step as such a node starts to move. On the 1 ms ramp the gates cross their thresholds as VDD moves 0.7 mV a microsecond, and the step had grown to 100 ns, so that ramp keeps 5 ns steps from 65% of the ramp until VREG_OK has risen. Restarted from its state at 740 µs at tt, the 1 ms ramp passed 764.6 µs with 5 ns steps and chgtol=1e-18, and stopped there with 5 ns alone and with 10 ns and chgtol=1e-18. On the 100 ns ramp chgtol=1e-18 with trap also passes the start of the bias reference, for which Gear and reltol=1e-4 had been used, and trap reached 300 ns at tt in under half the CPU time of Gear at reltol=1e-4. With the default trtol instead of trtol=1 the ring ramp stopped with a time step too small at 75 ns at tt and at 247 ns at ff. rvt pull-ups in the NAND let the 10 µs ramp run without chgtol=1e-18, but made the operating point fail in 2 of 9 decks, and were not kept. A lockout that selects its own tap, for a sharper edge, made every operating point fail.

**A segment stopped on VREG_OK's edge stopped the run when resumed.** Ending a segment as VREG_OK crossed half the supply, and resuming it for 20 ns more, stopped with a time step too small at once on the 1 ms ramp, because the segment had paused in the middle of VREG_OK's 1 ns edge. The segment now ends on VREG_OK through the bench's 20 ns RC, after the edge, and no segment is resumed.

**The bypass barely conducts at low supply.** At 0.43 V of supply on the 10 µs ramp, `ref` was 136 mV under `tap` with the bypass closed, because the pmos_sram device has only 0.19 to 0.33 V across its gate. `ref` catches up as VDD rises, and HOLD keeps the bypass closed until the readings agree, so the release is not affected.

**Sensitivity of the operating point.** Several variants that differed only in one gate's flavour or fin count converged in 2 to 9 of 9 decks, and in the cell before this work ngspice already needed source stepping at tt. When another part of the cell changes, run the 12 decks of the table above again.

## History

Three earlier designs were tried on this cell and none was merged. The first released the bypass with a timer lifted by a fast VDD edge, so on a ramp slower than about 0.5 µs the bypass never closed. The second held the bypass by window comparators around `tap` with a timer, and its operating point failed at ff. The third followed `tap` with two continuous window detectors, which left `ref` 15 to 20 mV under `tap` at the window's edge, and its VREG_OK followed VDD on a slow ramp for want of a lockout.
