# Settling run at ff on a TDC bin edge

## What was seen

After the fine plates of bits 3 to 6 and of the segments were held at VSS (0b02791), the settling run at ff, N = 8, no longer locked. It ran its full 200 cycles and took 3,205 s of CPU in the sign-off run of 236c251, where the sign-off run of 9477db1 locked at cycle 52 and took 1,805 s. The run itself settles: from cycle 94 on, PHE reads -0.016 TDC step, with runs of three or four readings at -1.016 steps every 12 to 30 cycles. The settling run's agreement with its model stays at 7.1% against a floor of 5.1%.

## Cause

The bench counts lock from the first cycle after which |PHE| stays under one TDC step for 32 cycles, as the model's lock time does. At ff the CKV period is 66 TDC steps, so PHASE_OFFSET, half a cycle, falls on a bin edge, and the loop hunts across that edge between bins 0 and -1, which is the case without a dead zone (note Dead zone at N = 8 with the current cells). The logic's PHE for bin -1 is then one whole step, and whether it counts as under one step turns on the last bit of the period estimate.

| Cells | Period estimate | PHE of bin -1 | Step of the TDC block | Lock |
|---|---|---|---|---|
| 9477db1, fine plates held at VDD | 66.0000 steps | -0.015137 cycle, just under one step | 0.01514 cycle | cycle 52, resting in bin -1 |
| 0b02791, fine plates held at VSS | 65.9766 steps | -0.015381 cycle, 1.016 steps | 0.01514 cycle | none in 200 cycles |

The earlier run locked while its PHE sat in bin -1 for the last 36 cycles, so its lock was decided by the same bit.

## Status

The row `lock_corners` is open at ff in `signoff/pending`. A test at a bin edge needs PHE, or the lock test, to read the centre of the bin, which moves the dead zone of the other lock points as well, so it is a change to the phase detector and the model together and is not made here.

## Runs

The sign-off run of 236c251 (`doc/runs/signoff-236c251.md`), against the sign-off run of 9477db1 (`doc/runs/signoff-9477db1.md`). A stand-alone run of the same bench at 0b02791, beside seven other runs, gave the same readings in 3,286 s. The PHE readings are from each run's `settle_log.txt`.
