# DCO kick at a fine-code change

The open plates of fine bits 3 to 6 and of the three segments are held at VSS by an NMOS on the inverted line (note DCO plate hold). When a switch closes, it finds its plate already at ground, and when it opens it leaves the plate there, so a code change draws no held charge through the bank capacitors and the ring's phase runs on at its new rate with a much smaller kick. Bits 0 to 2 keep their pull-up hold, and the coarse bank, which moves only in band search, keeps its hold at VDD.

## What was seen

In the ten-cycle run of the sign-off of 89e7b17 at tt, the DCO ran at its static law within 0.2 MHz in every cycle, but one CKV period right after each CKR edge was stretched by about 3 ps whenever bit 5 of the fine code toggled, by 1.3 ps at 237 to 221, and not at all when only bit 0 changed. After the ring buffer of the level shifter moved the presets by a few codes (note Supply jitter on the falling crossing), the runs at tt and ss changed the code at every update of the spur window and crossed 256 with kicks of 9 to 16 ps, and the spur and agreement rows that had held missed.

## Cause

The fine plates were held towards VDD by code-gated PMOS, like the coarse plates. When a switch closed, its plate fell to ground within a few tens of picoseconds and the charge that it held was drawn through the bank capacitor from ring3 at once. The ring took that charge as an impulse, which moved its phase by an amount set by where in the cycle the impulse landed. An opening switch let its plate rise slowly through the hold and moved the phase very little. The kick therefore scaled with the weight that closed, 128 LSB at a crossing of 256, and not with the code change.

## Block run

`python benches/loop/code_kick.py --corner tt` runs the DCO on its regulator and on logic-type code buffers driven by 20 ps edges, at band 22, through a set of codes each held 2.9 ns. The kick is where a line through the CKV edges over the 2 ns after the change meets one through the 2 ns before it, at the change, so a positive kick is a stretched period.

| Change | LSB closed | Kick, plates at VDD | Kick, plates at VSS |
|---|---|---|---|
| 237 to 221 | 16 | +1.90 ps | -0.10 ps |
| 220 to 224 | 32 | -3.65 ps | -0.06 ps |
| 223 to 227 | 32 | +2.78 ps | -0.31 ps |
| 200 to 232 | 32 | +2.18 ps | -0.18 ps |
| 200 to 255 | 55 | -3.15 ps | -0.67 ps |
| 255 to 256 | 128 | +12.15 ps | -1.65 ps |
| 256 to 255 | 127 | +12.50 ps | +1.49 ps |

The first column is the run of 2026-12-22 on the cells of 8476516 (258 s of CPU, run alone), the second the run of 2026-12-23 on the cells of 0b02791, kept in `doc/runs/code-kick-tt.md`.

What remains is largest at the crossing of 256, where bits 0 to 2 change with a segment. Their pull-up hold takes an open plate to 0.44 to 0.66 V in the kept run, and a closing switch draws that charge again. The rest of the 1.5 ps has not been traced.

## At the loop's code timing

The cycle bench measures the kick of each element alone with the code timed as the loop times it (`harness.code_kicks`) and prints it as `kick_f3_closing_ps` to `kick_u_opening_ps`. Each fine line passes a flop clocked by CKV with the counter's CKR delay, then a bridge, 1k and the code buffer, from a base code with bits 3 to 6 clear near the preset. The model of the ten-cycle run takes these kicks. The figures below are from the sign-off run of 236c251 (`doc/runs/signoff-236c251.md`).

| Corner | Base code | Bit 3 | Bit 4 | Bit 5 | Bit 6 | Segment | Opening, bits 3 to 6 | Opening, segment |
|---|---|---|---|---|---|---|---|---|
| tt | 134 | -0.06 ps | -0.16 ps | -0.31 ps | -0.61 ps | -1.25 ps | -0.05 to +0.29 ps | +1.07 ps |
| ss | 258 | -0.13 ps | -0.25 ps | -0.45 ps | -0.94 ps | -3.42 ps | +0.04 to +1.05 ps | +2.32 ps |
| ff | 129 | +0.04 ps | -0.06 ps | -0.18 ps | -0.33 ps | -0.78 ps | +0.00 to +0.05 ps | -0.38 ps |

With the plates held at VDD the same bench gave a segment's closing as +12.59, -25.13 and +7.43 ps at tt, ss and ff (cycle bench runs of 2026-12-22 on the cells of 8476516). The closings now scale with the weight at about 0.01 ps an LSB at tt, 0.015 to 0.027 at ss and less at ff, so a segment still kicks by 0.8 to 3.4 ps, and a segment's opening kicks by up to as much as its closing.

The same ten-cycle runs read the spur as -77.1, -50.9 and -52.1 dBc at tt, ss and ff, and the model's agreement as 9.9% at tt and 17.7% at ff. At ss the agreement still misses for the rate gap of `dco.locate` (note Agreement of the loop runs with the model). The remaining kick stays open in `signoff/pending` as `dco_code_kick`, because a kick within 0.1 ps for each LSB that the code moves would need bits 0 to 2 held at VSS as well, with holds whose gate capacitance does not swamp their pads.
