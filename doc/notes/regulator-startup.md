# Regulator start-up

The cell in use still releases the bypass with the start-up timer and trips VREG_OK at 0.66 VDD, so VREG_OK never rises on the startup bench's ramps and the `regulator_startup` row stays open. Four designs of a new start-up circuit have been tried on copies of the cell, and none is merged. The fourth, described first below, follows the split in which the analog part only brings VREG up and the logic's SETTLE state decides when the supply has settled. The logic side (HOLD, SETTLE, START_TIMEOUT) is in the RTL, but the cell's HOLD input is not yet connected inside.

## Fourth design: lockout, HOLD and three comparators

The fourth design and its bench were developed on a copy of the tree and not merged, because with it the supply bench's seeded operating points fail at ff (6 of 8 seeds) and the 1 ms and 100 ns ramps stop before their end. Its figures below come from that copy.

### Design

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

The bypass is one pmos_sram device of 8 fins, driven by a NOR of PD, HOLD and the inverted lockout. The logic gates are lvt, and the start-up section has 135 transistors, against 18 before.

### Testbench of the fourth design

The `startup` bench ramps VDD from 0 V in 100 ns, 10 µs and 1 ms with PD low. HOLD is driven through a logic-type inverter pair from VDD, high from the start, as the logic's SETTLE state would drive it. The bench first runs each ramp with HOLD high. It takes a reading every 1 µs after VREG_OK, each the DCO's rate sensitivity to VREG times VREG's mean over 64 reference cycles (256 ns), and finds the first reading that agrees with the one before within 1 MHz. The sensitivity is measured in the same run, at code 32/256 with VREG from a source at ±27 mV. The bench then runs the ramp again with HOLD dropped one reference cycle after that reading and measures the 10 µs after it.

The ring is on transistors for the 100 ns ramp until VREG_OK rises, then its measured current replaces it. The 10 µs and 1 ms ramps load the regulator with the ring's measured current, quadratic in VREG.

| Figure | Meaning |
|--------|---------|
| `vreg_error_pct` | error of VREG from the unfiltered divider's target when VREG_OK rises, worst over the ramps (at most 5%) |
| `startup_us_RAMP` | VREG_OK rise after VDD reaches 95% of its final value, negative when VREG_OK rises during the ramp |
| `vdd_at_ok_RAMP` | VDD when VREG_OK rises |
| `error_pct_RAMP` | the error at the VREG_OK rise for that ramp |
| `release_us_RAMP` | time of HOLD's release from the start of the ramp |
| `release_error_pct_RAMP` | error of VREG at the release against the settled divider's target |
| `drift_mv_RAMP` | largest move of VREG in the 10 µs after the release |

The bench fails when VREG_OK never rises, falls after it has risen, when no two readings agree, or when a run stops early.

### Results

The regulator alone, with HOLD low, converged at every corner tried. The decks are those of the dco bench (ideal 1.7 and 2 mA loads) and of the supply bench's seed 0 (3 mA current-mirror load, with the 100 MHz rejection). They were run on 2026-12-21 with a script that calls the benches' own deck functions, in 33 s of CPU for tt, ss and ff.

| Corner | VREG, 1.7 mA | VREG, 2 mA | Seed 0 VREG | Seed 0 rejection | VREG_OK | Bypass |
|--------|--------------|------------|-------------|------------------|---------|--------|
| tt | 0.5513 V | 0.5512 V | 0.5510 V | 36.6 dB | high | open |
| ss | 0.5250 V | 0.5247 V | 0.5239 V | 34.2 dB | high | open |
| ff | 0.5790 V | 0.5790 V | 0.5788 V | 37.1 dB | high | open |
| ff_hot_low | 0.5263 V | 0.5261 V | 0.5255 V | 37.0 dB | high | open |
| ss_cold | failed | failed | failed | | | |

The seed-0 rejections equal those of the cell before this work, so the bypass is open in the operating point.

The 10 µs ramp ran at every corner, from `python benches/startup.py --corner C --ramp 10us` on 2026-12-21 (ngspice CPU 61, 74 and 110 s at tt, ss and ff, with one other run beside it). The first two readings after VREG_OK differ by 100 to 470 MHz while VDD still ramps, and the third and fourth agree within 1 kHz, so HOLD drops at the fourth reading, 1.8 to 1.9 µs after the ramp ends.

| Corner | Ring current | Rate sensitivity | VREG_OK | VDD at VREG_OK | Error at VREG_OK | HOLD release | Error at release | Drift in 10 µs |
|--------|--------------|------------------|---------|----------------|------------------|--------------|------------------|----------------|
| tt | 1.7685 mA | 5.261 GHz/V | 7.831 µs (-1.669 µs) | 0.548 V | 0.67% | 11.84 µs | 0.30% | 0.010 mV |
| ss | 1.2483 mA | 3.220 GHz/V | 7.875 µs (-1.625 µs) | 0.524 V | 0.27% | 11.88 µs | 0.69% | 0.008 mV |
| ff | 2.6405 mA | 8.071 GHz/V | 7.667 µs (-1.833 µs) | 0.564 V | 0.46% | 11.67 µs | 0.29% | 0.015 mV |

VDD at VREG_OK includes the 100 ns qualification, 7 mV of supply on this ramp, so the rising lockout is about 0.54, 0.52 and 0.56 V at tt, ss and ff. A DC sweep of VDD at tt with HOLD low put the falling lockout between 0.50 and 0.525 V, so its hysteresis is 15 to 40 mV. The falling lockout at ss and ff, the brown-out level and the spread of every level over seeds were not simulated.

These runs did not give figures:

- The 1 ms ramp stopped with a time step too small at 769 µs at tt and ss and at 757 µs at ff, as the lockout switched near 0.54 V of supply. At tt it stopped at the same point with a 20 ns largest step.
- The 100 ns ramp stopped at 68 ns at tt with Gear and reltol=1e-4. With chgtol=1e-18 the ring on transistors advanced about 65 ns of simulated time a minute, and the run was stopped at 375 ns. At ss, with reltol=1e-4, it was stopped at 426 ns. Two passes of this ramp would cost over the bench's 15 minutes.
- `startup.vreg_error_pct` is printed only when every ramp runs, so the bench gives no figure.
- `signoff sim signoff/basalt_tick.toml supply --corner ff` failed at seed 1, whose operating point was not found after gmin stepping, source stepping and the transient fallback. A nodeset from seed 0 did not help. At ff the dco runs of the startup bench converged only at their last retry, with the regulator's nodes held.

The supply bench's seed deck was then run alone at every seed with the same script (2026-12-21). At tt seeds 1 to 3 and 5 to 8 converged, with 100 MHz rejections of 30.9, 34.2, 39.3, 42.8, 33.9, 51.6 and 27.9 dB, and seed 4 failed. At ff only seeds 5 (42.1 dB) and 7 (49.1 dB) converged. The added devices shift the order in which the seeds' offsets are drawn, so these rejections are not comparable with earlier runs.

With HOLD low the rise comparator is masked but still biased, and at some seeds it sits near balance. A variant that switches its tail off while HOLD is low converged at ff seeds 1, 2, 4, 5 and 7 and at tt seed 4, but failed at ff seeds 3, 6 and 8, at tt seed 8, and with the ideal 2 mA load at tt. It was not kept, and it is the next step to try.

The cell must not be merged until the supply bench runs at every seed and the 1 ms and 100 ns ramps run.

### Failures met

**A bypass gate on VREG_OK made the operating point fail.** With the bypass open, ngspice's gmin stepping pulls the 300 MΩ `ref` node towards ground (it is at 30% of `tap` with 10 nS of gmin). The error amplifier then loses its input common mode, and the benches' ideal 1.7 mA load drives VREG to about -2 V. A gate on VREG_OK closes the bypass again, and the search has no solution to follow. With that gate the regulator alone failed its operating point at tt and ff. The bypass now takes the lockout instead of VREG_OK. The logic holds HOLD high whenever VREG_OK is low, and the lockout covers the supply at which the logic cannot do so, so the bypass is closed in every state in which VREG_OK is low. With this gate the regulator alone converged with 1.7 and 2 mA loads and in the supply bench's seed deck at tt, ss, ff and ff_hot_low (12 of 12 decks).

**A latch through VREG_OK made the operating point fail.** Rise and fall levels switched by VREG_OK itself form a latch, and with it the operating point failed at tt and ff with the bypass held closed. HOLD now selects the levels.

**A floating stack node.** A complex gate that masked the rise condition with HOLD had a series PMOS pair with both devices off in the operating point, so its middle node was set by leakage alone. A PMOS on `rise_ok`, gated by HOLD, now masks the condition, and the three conditions meet in a NAND whose stack is tied in the operating point.

**Time step too small as the start-up gates switched.** The 10 µs ramp stopped with a time step too small at 7.73 µs at tt, as the NAND switched at 0.54 V of supply, and the 100 ns ramp at 66 to 68 ns. ngspice named an unrelated node. The default `chgtol` of 10 fC is far above the charge of a node that carries only its wire load (0.15 fF at 0.5 V is 0.08 fC), so the step control did not see the gates and stepped over their switching. With `chgtol=1e-18` the 10 µs ramp runs at every corner, but the 1 ms ramp still stops where the lockout switches, so its cause is not found. rvt pull-ups in the NAND let the 10 µs ramp run without the option, but made the operating point fail in 2 of 9 decks, and were not kept. A lockout that selects its own tap, for a sharper edge, made every operating point fail.

**The bypass barely conducts at low supply.** At 0.43 V of supply on the 10 µs ramp, `ref` was 136 mV under `tap` with the bypass closed, because the pmos_sram device has only 0.19 to 0.33 V across its gate. `ref` catches up as VDD rises, and HOLD keeps the bypass closed until the readings agree, so the release is not affected.

**Sensitivity of the operating point.** Several variants that differed only in one gate's flavour or fin count converged in 2 to 9 of 9 decks, and in the cell before this work ngspice already needed source stepping at tt. When another part of the cell changes, run the 12 decks of the table above again.

## First and second designs

The reference divider has four taps besides the filter tap. `upper` and `lower` sit 15 mV above and below `tap` at 0.70 V, `trip` at 95% of `tap` and `half` at VDD/2. During start-up the bypass across the reference filter is closed while VREG_OK is low, and after that whenever `ref` leaves the window between `lower` and `upper`. Two 5-transistor comparators watch the window. Their inputs are the unfiltered taps and the filtered `ref`, so the reference follows a VDD ramp up or down within about 15 mV. The 10 mV supply tone puts 7.9 mV on `tap`, which stays inside the window.

Every pull-up on `close` is sourced from `running`, the buffered start-up timer. The timer is lifted by its capacitor on a fast ramp, held while VREG_OK is low or the bypass is closed, and ends start-up about 70 µs after the last of these. The bypass then stays open, so a later supply step reaches VREG only through the filter. PD high closes the bypass, lifts the timer through `done` and clears the qualification node.

VREG_OK is a symmetric OTA comparing the sensed VREG with `trip`, followed by an inverter, the 100 ns qualification and the output buffer. A supply lockout (`short`) holds the qualification node low until the `half` tap's NMOS outsinks a 1-fin copy of the bias current, at about 0.58 V of supply at tt.

## Results

The table is from `python benches/startup.py --corner tt --ramp 10us --ramp 1ms` on 2026-12-20 (ngspice CPU 29 s, of which 13 s for the ring's current). The ring draws 1.7071 mA at code 32/256.

| Corner | Ramp | VREG_OK rise | VDD at the rise | Error at the rise | VREG 30 µs after the ramp |
|--------|------|--------------|-----------------|-------------------|---------------------------|
| tt | 10 µs | 8.38 µs | 0.587 V | 0.59% | 0.5344 V, 2.9% under 0.5502 V |
| tt | 1 ms | never | | | |
| tt | 100 ns | run stopped at 84 ns | | | |
| ss | 10 µs | 8.85 µs | 0.589 V | 0.12% | 0.5096 V, 2.5% under 0.5227 V |
| ff | any | the ring's current run has no operating point | | | |

The ss and ff rows are from `python benches/startup.py --corner ss --ramp 10us` (ngspice CPU 19 s, ring current 1.2108 mA) and the same command at ff, on the same day.

The regulator alone with a 2 mA load gave these operating points (ngspice `op`, no `rshunt`, same day).

| Corner | VREG before | VREG after | Quiescent current before | Quiescent current after |
|--------|-------------|------------|--------------------------|-------------------------|
| tt | 0.55061 V | 0.55061 V | 1.045 mA | 1.053 mA |
| ss | 0.52491 V | 0.52489 V | 1.030 mA | 1.039 mA |
| ff | 0.57826 V | no solution | 1.141 mA | |

Note that the sweep of the ring in the bench converges at tt, but the regulator's operating point fails at ff, so the dco, supply and regulator_ac benches will fail there. `benches/supply.py` and `benches/dco.py` were not run.

## Failures met

A bypass comparator that compared VREG with a tap 15 mV under `tap` (the first version) let the reference end a 10 µs ramp 17 mV low at tt, because VREG follows the filtered reference, not the divider. The comparators now compare `ref` with the divider. Without hysteresis the loop through the bypass settles at the window's edge, so on the 10 µs ramp `ref` still ends about 15 mV under `tap` and recovers only through the filter. A hysteresis current switched by `close` into the tripped side fixed this in principle, but its switch left a series node that floated on its wire load, and the run stopped with a time step too small as the switch opened.

Stacked pull-ups on the timer (to cut their leakage at 125 °C) and a series switch in the qualification stopped the 10 µs and 1 ms runs in the same way, each at the instant the gate of the stack switched. A single lvt pull-up leaks about 4 nA a fin at ss, which put the timer node at 0.42 V with 20 MΩ. The timer is now 5 MΩ and 20 pF with single 1-fin pull-ups, and rests at 12 µV at ss.

The first VREG_OK comparator, a 5-transistor stage with a PMOS level restorer against a bias sink, let VREG_OK rise at 0.28 V of supply on the 1 ms ramp, with VREG 7.4% under the divider. At that supply the sink outweighed the restorer. With the symmetric OTA and the supply lockout, VREG_OK rose at 0.587 V of supply on the 10 µs ramp. Several earlier runs stopped with a time step too small at a VREG_OK edge under 0.6 V of supply.

The regulator's operating point failed at tt and ff whenever a DC path from VREG_OK could close the bypass. While ngspice steps gmin, the 300 MΩ reference node sits near ground with the bypass open and near `tap` with it closed, so a bypass that changes state during the search makes it fail, as the note on the regulator operating point describes for the old timer. With every pull-up of the timer sourced from `por`, which is 0 V in an operating point, tt and ss converge. ff still fails, with NaN node voltages after gmin stepping, source stepping and the transient fallback, and it fails or converges depending on small changes anywhere in the start-up logic.

In the 100 ns ramp the bench first swapped the ring for its current with an ideal switch, which stopped the run at the swap. The bench now fades a 0.05 Ω conductance out over a filtered VREG_OK and kicks the ring while VREG passes 50 to 60% of its target, and uses Gear integration for this ramp. The run still stops at 84 ns, when the bias reference starts with the bypass closing at the same time. The same bench deck with the cell as it was before this work runs to its end.

## Open

The cell must not be merged as it stands.

- On the 1 ms ramp the start-up logic never engages. `por` is charged with 14 nA by its capacitor, which the 5 MΩ timer resistor loads through the VREG_OK pull-up, so `por` reaches only 0.15 V, the bypass stays open and VREG stays under 0.1 V. `por` should gate a pull-up from VDD instead of feeding one.
- A pull-up from VDD gated by two NAND gates (`por` and either VREG_OK low or the bypass closed) was tried for this. With it the operating point failed at tt and converged at ss and ff, and the 10 µs ramp stopped at 8.6 µs with a time step too small as the bypass opened. A 2 fF capacitor on each gate's stack node did not change either run. It was not kept.
- The bypass loop needs hysteresis, or a one-shot that holds the bypass for a fixed time, so that `ref` settles on `tap` and not at the window's edge.
- The operating point at ff has no solution.
- The 100 ns ramp stops at 84 ns.
- The supply and dco benches have not been run with this cell.
- The window is two 5-transistor comparators of single devices. With the mismatch model of 20 mV on each device, a pair's offset has a sigma of 28 mV, larger than the 15 mV window, so a mismatch run would need paired instances.

## Runs

Operating points of the regulator alone with a 2 mA load at tt, ss and ff, with the cell before this work and after it, and `python benches/startup.py --corner tt --ramp 10us --ramp 1ms` and `--ramp 100ns`, all on 2026-12-20. The failures above come from development decks of the same benches at tt on the same day.

## Third design: continuous window follower

This design keeps every element continuous, so that the operating point has one obvious solution. The timer and the bypass switch are removed. Two pass devices (pmos_sram, 4 fins each) sit between `tap` and `ref`, and each gate is driven by a window detector. Every detector is a symmetric OTA whose input pair is drawn as 4 and 6 matched 2-fin instances, which gives an offset of about 15 mV in weak inversion and a mismatch sigma of 13 mV. The upper detector closes its pass device when `tap` is more than about 15 mV above `ref`, and the lower one when `ref` is more than about 15 mV above `tap`. Because the pass devices carry no current while `ref` sits on `tap`, they cannot move the reference in steady state. Once VREG_OK is high, `ok_n` turns on a PMOS on each pass gate and holds it at VDD, so a later supply step reaches `ref` only through the filter.

The VREG_OK trip tap was moved to 0.95 of `tap` by re-dividing the string (786 Ω and 14.934 kΩ under `tap`). The 100 ns qualification charges from `pd_n` instead of the timer's `done`.

### Results

The regulator alone with a 2 mA load converged at every corner (ngspice `op`, no `rshunt`, 2026-12-20).

| Corner | VREG before | VREG after | Quiescent current before | Quiescent current after |
|--------|-------------|------------|--------------------------|-------------------------|
| tt | 0.55061 V | 0.55060 V | 1.045 mA | 1.055 mA |
| ss | 0.52491 V | 0.52481 V | 1.030 mA | 1.042 mA |
| ff | 0.57826 V | 0.57826 V | 1.141 mA | 1.152 mA |

At tt, the ramps gave these figures.

| Ramp | Outcome | VREG_OK rise | VREG at the rise | Error at the rise |
|------|---------|--------------|------------------|-------------------|
| 100 ns | ran to its end, 421 CKV edges before the swap | 505 ns | 0.5348 V | 2.8% |
| 10 µs | stopped at 7.44 µs with a time step too small, as VREG_OK rose at 0.52 V of supply | | | |
| 1 ms | ran to its end, but VREG_OK followed VDD up to 0.35 V | 500 µs (false), 1004 µs (final) | 0.037 V, 0.527 V | 86.7%, 4.2% |

On the 1 ms ramp, VREG_OK fell again at 527 µs, rose and fell once more, and rose for good 4 µs after the ramp. VREG then was 0.527 V, 4.2% under 0.550 V, because the follower leaves `ref` at the edge of its window. On the 100 ns ramp `ref` ended 16 mV under `tap` for the same reason. The ss and ff corners were not run.

The 100 ns and 10 µs figures are from `python benches/startup.py --corner tt` (ngspice CPU 11 s for the ring's current and 99 s for the 100 ns ramp) and the 1 ms figures from `python benches/startup.py --corner tt --ramp 1ms` (ngspice CPU 21 s, of which 11 s for the ring's current), both on 2026-12-20. `benches/supply.py` and `benches/dco.py` were not run with this cell, and the cell was not kept.

### Failures met

With the detectors' tails fed from `bias`, the 100 ns ramp stopped at 85.8 ns with a time step too small. The bias reference starts there, moving from 0.11 to 0.25 V within 2 ns, and both detectors switched their pass devices with it. With the tails on the amplifier's filtered tail gate `tgate` the detectors start over about 100 ns, and the run passed that point.

With the trip at 95% of `tap`, VREG is only about 27 mV above the trip, so the 5-transistor comparator's low output is its tail node at about 0.31 V. The rvt qualification device conducts at that level, and VREG_OK was low in the operating point at tt and ss. A symmetric OTA that swings to VSS made the operating point fail at ff, and a level restorer (a skewed inverter and a second inverter driving an lvt discharge device) made it fail at tt and ff with NaN node voltages after gmin stepping. Both failures remained with the pass devices held off, so they come from the VREG_OK chain and not from the follower loop. An sram discharge device converged at all three corners, but development decks of the 10 µs ramp stopped at the VREG_OK edge whenever it was present, and ran to their end with an rvt device in its place.

With ngspice's default `trtol` of 7, the 100 ns ramp also stopped at the VREG_OK edge (503 ns) with Gear, and at the bias reference start with trap. The bench now sets `trtol=1`. With it the 100 ns ramp of the cell as it stands in the repository runs as well, and its ring gives 812 CKV edges in the first 2 µs of a development deck at tt. With the default, that deck stopped at 221.8 ns with a time step too small. No run of the bench showed a ring with no edges at all.

The sram discharge device does not discharge the qualification node until the supply reaches about 0.4 V, because the bias reference and the comparator are not running below that. The qualification node therefore follows `pd_n`, and VREG_OK follows VDD on a slow ramp.

### Open

- VREG_OK needs a supply lockout, so that it stays low while the bias reference is not running.
- The window detectors release at their offset, so `ref` ends 15 to 20 mV under `tap`. A hysteresis that lets a detector release only near zero would remove this error.
- A discharge device for the qualification that both converges in the operating point and does not stop the 10 µs ramp.
- ss and ff, and the supply and dco benches with the cell.
