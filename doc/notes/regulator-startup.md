# Regulator start-up

The first two designs below changed a copy of the cell that was never merged. The third is described after them.

## Design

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
