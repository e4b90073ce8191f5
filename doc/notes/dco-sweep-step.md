# Time step of the DCO sweeps

A DCO sweep (`dco.sweep`) steps the ring through a list of codes and reads each code's frequency in its own window. The largest time step is a fiftieth of a code's predicted period, limited to 3.5 ps. One transient has one largest step, so a sweep used to run every code at the step of its fastest code. At ff the band sweep holds code 0/0 at 8.8 GHz, so all 128 codes ran at 2.4 ps, though 115 of them would take 3.3 to 3.5 ps.

The sweep now splits its codes, in their order, into runs whose own steps lie within 10% of each other (`dco.step_groups`), and gives each run its own transient at the smallest step in it. A code never takes a step larger than a fiftieth of its predicted period. A new transient costs its own operating point and a 1 ns start before its first slot, so the 10% share keeps the runs few. A sweep without predicted periods (`dco.span`) stays in one transient at 2 ps. The dco bench's band sweep, the model bench's band sweep, `dco.locate` and the model's fine tables all go through `dco.sweep`. At tt and ss the fastest code (0/0) runs at 5.4 and 3.6 GHz, so every code already ran at the 3.5 ps limit and only the fast corner's band sweeps change.

| Band sweep at ff | Runs | Steps | CPU |
|---|---|---|---|
| Before | 1 | 2.4 ps | 542 s |
| After | 5 (2, 3, 4, 4 and 115 codes) | 2.4, 2.5, 2.8, 3.0 and 3.3 ps | 433 s |

The model bench's band sweep at ff (fine code 256 at every band) ran as four transients of 2, 3, 3 and 56 codes at 2.5, 2.8, 3.1 and 3.5 ps, in 230 s of CPU (`signoff sim signoff/basalt_tick.toml model --corner ff --out build/chk_model_ff`, 2026-12-22). It was not run at ff with the sweep in one transient, so its saving was not measured.

## Check against the band table at ff

The dco bench was run at ff before and after the change, with no other change to the cells or the bench (`signoff sim signoff/basalt_tick.toml dco --corner ff --out build/chk_dco_ff_before`, commit b529c8e, and `--out build/chk_dco_ff_after2`, commit 63da20d, both on 2026-12-22, each beside one other ngspice run of this work and others' runs on the machine). The bench took 910 and 800 s of CPU in all.

| Figure | Before | After |
|---|---|---|
| `fmin_ghz` (63/511) | 1.96660 | 1.96649 |
| `fmax_ghz` (0/0 at the low-VREG seed, its own 2 ps run) | 8.3394 | 8.3394 |
| `overlap_min_pct` | 38.66 (bands 15 and 16) | 39.39 (bands 7 and 8) |
| `fine_step_top_mhz` | 0.1965 | 0.1971 |
| `kdco_fine_mhz` | -0.14557 | -0.14557 |
| `creep_coarse_fine_steps`, `creep_fine_fine_steps` | 0.2009, 0.1508 | 0.2007, 0.1506 |

The lowest frequency moved by 52 ppm, against the 1.7% by which it meets its 2.0 GHz row. Over the bands from 2.0 to 3.0 GHz (bands 37 to 63) the band ends moved by -50 to -450 ppm, with a scatter of about ±300 ppm from band to band that the windows' own resolution explains (a window of 0.6 to 1.2 ns reads a frequency to about 100 to 200 ppm). The largest change is at bands 4 to 11 (6.0 to 7.5 GHz), -0.07 to -0.17%. The steps come from periods predicted from the span run without mismatch, linear in the switched capacitance, while the band sweep runs at the seed of highest VREG. There the predictions are 9 to 11% longer than the measured periods, so bands 3 to 10 ran at a 45th to 48th of their measured period. No row reads those bands. The fine tables that the model's loop uses run at the 3.5 ps limit before and after, so the model's dynamics do not move.

An intermediate run that kept codes together within 25% of each other (`--out build/chk_dco_ff_after`, commit 54d77c9, same date) ran 122 codes at 2.8 ps in 841 s of CPU, and moved the band ends by -750 to +220 ppm. Its largest changes were again at bands 3 to 11.

The bench run again at ff on the final sweep code (`--out build/chk_dco_ff_final`, commit e7498fc, same date, 821 s of CPU) wrote a band table identical to the after run's, digit for digit.
