# Regulator start-up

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
