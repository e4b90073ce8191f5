# Period estimate and dither

The decoder turns the time since the rising CKV edge into the fraction ε with its running estimate of the CKV period in TDC steps, so the loop gain follows the estimate's error one to one. The TDC runs on VDD and its step moves with the supply, while the locked CKV period does not, so the estimate must keep following the pairs after lock (design review R43). It is never frozen in lock.

## Design

The estimate is a running average of the spacing of same-polarity edge pairs inside the 80-step span. Each sample with a pair moves it by 1/1024 of its error, a time constant of 1,024 samples, about 4 µs. The average is kept in U8.18, ten bits below the U8.8 estimate that the reciprocal table reads, because 1/1024 of an error under 4 steps is less than one LSB of the estimate. A word without a pair keeps the estimate. While HOLD is high for calibration every pair is loaded directly, and a word that shows the estimate too short loads twice the rise-to-fall spacing, as before (see the note Retimer-to-TDC skew, section "Failure: stale period estimate at ff and N = 8").

While LOCK is high, PHASE_OFFSET carries a dither of half a TDC step times b[k] - b[k-1], where b is bit 0 of a 16-bit LFSR (taps 16, 14, 13 and 11, seed 0xACE1). It takes the values -1/2, 0 and +1/2 step, has no dc, and its density rises as sin² of the frequency over the reference rate, so most of it lies near 125 MHz. The half step comes from the decoder's reciprocal, so it follows the estimate. The phase detector adds the dither to the base of PHE only, never to PHR or to the stored phase, and the loop filter's offset rows, which are registered a cycle ahead, take the dither of the next sample. The core's DITHER input is driven by the lock detector's output, which is in the CKR domain, and not by the LOCK pin, which also takes REF_LOSS from the watchdog's DIV64 domain. The settling and ten-cycle harnesses leave DITHER at its default of 0.

The model does the same: `loop.Tdc` averages over 1,024 pairs, `loop.Dither` is the logic's LFSR bit for bit, and `calibration.track` adds it after `loop.LockDetector` (32 samples under 2 steps, dropped after 4 over 8) has risen. The jitter runs carry it, and the linear estimate has it as its own source.

## Supply window of the TDC step

The tdc bench runs its deck again at both ends of the 0.665 to 0.735 V window, with the corner's process and temperature, and prints `step_vdd_low_ps`, `step_vdd_high_ps` and `step_window_pct`, the change across the window as a share of the corner's own step. At ss and ff one end is the corner's own supply, and that run is reused. These figures gate nothing. No locked row names them, and `tdc_span` still takes the corner's own step.

| Corner | Step at the corner (ps) | At 0.665 V (ps) | At 0.735 V (ps) | Change across the window | CPU (s) |
|---|---|---|---|---|---|
| tt | 9.452 | 9.800 | 9.234 | 6.0% | 144 |
| ss | 12.41 | 12.41 | 11.56 | 6.8% | 85 |
| ff | 7.574 | 8.110 | 7.574 | 7.1% | 103 |

The figures come from `signoff sim signoff/basalt_tick.toml tdc --corner C --out build/chk_tdc_C` on the schematic, 2026-12-22, each run alone, CPU time of the whole command. The step moves by 6 to 7% across the window, about half the 12% that the design review estimated. `tests/cases/tdc_supply_window.json` holds these figures for the drift cases below.

## Drift of the step after lock

The model case (`tests/test_step_drift.py`, `model/step_drift.py`) calibrates and locks, waits 6,000 cycles, reads the loop gain from 16 DCO phase steps of 4 to 4.9 TDC steps with alternating sign, ramps the TDC step over 4,000 cycles, waits 8,000 cycles and reads the gain again. The gain is fitted by least squares to the z-domain loop's step response (`loop.fit_gain`). At tt the step moves by the whole window each way, because the loop may lock at one end and drift to the other. At ss and ff it moves to the other end only. Each case runs without noise and with the jitter runs' noise at seed 7.

| Corner | Step change | Gain before, after (N = 8) | N = 10 | N = 12 |
|---|---|---|---|---|
| tt | -6.0% | 0.979, 1.015 | 0.962, 1.032 | 0.994, 0.974 |
| tt | +6.0% | 0.978, 0.977 | 0.961, 0.978 | 0.992, 1.012 |
| ss | -6.8% | 0.983, 1.004 | 0.951, 0.958 | 1.011, 0.991 |
| ff | +7.1% | 0.968, 0.965 | 1.003, 1.000 | 0.985, 0.980 |

The table gives the runs without noise. With noise the gains lie between 0.963 and 1.040. LOCK held in every case, and every gain is within the ±8% allowance. The figures are from `.venv/bin/python -m pytest -q -s tests/test_step_drift.py` of 2026-12-22 (28 cases, 12 s of CPU).

The cocotb case `drift_cases.tdc_step_drift_after_lock` does the same around the logic top in Icarus at tt and N = 10, with the TDC word built from the moving step. Before the drift the gain read 0.984 with the estimate at 41.355 steps against 41.298. After a 6.0% smaller step it read 0.979 with 43.785 against 43.928, and after a 6.0% larger one 1.077 with 38.934 against 38.966. LOCK held on every edge. These figures are from `python -m pytest -q -s test_rtl.py -k drift_cases` in `tests/cocotb` with the venv on the path, 2026-12-22, 91 s of CPU. The fitted gain scatters by several percent because the first readings after a step fall into whole TDC bins.

## Random jitter

The model bench runs every word and target position at three noise seeds, and `rj_rms_ps` is the worst of the 45 runs. The figures below are from `signoff sim signoff/basalt_tick.toml model --corner C --out build/chk_model_C`, 2026-12-22, on the schematic, each run with no other simulation beside it (566, 633 and 672 s of CPU at tt, ss and ff). The row applies at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| `rj_rms_ps`, worst of 3 seeds | 2.386 (N = 8) | 3.224 (N = 12) | 2.011 (N = 8) |
| `rj_seed0_ps`, `rj_seed1_ps`, `rj_seed2_ps` | 2.386, 2.385, 2.363 | 3.224, 3.199, 3.214 | 2.011, 1.999, 1.978 |
| `rj_linear_ps` | 1.634 | 2.182 | 1.234 |
| dither's share of the linear estimate at N = 10 | 0.331 | 0.426 | 0.266 |
| `bw_mhz` (lowest, highest) | 10.64 (10.24, 10.64) | 10.38 (9.98, 10.38) | 10.40 (10.08, 10.40) |
| `pm_deg` | 65.6 | 65.8 | 65.7 |
| `lock_us` | 1.652 | 1.848 | 1.568 |

The seeds move the figure by at most 1.7%. The same bench with `--parameters` on the tt parameter file of this run, on the logic and model before this change (16-pair average, no dither, one seed), gave 2.592 ps at N = 8 and up to 2.174 ps at N = 12, against 1.600 ps linear (scratch run of 2026-12-22, 20 s of CPU). The long average removed the excess at N = 12. What remains lies at one word at each corner. At N = 8 at tt and N = 12 at ss, PHASE_OFFSET falls within 0.03 step of the middle of a TDC bin, and the excess does not come from the period estimate (see the note Dead zone at N = 8 with the current cells). At ff and N = 8 the offset lies 0.21 step from the middle of its bin and the period fills 65.4 of the 80 steps, and the cause of its 2.01 ps against 0.99 ps at N = 10 was not examined. On the older tt parameter file in `tests/cases` the worst of the same 45 runs was 1.621 ps with the dither and 1.568 ps without it, against 1.556 and 1.520 ps linear (scratch run of 2026-12-22).

## Loop runs and logic bench

The settling run at tt runs this RTL with DITHER at its default of 0 (`signoff sim signoff/basalt_tick.toml settle --corner tt --out build/chk_settle_tt`, 2026-12-22, on the schematic). It gave `locked` = 1, `lock_cycle` = 36, `agreement_pct` = 2.17% and `cycles_run` = 68 from a first PHE of 0.264 cycle, and the rows `lock_corners`, `lock_typical` and `model_agreement_settle` were met. It took 1,041 s of CPU (1,122 s of wall time), with the logic bench in Icarus beside it for its first 6 minutes.

The ten-cycle run at tt also runs this RTL with DITHER low (`signoff sim signoff/basalt_tick.toml cycles --corner tt --out build/chk_cycles_tt`, 2026-12-22, 985 s of CPU). It gave `count_errors` = 0, `sign_ok` = 1 and `spur_dbc` = -53.03, and `agreement_pct` = 30.17% against the 20% limit, a row already listed in `signoff/pending`. The same command on the tree before this change gave 27.19% and -52.23 dBc (967 s of CPU, 2026-12-22). The run's output phase is the same to the fourth decimal for its first eight cycles in both, and the model's trace moved by up to 0.004 cycle, because both the model and the decoder now hold the estimate near its preset over the ten cycles instead of moving it by 1/16 of each pair. The run's three-cycle stall, which sets the figure, is unchanged.

The logic bench on the final RTL (`signoff sim signoff/basalt_tick.toml logic --corner tt --out build/chk_logic2`, 2026-12-22, 276 s of CPU, beside the ten-cycle run) gave `failures` = 0, `cal_fail_flag` = 1 and `reset_unknowns` = 0, with every figure equal to those of the run before the dither's enable moved from the LOCK pin to the lock detector. Against the sign-off run of 89e7b17, the lock times moved by at most 4 ns and the NORM_GAIN errors by at most 0.06 of a percentage point. The peak |PHE| over 64 cycles in lock went from 0.46 to 1.62 steps to 0.63 to 1.87 steps. It rose by about half a step, the size of the dither, in six of the nine cases and by 0.99 step at ss and N = 8, and it fell in two.

## What the dither does and does not do

The dither reaches the DCO only through the filter. At the high frequencies where it lies, the phase follows about α·g times the LFSR's sequence before its difference, ±¼ step, so the edge moves by about 0.04 step, not by the half step that PHE carries. In the model the period estimate in lock is therefore set by the loop's own limit cycle and the DCO's noise, with or without the dither. Over N = 8, 10 and 12, the five target positions and the three corners' parameter files, started without noise from the period preset, the estimate after 20,000 cycles was within 0.62% of the true period without the dither and within 0.62% with it (scratch run of 2026-12-22). What removed the excess at N = 12 is the long average, which holds the estimate near the mean of the spacings instead of on the last few. Neither the average nor the dither touches the dead zone that a lock point near the middle of a bin leaves. The dither is kept because design review R43 asks for it, and its cost is counted in the jitter.

## Limits

Once the period exceeds about 53 steps, the second rising edge at the lock point lies beyond the span, and pairs come only from the falling edge, which then sits within a step of FREF at the start of the word. Whether that edge shows depends on where in its step it lies, and while it does not, the estimate stays where the last pair left it. At tt and N = 8 a step 6.0% smaller puts the period at 54.9 steps, and the estimate stays at 52.8 steps, so the loop gain reads 1.037 from the estimate and 1.015 from the steps, within the allowance. At ff and N = 10 a step 7.1% smaller, beyond the supply window, left the estimate 5.2% short (gain 1.089 from the estimate). The stand-in that replaces a short estimate is active only while HOLD is high, as before.

The settling run ties DITHER low, so no transistor run has carried the dither. The cycle run was not repeated with this logic.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With the dither in PHE, the model's lock time failed at ss (two cases never locked) and reached 3.0 µs at ff | the hold count of 32 samples under one step counted the dither as phase error | counted on the error against the undithered offset (see the note Lock time with the dither) |
| The gain read from the small steps came out 1.108 at ss, N = 8, against 1.002 from the estimate | every step had the same size, so the first readings fell at one place in their TDC bins and their rounding did not average | step sizes spread over a whole step (see the note Gain read from small phase steps) |
| Every `tracking_cases` test failed with unknown FINE | Icarus applies a port's default value only to an instance, and the cases drive `loop_filter` as the top level, where `dither_next` floated | the cases drive `dither_next` to 0 |
