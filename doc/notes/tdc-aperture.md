# TDC flop aperture and tap parity

## What was seen

The first TDC sampled every tap with the same positive-edge TSPC flop. Its first transistor run showed a bubble at the edges of the word, and a characterisation of one flop against an ideal 12 ps clock, with the data edge stepped by 0.075 ps, showed why. The flop's decision instant was 6.8 ps after the clock edge for a rising D and 5.2 ps before it for a falling D. Along the chain successive taps switch in opposite directions, so even and odd taps were sampled 12 ps apart, more than a step.

## Cause

In a TSPC flop the first stage's pull-up is clocked and its pull-down is not. A falling D must raise x before the clock edge, while a D that rises after the edge still pulls x down until the second stage has evaluated.

## Fix

Even taps use the P-type flop on the rising CLK and odd taps a complementary N-type flop on the falling CLKB, whose apertures mirror the P-type's. For a rising CKV edge every tap then meets the late case, and for a falling CKV edge every tap meets the early case, so the two parities agree within each polarity. The N-type flop's evaluating PMOS has 3 fins against the P-type's 2 NMOS fins, which matched the two late apertures within 0.7 ps and the two early ones within 0.9 ps at tt, ss and ff in the one-flop characterisation.

What remains is the skew between CLK and CLKB. The FREF tree gives CLK two inversions and CLKB three, and its sizes were set so that CLKB falls about 1 ps before CLK rises. A tdc bench run with 16 samples 2 ps apart (`--samples 16 --shift 2 --ckv 3.0`) fits the delays at which each tap flips, with a separate offset for odd taps:

| FREF tree | CLKB to CLK skew (ps) | Odd-tap offset, rising CKV (ps) | Odd-tap offset, falling CKV (ps) |
|---|---|---|---|
| three-stage path 3 and 3 fins | +0.9 | -1.80 | -1.63 |
| three-stage path 3 and 4 fins | -1.2 | +0.20 | +0.34 |

With a 9.7 ps step the remaining offset is under 0.04 of a step.

The late and early apertures still differ by about 17 ps, so in a word a falling CKV edge sits about 2 steps nearer Q0 than a 50% duty CKV would put it (`fall_shift_steps`, about 2.0 at tt). Pair edges of one polarity only when you measure the period from a word, and add this shift when you place a rising edge from a falling one.

## With the sampling latches

The sampling latches keep the same split. The N-type latch acts on a rising input and the P-type latch on a falling one, so for a rising CKV edge every tap is keyed to its own chain node. An N-type latch on every tap keyed two adjacent taps to one node, and every falling edge then landed at an even position. The P-type latch needs its input about 3 ps earlier than the N-type at tt, so CLKB now ends its pulse 2.8 ps after CLK. The fine sweep gave odd-tap offsets of 0.42 ps for rising and 0.09 ps for falling CKV edges at tt (9.44 ps step), 2.50 and 5.17 ps at ss (12.32 ps step) and -2.08 and -1.24 ps at ff (7.65 ps step). The P-type latch slows more than the N-type from ff to ss, so the offset is worst at ss, 0.42 of a step. The falling shift is 0.86 steps at tt, because for a falling edge each latch is keyed to c[k+1].

## Runs

tdc bench at tt with the fine sweep, before and after the tree change, on the schematic, 2026-12-20. One-flop characterisations at tt, ss and ff on the same day, from a scratch deck in the build folder that is not kept in the project. The latch figures are from the tdc bench at tt, plain and with `--samples 16 --shift 2 --ckv 3.0`, and from the fine sweep at ss and ff, on the schematic, 2026-12-20.
