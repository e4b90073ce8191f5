# Loop model

The loop model is a sampled loop, one step a reference cycle, that runs on parameters the `model` bench measures at its own corner. It carries the rows for bandwidth, phase margin, lock time and random jitter. Every figure it prints comes from the model, on block parameters simulated on the schematic.

## Equations

| Part | Model |
|---|---|
| Phase detector | PHE = PHR - (PHV - ε), PHR adding N a cycle, first sample aligned to PHASE_OFFSET = 1/2 |
| TDC | edge before FREF read to the middle of its step, ε from the period estimate (same-polarity pairs inside the 80-step span, each pair loaded directly during calibration, 1/1024 of each new pair a cycle in the loop) |
| Dither | while the lock detector is high, PHASE_OFFSET carries ±½ TDC step times the first difference of a 16-bit LFSR's bits, as the logic's core adds it (see the note Period estimate and dither) |
| Loop filter | integral I -= ρ·G·PHE, code = I - α·G·PHE, α = 5/32, ρ = 1/256, code rounded and clamped to 0 to 511, integrator clamped |
| Normalisation | G = NORM_GAIN/16, NORM_GAIN = 2^27/D in the logic's integer arithmetic, a failed acquisition for D ≤ 2^11 |
| Code path | a code from sample k is registered on CKR after sample k + 1, which follows FREF at the second rising CKV edge (1 + 1.5/N cycles in lock) |
| DCO | phase integrator on the measured band tables, period linear in the fine code between measured points |

In the z domain the open loop is

L(z) = (α + ρ/(1 - z⁻¹)) · g · ((1 - d)·z⁻² + d·z⁻³)/(1 - z⁻¹), d = 1.5/N,

where g is the total gain after normalisation, 1 when NORM_GAIN·KDCO equals fREF and the TDC reads its period exactly. Bandwidth is the -3 dB frequency of L/(1 + L), above its peaking, and phase margin is read at the first crossing of |L| = 1. At g = 1 and N = 8 this gives 10.26 MHz, 65.8° and 1.04 dB of peaking (9.83 MHz with d = 0). A gain of 0.92 or 1.08 gives 9.09 to 11.39 MHz over N = 8 to 12.

`model/calibration.py` holds the start-up sequence as the logic runs it, in the logic's integer arithmetic (phases in 2^-12 cycle, periods in 1/256 step):

1. Ten cycles after reset, a binary search over the six coarse bits at fine code 256. Each trial waits 6 cycles and reads the phase PHV - ε at 17 samples, and its advance over 16 cycles is the sum of the later 8 phases less the earlier 8, divided by 4, as in the logic's phase meter. A bit is kept when the DCO runs faster than N·fREF.
2. A seventh trial of the band next to the result, or of the result again, and the band whose reading is nearer the target is kept. When every band lies on one side of the target, the end band is tried at its fine rail instead, and calibration fails if the rail does not reach the target.
3. A first code from the band's reading and the nominal gain (PRESET_GAIN, 16000 by default), limited to 32 to 479.
4. Gain normalisation at the first code +32 and then -32, 32 cycles each, read the same way over 32 phases. NORM_GAIN comes from the difference D and the preset from the mean error, as in the logic. The period estimate at each summed sample is averaged and scaled to the target by the trials' mean frequency. The model then spends the cycles of the division, of the two neighbour trials and of the restart.
5. Acquisition from the preset with the period preset and the first PHE aligned to PHASE_OFFSET. Lock is the first sample of 32 in a row with |PHE| under one TDC step, and `lock_us` counts reference cycles from reset to it. PHE is taken here against the undithered PHASE_OFFSET, so the dither that starts when the lock detector rises is not counted as phase error (see the note Lock time with the dither).

While the codes are held for steps 1 to 4, the model's TDC loads every pair it sees directly, as the logic's decoder does with HOLD high. CAL_FAIL is raised when the end band's rail does not reach the target, and a preset beyond the fine range is limited to it, as in the logic. A D of 2^11 or less, or an acquisition without lock, is a failed acquisition, after which the sequence starts again from band search, and the fourth ends the calibration with both `cal_fail` and `acq_fail` set. The dynamics figures run this sequence for N = 8, 10 and 12 and five target positions within a fine step (0, 0.2, 0.4, 0.6 and 0.8 of a step), and read bandwidth and margin at each resulting total gain.

The plant takes FREF at the TDC's sampling instant and counts PHV at the retimer's decision, `retimer_skew_ps` apart (doc/notes/logic-retimer-skew.md), so the count jumps by a cycle while FREF sits between the two. The meter removes the jumps as the logic does, with a reference trained on the mean of four increments, and acquisition corrects each jump once against the previous increment. While the codes are held, the TDC replaces an estimate that the word shows too short by twice the spacing of the rising and falling edges, as the logic's decoder does.

The model still differs from the logic in these points. It reads ε from the exact time since the edge to the middle of a step, where the logic rounds F through its reciprocal table to 2^-12. It averages the period in floating point in the loop, and it takes the period estimate at a sample without the decoder's one-cycle delay. The jitter runs (`model/noise.py`) start the TDC from the exact period at the preset, not from the period preset.

## Parameters

`model/parameters.py` holds the parameters as a dataclass, written to `model_parameters.json` in the bench's run folder. `Parameters.from_json` refuses a missing file, bad JSON, a missing, unknown, non-finite or negative entry, a short band list and a band table that does not fall with the fine code.

| Parameter | Run that makes it |
|---|---|
| `band_mid_hz` | regulator and DCO, fine code 256 at all 64 bands (`dco.sweep`, one transient for each run of bands that share a time step) |
| `band_tables` | fine codes 0, 128, 256, 384 and 511 at the bands nearest 2.0, 2.5 and 3.0 GHz and their neighbours, one transient |
| `tdc_step_s` | `tdc.step`, a CKV edge run through the chain |
| `tdc_sample_delay_s` | reference buffer and TDC with CKV at 2 GHz and three FREF edges, read by the tdc bench's own step fit (its `sample_delay_ps`) |
| `retimer_decision_s` | reference buffer and counter, one FREF edge a run on the carry out of 31 at 3.15 GHz, bracketed in FREF lead to 2 ps (the capture bench's carry part) |
| `retimer_skew_s` | `retimer_decision_s` less `tdc_sample_delay_s` |
| `vreg_response` | DCO on a VREG source at the regulator's VREG and 27 mV either side, fine code ±128 about the ISF code, 4 ns windows |
| `vreg_v`, `vreg_dc_gain`, `rejection_100mhz_db` | regulator AC run from 1 Hz to 1 GHz with a current-mirror load at the DCO's current |
| `regulator_noise_v` | `.noise` of VREG with the same load |
| `kvreg_hz_per_v` | 10 mV step of a VREG source at the end of the ISF run |
| `dco_white_s2_per_s`, `dco_flicker_s2` | 48 charge kicks of 4 fC into ring1 in one transient, and `.noise` of the ring stage at 32 bias points of one cycle |

Bands without a table borrow the period slope of the nearest measured band. The timing sensitivity h(φ) of each kick is the step it leaves in every later edge of ring1, from one least-squares fit of all edges. The stage that drives ring1 is held at each bias point with its output on an ideal source, and its noise current is read through a current-controlled source. Its white part is taken at 5 GHz and its flicker part at 100 kHz. Following the impulse sensitivity approach of the reference thesis (Frequency Generation for ADPLLs in Automotive FMCW Radar using Nano-Scale CMOS, section 3.2.2), the timing error grows by 3·⟨h²·S_white⟩/2 a second, and flicker noise reaches it through 3·⟨h·√S_flicker⟩². Each of the three stages is taken as alike and independent, so ring1's ISF stands for all three. The reference carries -150 dBc/Hz, flat.

## Random jitter

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in transient. The bench runs 2^16 reference cycles after 3,000 cycles of settling, with the DCO and regulator noise added to the DCO's phase and the reference noise as FREF timing error, each drawn from its spectrum with a fixed seed. The output phase is the DCO's true phase at each FREF against an ideal clock, and its Welch density (segments of 2^15 cycles, Hann window) is integrated from 10 kHz to 100 MHz. The run is made at N = 8, 10 and 12, at the five target positions and at three noise seeds, and `rj_rms_ps` is the worst of the 45 runs, with the worst of each seed printed as `rj_seedK_ps`. PHASE_OFFSET carries the logic's dither once the lock detector has risen, so its noise is in the figure. Beside it, `rj_no_quantiser_ps` is the same run with an exact TDC and an unrounded fine code, and `rj_linear_ps` integrates the sources through the linear transfers, with the TDC quantisation as white noise of step²/12 and the dither as the first difference of random signs of a quarter step (`rj_linear_nN_dither_ps`). The run without quantisers has no dither.

Note that the output phase is sampled once a reference cycle, so DCO noise above 125 MHz folds back into the band. The model does not correct for it.

## Figures

Run the bench stand-alone at a corner, or through signoff:

```
python benches/model.py --corner tt
signoff sim signoff/basalt_tick.toml model --corner tt
```

`--parameters FILE` runs the model alone on a parameter file from an earlier run (stand-alone only), and `--plot PATH` writes the phase-noise plot there as well as in the run folder.

| Figure | Meaning |
|---|---|
| `bw_mhz` | of the lowest and highest bandwidth over N and target positions, the one nearer its bound |
| `bw_min_mhz`, `bw_max_mhz` | lowest and highest bandwidth |
| `pm_deg` | lowest phase margin |
| `lock_us` | longest lock time from reset. A case that does not lock within 1,500 cycles of acquisition counts the whole run, and is counted in `unlocked_cases` |
| `gain_error_min`, `gain_error_max` | total loop gain after normalisation, 1 being exact |
| `period_estimate_error_max_pct` | largest error of the TDC's period estimate at the end of acquisition |
| `eps_lock_max_steps` | largest distance of the true ε at lock from PHASE_OFFSET, in TDC steps (design review R2) |
| `retimer_skew_ps` | retimer's decision less the TDC's sampling instant that the plant carries, printed with its source |
| `tdc_sample_delay_ps`, `retimer_decision_ps` | the two instants after FREF at the reference buffer's output |
| `vreg_response_ghz`, `vreg_response_fine_step_khz` | frequency and fine step of the VREG response's code at the measured VREG |
| `vreg_response_frequency_minus_27mv_pct` and the like | change of that frequency and fine step at VREG ± 27 mV, in percent |
| `rj_rms_ps` | worst time-domain jitter with both quantisers over N, positions and three noise seeds, and its N, position and seed |
| `rj_seedK_ps` | worst time-domain jitter at seed K over N and positions |
| `rj_no_quantiser_ps`, `rj_linear_ps` | the run without quantisers and the linear estimate, worst over N |
| `rj_linear_nN_SOURCE_ps` | each source's share of the linear estimate |
| block figures | band range, fine gain of each tabled band at mid code, TDC step, VREG, rejection at 100 MHz, VREG and VDD sensitivity of the DCO, ISF rms, DCO phase noise at 1 MHz, VREG noise at 10 MHz |

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| `bw_mhz` (min, max) | 10.47 (9.64, 10.47) | 9.60 (9.60, 10.37) | 10.73 (9.94, 10.73) |
| `pm_deg` | 65.8 | 65.7 | 65.8 |
| `lock_us` | 1.83 | 1.88 | 1.46 |
| `gain_error_min`, `gain_error_max` | 0.964, 1.023 | 0.961, 1.008 | 0.977, 1.041 |
| `period_estimate_error_max_pct` | 1.6 | 0.7 | 0.6 |
| `eps_lock_max_steps` | 0.78 | 0.93 | 0.95 |
| `rj_rms_ps` | 2.63 (N = 10) | 3.51 (N = 8) | 2.24 (N = 12) |
| `rj_no_quantiser_ps` | 1.19 | 1.63 | 0.88 |
| `rj_linear_ps` | 1.52 | 2.05 | 1.15 |
| TDC step | 9.69 ps | 12.81 ps | 7.73 ps |
| Band mid frequencies | 1.19 to 4.64 GHz | 0.78 to 3.09 GHz | 1.89 to 7.19 GHz |
| Rejection at 100 MHz | 45.6 dB | 50.9 dB | 42.6 dB |
| DCO gain from VREG | 6.50 GHz/V | 6.03 GHz/V | 6.19 GHz/V |
| DCO gain from VDD through the regulator | 5.13 MHz/mV | 4.75 MHz/mV | 4.89 MHz/mV |
| ISF rms | 0.313 ps/fC | 0.465 ps/fC | 0.203 ps/fC |
| DCO phase noise at 1 MHz | -97.8 dBc/Hz at 2.50 GHz | -94.9 dBc/Hz at 2.50 GHz | -100.8 dBc/Hz at 2.50 GHz |
| VREG noise at 10 MHz | 3.2 nV/√Hz | 4.2 nV/√Hz | 2.5 nV/√Hz |
| CPU time of the whole bench | 429 s | 355 s | 473 s |

Every column comes from `python benches/model.py --corner CORNER` of 2026-12-20, with the calibration described above, on a machine shared with other runs. The same bench with `--parameters` on each run's parameter file gives the same model figures in 35 to 40 s of CPU, because it repeats no block simulation. Every model row is met at all three corners. Lock is the row with the least margin, 0.12 us at ss. The plot `doc/plots/phase_noise_tt.png` was drawn from the tt parameters with `--parameters` and `--plot`.

At tt the time-domain jitter is well above the linear estimate. In lock the DCO's own noise moves its phase by about 0.3 ps a reference cycle, far less than the 9.7 ps TDC step, so the loop sees no error while the phase wanders inside one step. That wander is the flat part of the run's density below 1 MHz in the plot.

At ff and N = 8 the CKV period at 2.0 GHz is 64.7 steps of the 80-step span, so a same-polarity pair is seen only while an edge lies within 15 steps of FREF. With a period estimate that followed the pairs at 1/16 a pair through calibration, the estimate ended 13 to 24% low, the loop locked where no pair fits the span and never recovered, and the bandwidth reached 18.1 MHz. The logic now loads every pair directly while the codes are held and starts the loop from a period preset taken during gain normalisation, and the model does the same. The calibration accuracy note describes the preset and its figures before and after.

## With the retimer skew

The bench with `--parameters` on the parameter files in `tests/cases` was run on 2026-12-21 at each corner, once with the model of commit 9f0bde7 and once with the skew, the four-increment meter and the decoder's half-period estimate (`python benches/model.py --corner C --parameters tests/cases/logic_parameters_C.json`, 36 to 48 s of CPU each). The figures that moved are below, and the jitter figures moved by less than 1%.

| Figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| `retimer_skew_ps` | -51.1 | -68.0 | -31.6 |
| `bw_min_mhz`, `bw_max_mhz` | 9.64, 10.47 then 9.63, 10.34 | 9.60, 10.37 then 9.57, 10.30 | 9.94, 10.73 unchanged |
| `lock_us` | 1.83 then 1.76 | 1.88 then 2.00 | 1.46 unchanged |
| `gain_error_min`, `gain_error_max` | 0.964, 1.023 then 0.964, 1.006 | 0.961, 1.008 then 0.959, 1.003 | 0.977, 1.041 unchanged |
| `eps_lock_max_steps` | 0.78 then 0.81 | 0.93 then 0.94 | 0.95 then 0.70 |
| `rj_rms_ps` | 2.63 then 2.61 | 3.51 then 3.50 | 2.24 unchanged |

At ss the lock time of N = 8 at position 0 went from 1.876 to 2.000 us, which meets the specification's 2 us with no margin. With the skew at zero the same case locks at 1.876 us, so the skew moves it. The retimer then takes a different CKV edge on some acquisition samples, so CKR and the code change move by a CKV period, and the loop reaches the same code along a slightly different path. In both runs |PHE| then dwells at one TDC step for many cycles before 32 samples in a row fall under it, so the lock time depends on small changes of the path.

## With measured instants

The bench was run at each corner with the TDC's sampling instant, the retimer's decision and the VREG response measured in its block stage, and with the band sweep split by time step (`signoff sim signoff/basalt_tick.toml model --corner C --out build/chk_model_C`, 2026-12-22, the runs listed in the note Sampling instant and retimer decision in the model bench). Every model row is met at all three corners.

| Figure | tt | ss | ff |
|---|---|---|---|
| `retimer_skew_ps` (measured) | -47.88 | -70.39 | -32.12 |
| `bw_mhz` (min, max) | 10.65 (10.18, 10.65) | 10.38 (10.05, 10.38) | 10.42 (10.11, 10.42) |
| `pm_deg` | 65.6 | 65.8 | 65.7 |
| `lock_us` | 1.70 | 1.82 | 1.79 |
| `gain_error_min`, `gain_error_max` | 1.001, 1.028 | 0.990, 1.021 | 1.000, 1.012 |
| `eps_lock_max_steps` | 0.80 | 1.04 | 0.83 |
| `period_estimate_error_max_pct` | 0.74 | 1.21 | 1.34 |
| `rj_rms_ps`, `rj_no_quantiser_ps`, `rj_linear_ps` | 2.59, 1.30, 1.60 | 3.51, 1.78, 2.14 | 2.04, 0.95, 1.21 |
| `tdc_step_ps` | 9.44 | 12.33 | 7.64 |
| Band mid frequencies | 1.20 to 5.18 GHz | 0.78 to 3.43 GHz | 1.89 to 8.04 GHz |
| CPU of the block runs, of the whole bench | 580 s, 601 s | 638 s, 658 s | 630 s, 650 s |

The block runs take nearly all of the time, and the DCO tables 446 to 503 s of it. The three new block runs together cost 68 to 74 s a corner. Each bench ran beside one other ngspice run of this work and others' runs on the machine, so alone each should take somewhat less, inside the 20 minutes that a bench may take alone.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The first linear model gave 8.2 MHz and 75° at N = 8 | The open loop applied a code one cycle early, (1 - d)·z⁻¹ + d·z⁻² in place of (1 - d)·z⁻² + d·z⁻³ | The time-domain loop, which registers the code on the next CKR, was compared with the z-domain error transfer in a test and disagreed by 15% of the first error. The transfer was corrected, and the test now holds them within 1% |
| The total gain after normalisation spread by about ±10% at tt and ss, where the architecture expects KDCO to about 0.5% and allows ±8% | Mostly the period estimate during the gain trials, which still carried earlier bands and scaled ε at the ends of each trial, and then the TDC step at each end of a trial's advance | Every pair loaded directly during calibration, and the split-half phase meter. The spread is now 0.961 to 1.041 |
| The period estimate locked up low at ff and N = 8 (see Results) | The estimate lagged from band search, and no same-polarity pair fits the span at the lock point that the low estimate sets | Every pair loaded directly during calibration, and a period preset from the gain trials scaled to the target |
