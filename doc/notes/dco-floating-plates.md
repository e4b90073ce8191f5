# DCO floating plates

## What was seen

After the ring started, the frequency at code 0/0 at typical fell from 4.853 to
4.814 GHz over 5 ns (0.8%) before it settled. After a code step that opens coarse switches, the frequency
also crept down for several nanoseconds. Stepping from coarse 31 to 32 at typical, the
frequency read at code 32/0 depended on the settle time before the measurement window:

| Settle before the window | Frequency at 32/0 |
|---|---|
| 0.4 ns | 1.98250 GHz |
| 0.8 ns | 1.97652 GHz |
| 2.0 ns | 1.97288 GHz |

With a 0.4 ns settle this error alone would have moved the measured overlap between
bands 31 and 32 by about 5 points.

## Cause

An open coarse capacitor leaves its switch-side plate floating. The plate holds the
charge it had when the switch opened, 0 V, wherever the ring node happened to be at that
moment, and only the switch's subthreshold current pumps it back to its running level, at
which the plate's lowest point sits near 0 V. At the start the same happens to every open
plate on ring2, because the operating point holds ring1 low and ring2 at VREG.

The first switches were slvt, whose leakage at 125 °C (190 nA for 10 fins at 0.5 V)
also drained the plates between cycles. An rvt switch leaks 4.7 nA under the same
conditions, and lvt 33 nA.

## Fix

The bank switches are rvt. The benches start every open plate at its share of the ring
node's voltage at the operating point (`start_conditions` in the DCO library), 0.95 of it
for a coarse plate and 0.37 for a fine one. With the ring started from ring1 held low,
this put the coarse plates on ring2 at 0.95 VREG, and the frequency was then flat from
the first nanosecond (4.8108 GHz at 0/0 at typical). The ring now starts from its
metastable point near VREG/2, and every open plate starts at its share of VREG/2. A code step that opens coarse switches
waits 4 ns longer for each half of the coarse bank it opens, in proportion
(`plate_settle`). After opening half the bank the frequency is within 0.12% of its final
value after 1.4 ns, 0.04% after 3.4 ns and 0.015% after 5.5 ns.

The closed loop sees the same creep after a coarse step. Band search waits 2 cycles
before it measures, and 8 ns after opening half the bank the error is near 0.01%, under
the 1 MHz resolution of the measurement. The creep after a fine step, whose plates swing
only about 0.18 V, has not been measured.

## Runs

All figures are from the schematic, from development runs of the dco bench at typical on
2026-12-20: the start with VREG from a source at 0.786 VDD through 2 Ω, and the settle
comparison with the regulator on transistors. The leakage figures are from an operating
point of single switches at 125 °C.

## Later change

The plates no longer float and no bench sets them with an initial condition. Each
open plate is held by its own device, described in the note on the DCO plate hold.
