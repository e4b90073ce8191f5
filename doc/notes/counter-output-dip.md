# Counter flop output dip

## Seen

In the first counter, nine-transistor TSPC flops (precharged second stage) held the count, the register and the retimer. In a counter-only run at ss and 3.6 GHz (2026-12-20, schematic), a count bit that stayed high dipped to 0.20 V at every rising CKV edge, a dip of 0.47 V from 0.665 V. A dip of this kind on a register or retimer output would reach PHV and CKR, where PHV5 clocks the watchdog and CKR clocks the logic.

## Cause

While CK is low the second stage precharges high. At the rising edge the output stage's pull-down turns on before the second stage has discharged, so an output that should stay high is pulled down until the second stage falls. With the clocked device next to the output, the stack's inner node, held at 0 V, also shares its charge into the output at the edge.

## Fix

- Where PHV and CKR come from, the flops are twelve-transistor TSPC flops with no precharged stage, whose output holds without a dip while D is steady.
- In the count flops, the pull-down stack has its data device next to the output and the clocked device at the bottom, one fin each, with a two-fin evaluate stage. The dip shrank to 0.17 V at ss (a characterisation run of one flop, 2026-12-20), and the inverter that follows moves by under 10 mV. The count is sampled half a period after the edge, so the remaining dip is never sampled.

In the capture bench's timing runs at ss and ff every registered count was right, and the waveforms show CKR rising exactly once for each of the eight FREF edges (see the capture results note).
