# Supply bench under mismatch

## How the bench runs the seeds

The bench gives every transistor of the regulator a threshold offset (`delvtrand`) drawn from a Gaussian of sigma `sigvt` (20 mV) with fixed seeds 1 to 8, and runs the regulator alone at each seed and with no offset. Each of these runs is an operating point and an AC point at 100 MHz, with a current-mirror load of 3 mA (the DCO's largest current, with almost no conductance), and costs 1 to 3 s. The seed with the lowest rejection is then run as the tone transient, with offsets on the DCO and the driver too. The regulator's offsets are the same in both runs, and the transient's operating point holds the regulator's nodes (`.ic`) at that seed's solved state, because with mismatch the operating point of regulator, DCO and driver failed at ff from the default start and from a nodeset.

| Figure | Meaning |
|---|---|
| `vreg_rejection_db` | rejection of the 100 MHz tone at VREG in the transient at the worst seed, the locked row |
| `vreg_rejection_ac_db` | AC rejection at 100 MHz of the worst seed with the 3 mA current-mirror load |
| `dj_pp_ps` | tone-locked peak-to-peak jitter at the driver output at the worst seed, the worse of the rising and falling crossings of CLK_P - CLK_N (`dj_rise_pp_ps`, `dj_fall_pp_ps`), the locked row |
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

## Third attempt

The second attempt met the rejection row, but the dco bench at ff then put `dco.fmin_ghz` at 2.0227 GHz, over the 2.0 GHz of the row, where the first regulator gave 1.9898 GHz. The bench sweeps the bands at the seed of highest VREG, with offsets on the regulator and the DCO both. Three terms set that figure: the VREG of that seed, the DCO's own offsets at that seed, and the regulator's response to the light load at the bottom code.

| Term | First regulator (167 devices) | Second regulator (246 devices) |
|---|---|---|
| VREG without offsets | 578.89 mV | 578.90 mV |
| Seed of highest VREG | 3 | 4 |
| Its VREG | 582.90 mV (+4.0 mV) | 594.63 mV (+15.7 mV) |
| That VREG at 4.5 MHz per mV | +18 MHz | +71 MHz |
| The DCO's own offsets at that seed | +99 MHz | +78 MHz |
| `dco.fmin_ghz` | 1.9898 GHz | 2.0227 GHz |

The two terms are taken from runs of the bottom code with VREG from a source. The remaining 24 MHz, the same in both, is the difference between those runs and the band sweep with the regulator on transistors at the bottom code's load. The nominal VREG did not move. The highest seed rose by 11.7 mV, which is worth +53 MHz at the bottom code, and the DCO's draws at the new seed gave back 21 MHz, for the +33 MHz seen. The 3-sigma spread of VREG over the eight seeds rose from 21 to 25.5 mV. It is set by the input pair and the loads. At ff a common 10 mV shift on one side of the pair moved VREG by 10.0 mV, one on a side of the loads by 7.7 to 8.1 mV, and one on any other group by 0.35 mV or less. The second attempt left the pair and the loads as they were, but it placed 20 devices ahead of them, so they drew new offsets, and seed 4 drew a 1.8-sigma high one.

The bottom code (63/511) runs at 1.8493 GHz with VREG at 578.9 mV from a source and no offsets, and at 1.9390 GHz at 598.9 mV, so the slope there is 4.5 MHz per mV. Each seed's offsets on the DCO alone move it far more than VREG does. The seeds draw every device's offset in device order, so the DCO's draws at a seed change with the regulator's device count.

| DCO offsets at the bottom code, seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 246 regulator devices ahead (MHz) | -40 | -62 | +72 | +78 | -70 | +47 | -246 | -50 |
| 286 regulator devices ahead (MHz) | -58 | -24 | -19 | -33 | -7 | -118 | +3 | +79 |

With 167 devices ahead, seeds 3 and 4 gave +99 and +32 MHz. These 18 draws have a standard deviation of 83 MHz (62 MHz without seed 7), against a margin of about 130 MHz between the bottom code without offsets and 2.0 GHz. The figure of the dco bench is therefore mostly set by which draws the DCO gets at the seed of highest VREG. The regulator can only keep its own share small, which is what this attempt does. A DCO whose bottom code is less sensitive to its offsets would make the row robust, but that changes the DCO cell and was not attempted.

### What was changed

* Each side of the input pair is drawn as 40 instances of 5 fins, where it was 20 of 10. The fins and the bias are unchanged, and the pair's offset falls from 6.3 to 4.5 mV rms.
* Both sides of the PMOS load are degenerated by 400 Ω (35 to 60 mV over the corners). A 10 mV shift on a side of the loads now moves VREG at ff by 4.0 to 4.4 mV, where it moved it by 7.7 to 8.1 mV.

The third regulator has 286 transistors. The value of 400 Ω is set by the headroom at ss, where the output side keeps 118 mV from source to drain at 3 mA. Larger values push it out of saturation, and the nominal AC rejection at ss was 45.4, 34.6, 27.2 and 18.1 dB with 400, 500, 600 and 750 Ω, while tt and ff stayed at 35 dB or more. The degeneration also raised the nominal AC rejection, from 36.2 to 38.9 dB at ff and from 35.6 to 42.6 dB at tt. Its cause was not analysed.

Two operating-point failures were met at ff and were worked around in that attempt's benches:

* The regulator alone failed its operating point at ff and 2.6 mA in the dco bench's VREG solve, through gmin and source stepping, with the trouble reported at `pd_n`. It converged with `gminsteps=100`, so a failed operating point of the regulator alone was retried once with it.
* The supply bench's tone transient at ff (seed 5) failed its operating point from the `.nodeset` of the seed run. With the same nodes held by `.ic` in the operating point, it converged and ran, so a failed tone transient was run once more with the nodes held, as the dco bench does.

### Results

| Figure | tt | ss | ff |
|---|---|---|---|
| `vreg_rejection_db` (tone at VREG, worst seed) | 34.9 dB | 41.6 dB | 32.0 dB |
| `vreg_rejection_ac_db` (worst seed, 3 mA mirror load) | 32.9 dB | 33.0 dB | 31.6 dB |
| AC rejection with no offsets | 42.6 dB | 45.4 dB | 38.9 dB |
| Worst seed | 5 | 5 | 5 |
| `dj_pp_ps` at the worst seed | 1.83 ps | 2.83 ps | 1.93 ps |
| `dj_ckv_pp_ps` at the worst seed | 2.78 ps | 4.35 ps | 2.28 ps |
| VREG ripple at the worst seed | 0.18 mV | 0.08 mV | 0.25 mV |
| `vreg_offset_3sigma_mv` | 12.0 mV | 13.0 mV | 11.9 mV |
| `vreg_offset_max_mv` | -6.0 mV | 6.1 mV | -5.8 mV |
| CPU time of the bench (ngspice) | 555 s | 510 s | 587 s |

The row `supply.vreg_rejection_db` is met at every corner, by 2.0 dB at ff, and the worst seed's AC rejection with the current-mirror load is now over 30 dB at every corner too. The CPU time at ff includes the tone transient's first attempt, which failed in its operating point.

In the dco bench at ff the seed of highest VREG is again seed 4, at 584.58 mV, 5.2 mV over the 579.37 mV without offsets, and the DCO's own offsets there move the bottom code by -33 MHz.

| dco bench at ff | Second attempt | Third attempt |
|---|---|---|
| `dco.fmin_ghz` | 2.0227 GHz | 1.8659 GHz |
| `dco.fmax_ghz` | 8.42 GHz | 8.19 GHz |
| `dco.overlap_min_pct` | 38.2 % | 37.7 % |
| VREG spread over the seeds, 3 sigma | 25.5 mV | 11.8 mV |
| `fmin_vreg_3sigma_ghz` | 1.963 GHz | 1.905 GHz |
| CPU time of the bench | 2,239 s | 2,540 s |

The row `dco.fmin_ghz` is met at ff, by 134 MHz. About 33 MHz of that margin comes from this seed's DCO offsets, which change whenever the regulator's device count changes. Without them the bottom code would be near 1.90 GHz, and at the 3-sigma VREG offset with no offsets on the DCO it is 1.905 GHz. The remaining margin of about 100 MHz covers the DCO's own offsets to about one standard deviation, so the row stays sensitive to them. At ss the dco bench gave `dco.fmax_ghz` 3.4236 GHz, from the band sweep at seed 6, the seed of highest VREG, and 3.523 GHz at code 0/0 at seed 3, the seed of lowest VREG. The smallest overlap was 34.7 %, the lowest frequency 0.743 GHz and the 3-sigma VREG offset 13.4 mV, in 2,167 s of CPU (`python benches/dco.py --corner ss`). Note that the bench's CPU time at ff rose by 300 s, mostly in the VREG solve and in retries of the DCO runs, and is now over the 40 minutes allowed to the bench if its wall time matches its CPU time.

| AC figure of the third attempt, no offsets | Value |
|---|---|
| Phase margin, worst of 0.5 and 5 mA | 49.8°, 59.3°, 80.0°, 61.4° at ff, tt, ss, ss_cold |
| Cost of removing C0, worst | 9.6° (ss, 0.5 mA) |
| AC rejection at 100 MHz, 5 mA current-mirror load | 37.0, 37.6, 35.2, 35.2 dB at ff, tt, ss, ss_cold |
| AC rejection at 100 MHz, 0.5 mA | 42.7, 50.7, 32.2, 45.6 dB at ff, tt, ss, ss_cold |
| Worst rejection from 100 kHz to 200 MHz | 28.9 dB at 2 MHz (ss, 0.5 mA), where the first regulator gave 43.9 dB |
| VREG error, 0.5 and 5 mA | up to 8.3 mV (ss, 0.5 mA), where the first regulator gave 3.8 mV |
| Largest output noise density, 10 to 100 MHz | 4.99 nV/√Hz (ss, 0.5 mA), where the first regulator gave 4.53 nV/√Hz |

At ff and 4 mA the regulator's own bench gave 53.1° of margin, 37.9 dB of AC rejection at 100 MHz, 37.5 dB of tone rejection with the ring load, and VREG within 5 mV of its final value 219 ns after PD falls, with VREG_OK at 426 ns.

The cost of the degeneration is at ss and light load. The output side of the load has the least headroom there, because the pass device's small current leaves `ea_out` high, so the amplifier's gain falls. The rejection dips to 28.9 dB at 2 MHz and the VREG error grows to 8.3 mV at 0.5 mA. The rejection row, at 100 MHz with the DCO's running current, still holds at ss (41.6 dB in the tone transient), but a smaller degeneration would trade some of the VREG spread for gain at light load. The second attempt's figures at these points were not recorded, so the comparison is with the first regulator's AC runs in the note on the impedance scaler.

The AC set at ss_cold and 0.5 mA failed its operating point with the 1 TΩ shunt, in gmin and source stepping, and converged with 0.5 TΩ. The AC bench now runs a set again with 0.5 TΩ when its operating point fails, which moves VREG by under 0.5 mV through the reference node.

Runs for the third attempt (2026-12-21):

* Group shifts, seed runs and candidate loads (400 to 2,000 Ω, 20 to 40 pair instances) with the seed deck of the supply bench at tt, ss and ff. The DCO's bottom code with VREG from a source and the DCO's offsets alone, for the draws with 167, 246 and 286 regulator devices ahead, at ff.
* `python benches/supply.py --corner ff`, `--corner tt` and `--corner ss`, in that order, with the regulator as committed (CPU in the table).
* `python benches/dco.py --corner ff`, 2,540 s of CPU, then `--corner ss`, 2,167 s.
* `python benches/regulator_ac.py --corner ff --no-plot` (676 s), `python benches/regulator_ac.py --ac-only --no-plot --corner ff --corner ss --corner tt --corner ss_cold --load-ma 0.5 --load-ma 5` (295 s, ss_cold failed there before the shunt retry), and `python benches/regulator_ac.py --ac-only --no-plot --corner ss_cold --corner ss --load-ma 0.5 --load-ma 5` after it (318 s).

### Not kept yet

The third attempt was merged with its bench retries and the dco bench's time-out raised from 40 to 75 minutes, and then taken out again. In the `.ci/run` of 2026-12-21 at 75a0c5d the supply bench gave 34.9, 41.6 and 32.0 dB, the same as the stand-alone runs, the dco bench 1.180 to 5.29 GHz at tt and 0.743 to 3.42 GHz at ss, and the model bench a lock time of 1.784, 1.896 and 1.768 us. But the settling run at ff stopped before its run, because the regulator's held state (the regulator alone with the DCO's current at the preset and a 1e12 ohm shunt) failed its operating point with every node at NaN. The same deck with `gminsteps=100` added converged in 2 s, so the loop benches need the retry that the dco bench has. No whole sign-off run has been made with that retry, so the cell keeps the first regulator and `regulator_rejection` stays pending after three attempts.

The other loop runs of that `.ci/run` went through with the third regulator. The ten-cycle runs counted right and corrected with the right sign at tt, ss and ff (spur -67.3, -66.5 and -57.7 dBc, agreement 8.1%, 8.2% and 11.0%, 2,142, 2,142 and 2,398 s of CPU), and the settling runs locked at tt and ss (agreement 1.7% and 4.4%). In its dco bench at ff, `dco.fmin_ghz` was 1.8659 GHz, as in the stand-alone run. With the held state retried once with `gminsteps=100`, the settling bench at ff solved that state in 2 s and went on into its settling run (`python benches/settle.py --corner ff` of 2026-12-21 on a tree with the third regulator and the retry). It locked at cycle 88 of 120 with 3.8% agreement, in 3,385 s of CPU, against cycle 78 of 110 and 2,808 s with the first regulator in the `.ci/run` at 322d761.


## Third attempt in the cell, with the new scaler

The third attempt's amplifier (input pair of 40 instances a side, degenerated loads and bias) is back in the cell, together with a new impedance scaler (see the note on the impedance scaler): C0 of 0.25 pF on a 1:8 mirror, biased from the constant-gm reference, about half of its mirror current sourced into the drive node, and a 40 pF output capacitor in place of 75 pF. The regulator has 298 transistors. The supply bench now starts each seed's operating point from the state without mismatch, because at tt seed 1 failed its own from the default start, and the tone transient holds the worst seed's solved regulator state in its operating point, so it runs once at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| `vreg_rejection_db` (tone at VREG, worst seed) | 37.6 dB | 41.0 dB | 33.8 dB |
| `vreg_rejection_ac_db` (worst seed, 3 mA mirror load) | 34.4 dB | 33.4 dB | 32.9 dB |
| AC rejection with no offsets | 42.8 dB | 44.3 dB | 39.1 dB |
| Worst seed | 5 | 5 | 5 |
| `dj_pp_ps` at the worst seed | 1.46 ps | 2.42 ps | 1.53 ps |
| `dj_ckv_pp_ps` at the worst seed | 2.48 ps | 3.91 ps | 1.91 ps |
| VREG ripple at the worst seed | 0.13 mV | 0.09 mV | 0.21 mV |
| `vreg_offset_3sigma_mv` | 11.8 mV | 12.6 mV | 11.6 mV |
| `vreg_offset_max_mv` | -5.7 mV | 5.9 mV | -5.5 mV |
| CPU time of the bench (ngspice) | 293 s | 263 s | 307 s |

The row `supply.vreg_rejection_db` is met at every corner, by 3.8 dB at ff, where the third attempt with the earlier scaler gave 32.0 dB, and `dj_pp_ps` is 2.42 ps at most. The AC rejection with no offsets at 3 mA moved from 42.6, 45.4 and 38.9 dB to 42.8, 44.3 and 39.1 dB at tt, ss and ff. The rejection at ss and 5 mA fell from 35.2 to 31.3 dB, because the transconductor carries less current, but the bench's 3 mA load and the DCO's own current keep ss the corner with the most margin.

| dco bench | tt | ss | ff |
|---|---|---|---|
| `dco.fmin_ghz` | 1.176 GHz | 0.811 GHz | 1.836 GHz |
| `dco.fmax_ghz` | 4.932 GHz | 3.292 GHz | 7.666 GHz |
| `dco.overlap_min_pct` | 37.1 % | 36.8 % | 39.4 % |
| Seed of highest VREG, its offset | 5, +4.9 mV | 2, +8.3 mV | 4, +5.1 mV |
| VREG spread over the seeds, 3 sigma | 11.7 mV | 13.6 mV | 11.7 mV |
| `fmin_vreg_3sigma_ghz` | 1.208 GHz | 0.797 GHz | 1.899 GHz |
| CPU time of the bench | 1,033 s | 1,188 s | 1,077 s |
| of which the band sweep and the two creep runs | 594 s, 260 s | 761 s, 267 s | 616 s, 250 s |

The DCO's rows hold at every corner, `dco.fmin_ghz` at ff by 164 MHz and `dco.fmax_ghz` at ss by 292 MHz. The regulator's device count changed from 286 to 298, so the DCO's draws at each seed changed again, as described above. The seeded regulator states are now solved directly (see the note on dco bench convergence), so the VREG solve takes 3 to 17 s of CPU, no seeded run retries, and the bench stays within 20 CPU minutes at every corner, by 12 s at ss. The regulator is 298 of the deck's 449 transistors, so most of what is left is its share of the band sweep. The first runs of regulator and DCO together, before any regulator state is solved, still retry: at ff the span run fails once and `dco_load` four times before it converges from a nodeset of the regulator solved alone, and at tt `dco_load` fails three times, about 50 to 100 s in all. Their preload is an ideal current drawn from VREG at the operating point, the same kind of load that made the regulator alone fail its operating point at ff (see the note on dco bench convergence), and it was not changed.

Runs (2026-12-21, the regulator as committed, with up to three of these benches and other projects' runs beside each other, a load of about 5.5 on 8 cores): `python benches/supply.py --corner tt`, `--corner ss` and `--corner ff`; `python benches/dco.py --corner ss`, `--corner tt` and `--corner ff`, side by side (wall time within 1% of the CPU time). `signoff sim signoff/basalt_tick.toml dco --corner ss`, with every seed solved through the mirror load, gave 3.2912 GHz and 36.8 % in 978 s of CPU. `signoff sim signoff/basalt_tick.toml supply --corner ff` and `--corner ss` gave the same figures (33.76 and 41.02 dB, 1.526 and 2.42 ps, 251 and 208 s of CPU). The dco runs at ss and tt ran before the regulator alone was solved through a mirror load first, and all three before each seed was solved through it too, which changes no figure there because their operating points converged either way, and the supply run at ss before the seeds started from the state without mismatch, for the same reason. An earlier set of the same runs, with the scaler's bias at 4 times the reference and a heavier load on the machine, gave 37.1, 40.3 and 33.1 dB and 1,329, 1,482 and 1,487 s of dco CPU, with band sweeps of 755 to 988 s.

## With the start-up section and a third of the scaler current sourced

The start-up section adds devices ahead of the amplifier in the cell, so every seed draws other offsets. At seed 6 the AC rejection fell to 30.9, 27.2 and 27.8 dB at tt, ss and ff, because the transconductor's current is the difference of two mirrored currents and that seed cut it by 60% (the cause and the fix are in the note on the impedance scaler). With a third of the scaler's current sourced into the drive node and a 55 pF output capacitor, the sign-off run of 89e7b17 (`.ci/run` of 2026-12-21) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| `vreg_rejection_db` (tone at VREG, worst seed) | 36.5 dB | 40.6 dB | 32.4 dB |
| `vreg_rejection_ac_db` (worst seed, 3 mA mirror load) | 33.8 dB | 32.6 dB | 31.8 dB |
| AC rejection with no offsets | 42.0 dB | 44.3 dB | 39.2 dB |
| Worst seed | 6 | 6 | 6 |
| `dj_pp_ps` at the worst seed | 1.56 ps | 2.46 ps | 1.74 ps |
| `dj_ckv_pp_ps` at the worst seed | 2.56 ps | 3.94 ps | 2.12 ps |
| VREG ripple at the worst seed | 0.15 mV | 0.09 mV | 0.24 mV |
| `vreg_offset_3sigma_mv` | 13.1 mV | 15.1 mV | 13.2 mV |
| `vreg_offset_max_mv` | 7.9 mV | 9.7 mV | 8.5 mV |
| CPU time of the bench | 277 s | 251 s | 281 s |

Each seed's AC deck starts from that seed's regulator solved alone (`doc/notes/regulator-operating-point.md`), and every seed converged at every corner. The tone transient ran at seed 6 only.

## Tone transients at four seeds

The AC rejection of the regulator alone ranks the seeds, but the tone transient adds the DCO's and the driver's offsets, which the ranking cannot see. The bench therefore runs the tone transient at the three seeds of lowest AC rejection and at one more, the lowest-numbered seed not already among them. That seed is fixed by its number, not by any figure of the cells, so it samples the DCO's and the driver's offsets without a ranking. The rows take the worst over the four transients: the lowest tone rejection for `supply.vreg_rejection_db` and the highest driver jitter for `supply.dj_pp_ps`. `dj_ckv_pp_ps`, `dj_ring_pp_ps` and the ripple are also the worst of the four, each from whichever seed gives it. The bench prints the seeds it chose, and each seed's two row figures as `dj_pp_ps_seedN` and `vreg_rejection_db_seedN`. `worst_seed` and `rejection_worst_seed` name the seeds that set the rows.

Each tone seed first solves the DCO, the driver and the loads alone with ring1 held low, and the tone deck holds that state (see the note on the supply bench's block state).

| AC rejection at 100 MHz, 3 mA mirror load | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tt (dB) | 39.75 | 47.81 | 42.98 | 39.07 | 41.65 | 33.80 | 42.14 | 37.37 |
| ss (dB) | 39.59 | 45.24 | 43.33 | 38.48 | 43.53 | 32.57 | 42.58 | 38.81 |
| ff (dB) | 38.70 | 43.18 | 40.54 | 38.46 | 39.52 | 31.83 | 40.04 | 34.35 |

The tone transients ran at seeds 6, 8 and 4 and seed 1 at tt and ff, and at seeds 6, 4 and 8 and seed 1 at ss.

| Tone transient, rejection and driver jitter | Seed 6 | Seed 8 | Seed 4 | Seed 1 |
|---|---|---|---|---|
| tt | 36.48 dB, 1.563 ps | 40.95 dB, 1.375 ps | 43.09 dB, 1.432 ps | 43.86 dB, 1.427 ps |
| ss | 40.61 dB, 2.468 ps | 35.76 dB, 2.789 ps | 39.54 dB, 2.745 ps | 37.95 dB, 2.986 ps |
| ff | 32.43 dB, 1.742 ps | 34.89 dB, 1.354 ps | 39.38 dB, 1.007 ps | 39.55 dB, 0.858 ps |

| Figure | tt | ss | ff |
|---|---|---|---|
| `vreg_rejection_db` (worst of four) | 36.48 dB (seed 6) | 35.76 dB (seed 8) | 32.43 dB (seed 6) |
| `dj_pp_ps` (worst of four) | 1.563 ps (seed 6) | 2.986 ps (seed 1) | 1.742 ps (seed 6) |
| `dj_ckv_pp_ps` | 2.559 ps | 4.203 ps | 2.117 ps |
| VREG ripple | 0.150 mV | 0.163 mV | 0.239 mV |
| `vreg_rejection_ac_db` (lowest seed) | 33.80 dB | 32.57 dB | 31.83 dB |
| AC rejection with no offsets | 42.01 dB | 44.28 dB | 39.24 dB |
| `vreg_offset_3sigma_mv` | 13.08 mV | 15.10 mV | 13.21 mV |
| CPU time of the bench (ngspice) | 836 s | 715 s | 910 s |
| Wall time | 14.1 min | 12.0 min | 15.2 min |

Both rows hold at every corner, `supply.vreg_rejection_db` by 2.4 dB at ff and `supply.dj_pp_ps` by 3.0 ps at ss. At ss the seed of lowest AC rejection is neither the worst for the tone rejection nor for the jitter. Seed 8 rejects 4.9 dB less than seed 6 in the transient, and seed 1, fourth from the bottom of the AC ranking, gives 0.52 ps more jitter than seed 6, which the one-seed bench reported as the row (2.46 ps in the sign-off run of 89e7b17). At tt and ff seed 6 sets both rows, as before. The ring's own offsets move the jitter at ff from 0.86 to 1.74 ps over the four seeds, so one seed more would not prove the worst case either.

Each tone transient costs 170 to 230 s of CPU and the eight seed runs about 25 s together, so the bench stays inside 20 CPU minutes at every corner, by 290 s at ff. These runs had up to seven other runs beside them (a load of about 6 on 8 cores), so a run alone takes less.

Runs (2026-12-22, the bench of 11e2ea6 on the cells of b529c8e, which no later commit here changes): `signoff sim signoff/basalt_tick.toml supply --corner tt --out build/chk_supply_tt`, then `--corner ss` and `--corner ff` with their own `--out`, one at a time. CPU and wall time are from `/usr/bin/time` around each command, and agree with the bench's `cpu_s` within 3 s.
