# Supply bench start state

## What was seen

The supply bench gave a different tone-locked jitter at typical depending on how the ring was started, although each run was steady over its own window. The first version held ring1 at 0 V with an `.ic` during the operating point, and the second kicked the ring from its balanced operating point with a 30 ps pulse on a small pull-down.

| Start | Driver (dj_pp_ps) | CKV (dj_ckv_pp_ps) | Ring (dj_ring_pp_ps) |
|---|---|---|---|
| ring1 held at 0 V | 1.04 ps | 2.06 ps | 0.16 ps |
| Kick from the balanced point | 1.19 ps | 2.11 ps | 0.63 ps |

The open switch-side plates of the coarse and fine banks sat at very different voltages in the two runs. At 10 ns the plate of coarse bit 0 on ring1 was at 0.25 V after the held start and at 0.04 V after the kick, and it was still moving. The period drifted by 1 ps over the 40 ns window after the held start.

## Cause

The bank switches were slvt. An open plate has no DC path, so its running level is set by the switch's leakage and is reached only over many nanoseconds. The bank's supply sensitivity depends on that level, so the figure depended on the history of the plates. The DCO note on floating plates gives the same cause from the DCO bench.

## Fix

The DCO now uses rvt bank switches. With them the two starts agree at the driver within 0.01 ps, well inside the 0.2 ps allowed between start states.

| Start | Driver (dj_pp_ps) | CKV (dj_ckv_pp_ps) | Ring (dj_ring_pp_ps) |
|---|---|---|---|
| ring1 held at 0 V | 1.241 ps | 2.153 ps | 0.70 ps |
| Kick from the balanced point | 1.234 ps | 2.153 ps | 0.64 ps |

The bench now starts the ring with the DCO library's start conditions, which hold ring1 low and put the open coarse plates on ring2 at their running level, because the operating point needs them at the cold and fast corners (see the supply operating point note). With the bench in that form, each figure moves by under 0.02 ps at tt, ss and ff when the start of the fitted window is moved from 5 ns to 10, 15 or 20 ns, so the fitted drift does not leak into the tone.

## Runs

All figures are from the schematic, from stand-alone runs of the supply bench on 2026-12-20. The two tables were run at typical, the first with slvt bank switches and the second with rvt switches, before the code-line drivers were given the DCO's drive. The held start was run as a copy of the bench's deck with the kick replaced by `.ic v(xdco.ring1)=0`. The window check was run on the final bench at tt, ss and ff.
