# basalt-tick

basalt-tick is an integer-N all-digital PLL that makes the 2.0 to 3.0 GHz sampling clock of a time-interleaved ADC. It multiplies a 250 MHz reference by a control word N of 8 to 12 with a 10 MHz loop bandwidth. It is a pre-layout design on the ASAP7 predictive FinFET kit, at 0.70 V ±5% and -40 to 125 °C, and it shares its supply with noisy digital cores. The ring oscillator alone runs from a 0.55 V rail made by a capacitor-less regulator whose output impedance is lowered by an on-chip impedance scaler, so supply noise from the neighbours reaches the clock only through the regulator's rejection.

## Block diagram

```
 REF_IN ─► refbuf ─► FREF ─┬─────────────────────────────► tdc ─► Q[79:0] ─────────┐
                           └─► counter (FREF retimed by CKV) ─► CKR, PHV[5:0], DIV64 ┤
                                        ▲                                          ▼
 VDD ─► regulator ─► VREG ─► dco ─ CKV ─┤        logic on CKR (basalt_tick_logic): TDC decoder,
   PD ─┘    └─► VREG_OK                 ▼        phase detector, PI filter with band tracking, band
                                      driver     search, gain normalisation, sequencer, lock detector,
                                        │        watchdog on DIV64, registers on PCLK
                                        ▼
                          CLK_P / CLK_N ─► ADC sampling switches
                          dco ◄── COARSE[5:0], FINE[8:0] ◄─────────────────────────┘
```

| Block | Source | Supply |
|---|---|---|
| Reference buffer | `cells/refbuf.sp` | VDD |
| Regulator with impedance scaler | `cells/regulator.sp` | VDD to VREG |
| Ring DCO, coarse and fine banks with held plates, level shifter | `cells/dco.sp` | VREG, output stage VDD |
| Counter, two-flop retimer, count register, CKV/64 output | `cells/counter.sp` | VDD |
| TDC with 8-transistor sampling latches | `cells/tdc.sp` | VDD |
| Differential driver | `cells/driver.sp` | VDD |
| Top level wiring (included by decks) | `cells/basalt_tick.sp` | |
| Logic top and its modules | `rtl/*.sv`, top `basalt_tick_logic` | VDD |
| z-domain loop model | `model/` | |

## Results

Every figure below comes from the `signoff run signoff/basalt_tick.toml` inside one `.ci/run` of 2026-12-21, from a fresh clone of this tree at 322d761 with an empty HOME (the later commits change only documents). Figures marked schematic come from transistors with no layout, and figures marked model come from the z-domain loop model on parameters that its bench measured on transistors at the same corner. The sign-off run took 90 minutes on 8 cores and ended in SIGNOFF OPEN. A row marked open is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Source, bench | Status |
|---|---|---|---|---|---|---|
| Supply-induced jitter at the driver output, worst of 8 seeds (`supply.dj_pp_ps`) | ≤ 6 ps | 2.84 | 3.45 | 3.01 | schematic, supply | met |
| Regulator rejection at 100 MHz, worst of 8 seeds (`supply.vreg_rejection_db`) | ≥ 30 dB | 30.2 | 31.2 | 28.8 | schematic, supply | open, missed at ff |
| Regulator error at VREG_OK (`startup.vreg_error_pct`) | ≤ 5% | none | none | none | schematic, startup | open, VREG_OK never rises on the bench's ramps |
| Random jitter, 10 kHz to 100 MHz (`model.rj_rms_ps`) | ≤ 5 ps (4 stretch) | 2.60 | 3.47 | 2.04 | model, model | met at tt, where the row applies |
| Lowest DCO frequency, worst seed (`dco.fmin_ghz`) | ≤ 2.0 GHz | 1.26 | 0.77 | 1.99 | schematic, dco | met |
| Highest DCO frequency, worst seed (`dco.fmax_ghz`) | ≥ 3.0 GHz | 5.20 | 3.42 | 8.10 | schematic, dco | met |
| Smallest band overlap (`dco.overlap_min_pct`) | ≥ 25% | 36.0 | 32.9 | 39.6 | schematic, dco | met |
| TDC span, NT - 1 steps (`tdc.span_ps`) | ≥ 500 ps | 747 | 980 | 598 | schematic, tdc | met |
| Bandwidth after normalisation, worst over N and bands (`model.bw_mhz`) | 8 to 12 MHz | 10.16 to 10.45 | 9.93 to 10.60 | 10.09 to 10.47 | model, model | met |
| Phase margin after normalisation (`model.pm_deg`) | ≥ 50° | 65.7 | 65.6 | 65.7 | model, model | met |
| Lock from reset, worst over N and five targets (`model.lock_us`) | ≤ 2 µs | 1.64 | 1.96 | 1.58 | model, model | met |
| Settling run locks (`settle.locked`), N = 10, 12, 8 | 1 | 1 | 1 | 1 | schematic, settle | met (`lock_typical`, `lock_corners`) |
| Ten cycles on transistors, count errors (`cycles.count_errors`) | 0 | 0 | 0 | 0 | schematic, cycles | met (`lock_typical_count`, `lock_corners_count`) |
| Ten cycles on transistors, sign of the correction (`cycles.sign_ok`) | 1 | 1 | 1 | 1 | schematic, cycles | met (`lock_typical_sign`, `lock_corners_sign`) |
| Model against the ten-cycle run (`cycles.agreement_pct`) | ≤ 20% | 9.2 | 4.1 | 13.0 | schematic and model, cycles | met |
| Model against the settling run (`settle.agreement_pct`) | ≤ 20% | 8.8 | 3.7 | 3.2 | schematic and model, settle | met |
| Reference spur (`cycles.spur_dbc`) | ≤ -35 dBc | -59.7 | -72.1 | -65.2 | schematic, cycles | met |
| Logic bench around the model (`logic.failures`, `logic.cal_fail_flag`, `logic.reset_unknowns`) | 0, 1, 0 | 0, 1, 0 | | | model and RTL, logic | met |
| Power, flow violations and slack | | | | | | open, not built |

In the ten-cycle runs the first PHE was 0.0986, 0.0930 and 0.1025 cycles against a target of 0.1, with no retry. The output phase error, from FREF and CKV edge times, went from 0.0986 to 0.0024 cycles at tt, from 0.0930 to 0.0110 at ss and from 0.1025 to 0.0115 at ff. The harness measures the delay from the reference edge to the TDC's sampling instant on the TDC's own word as the logic leaves reset, and fits the trim of the preset after the DCO's start (`doc/notes/loop-cpu-time.md`, `doc/notes/loop-cycles-ss-sign.md`). The model's agreement rows compare its output phase with the run's on edge times, with the model started at the run's own codes, rate, CKR delay and position within the first TDC bin (`doc/notes/loop-agreement.md`). The spur is read from the last six reference periods with the drift and each code step taken out of the fit (`doc/notes/loop-spur.md`).

Random jitter is an estimate. ngspice's devices are silent in a transient, so the model takes the DCO's noise from its impulse sensitivity function (charge kicks in one transient) and `.noise` at the ring's bias points, and the regulator's from `.noise`, and runs the loop in the time domain with the TDC and fine-code quantisers. At tt it gives 2.60 ps rms, against 1.58 ps from the linear estimate and 1.28 ps without the quantisers (`doc/plots/phase_noise_tt.png`, `doc/notes/model-loop.md`). The model's plant carries the retimer-to-TDC skew, -51.1, -68.0 and -31.6 ps at tt, ss and ff (`doc/notes/logic-retimer-skew.md`).

Further figures from the same run:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Supply jitter at the DCO output, before the driver (`supply.dj_ckv_pp_ps`) | 3.51 ps | 4.72 ps | 3.31 ps | schematic |
| Regulator rejection without mismatch (`supply.vreg_rejection_nominal_db`) | 36.6 dB | 34.2 dB | 37.1 dB | schematic |
| 3-sigma VREG offset over 8 seeds (`dco.vreg_offset_3sigma_mv`) | 21.5 mV | 21.8 mV | 21.0 mV | schematic |
| DCO range at a 3-sigma VREG offset (`dco.fmin_vreg_3sigma_ghz`, `dco.fmax_vreg_3sigma_ghz`) | 1.24 to 5.08 GHz | 0.81 to 3.37 GHz | 1.94 to 7.88 GHz | schematic |
| Fine step near the top of the range (`dco.fine_step_top_mhz`) | 0.29 MHz | 0.45 MHz | 0.20 MHz | schematic |
| Creep 5 to 30 ns after a coarse step, of it the plates' (`dco.creep_coarse_fine_steps`) | 0.42, 0.00 fine steps | 1.12, 0.86 | 0.43, 0.01 | schematic |
| DCO sensitivity to VDD through the regulator (`dco.vdd_sensitivity_mhz_per_v`) | 4,156 MHz/V | 2,511 MHz/V | 6,444 MHz/V | schematic |
| TDC step (`tdc.step_ps`) | 9.45 ps | 12.41 ps | 7.57 ps | schematic |
| TDC word valid after FREF (`tdc.valid_ps`) | 98 ps | 148 ps | 65 ps | schematic |
| TDC sampling instant after FREF (`tdc.sample_delay_ps`) | 51.1 ps | 77.0 ps | 33.1 ps | schematic |
| Settling run, lock from sample, cycles run | 41, 73 | 37, 69 | 78, 110 | schematic |
| Logic bench: lock from reset over the starting-phase sweep at tt, N = 10 | 1.55 to 1.66 µs | | | model and RTL |
| Logic bench: NORM_GAIN error over the starting-phase sweep | -1.04 to +2.37% | | | model and RTL |
| Logic bench: peak PHE across the 31 to 32 boundary in the drift case | 5.44 TDC steps, under the 8-step drop level | | | model and RTL |

The logic top synthesises to 33,635 Yosys cells (`make rtl`), and its cocotb cases pass (`make cocotb`). The other blocks' stand-alone figures, such as the driver's edges, the regulator's phase margin with and without C0, and the counter's timing at the slow and fast corners, are in `doc/notes` with the runs that made them.

### CPU time

Each bench runs on one thread, with eight at a time on the machine, and the times include every block measurement that a bench makes before its main run. They vary by 10 to 50% with the load.

| Bench | tt | ss | ff |
|---|---|---|---|
| dco | 1,448 s | 1,682 s | 1,602 s |
| tdc | 154 s | 145 s | 161 s |
| supply | 406 s | 375 s | 442 s |
| startup (wall time of its ngspice runs; each corner stopped when VREG_OK never rose) | 874 s | 807 s | 866 s |
| model | 977 s | 1,128 s | 1,067 s |
| settle | 2,162 s | 2,116 s | 2,808 s |
| cycles | 2,174 s | 1,876 s | 2,104 s |
| logic (no corner) | 430 s | | |

No loop run retried its reference timing, but the loop runs still take more than the 25 CPU minutes a corner that they are budgeted, and the sign-off run takes more than 45 minutes. Three attempts at the budget are recorded in `doc/notes/loop-cpu-time.md`, and the budget stays open in `signoff/pending`.

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/basalt_tick.toml` runs every bench at the three corners and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with OSDI and XSPICE `d_cosim` | Every transistor bench, and the closed loop with the logic in Icarus |
| Icarus Verilog 13 | The logic, in cocotb (its unit cases and the logic bench around the model) and inside ngspice |
| Yosys with `read_slang` | Synthesis check of the logic top |
| Python 3.11 | Benches, measurements and tests (numpy, scipy, control, matplotlib, pytest, cocotb, installed by `make`) |

The ASAP7 kit is expected under `$PDK_ROOT`.

## Use

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | Creates the Python environment in `.venv`, builds the logic, runs the settling run and the ten-cycle run at the typical corner, and prints their table, which it leaves in `build/lock/spec/table.md` |
| `make test` | Runs the pytest and cocotb cases, then `signoff run signoff/basalt_tick.toml` |

Runs outside CI, whose results are recorded in `doc/notes`, are `make regulator-ac`, `make capture` and `make driver-check CORNER=tt`. Each bench can also be run alone at a corner, for example `.venv/bin/python benches/dco.py --corner ss` or `.venv/bin/python benches/model.py --corner tt`. The logic bench simulates no corner and runs as `.venv/bin/python benches/logic.py`. The loop model and its parameters are described in `doc/notes/model-loop.md`, and the logic top's ports and registers in `doc/notes/logic-top.md`.

## Open items

Every limit not yet met, and every block, module, bench and fault not yet built, is listed in `signoff/pending` with its reason. CI prints that list. The design review's findings and how each is covered are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes`.
