# Logic bench around the model

The logic bench runs the logic top `basalt_tick_logic` in Icarus with its loops closed around the model's plant (`model.plant.Plant`), which holds the DCO band tables, the TDC step and the counter at one corner. Every figure it prints comes from the RTL and the model, none from a transistor run.

Each reference cycle of the plant drives the logic as the counter and TDC would. The plant's FREF is the TDC's sampling instant, and the retimer decides which CKV edge follows FREF at its own instant, the skew later (earlier when negative), as in the circuit:

| Input | When | Value |
|---|---|---|
| TDC_Q | 150 ps after FREF | the plant's thermometer word, bit k holding CKV k steps before the sampling instant |
| PHV | 20 ps before CKR | the count through the first rising CKV edge after the retimer's decision |
| CKR | second rising CKV edge after the retimer's decision, high for 2 ns | the retimed reference |
| DIV64 | wherever the running count crosses a multiple of 32 | the counter's free-running CKV/64 output |

A CKV edge between the two instants is therefore counted in PHV and not seen in the word, or the other way round. Every case takes its corner's skew (`model.plant.retimer_skew`), measured in the model bench's block stage and carried by the plant table: -47.9 ps at tt, -70.4 ps at ss and -32.1 ps at ff.

The codes that the logic drives after a CKR edge reach the plant from that edge on. PHV holds the count taken once a cycle, and DIV64 keeps clocking the watchdog while FREF is stopped. The bench checks every output for X or Z on every CKR edge of a case, from the first, which comes while RST_N is still low.

## Running it

You can run the whole bench, one case of it, or its rows through signoff:

```
python benches/logic.py
python benches/logic.py --case drift_across_the_carry
python benches/logic.py --case target_across_a_band --sweep-corners tt,ss,ff
python benches/logic.py --case starting_phase --phase-runs tt:10,ff:8
signoff sim signoff/basalt_tick.toml logic
```

The bench builds the RTL, runs the cases in `tests/cocotb/model_cases.py`, and prints `name = number` lines. It exits non-zero when Icarus or cocotb is missing, when the simulation ends without its results, or when a figure that a row needs was not recorded. A check that fails is printed as a listed miss and counted in `failures`. A cocotb test that fails without a failed check, or that did not run, also counts as one failure. The bench runs once, without corners, because RTL has no process, supply or temperature. It reads the three corners' parameters itself.

## Parameters

The parameter files in `tests/cases` are made by `make plant-tables` (`benches/plant_tables.py`), which runs the model bench at tt, ss and ff and stamps each table with the hashes of every file that run read. The bench refuses a table whose inputs have changed (the note on the plant tables and their stamp). The run that wrote each is named in its `extra.source` field.

| Corner | Run that wrote the parameters | Band mid frequencies | TDC step | Retimer skew |
|---|---|---|---|---|
| tt | `python benches/plant_tables.py --corner tt`, 2026-12-22 | 1.20 to 5.18 GHz | 9.44 ps | -47.9 ps |
| ss | `python benches/plant_tables.py --corner ss`, 2026-12-22 | 0.78 to 3.43 GHz | 12.33 ps | -70.4 ps |
| ff | `python benches/plant_tables.py --corner ff`, 2026-12-22 | 1.89 to 8.04 GHz | 7.64 ps | -32.1 ps |

The skew is the retimer's decision less the TDC's sampling instant, both measured in the model bench's block stage, so every case at a corner, the starting-phase sweep included, runs with it.

The measured bands overlap by about 50%. The cases at 40% and 25% overlap keep a corner's fine gain and space all 64 bands evenly in load, with the period linear in the load. The fine gain is taken from the measured band nearest the target, and the target is placed at a chosen fraction of the spacing from one band's middle to the next. The drift case also widens the 31 to 32 boundary by 7.1% of a band step, as the binary coarse bank does. At 25% overlap a band step is 384 fine LSBs, so the bands span far more than the real DCO. Only the ff gain puts band 31 near 3 GHz with every band at a positive period, so the drift case runs at ff.

## Cases

| Case | Stimulus | Checks |
|---|---|---|
| `reset_to_lock` | each corner's tables at N = 8, 10 and 12, from reset | TRACK with LOCK, no CAL_FAIL, the band with the nearest mid frequency (either when the two differ by under 2 MHz), HOLD low after SETTLE, LOCK within 2 µs of the end of SETTLE, NORM_GAIN within 8% of fREF over the local fine gain, LOCK held for 32 cycles, no unknown output |
| `starting_phase` | tt tables at N = 10 (or each `--phase-runs` corner and word) from reset, CKV starting at 0, 1/8, ... 7/8 of a cycle against FREF. every phase takes the corner's measured skew | TRACK with LOCK, no CAL_FAIL, nearest band, HOLD low after SETTLE, LOCK within 2 µs of the end of SETTLE, NORM_GAIN within 8% of fREF over the local fine gain, LOCK held for 32 cycles, no unknown output. Each case prints its phase, skew and its source, NORM_GAIN error and lock cycle |
| `target_across_a_band` | tt gain (or each corner's with `--sweep-corners`), 40% and 25% overlap, N = 8 and 12, target at 0.2, 0.5 and 0.8 of a band spacing | START reached, no CAL_FAIL, nearest band, preset within 100 to 412 at 40% and within 62 to 450 at 25% |
| `reference_outside_every_band` | tt tables scaled by 1.9 at N = 8 (target below every band) and by 0.55 at N = 12 (above every band); the tt tables with the reference at 500 MHz and N = 12 (`outside_fast_reference`, 6 GHz asked for, the parked DCO near 16 CKR edges a DIV64 period) | CAL_FAIL, codes parked at 32 and 256, LOCK low, no unknown output; for the 500 MHz reference, 6 µs after reset, STATE FAIL, CAL_FAIL high and REF_LOSS low, with FAIL held and no REF_LOSS since it was first reached |
| `reference_stopped` | tt at N = 10, FREF stopped 1 µs after lock for 1 µs, then restored | LOCK falls within 150 ns, REF_LOSS rises, then clears, relock within 2 µs of the return, HOLD low through the loss |
| `power_down_pulse` | tt at N = 10, PD high for 200 ns after lock | LOCK low and HOLD high at once, codes at mid and HOLD high during PD, relock within 2 µs of the end of the SETTLE that follows PD, HOLD low after it |
| `reset_during_vreg_ramp` | tt at N = 10, RST_N released while VREG rises from 80% of its level with a 150 ns time constant, the DCO moved by the measured KVREG, VREG_OK 100 ns after VREG passes 84% | STATE WAIT, codes at mid and HOLD high on every CKR edge while VREG_OK is low, then the nearest band of the settled DCO, lock, no unknown output |
| `drift_across_the_carry` | ff gain, 25% overlap, N = 12, lock in band 31, then the free-running frequency rises by 1.5 fine ranges of band 31 over 20 µs | LOCK held at every edge, bands 31 then 32, peak \|PHE\| under 8 TDC steps, NORM_GAIN within 8% at the end, with its error at lock recorded beside it |
| `control_word_refused` | writes of N = 7 and 13 after N = 10 | PSLVERR and CFG_ERR, N reads 10, CFG_ERR cleared by a write of 1 to STATUS bit 3 |

Every start from reset passes through SETTLE, which lasts 325 cycles (1.30 µs) on the bench's steady supply at every N, because it measures the DCO at mid code whatever N is. Each case records its lock time from the release of RST_N with SETTLE included, and SETTLE's time beside it. The 2 µs check counts from the end of SETTLE, where calibration starts, so it holds calibration and acquisition to the budget that the model's lock time covers. The bench prints both for every case that locks.

The sweep places the target at the measured band nearest it, but at band 40 or below, because a higher band at 25% overlap would leave band 0 at a negative period. Bands that overlap by a share o of the fine range lie (1 - o) of the range apart, so a target midway between two band middles sits (1 - o) / 2 of the range from the nearer one. The preset of a reachable target therefore lies within 0.5 ± (1 - o) / 2 of the 512-code range, which at the specification's least overlap of 25% comes to 12.5% of the range from a rail, and the middle 70% holds only from 30% overlap up. The sweep checks that window, widened by the two codes to which the gain cases hold the preset, and inside band tracking's thresholds of 32 to 479: codes 100 to 412 at 40% and 62 to 450 at 25%. The target at 0.5 of a spacing is the midway case, whose ideal presets are 102.4 and 64.

## Figures

| Figure | Meaning |
|---|---|
| `failures` | failed checks, plus cocotb tests that failed without one or did not run |
| `cal_fail_flag` | 1 when CAL_FAIL was raised in both scaled-band cases and the 500 MHz case ended in FAIL with CAL_FAIL high and REF_LOSS low, else 0 |
| `reset_unknowns` | outputs found X or Z on CKR edges from reset, summed over every case |
| `reset_C_nN_lock_us` | time from the release of RST_N to LOCK at corner C and word N, SETTLE included |
| `reset_C_nN_settle_us` | the part of that time spent in SETTLE (every case that locks from reset records its `settle_us`) |
| `reset_C_nN_norm_gain_error_pct` | error of NORM_GAIN against fREF over the local fine gain, at lock |
| `reset_C_nN_peak_phe_steps` | peak \|PHE\| in TDC steps over the 32 cycles after lock |
| `phase_C_nN_K_norm_gain_error_pct`, `phase_C_nN_K_lock_us` | the same for starting phase K/8 |
| `phase_norm_gain_error_worst_pct` | NORM_GAIN error of largest magnitude over the starting phases, with its sign |
| `fref_stop_lock_fall_ns`, `fref_stop_relock_us`, `pd_pulse_relock_us` | reference-loss and power-down timing |
| `pd_pulse_relock_settle_us` | time in SETTLE after the PD pulse, part of `pd_pulse_relock_us` |
| `vreg_ramp_vreg_at_ok_pct` | VREG in percent of its level when VREG_OK rises |
| `drift_norm_gain_error_pct` | NORM_GAIN error at lock, before the drift |
| `drift_peak_phe_steps` | peak \|PHE\| in TDC steps over the drift |
| `drift_norm_gain_error_after_pct` | NORM_GAIN error at the end of the drift |
| `cpu_s` | CPU time of the bench and the simulator |

## Results

The run `python benches/logic.py` of 2026-12-22, on the plant tables made at 8aea0f0 and the watchdog that copies a DIV64 request on CKR, gave `failures = 0`, `cal_fail_flag = 1` and `reset_unknowns = 0` in 337 s of CPU (`cpu_s`), beside the cocotb suite and one ngspice run. The lock times below run from the release of RST_N and include SETTLE, which took 1.30 µs in every case on the steady supply.

| Corner | Lock at N = 8, 10, 12 | SETTLE | After SETTLE | NORM_GAIN error | Peak \|PHE\| after lock |
|---|---|---|---|---|---|
| tt | 2.87, 3.02, 2.84 µs | 1.30 µs | 1.57, 1.72, 1.54 µs | +1.0 to +2.6% | 1.98 steps |
| ss | 2.87, 2.87, 2.86 µs | 1.30 µs | 1.57, 1.57, 1.56 µs | -0.2 to +1.9% | 2.24 steps |
| ff | 2.93, 2.87, 2.96 µs | 1.30 µs | 1.63, 1.57, 1.66 µs | -1.6 to +0.4% | 1.80 steps |

The starting-phase sweep at tt and N = 10, with lock cycles counted from reset and SETTLE's 325 cycles included:

| Phase | Skew | Skew source | NORM_GAIN error | Lock cycle |
|---|---|---|---|---|
| 0 | -47.9 ps | measured | +1.29% | 709 |
| 1/8 | -47.9 ps | measured | +1.02% | 709 |
| 2/8 | -47.9 ps | measured | +1.01% | 741 |
| 3/8 | -47.9 ps | measured | +0.93% | 735 |
| 4/8 | -47.9 ps | measured | +0.95% | 719 |
| 5/8 | -47.9 ps | measured | +1.14% | 714 |
| 6/8 | -47.9 ps | measured | +1.35% | 761 |
| 7/8 | -47.9 ps | measured | +0.79% | 717 |

Every phase held LOCK for 32 cycles. With FREF stopped, LOCK fell 84 ns after the last FREF edge and the loop relocked 1.51 µs after FREF returned, with HOLD low throughout. After the PD pulse it relocked 2.87 µs after PD fell, 1.30 µs of it in SETTLE. VREG_OK rose with VREG at 91.9% of its level, after 34 CKR edges in reset with STATE, the codes and HOLD checked on each. SETTLE then lasted 2.30 µs, one interval longer than on a steady supply, because the first reading was taken while VREG still rose, and the loop locked 1.71 µs after SETTLE ended. In the drift across the whole supply window at ff, 3.67 fine ranges in 48.9 µs with the plant scaled by the measured VREG response, LOCK held through five band changes, the peak \|PHE\| was 6.36 TDC steps, and NORM_GAIN ended 2.16% low from -0.26% at lock.

An earlier run of the same day, with the drift as a fixed frequency added to every code, ended it 8.07% low, and the note on the drift's gain margin gives the cause.

The NORM_GAIN errors changed from the run before SETTLE (+0.6 to +7.1% at ff, -2.2 to +0.3% at tt), because calibration now starts from a different CKV phase and period estimate. At ff and N = 8 the two gain trials differ by less than a cycle over 32 samples, so the quantisation alone moves the error by several percent from one starting phase to another. The reset cases record the error as a figure and check it against 8%.

The NORM_GAIN error above leaves out the TDC's period estimate, so it is not the total loop gain that the model bench prints.

The band sweep at all three corners is too long for sign-off, so it is an option of the bench, and so is the starting-phase sweep at ff. The run `python benches/logic.py --case target_across_a_band --sweep-corners tt,ss,ff` of 2026-12-20, before the skew was added, passed every check at tt and ss and at ff with 40% overlap (269 s of CPU), and stopped at ff with 25% overlap and N = 8, where the nearest band (58) left band 0 at a negative period. After the limit to band 40, `--sweep-corners ff` passed all 48 checks at ff (100 s of CPU). Neither was repeated with the skew or with SETTLE.

The run `python benches/logic.py --case target_across_a_band --sweep-corners tt,ss,ff` of 2026-12-22, with the repairs of the dead fine bank, the clock crossings and the band change, passed all 144 checks at the three corners (`failures = 0`, 262 s of CPU). It held the window without the two codes' widening, one code instead (101 to 411 and 63 to 449), which the window now used contains. The midway targets gave presets of 101 to 105 at 40% overlap and 64 to 65 at 25%, against 102.4 and 64.

## Logic fault

The `[[fault]]` entry `band_choice_inverted` applies `tests/faults/band_choice_inverted.patch`, which inverts the comparison that keeps the nearer of the two bands around the target after the adjacent-band trial. In a copy with the patch applied, `python benches/logic.py` on 2026-12-20 gave `failures = 32` in 223 s of CPU. Twenty of the misses are band checks, in every case that calibrates from reset, and the rest are presets at a fine rail and the drift case, which locked in band 32 and was not run. The row on `logic.failures` therefore fails, while `cal_fail_flag` stays 1 and `reset_unknowns` 0.

## Failures met

The starting-phase sweep with the skew found three faults of the logic, each mended in the RTL: a jump in the phase meter's single training increment, a period estimate left from a faster band at ff, and a slip kept in the phase detector's stored phase that stepped PHE by a cycle when ACQ fell. Their causes, fixes and runs are in doc/notes/logic-retimer-skew.md.

Until SETTLE was added, the VREG ramp case stated that VREG_OK held the logic in reset but did not check it. It now checks STATE, the codes and HOLD on every CKR edge while VREG_OK is low. The first run with SETTLE left the case `outside_high` in SETTLE, because the watchdog then reported false reference losses from a mid-code ring under about 1.07 GHz, and the note on SETTLE and false reference losses gives the cause and the fix. The same false losses took the 500 MHz case out of FAIL, and the watchdog note gives that cause and its fix in the watchdog.

The first VREG ramp case held the logic in reset for its whole run. The case read VREG_OK back from the simulator right after writing it, before the write had been applied, so its wait loop ended at once and VREG_OK was never raised. The case now keeps the state of VREG_OK in its own variable. No failure of the logic itself was met.

## Limits

In sign-off the band sweep runs on the tt fine gain only, at N = 8 and 12, and the starting-phase sweep at tt and N = 10 only, with the skew measured at tt. The measured skews at ss and ff reach the sign-off run through the reset cases, each at one starting phase. The drift runs at ff only, for the reason above, so the larger gain error that the design review expects at ss after a drift is not shown here. A change of the TDC word costs Icarus about 13 ms of CPU (nearly all in the decoder), so calibration cycles, where the word changes on every edge, dominate the bench's time. The bench is not part of `make -C tests/cocotb`.

The specification's lock row is judged on the model, whose lock time starts at band search. With SETTLE the logic locks 2.84 to 3.02 µs after reset on a steady supply, so the 2 µs holds from the end of SETTLE and not from reset.
