# basalt-tick

basalt-tick is an integer-N all-digital PLL that makes the 2.0 to 3.0 GHz sampling clock of a time-interleaved ADC. It multiplies a 250 MHz reference by a control word N of 8 to 12 with a 10 MHz loop bandwidth. It is a pre-layout design on the ASAP7 predictive FinFET kit, at 0.70 V ±5% and -40 to 125 °C, and it shares its supply with noisy digital cores. The ring oscillator alone runs from a 0.55 V rail made by a capacitor-less regulator whose output impedance is lowered by an on-chip impedance scaler, so supply noise from the neighbours reaches the clock only through the regulator's rejection.

## Block diagram

```
 REF_IN ─► refbuf ─► FREF ─┬─────────────────────────────► tdc ─► Q[79:0] ─────────┐
                           └─► counter (FREF retimed by CKV) ─► CKR, PHV[5:0] ────┤
                                        ▲                                          ▼
 VDD ─► regulator ─► VREG ─► dco ─ CKV ─┤               logic on CKR: TDC decoder, phase detector,
   PD ─┘    └─► VREG_OK                 ▼               PI loop filter (basalt_tick_core)
                                      driver ─► CLK_P / CLK_N ─► ADC sampling switches
                          dco ◄── COARSE[5:0], FINE[8:0] ◄─────────────────────────┘
```

| Block | Source | Supply |
|---|---|---|
| Reference buffer | `cells/refbuf.sp` | VDD |
| Regulator with impedance scaler | `cells/regulator.sp` | VDD to VREG |
| Ring DCO, coarse and fine banks, level shifter | `cells/dco.sp` | VREG, output stage VDD |
| Counter and two-flop retimer | `cells/counter.sp` | VDD |
| TDC | `cells/tdc.sp` | VDD |
| Differential driver | `cells/driver.sp` | VDD |
| Top level wiring (included by decks) | `cells/basalt_tick.sp` | |
| Loop logic | `rtl/*.sv` | VDD |

## Results

Every figure below comes from the `signoff run signoff/basalt_tick.toml` inside one `.ci/run` of 2026-12-20, from a fresh clone of this tree with an empty HOME, on the schematic (transistors, no layout). None comes from the z-domain model, which is not built yet. That sign-off run took 61 minutes on 8 cores and ended in SIGNOFF OPEN, and the whole `.ci/run` took 64 minutes. An earlier stand-alone sign-off run of the same code gave the same figures. A row marked open is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Supply-induced jitter at the driver output (`supply.dj_pp_ps`) | ≤ 6 ps | 1.41 | 2.68 | 0.75 | supply | met |
| Lowest DCO frequency (`dco.fmin_ghz`) | ≤ 2.0 GHz | 1.18 | 0.77 | 1.87 | dco | met |
| Highest DCO frequency (`dco.fmax_ghz`) | ≥ 3.0 GHz | 4.84 | 3.23 | 7.48 | dco | met |
| Smallest band overlap (`dco.overlap_min_pct`) | ≥ 25% | 45.1 | 46.5 | 43.8 | dco | met |
| TDC span (`tdc.span_ps`) | ≥ 500 ps | 776 | 1023 | 619 | tdc | met |
| Settling run locks (`settle.locked`), N = 10, 12, 8 | 1 | 1 (lock from sample 48, 80 cycles) | 1 (lock from sample 10, 42 cycles) | 1 (lock from sample 58, 90 cycles) | settle | met (`lock_typical`, `lock_corners`) |
| Ten cycles on transistors, count errors (`cycles.count_errors`) | 0 | 0 | 0 | 0 | cycles | met (`lock_typical_count`, `lock_corners_count`) |
| Ten cycles on transistors, sign of the correction (`cycles.sign_ok`) | 1 | 1 | 0 | 1 | cycles | met at tt (`lock_typical_sign`), open at ss (`lock_corners_sign`) |
| Regulator rejection at 100 MHz (`supply.vreg_rejection_db`) | ≥ 30 dB | | | | supply | open, not printed yet |
| Regulator error at VREG_OK (`startup.vreg_error_pct`) | ≤ 5% | | | | startup | open, not built |
| Random jitter, bandwidth, phase margin, lock time, model agreement, spur, power, logic bench and flow | | | | | | open, not built |

In the ten-cycle runs the first PHE was 0.088, 0.077 and 0.113 cycles against a target of 0.1, each on the first attempt. The output phase error, from FREF and CKV edge times, went from 0.088 to 0.033 cycles at tt and from 0.113 to 0.008 at ff. At ss it grew from 0.077 to 0.111, because the trimmed preset left the DCO slow (`doc/notes/loop-cycles-ss-sign.md`).

Further figures from the same run, all from the schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply jitter at the DCO output, before the driver (`supply.dj_ckv_pp_ps`) | 2.33 ps | 4.04 ps | 1.32 ps |
| VREG ripple at 100 MHz (`supply.vreg_ripple_mv`, peak) | 0.052 mV | 0.028 mV | 0.073 mV |
| Fine step near the top of the range (`dco.fine_step_top_mhz`) | 0.32 MHz | 0.46 MHz | 0.21 MHz |
| DCO current from VREG at the top frequency (`dco.ivreg_ma`) | 1.71 mA | 1.20 mA | 2.55 mA |
| TDC step (`tdc.step_ps`) | 9.69 ps | 12.79 ps | 7.73 ps |
| TDC word valid after FREF (`tdc.valid_ps`) | 76 ps | 79 ps | 52 ps |
| Reference buffer 20-80% edge (`tdc.refbuf_edge_ps`) | 9.0 ps | 12.9 ps | 6.7 ps |

### CPU time

Each bench runs on one thread. The CPU times below are from the same run, with eight benches at a time on the machine, and include every block measurement that a bench makes before its main run. They vary by about 10% from run to run with the load.

| Bench | tt | ss | ff |
|---|---|---|---|
| dco | 416 s | 521 s | 427 s |
| tdc | 232 s | 221 s | 263 s |
| supply (ngspice only) | 238 s | 218 s | 248 s |
| settle | 3,121 s | 1,890 s | 3,406 s |
| cycles | 2,545 s | 2,418 s | 2,774 s |

Both loop runs take more than the 25 CPU minutes a corner that they are budgeted, and so the sign-off run takes more than 45 minutes. The settling run needs about 80 reference cycles from its 0.25-cycle start, and both runs spend most of their time on the TDC's 1,216 devices. `doc/notes/loop-cpu-time.md` gives the breakdown and what was cut.

The logic's figures come from its own cases: the cocotb cases pass (`make cocotb`), and Yosys maps the core to 18,845 cells. The other blocks' stand-alone figures, such as the driver's edges and the counter's timing at the slow and fast corners, are in `doc/notes` with the runs that made them.

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/basalt_tick.toml` runs every bench at the three corners and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with OSDI and XSPICE `d_cosim` | Every transistor bench, and the closed loop with the logic in Icarus |
| Icarus Verilog 13 | The logic, in cocotb and inside ngspice |
| Yosys with `read_slang` | Synthesis check of the logic |
| Python 3.11 | Benches, measurements and tests (numpy, scipy, control, matplotlib, pytest, cocotb, installed by `make`) |

The ASAP7 kit is expected under `$PDK_ROOT`.

## Use

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | Creates the Python environment in `.venv`, builds the logic, runs the settling run and the ten-cycle run at the typical corner, and prints their table |
| `make test` | Runs the pytest and cocotb cases, then `signoff run signoff/basalt_tick.toml` |

Runs outside CI, whose results are recorded in `doc/notes`, are `make regulator-ac`, `make capture` and `make driver-check CORNER=tt`. Each bench can also be run alone at a corner, for example `.venv/bin/python benches/dco.py --corner ss`.

## Open items

Every limit not yet met, and every block, module, bench and fault not yet built, is listed in `signoff/pending` with its reason. CI prints that list. The design review's findings and how each is covered are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes`.
