# SETTLE and false reference losses

## What was seen

In the first logic bench run with SETTLE (2026-12-21), the out-of-range case `outside_high` never left SETTLE, so CAL_FAIL was not raised and `logic.cal_fail_flag` read 0. That case scales the typical band tables by 0.55, which puts the mid-code ring at 1.05 GHz. The settle detector took its first reading and then started over every 50 cycles or so.

## Cause

At 1.05 GHz a DIV64 period holds 15 or 16 CKR edges. The watchdog's 4-bit Gray count then sometimes reads the same value on two DIV64 samples, and REF_LOSS rises although the reference runs. Below about 1.07 GHz of CKV this happens every few hundred nanoseconds. The sequencer restarted SETTLE's pair of readings on each such loss, so two readings never followed each other. Before SETTLE the same losses went unseen, because band search leaves the mid code after its first trial and the faster bands stay clear of 16 edges a period.

## Fix

A reference loss in SETTLE no longer restarts it. A reading across a real gap in CKR differs from the readings around it, so it only delays the agreement by one interval. The case then leaves SETTLE after 325 cycles and raises CAL_FAIL as before. The watchdog itself was left unchanged then, because every ring in the design range runs above 1.2 GHz at mid code (1.25 GHz at ss) and gives at most 13 edges a DIV64 period. A reference above every band later showed the same false losses, and the watchdog no longer depends on the ratio of the two rates (watchdog note).
