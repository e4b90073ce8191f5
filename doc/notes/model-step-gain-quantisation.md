# Gain read from small phase steps

## What was seen

The TDC step drift case first read the loop gain from 16 DCO phase steps of exactly 4 TDC steps with alternating sign. At ss and N = 8, after the step had drifted by 7%, it read 1.108, against 1.002 from NORM_GAIN, the fine gain and the period estimate, which would fail the ±8% allowance (scratch run of 2026-12-22).

## Cause

In lock the edge sits at one place in its TDC bin, so a step of a whole number of TDC steps puts every first reading at the same place in its new bin. Their rounding error, up to ½ step of 4, is then the same on every step and is not averaged. The alternating sign does not cancel it, because the rounding is symmetric about the bin's middle.

## Fix

The steps grow from 4 to 4.875 TDC steps in eighths, two of each size with opposite signs, so the first readings spread over a whole bin. The same case then read 1.066 without noise and 1.024 with it, and every case of `tests/test_step_drift.py` lies within 0.95 to 1.04. The cocotb drift case uses the same steps.
