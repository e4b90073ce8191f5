# Dead zone at N = 8 with the current cells

## What was seen

With the 1,024-pair average and the dither, `model.rj_rms_ps` at tt is 2.386 ps against 1.634 ps from the linear estimate. Every run at N = 8 reads 2.30 to 2.39 ps over the five target positions and three seeds, while N = 10 and 12 read 1.28 to 1.41 ps (`signoff sim signoff/basalt_tick.toml model --corner tt --out build/chk_model_tt`, 2026-12-22, 566 s of CPU).

## Cause

The cells now give a TDC step of 9.443 ps, so the CKV period at 2.0 GHz is 52.95 steps, and PHASE_OFFSET = 1/2 puts the lock point at 26.47 steps, 0.03 step from the middle of bin 26. The error that the loop sees is then almost zero across the whole bin, and the phase wanders inside it with the DCO's noise, which is the dead zone of design review R33. It no longer comes from the period estimate. With the estimate held at the exact period the same run reads 2.416 ps, and without the dither 2.359 ps (scratch runs of 2026-12-22 on the bench's parameter file). A larger dither makes it worse (2.443 ps at ±1 step, 2.955 ps at ±4 steps), because a dither added to PHE after the TDC moves the edge by only about α times its size and cannot act as dither ahead of the quantiser.

The same happens at ss and N = 12, where the step of 12.333 ps makes the period at 3.0 GHz 27.03 steps and puts the lock point 0.01 step from the middle of bin 13. There every run reads 3.08 to 3.22 ps, against 1.68 to 1.90 ps at N = 8 and 10 (`signoff sim signoff/basalt_tick.toml model --corner ss --out build/chk_model_ss`, 2026-12-22, 633 s of CPU).

## Fix, not yet made

A lock point on a bin boundary removes it. With PHASE_OFFSET at 26/52.95 or 27/52.95 of a cycle the same runs read 1.385 to 1.393 ps, and at a quarter step from the middle of the bin 1.447 to 1.458 ps (scratch runs of 2026-12-22). The offset would have to follow the period estimate, for example as a correction of up to ½ step added through the dither's path, with hysteresis so that a slow drift of the estimate does not make it jump back and forth. That is a change to the plan and is not built. The row `random_jitter` is met (2.386 ps against 5 ps, and against the 4 ps stretch).
