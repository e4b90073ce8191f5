# DCO kick at a fine-code change

An open plate of the fine bank is held towards VDD by its code-gated hold device, and it floats on ring3 through its bank capacitor. When its switch closes, the plate is pulled to ground within a few tens of picoseconds, and the charge that it held is drawn through the bank capacitor from ring3 at once. The ring takes that charge as an impulse, which moves its phase by an amount set by where in the cycle the impulse lands. Opening a switch only lets the plate rise slowly through the hold device, so it moves the phase very little. The kick therefore scales with the weight of the switches that close, and with how far each plate had recovered towards VDD, and not with the code change itself.

## Where it showed

In the ten-cycle run of the sign-off of 89e7b17 at tt, the DCO ran at its static law within 0.2 MHz in every cycle, but one CKV period right after each CKR edge was stretched by about 3 ps whenever bit 5 of the fine code toggled (220 to 224, 224 to 223, 223 to 227, in both directions), by 1.3 ps at 237 to 221, and not at all when only bit 0 changed (227 to 226, 221 to 220). A 3 ps stretch is 0.0075 of a CKV period, which the model does not have.

## Block run

`python benches/loop/code_kick.py --corner tt` runs the DCO on its regulator and on logic-type code buffers driven by 20 ps edges, at the run's preset band 22, through the run's codes and a few chosen ones, each held 2.9 ns (2026-12-22, 258 s of CPU, run alone). The kick is where a line through the CKV edges over the 2 ns after the change meets one through the 2 ns before it, at the change, so a positive kick is a stretched period.

| Change | LSB closed | LSB opened | Kick | Closing plate before the change |
|---|---|---|---|---|
| 237 to 221 | 16 | 32 | +1.90 ps | bit 4 at 0.62 V |
| 221 to 220 | 0 | 1 | -0.01 ps | |
| 220 to 224 | 32 | 28 | -3.65 ps | bit 5 at 0.77 V |
| 224 to 223 | 31 | 32 | +0.65 ps | bits 0, 2 and 4 at 0.48 to 0.55 V |
| 223 to 227 | 32 | 28 | +2.78 ps | bit 5 at 0.49 V |
| 227 to 226 | 0 | 1 | +0.02 ps | |
| 226 to 230 | 4 | 0 | -0.37 ps | bit 2 at 0.61 V |
| 200 to 232 | 32 | 0 | +2.18 ps | bit 5 at 0.49 V |
| 232 to 200 | 0 | 32 | +0.19 ps | |
| 200 to 255 | 55 | 0 | -3.15 ps | bits 0, 2, 4 and 5 at 0.53 to 0.76 V |
| 255 to 256 | 128 | 127 | +12.15 ps | segment 2 at 0.64 V |
| 256 to 255 | 127 | 128 | +12.50 ps | bits 0, 2, 4 and 5 at 0.43 to 0.51 V |

Only bits 0, 2, 4 and 5 and segment 2 were probed. The plate voltages show the hold's recovery. Bit 5's plate was still at 0.28 V 1.5 ns after it opened, and the plates that closed had reached 0.43 to 0.77 V, depending on how long they had been open. In this run the changes fall at unrelated points of the ring's cycle, so the sign changes from one change to the next. In the loop run every code reaches the DCO a fixed time after a CKV edge (CKR follows its clocking edge by 36 ps at tt, then the logic and the code buffer), so at a corner each element's kick always reads the same way.

## At the loop's code timing

The cycle bench measures the kick of each element alone with the code timed as the loop times it (`harness.code_kicks`). Each fine line passes a flop clocked by CKV with the counter's CKR delay, then a bridge, 1k and the code buffer, from a base code with bits 3 to 6 clear near the preset. Bits 0 to 2 take bit 3's kick in proportion to their weight, and every segment takes the one measured. The figures below are from the cycle bench's runs of 2026-12-22 (`signoff sim signoff/basalt_tick.toml cycles --corner C`).

| Corner | Base code | Bit 3 | Bit 4 | Bit 5 | Bit 6 | Segment | Opening, bits 3 to 6 | Opening, segment |
|---|---|---|---|---|---|---|---|---|
| tt | 129 | +0.88 ps | +1.76 ps | +3.51 ps | +6.84 ps | +12.59 ps | +0.05 to +0.50 ps | +2.54 ps |
| ss | 258 | +0.09 ps | +0.40 ps | +0.49 ps | -1.23 ps | -25.13 ps | +0.08 to +1.14 ps | +2.52 ps |
| ff | 134 | +0.52 ps | +0.97 ps | +1.90 ps | +3.74 ps | +7.43 ps | +0.07 to +0.24 ps | +2.24 ps |

At tt the closings scale with the weight at 0.1 ps an LSB, and for the ten-cycle run's two segment crossings (237 to 286 and 256 to 253) they give 15.3 and 16.1 ps against 17.4 and 14.4 ps in the run's increments, so the model takes them. At ff the ten-cycle run crossed 256 twice as well, and its edges were stretched by 8.1 and 7.6 ps, against 8.3 and 8.9 ps from the block. At ss the code arrives about a fifth of a period after the CKV edge, where bits 5 and 6 already kick with opposite signs, and the segment's -25 ps does not follow the bits. There the figure for a change depends on small differences of timing and of each plate's voltage, which the block cannot give. The segment's large frequency step at ss may also still move VREG inside the 0.6 ns before the line after the change starts, which this reading counts as kick.

## A weakness of the bank

In lock the fine code dithers by a few LSB. Wherever the lock point sits next to a carry of bit 5, each update closes about 32 LSB and moves the phase by up to 4 ps. Next to 127 and 128, 255 and 256, or 383 and 384, each update closes a segment of 128 LSB and moves it by about 12 ps, 0.03 of a period. These kicks repeat at the loop's updates, so they add deterministic jitter and a reference spur that neither the model nor the jitter budget has. The same charge is drawn after any step of the coarse bank.

The proposed mend, not applied here because every row that runs the DCO would have to be run again:

- Code the fine bits that the loop moves in lock (bits 0 to 5) as unit elements through a thermometer decoder, so that an update closes only as many units as the code moves, and never 32 at a carry. The kick is then proportional to the code change, like a small change of the fine gain in the cycle of the change.
- Give every fine plate the same hold time constant, short against a reference period (the bit-5 hold at 160 nm takes well over 1 ns), so that a closing plate always starts from VDD and each unit's kick is the same.
- Slow the switch gate edges of the segments to a few CKV periods, so that a segment's charge is drawn over several cycles, where the ring's impulse sensitivity averages towards its small mean.

After such a change, the block run above should give a kick per update within about 0.1 ps for each LSB that the code moves, and the ten-cycle run at tt should show no stretched period at a carry. The open figure is kept in `signoff/pending` as `dco_code_kick`. A lock point beside a carry is not a special case: at tt the preset was code 237 and the ten-cycle run crossed 256 twice.
