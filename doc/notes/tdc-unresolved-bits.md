# TDC bits left between the rails

## What was seen

With plain 9-transistor TSPC flops (P-type on even taps, N-type on odd taps), two of the four words in a tdc bench run at tt held a bit that never reached a rail. At the end of its sample window one output sat at 0.18 V and another at 0.53 V (`unresolved_bits = 2`), and the slowest word settled 172 ps after FREF. In a characterisation of one flop against an ideal 12 ps clock, with the data edge stepped by 0.075 ps, the output settled more than 100 ps after the clock, or not at all, over 0.3 to 0.6 ps of data timing for each edge direction. With a 9.7 ps step that hits roughly one edge in 20.

## Cause

The second stage of a TSPC flop does not regenerate. When D moves at the clock edge, x is either frozen part way (its pull-up is clocked) or still falling (its pull-down is not), so y is discharged only part way and the output stage copies that level.

## First attempt

A weak keeper on y, gated by the flop's own output, resolved every case, but the output holds the previous word through the precharge. The keeper therefore started each evaluation on or off depending on the last sample, and the sampling instant moved by 10 ps (P-type flop, rising D) and 25 ps (N-type flop, falling D) between the two histories. This was dropped.

## Fix

Each flop now has a latch on y. A static inverter drives yk from y, and yk gates a weak keeper (high Vt, 80 nm) and a 2-fin helper that pulls y on through the clocked foot. Because the inverter follows y through the precharge, every evaluation starts from the same state. The flop grows from 9 to 13 transistors. The P-type flop's output stage takes yk and CLKB, so its output has the polarity of D and the even taps need no output inverter. The TDC holds 1216 transistors instead of 976, and its CPU time grows by about a quarter.

## Later change

The 13-transistor flops were replaced by 8-transistor sampling latches, to cut the loop runs' CPU time (doc/notes/tdc-sampling-latch.md). Each latch is a static cross-coupled pair, so it regenerates a marginal sample and then holds it on both rails. The tdc bench gave `unresolved_bits = 0` at tt, ss and ff, and a one-latch sweep at ss in 0.025 ps steps found every output settled within 50 ps of the end of the sampling pulse.

## Runs

- tdc bench at tt with the 9-transistor flops, 2026-12-20: `unresolved_bits = 2`, `valid_ps = 172`.
- One-flop characterisation at tt, ss and ff with the latch: every output settled within 150 ps of the clock over the whole sweep. This characterisation was a scratch deck in the build folder and is not kept in the project.
- tdc bench at tt with the latch, 2026-12-20: `unresolved_bits = 0`, `valid_ps = 77`.

All runs are on the schematic.
