# Supply bench under mismatch

## How the bench runs the seeds

The bench gives every transistor of the regulator a threshold offset (`delvtrand`) drawn from a Gaussian of sigma `sigvt` (20 mV) with fixed seeds 1 to 8, and runs the regulator alone at each seed and with no offset. Each of these runs is an operating point and an AC point at 100 MHz, with a current-mirror load of 3 mA (the DCO's largest current, with almost no conductance), and costs 1 to 3 s. The seed with the lowest rejection is then run as the tone transient, with offsets on the DCO and the driver too. The regulator's offsets are the same in both runs.

| Figure | Meaning |
|---|---|
| `vreg_rejection_db` | rejection of the 100 MHz tone at VREG in the transient at the worst seed, the locked row |
| `vreg_rejection_ac_db` | AC rejection at 100 MHz of the worst seed with the 3 mA current-mirror load |
| `dj_pp_ps` | tone-locked peak-to-peak jitter at the driver output at the worst seed, the locked row |
| `worst_seed`, `mismatch_seeds`, `sigvt_mv` | the seed run as a transient, the number of seeds and the sigma |
| `vreg_offset_3sigma_mv` | three times the standard deviation of VREG over the seeds |
| `vreg_offset_max_mv` | the largest VREG offset from the run with no offsets |

The AC figure is stricter than the transient, because the ring's conductance helps the regulator. It ranks the seeds, and it is printed beside the row so that a regulator that only passes with the ring's help can be seen.

## What was seen

With the regulator as it stood, every matched device a single instance, seed 3 at tt rejected 16.1 dB at 100 MHz and seeds 6 and 7 22.8 and 24.3 dB, against 36.7 dB with no offsets. Offsets applied one group at a time showed the constant-gm reference as the cause (18.5 dB from its four devices alone), then the amplifier's tail. Their currents follow the offsets exponentially in weak inversion, the amplifier's tail current moves far from nominal, and the amplifier loses the balance that makes its output follow VDD (see the note on the regulator's supply coupling). The VREG offsets reached -17 mV.

## Fix

Every matched device of the regulator is drawn as parallel instances: the reference's four devices as 8 or 10 each (with its ratio raised from 1:4 to 1:8 for a larger difference voltage), the tail as 10, the input pair as 20 a side, the loads as 15 a side, the transconductor as 10 and the scaler's bias mirror as 4 and 8. Each instance's 20 mV then averages as a larger device would. The regulator has 167 transistors where it had 41.

With the fix the 3-sigma VREG offset is 21 mV at every corner, and the worst AC rejection over the seeds is given below.

| Figure | tt | ss | ff |
|---|---|---|---|
| `vreg_rejection_db` (tone at VREG, worst seed) | 30.3 dB | 31.4 dB | 28.9 dB, fails the 30 dB row |
| `vreg_rejection_ac_db` (worst seed, 3 mA mirror load) | 28.5 dB | 26.6 dB | 28.1 dB |
| AC rejection with no offsets | 36.7 dB | 34.2 dB | 37.1 dB |
| Worst seed | 3 | 3 | 5 |
| `dj_pp_ps` at the worst seed | 1.41 ps | 1.98 ps | 2.55 ps |
| `dj_ckv_pp_ps` at the worst seed | 2.25 ps | 3.60 ps | 2.83 ps |
| VREG ripple at the worst seed | 0.31 mV | 0.27 mV | 0.36 mV |
| `vreg_offset_3sigma_mv` | 21.5 mV | 21.5 mV | 21.0 mV |
| `vreg_offset_max_mv` | -16.8 mV | -18.1 mV | -16.3 mV |
| CPU time of the bench (ngspice) | 237 s | 212 s | 310 s |

Before this change the bench ran the transient once with no offsets and printed no rejection figure. Its figures were `dj_pp_ps` 1.41, 2.68 and 0.75 ps and a VREG ripple of 0.052, 0.028 and 0.073 mV (46, 51 and 43 dB) at tt, ss and ff, in 161, 159 and 189 s of CPU time. At ff the worst seed's offset of -16 mV raises the jitter from 0.75 to 2.55 ps, still within the 6 ps row.

## Open point

The row `supply.vreg_rejection_db` fails at ff by 1.1 dB, at seed 5, whose VREG is 16 mV low. The worst seed's AC rejection with the current-mirror load is under 30 dB at every corner. Each group of devices (reference, tail, scaler, chain) still costs 2 to 4 dB at the worst seeds, and the regulator's nominal rejection at ss (34.2 dB at 3 mA) leaves little room for them.

## Runs

Seed runs cut from the bench, with offsets on one group of devices at a time, at tt and ss on 2026-12-20. The results table is from `python benches/supply.py --corner tt`, `--corner ss` and `--corner ff` on the same day, with the regulator as committed. The figures before the change are from the same command on the regulator before it, on the same day.

## Second attempt

At ff the worst seed was 5 (28.1 dB AC, 16 mV low). Offsets were applied to one group of devices at a time, and then as a common 7 mV shift per group, at ff with no other offsets. The tail current sets the amplifier's gain at 100 MHz, and the rejection follows it at about 3 dB for a factor of 1.4 (162, 242 and 343 µA gave 34.3, 37.1 and 40.1 dB). Every device that sets the tail current therefore counts. The reference's NMOS diode, its PMOS mirror and the tail gave 1.7 to 2.9 dB each of the spread, about 4.2 dB together, against 0.1 to 0.8 dB for the input pair, the loads, the chain and the scaler.

Three changes were made to the regulator:

* Both sides of the reference's PMOS mirror are degenerated by 3 kΩ.
* The tail has its own copy of the reference current, through 10 PMOS instances from `bias_p` into a 40-fin diode with 4 kΩ under it, and 400 Ω is placed under the tail. The `bias` line of the comparator is unchanged.
* The chain (diode 5, mirror 20, gate diode 10, pass device 10) and the scaler's diode and mirror (4 and 16) are drawn as parallel instances. The regulator now has 246 transistors.

The spread from the bias devices fell to about 2 dB. The tail current fell from 242 to 215 µA at ff and the nominal AC rejection from 37.1 to 36.2 dB, and the margin at ff and 0.5 mA rose from 47.8° to 50.2°. Seed 5 is the worst seed at every corner.

Two start-up failures were met and fixed in the benches:

* The tone transient at ff did not start. Its operating point failed with the DCO and driver attached at seed 5 (gmin and source stepping both failed). The seed run now writes the regulator's node voltages, and the transient takes those of the worst seed as a `.nodeset`. The circuit and its offsets are unchanged, and at tt, which started without it, the nodeset left the figures as they were (32.92 dB and 1.49 ps both ways).
* The AC bench's operating point failed at ss_cold and 5 mA. It converged once the AC bench used `rshunt=1e12`, as the supply bench already does.

| Figure | tt | ss | ff |
|---|---|---|---|
| `vreg_rejection_db` (tone at VREG, worst seed) | 32.9 dB | 33.5 dB | 31.5 dB |
| `vreg_rejection_ac_db` (worst seed, 3 mA mirror load) | 30.9 dB | 28.6 dB | 31.0 dB |
| AC rejection with no offsets | 35.6 dB | 32.6 dB | 36.2 dB |
| Worst seed | 5 | 5 | 5 |
| `dj_pp_ps` at the worst seed | 1.49 ps | 2.64 ps | 1.51 ps |
| `dj_ckv_pp_ps` at the worst seed | 2.40 ps | 4.15 ps | 1.83 ps |
| VREG ripple at the worst seed | 0.23 mV | 0.21 mV | 0.27 mV |
| `vreg_offset_3sigma_mv` | 26.1 mV | 25.7 mV | 25.5 mV |
| `vreg_offset_max_mv` | 16.2 mV | 15.7 mV | 15.7 mV |
| CPU time of the bench (ngspice) | 356 s | 275 s | 359 s |

The row `supply.vreg_rejection_db` is now met at every corner, by 1.5 dB at ff, and `dj_pp_ps` stays within 6 ps. The bench's CPU time rose from 237, 212 and 310 s to 356, 275 and 359 s at tt, ss and ff, mostly in the transient of the larger regulator. The worst seed's AC rejection with the current-mirror load is still under 30 dB at ss. The 3-sigma VREG offset rose from 21 mV to between 25.5 and 26.1 mV. It is set by the input pair and the loads, which were not changed, and the sample spread of eight seeds moves with the device order.

| AC figure of the second attempt | Value |
|---|---|
| Phase margin, ff, 0.5 and 5 mA | 50.2°, 53.4° (was 47.8°, 51.2°) |
| Phase margin, tt, ss, ss_cold, worst of 0.5 and 5 mA | 58.8°, 74.0°, 61.6° |
| Cost of removing C0, worst | 8.5° (ff, 0.5 mA) |
| Quiescent current, 0.5 to 5 mA | 0.82 to 2.72 mA |
| AC rejection at 100 MHz, 5 mA current-mirror load, no offsets | 28.3, 33.1, 33.4, 34.8 dB at ss, tt, ss_cold, ff (ss was 29.4 dB) |
| VREG error, 0.5 and 5 mA | -0.3 to +2.8 mV |

The scaler's share was not changed, so removing C0 still costs under 10°.

At ff and 4 mA the regulator's own bench gave 53.6° of margin, 35.5 dB of AC rejection at 100 MHz, 35.2 dB of tone rejection with the ring load, and VREG within 5 mV of its final value 218 ns after PD falls (`python benches/regulator_ac.py --corner ff --corner ss --corner tt`, stopped after ff for time, so ss and tt have no transient figures and the rejection plot still shows the first attempt's regulator).

Runs for the second attempt (2026-12-20): group and shift runs of the seed deck at ff; `python benches/regulator_ac.py --ac-only --no-plot --corner ff --corner ss --corner tt --corner ss_cold --load-ma 0.5 --load-ma 5` (ss_cold again after `rshunt=1e12` was added); `python benches/supply.py --corner ff`, `--corner ss` and `--corner tt` with the regulator as committed.

## Second attempt not kept

The second attempt was merged and then taken out again. In the dco bench at ff, with the second regulator, the band sweep at the seed of highest VREG put the lowest band at 2.0227 GHz, over the 2.0 GHz that `dco.fmin_ghz` must reach, where the first regulator gave 1.99 GHz (`python benches/dco.py --corner ff`, 2026-12-21, 2,239 s of CPU, with the convergence attempts of the note on the dco bench). The seeds draw every device's offset in device order, so the larger regulator also changed the DCO's draws at each seed, and the DCO's range at ff has almost no margin at the bottom. The cell therefore keeps the first regulator, and `regulator_rejection` stays pending at 28.8 dB at ff. Meeting both rows needs more range at the bottom of the DCO at ff as well as the second regulator's bias. The loop runs of 2026-12-21 quoted in the notes on loop CPU time and on the ten-cycle run at ss ran with the second regulator.
