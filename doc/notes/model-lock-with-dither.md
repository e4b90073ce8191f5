# Lock time with the dither

## What was seen

Once the model added the PHASE_OFFSET dither to PHE from the rise of its lock detector, `lock_us` at N = 8, 10 and 12 and five target positions rose from 1.51 to 1.82 µs at worst at tt, reached 3.01 µs at ff, and two cases at ss never met the lock criterion within 1,500 cycles (scratch run of 2026-12-22 on the parameter files in `tests/cases`).

## Cause

The model's lock is 32 samples in a row with |PHE| under one TDC step. The lock detector of the logic rises after 32 samples under 2 steps, usually before that count ends, and from then on PHE carried ±½ step of dither on top of a quantised error of up to ½ step. Samples at a full step were then common, and each restarted the count.

## Fix

The count is taken on PHE against the undithered PHASE_OFFSET, which is the loop's own phase error, while the filter and the lock detector still see the dithered PHE, as in the logic. The same runs then gave 1.52 µs at tt, 1.86 µs at ss and 1.47 µs at ff, every case locked, and without the dither they gave 1.51, 1.88 and 1.47 µs.
