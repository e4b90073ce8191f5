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
| Ring DCO, coarse and fine banks with held plates, ring buffer, level shifter | `cells/dco.sp` | VREG, level shifter and CKV buffer VDD |
| Counter, two-flop retimer, count register, CKV/64 output | `cells/counter.sp` | VDD |
| TDC with 8-transistor sampling latches | `cells/tdc.sp` | VDD |
| Differential driver | `cells/driver.sp` | VDD |
| Top level wiring (included by decks) | `cells/basalt_tick.sp` | |
| Logic top and its modules | `rtl/*.sv`, top `basalt_tick_logic` | VDD |
| z-domain loop model | `model/` | |

## Results

Every figure below comes from the `signoff run signoff/basalt_tick.toml` inside one `.ci/run` of 2026-12-23, from a fresh clone of this tree at 236c251 with an empty HOME (later commits change documents, `signoff/pending` and the run-table generator only). Its figures are kept in `doc/runs/signoff-236c251.md`, made by `doc/runs/run_table.py` from that run's report and command logs. Figures marked schematic come from transistors with no layout, and figures marked model come from the z-domain loop model on parameters that its bench measured on transistors at the same corner. The sign-off took 62 minutes on 8 cores (3,441 s for the rows and 306 s for the fault) and ended in SIGNOFF OPEN. A row marked open is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Source, bench | Status |
|---|---|---|---|---|---|---|
| Supply-induced jitter at the driver output, the worse of the rising and falling crossings of CLK_P - CLK_N, worst of the tone transients at four seeds (`supply.dj_pp_ps`) | ≤ 6 ps | 1.51 | 2.94 | 1.83 | schematic, supply | met |
| Regulator rejection at 100 MHz, same transients (`supply.vreg_rejection_db`) | ≥ 30 dB | 36.5 | 35.8 | 32.4 | schematic, supply | met |
| Regulator error at VREG_OK, worst of 100 ns, 10 µs and 1 ms ramps (`startup.vreg_error_pct`) | ≤ 5% | 1.62 | 1.56 | 1.39 | schematic, startup | met |
| Random jitter, 10 kHz to 100 MHz, worst of 3 noise seeds (`model.rj_rms_ps`) | ≤ 5 ps (4 stretch) | 2.39 | 3.21 | 2.02 | model, model | met at tt, where the row applies |
| Lowest DCO frequency, worst seed (`dco.fmin_ghz`) | ≤ 2.0 GHz | 1.24 | 0.82 | 1.97 | schematic, dco | met |
| Highest DCO frequency, worst seed (`dco.fmax_ghz`) | ≥ 3.0 GHz | 5.28 | 3.50 | 8.34 | schematic, dco | met |
| Smallest band overlap (`dco.overlap_min_pct`) | ≥ 25% | 35.5 | 33.9 | 35.3 | schematic, dco | met |
| TDC span, NT - 1 steps (`tdc.span_ps`) | ≥ 500 ps | 747 | 980 | 598 | schematic, tdc | met |
| Bandwidth after normalisation, worst over N and bands (`model.bw_mhz`) | 8 to 12 MHz | 9.97 to 10.49 | 9.90 to 10.46 | 9.85 to 10.43 | model, model | met |
| Phase margin after normalisation (`model.pm_deg`) | ≥ 50° | 65.7 | 65.7 | 65.7 | model, model | met |
| Lock from the start of band search, worst over N and five targets (`model.lock_us`) | ≤ 2 µs | 1.67 | 1.47 | 1.66 | model, model | met, without SETTLE (below) |
| Settling run locks (`settle.locked`), N = 10, 12, 8 | 1 | 1 | 1 | 0 | schematic, settle | met at tt and ss (`lock_typical`), open at ff (`lock_corners`, below) |
| Ten cycles on transistors, count errors (`cycles.count_errors`) | 0 | 0 | 0 | 0 | schematic, cycles | met (`lock_typical_count`, `lock_corners_count`) |
| Ten cycles on transistors, sign of the correction (`cycles.sign_ok`) | 1 | 1 | 1 | 1 | schematic, cycles | met (`lock_typical_sign`, `lock_corners_sign`) |
| Model against the ten-cycle run, per-cycle increments (`cycles.agreement_pct`) | ≤ 20% | 9.9 | 105.8 | 17.7 | schematic and model, cycles | open at ss (below) |
| Model against the settling run, per-cycle increments (`settle.agreement_pct`) | ≤ 20% | 4.2 | 12.2 | 7.1 | schematic and model, settle | met |
| Reference spur (`cycles.spur_dbc`) | ≤ -35 dBc | -77.1 | -50.9 | -52.1 | schematic, cycles | met |
| Logic bench around the model (`logic.failures`, `logic.cal_fail_flag`, `logic.reset_unknowns`) | 0, 1, 0 | 0, 1, 0 | | | model and RTL, logic | met |
| Power, flow violations and slack | | | | | | open, not built |

The supply rows take the worst of four tone transients a corner: the three seeds of lowest AC rejection of the 8 and the lowest-numbered seed not among them. Seeds 6, 8, 4 and 1 ran at tt and ff, and seeds 6, 4, 8 and 1 at ss. CLK_P's switches open on its falling edge and CLK_N's on the rising crossing of CLK_P - CLK_N, so both crossings are timed. The falling crossing is the worse one at tt and ff and the rising one at ss (rising 1.25, 2.94 and 1.66 ps, falling 1.51, 2.87 and 1.83 ps). The level shifter is driven by a ring buffer on VREG, which keeps its VDD-dependent threshold from moving CKV (`doc/notes/supply-falling-crossing.md`).

Both agreement rows compare the per-cycle output phase increments of the model and the run, as a share of the model's largest increment. The ten-cycle run starts from a phase step of 12.8, 10.6 and 20.0 TDC steps at tt, ss and ff, with its sign chosen from the retimer skew, and its model takes only what block runs measured before the loop run: the DCO's rate and fine gain at the preset from `dco.locate`, the TDC step and sampling delay, the CKR delay from a counter run, and the fine bank's kick at each code change from a kick run. At ss `dco.locate` puts the DCO 22 codes faster than it runs at the same code in the whole IP, so the model drifts from the run (`basalt_tick:spec:model_agreement`). The settling runs read 4.2, 12.2 and 7.1% against the model's floor against itself of 5.9, 12.4 and 5.1%.

The open plates of fine bits 3 to 6 and of the segments are held at VSS, so a closing switch finds its plate at ground and a change of the fine code kicks the CKV phase by little. At the loop's code timing a 128-LSB segment closing kicks it by -1.25 ps at tt, -3.42 ps at ss and -0.78 ps at ff (`cycles.kick_u_closing_ps`), where a hold at VDD gave +12.6, -25.1 and +7.4 ps in the cycle bench runs of 2026-12-22 (`dco_code_kick`, `doc/notes/loop-dco-code-kick.md`). The spur is read from cycles 5 to 10 of the ten-cycle run, with a change of slope taken out at each code update.

The logic starts with a SETTLE state that holds the regulator's bypass through HOLD until two mid-code rate readings 1 µs apart agree within 1 MHz. On a settled supply it takes 1.30 µs, so lock from reset in the logic bench is 2.84 to 3.02 µs. The model's calibration starts at band search and has no SETTLE, so `model.lock_us` measures lock from the start of band search, and lock from reset as the logic now runs it misses the specification's 2 µs (`lock_from_reset_settle` in `signoff/pending`). On the startup bench's ramps VREG_OK rises once and stays high, HOLD drops 2.3 to 2.5 µs after the start of the 100 ns ramp and 1.65 to 2 µs after the end of the slower ramps, and VREG is then within 0.68% of the settled divider's target and moves under 16 µV in the next 10 µs.

The settling runs at tt and ss locked at cycles 50 and 41 of 82 and 73 run, from a first PHE of 0.41 and 0.39 cycle. At ff (N = 8) the lock point falls on a TDC bin edge and the loop hunts across it, and PHE in the bin below reads 1.016 TDC steps, so the run holds under one step for no 32 cycles in its 200 (`basalt_tick:spec:lock_corners`, `doc/notes/loop-settle-ff-bin-edge.md`). The model's plant carries the retimer-to-TDC skew that the model bench measures at its corner, -47.9, -70.4 and -32.1 ps at tt, ss and ff (`doc/notes/model-block-instants.md`), and the logic bench's plant tables are made from that bench's output and stamped with the hashes of every file it read (`doc/notes/plant-tables.md`).

Random jitter is an estimate. ngspice's devices are silent in a transient, so the model takes the DCO's noise from its impulse sensitivity function (charge kicks in one transient) and `.noise` at the ring's bias points, and the regulator's from `.noise`, and runs the loop in the time domain with the TDC and fine-code quantisers, the period average of 1,024 pairs and the PHASE_OFFSET dither. At tt it gives 2.39 ps rms at worst over three noise seeds, against 1.63 ps from the linear estimate and 1.31 ps without the quantisers. The excess lies at N = 8, where PHASE_OFFSET falls near the middle of a TDC bin (`rj_budget`, `doc/notes/model-dead-zone-n8.md`, `doc/plots/phase_noise_tt.png`).

Further figures from the same run:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Regulator rejection without mismatch (`supply.vreg_rejection_nominal_db`) | 42.0 dB | 44.3 dB | 39.2 dB | schematic |
| CLK_P duty cycle at DCC code 8 and mid DCO code, lowest and highest of the four tone seeds (`supply.clk_p_duty_min_pct`, `supply.clk_p_duty_max_pct`) | 47.5 to 49.5% | 47.1 to 49.3% | 47.8 to 49.7% | schematic |
| 3-sigma VREG offset over 8 seeds (`dco.vreg_offset_3sigma_mv`) | 13.2 mV | 16.3 mV | 13.3 mV | schematic |
| DCO range at a 3-sigma VREG offset (`dco.fmin_vreg_3sigma_ghz`, `dco.fmax_vreg_3sigma_ghz`) | 1.21 to 5.19 GHz | 0.80 to 3.41 GHz | 1.90 to 8.02 GHz | schematic |
| Fine step near the top of the range (`dco.fine_step_top_mhz`) | 0.31 MHz | 0.41 MHz | 0.20 MHz | schematic |
| Creep 5 to 30 ns after a coarse step, of it the plates' (`dco.creep_coarse_fine_steps`) | 0.02, 0.02 fine steps | 0.18, 0.62 | 0.08, 0.08 | schematic |
| Creep 5 to 30 ns after a fine step, of it the plates' (`dco.creep_fine_fine_steps`) | 0.03, 0.04 fine steps | 0.25, 0.02 | 0.26, 0.05 | schematic |
| Ring frequency at VREG - 27 mV and + 27 mV (`model.vreg_response_frequency_minus_27mv_pct`, `..._plus_27mv_pct`) | -7.41, +7.09% | -6.62, +6.38% | -7.15, +6.82% | schematic |
| DCO sensitivity to VDD through the regulator (`dco.vdd_sensitivity_mhz_per_v`) | 4,151 MHz/V | 2,515 MHz/V | 6,354 MHz/V | schematic |
| TDC step (`tdc.step_ps`), and at 0.665 and 0.735 V (`tdc.step_vdd_low_ps`, `tdc.step_vdd_high_ps`) | 9.45, 9.80, 9.23 ps | 12.41, 12.41, 11.56 ps | 7.57, 8.11, 7.57 ps | schematic |
| TDC word valid after FREF (`tdc.valid_ps`) | 98 ps | 148 ps | 65 ps | schematic |
| TDC sampling instant and retimer decision after FREF (`model.tdc_sample_delay_ps`, `model.retimer_decision_ps`) | 52.4, 4.5 ps | 77.1, 6.7 ps | 34.2, 2.0 ps | schematic |
| Start-up time after VDD reaches 95% on the 100 ns ramp (`startup.startup_us_100ns`) | 0.28 µs | 0.38 µs | 0.19 µs | schematic |

The regulator carries the impedance scaler with N·C0 = 40 pF drawn (C0 0.25 pF on a 1:8 and 1:20 mirror chain) and a 55 pF output capacitor, about 5,500 µm² of MOS. About 89 pF would be needed for 45° of margin without C0, so the scaler saves about 34 pF and 3,400 µm². In the regulator AC bench (outside CI, `.venv/bin/python benches/regulator_ac.py --ac-only`, run on 2026-12-21) the margin with C0 is at least 45.6° at ss, ss_cold, tt and ff and every load from 0.5 to 5 mA, and removing C0 costs 13.2 to 17.7° (`doc/notes/regulator-impedance-scaler.md`).

The logic top synthesises to 37,735 Yosys cells (`make rtl` of 2026-12-22 at c04c052), and its cocotb cases pass (`make cocotb`). The other blocks' stand-alone figures, such as the driver's edges and the counter's timing at the slow and fast corners, are in `doc/notes` with the runs that made them.

On a fresh clone with an empty HOME, `make` of 2026-12-23 at 236c251 built the environment and the logic, ran both loop runs at tt side by side with no other work on the machine, printed its table and exited 0 after 30 minutes. The settling run locked and met its agreement row (4.2%), and the ten-cycle run met its count, sign, agreement (9.9%) and spur (-77.1 dBc) rows, with the same figures as the sign-off run (`doc/runs/make-236c251-cycles.md`, `doc/runs/make-236c251-settle.md`).

### CPU time

Each bench runs on one thread. In the sign-off run quoted above eight ran at a time on 8 cores, with no other work on the machine. The times include every block measurement that a bench makes before its main run. No bench of this tree was run alone. The one run made alone, the ten-cycle run at tt on the cells before the ring buffer (`python benches/cycles.py --corner tt` of 2026-12-22), took 1,631 s, against 1,553 s for the same bench in this sign-off. In the `make` run above, with only the two loop runs on the machine, the settling run took 1,729 s and the ten-cycle run 1,722 s at tt, more than in the sign-off, so the load of the sign-off does not explain the times.

| Bench | tt | ss | ff |
|---|---|---|---|
| cycles | 1,553 s | 1,388 s | 1,582 s |
| settle | 1,583 s | 1,367 s | 3,205 s, no lock in 200 cycles |
| dco | 1,070 s | 1,223 s | 1,146 s |
| supply (four tone seeds) | 1,100 s | 915 s | 1,145 s |
| model | 892 s | 1,004 s | 1,004 s |
| startup (ngspice time of its runs) | 793 s | 698 s | 872 s |
| tdc | 173 s | 119 s | 121 s |
| logic (no corner) | 367 s | | |

No loop run retried its reference timing. The benches' CPU time in the sign-off adds up to about 23,300 s (389 minutes), and the sign-off ran in 62 minutes on 8 cores, over the 45 aimed for. The settling run at ff is the longest, because it runs its 200 cycles without lock (`basalt_tick:spec:lock_corners`). The budgets of 20 minutes a bench and 180 minutes in all are of runs alone. The one run alone above is over 20 minutes, so `cpu_budget` stays open in `signoff/pending` (`doc/notes/loop-cpu-time.md`).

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
| `make` | Creates the Python environment in `.venv`, builds the logic, runs the settling run and the ten-cycle run at the typical corner, and prints their table, which it leaves in `build/lock/spec/table.md`. It exits non-zero when a row of that table is missed. |
| `make test` | Runs the pytest and cocotb cases, then `signoff run signoff/basalt_tick.toml` |

Runs outside CI, whose results are recorded in `doc/notes`, are `make regulator-ac`, `make capture` and `make driver-check CORNER=tt`. Each bench can also be run alone at a corner, for example `.venv/bin/python benches/dco.py --corner ss` or `.venv/bin/python benches/model.py --corner tt`. The logic bench simulates no corner and runs as `.venv/bin/python benches/logic.py`. The loop model and its parameters are described in `doc/notes/model-loop.md`, and the logic top's ports and registers in `doc/notes/logic-top.md`.

## Open items

Every limit not yet met, and every block, module, bench and fault not yet built, is listed in `signoff/pending` with its reason. CI prints that list. The design review's findings and how each is covered are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes`.
