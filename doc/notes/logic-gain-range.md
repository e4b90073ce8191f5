# NORM_GAIN too narrow for the slowest fine gain

## What was seen

NORM_GAIN was U10.6, which stops at 1023.98 fine LSB per cycle. The transistor DCO's fine gain can fall to about 0.097 MHz per LSB at the fast corner near 2 GHz, and up to about 0.6 MHz per LSB elsewhere. The loop then needs f_REF / |K_DCO| = 250 MHz / 0.097 MHz = 2577, so NORM_GAIN has to reach at least 2600. At U10.6 it saturated at a quarter of that and the loop gain fell by the same factor.

## Cause

The format was chosen for the 200 to 1000 range of the first estimate. The decoder's weights and the filter's gain products were sized for 16 bits of gain with six fraction bits.

## Fix

NORM_GAIN is now U12.4 (0 to 4095.94 in steps of 1/16) on the same 16 bits. The decoder and the filter take the 16-bit code and shift their products up by two bits, which is the same as carrying the gain in U12.6 and keeps the filter's 2^-26 fine-LSB grid. The paths that take the gain changed as follows.

| Signal | Module | Old | New |
|---|---|---|---|
| integral weight | `tdc_decoder`, `loop_filter` | (G·R + 256) >> 9, G in U10.6, 30 bits | (G·R + 64) >> 7, G in U12.4, 27 bits |
| code weight | `tdc_decoder`, `loop_filter` | (41·G·R + 256) >> 9, 30 bits | (41·G·R + 64) >> 7, 32 bits |
| one cycle of error in the filter | `loop_filter` | G << 12 and 41·G << 12 | G << 14 and 41·G << 14 |
| offset products | `loop_filter` | G·PHASE_OFFSET and 41 times it | the same, shifted up by 2 |

The integral weight needs no more than 27 bits even at the top gain and the shortest period (8 steps), so it was narrowed from 30. The filter's 44-bit sums already held the largest code sum, under 2^41.4 at G = 4095.94 with the period estimate at 8 steps, so their width did not change.

A first version appended two zero bits to NORM_GAIN and fed 18-bit gains to the multipliers. It passed the cocotb cases, but the generic synthesis check sat in ABC for over 11 minutes of CPU and was stopped. With the shifts moved after the products, the check finished in 82 s.

The new `filter_cases` tests `gain_2600` and `top_gain` and the `period_cases` test `weights_at_high_gain` check the first step, the step per cycle, the rails at the extremes of every part of the error and the decoder's weights up to 0xFFFF. The `loop_cases` test adds a closed loop with a fine gain of 0.097 MHz per LSB (NORM_GAIN 2577.3). They ran with `make -C tests/cocotb` in Icarus 13.
