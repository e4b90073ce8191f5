# TDC step over the corners

## What was seen

The step must stay at or under 10 ps at tt while the span reaches 600 ps at ff, so the ff step must be at least 0.75 of the tt step. With the flop's data pair at 4 and 3 fins the step read from the chain's tap crossings was 9.15 ps at tt and 7.38 ps at ff, a span of 590 ps at ff. With 4 and 4 fins it was 9.98 ps at tt, on the limit.

## Cause

Inverter chains in this kit slow by less at tt than they speed up at ff. On 10-stage test chains the ff to tt ratio was 0.74 for rvt at 20 nm, 0.71 for rvt at 40 nm, 0.77 for lvt and 0.78 for slvt. Loading an slvt inverter with slvt gates raised it to 0.82, while a load capacitor lowers it, because capacitors scale by cfac (0.9 at ff). Fins come in whole numbers, so the step moves by about 0.8 ps a fin of gate load.

## Fix

The chain uses one-fin slvt inverters whose load is mostly the flop's slvt data pair (4 and 3 fins), and each tap carries a 0.04 fF trim capacitor, which adds about 0.5 ps at tt. The step from the chain's tap crossings is then 9.69 ps at tt, 7.73 ps at ff (span 618 ps) and 12.81 ps at ss, a ratio of 0.80 between ff and tt. That leaves about 3% to each limit, so a change to the flop's input devices or to the chain's load must be checked at both tt and ff.

## With the sampling latches

The latches replaced the flops' 4 and 3-fin data pair with two 4-fin slvt write devices on each chain node, one NMOS and one PMOS. An earlier version with two NMOS write devices on each node and no trim gave a step of 9.01 ps at tt and 7.38 ps at ff (span 590 ps), a ratio of 0.82, and a 0.025 fF trim added 0.3 ps at tt. The adopted latches with that trim give 9.45 ps at tt and 7.57 ps at ff (span 606 ps), 5.5% under the tt limit and 1% over the ff target. A change to the write devices or to the chain's load must again be checked at both tt and ff.

## Runs

`basalt_tick.tdc.step` at tt, ff and ss, on the schematic, 2026-12-20, before and after the trim (the figures after it with a 2 ps step limit). The 10-stage test chains ran at the same corners on the same day. The figures with the latches are from the tdc bench at tt and ff, on the schematic, 2026-12-20 (doc/notes/tdc-sampling-latch.md).
