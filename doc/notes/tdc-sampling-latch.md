# TDC sampling latches

## Design

The loop runs spent most of their CPU time on the TDC, whose 13-transistor TSPC flops made up 1040 of its 1216 transistors. Each tap is now sampled by an 8-transistor clocked latch that reads two adjacent chain taps, c[k] and c[k+1]. A latch is a cross-coupled pair with two write stacks, and each stack is an input device on a chain tap in series with a clocked device next to the latch node. A short pulse that starts at the rising FREF enables the write stacks, so the latch follows the chain while the pulse lasts, and it samples when the pulse ends. The pair then holds the word as a static latch until the next pulse, with no dynamic node on the output.

| Tap parity | Latch | Clock | Input that acts | Q |
|---|---|---|---|---|
| even | `tdc_latchn`, NMOS write stacks | CLK, a positive pulse | a rising c[k] or c[k+1] | c[k] |
| odd | `tdc_latchp`, PMOS write stacks | CLKB, a negative pulse | a falling c[k] or c[k+1] | inverse of c[k] |

A write stack acts when its input device turns on, so the N-type latch responds to the rising one of its two inputs and the P-type latch to the falling one. For a rising CKV edge every tap is therefore keyed to its own node c[k], and for a falling edge to c[k+1], which only adds an offset to the falling edges (`fall_shift_steps`, about 0.9).

The pulse is a NOR of the inverted FREF and FREF delayed through five 1-fin rvt inverters with 0.2 fF each. CLK follows it through two inverters and CLKB through three. The P-type latch needs its input about 3 ps earlier than the N-type latch at tt, so CLKB ends its pulse 2.8 ps after CLK at tt (2.3 ps at ff and 3.4 ps at ss). A tap holds 10 transistors with its chain stage instead of 15, and the TDC holds 834.

## Attempts

| Sampler | Transistors | What was seen |
|---|---|---|
| N-type latch on every tap, one clocked tail under both input devices, 27 ps pulse | 748 | Outputs inside the runs of a word sat more than 20% of the supply from both rails 100 and 200 ps after FREF. With the tail off, the shared node under the input pair is connected to Q or to qb by whichever input is high, so it carries charge from one to the other on every chain edge. |
| N-type latch on every tap, clocked device next to each latch node, 27 ps pulse | 828 | The bumps are gone, but `fit_rms_steps` was 0.64 at tt against 0.27 for the flops. In a one-latch characterisation the sampling instant moved by up to 12 ps with the previous sample, because the latch was still being written to the old value when the edge came. A 54 ps pulse brought this within the 1 ps grid of the sweep. |
| The same with the 54 ps pulse | 828 | `fit_rms_steps` 0.49 at tt. The N-type latch responds only to a rising input, so for a rising CKV edge the even taps were keyed to c[k] and the odd taps to c[k+1]. Two adjacent taps then decide together, and every falling edge landed at an even position. |
| One tail under both input devices as a comparator, output inverter | 11 a tap | Not run in the bench. In the characterisation the decision moved by 16 ps between an input pair that overlaps high and one that overlaps low, because the NMOS pair has no gain with both inputs low. Adjacent taps overlap in alternate ways, so this keys taps in pairs again. |
| N-type on even taps, P-type on odd taps (adopted) | 834 | `fit_rms_steps` 0.29 at tt and odd taps within 0.42 ps of even taps. |

## Results

Both designs were run with the tdc bench on the schematic, 2026-12-20, with the machine shared by other runs (load average 7 to 10). The latches were run twice at each corner, and the table gives the range of their CPU times. The bench transient is 7.2 ns long with CKV running and a 2 ps step limit, so the CPU per simulated ns is the bench CPU over 7.2.

| Corner | Design | Transistors | Step (ps) | Span (ps) | Word valid (ps) | Unresolved bits | Fit residual (steps) | CPU (s) | CPU per ns (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | flops | 1216 | 9.69 | 776 | 76 | 0 | 0.27 | 191 | 26.5 |
| tt | latches | 834 | 9.45 | 756 | 98 | 0 | 0.29 | 114 to 115 | 15.9 |
| ff | flops | 1216 | 7.73 | 619 | 52 | 0 | 0.23 | 181 | 25.2 |
| ff | latches | 834 | 7.57 | 606 | 65 | 0 | 0.33 | 108 to 119 | 15.0 to 16.5 |
| ss | latches | 834 | 12.41 | 993 | 148 | 0 | 0.26 | 80 to 121 | 11 to 17 |

At tt and ff the latches cut the TDC bench's CPU time by 34 to 40%, with 31% fewer transistors. The time probably falls by more than the count because the latch nodes stay still between pulses, while the flops' first stages followed the chain. That cause was not measured.

The fine sweep (`--samples 16 --shift 2 --ckv 3.0`) gave these odd-tap offsets:

| Corner | Step from the fit (ps) | Step from tap crossings (ps) | Odd-tap offset, rising CKV (ps) | Odd-tap offset, falling CKV (ps) | Fit residual (steps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 9.44 | 9.45 | 0.42 | 0.09 | 0.29 | 314 |
| ss | 12.32 | 12.32 | 2.50 | 5.17 | 0.33 | 252 |
| ff | 7.65 | 7.65 | -2.08 | -1.24 | 0.32 | 294 |

The P-type latch slows more than the N-type latch from ff to ss, and the CLKB lag that matches them at tt cannot follow. The worst offset is 0.42 of a step, for falling edges at ss. Moving CLKB by a fixed amount would trade the ss offset against the ff one. The flops' offsets were measured at tt only (0.20 and 0.34 ps), so there is no figure to compare at ss and ff.

The word is valid later than with the flops, because the latches sample when the pulse ends (82 ps after FREF at tt, 117 ps at ss and 59 ps at ff) instead of about 24 ps after FREF. The slowest word at ss settles 148 ps after FREF, within the 200 ps of the architecture.

## One-latch characterisation

Each latch type was driven by ideal complementary ramps of 8 ps, one step apart, and by ideal CLK and CLKB pulses of the width that the tree gives at the corner, ending together. The data edge was swept in 1 ps steps with the latch first holding either value. The table gives the latest c[k] edge, before the end of the pulse, that the latch still takes.

| Corner | Pulse (ps) | N-type, rising CKV (ps) | P-type, rising CKV (ps) | N-type, falling CKV (ps) | P-type, falling CKV (ps) | Largest move with history (ps) | Latest output crossing after the pulse (ps) |
|---|---|---|---|---|---|---|---|
| tt | 54 | -20 | -22 and -23 | -26 and -27 | -30 | 1 | 14 |
| ff | 37 | -16 | -17 | -21 and -23 | -23 and -24 | 2 | 7 |
| ss | 80 | -26 | -32 | -33 and -34 | -41 and -42 | 1 | 32 |

A second sweep at ss in 0.025 ps steps over 1.2 ps around each boundary found no output between the rails 200 ps after the pulse, and the slowest output crossed half the supply 50 ps after it. The pulse closes 117 ps after FREF at ss, so a marginal sample has resolved more than 160 ps before the earliest CKR (333 ps).

## Runs

All on the schematic, 2026-12-20:

- `python benches/tdc.py --corner tt`, `--corner ff` and `--corner ss` with the latches, and `--corner tt` and `--corner ff` with the flops from a copy of the project.
- `python benches/tdc.py --corner tt --samples 16 --shift 2 --ckv 3.0` with the latches, and the same at ss and ff.
- `signoff sim signoff/basalt_tick.toml tdc --corner tt` with the latches: the same figures as the stand-alone run, and row `tdc_span` met with 756.1 ps.
- `basalt_tick.tdc.step` at tt with the latches: 9.44 ps.
- The attempts above with the same bench at tt, and the one-latch characterisations and pulse timings from scratch decks that are not kept in the project.
