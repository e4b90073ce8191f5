# Loop logic core

`basalt_tick_core` is the part of the loop logic that runs every reference cycle. On each rising CKR it registers the TDC word and the counter value, works out the phase error, and registers a new fine code on the next rising CKR. The logic top `basalt_tick_logic` holds the core together with calibration, the sequencer, the lock detector, the watchdog and the registers, and drives the core's presets, NORM_GAIN, ACQ, HOLD and the band tracking ports. The loop runs drive the core directly, with HOLD, TRACK_EN and STEP_LOAD tied low.

## Files

| File | Module | Function |
|---|---|---|
| `rtl/basalt_tick_core.sv` | `basalt_tick_core` | reset synchroniser, input registers, preset and output registers |
| `rtl/tdc_decoder.sv` | `tdc_decoder` | edge search, time since the rising edge, eps, period estimate, reciprocal and filter weights |
| `rtl/phase_detector.sv` | `phase_detector` | PHR with PHASE_OFFSET, PHE, jump correction, alignment |
| `rtl/loop_filter.sv` | `loop_filter` | PI filter with normalisation, integrator preset, fine-code saturation, band tracking |
| `rtl/carry_save.sv` | `carry_save` | carry-save adder tree used by the detector and the filter |

Compile every file in `rtl/`. Every module has `timescale 1ps/1fs` and reads in Icarus 13 (`-g2012`) and in Yosys through `read_slang`.

## Ports

| Port | Direction | Width | Format | Meaning |
|---|---|---|---|---|
| CKR | in | 1 | | reference clock retimed to CKV, the only clock |
| RST_N | in | 1 | | asynchronous reset, active low, released on CKR |
| PHV | in | 6 | count mod 64 | rising CKV edges counted through the first edge after FREF |
| TDC_Q | in | NT | thermometer | Q[k] is CKV k chain steps before the sample |
| N | in | 4 | integer | control word, 8 to 12 |
| NORM_GAIN | in | 16 | U12.4 | f_REF / \|K_DCO\| in fine LSB per cycle per reference period, 0 to 4095.94 in steps of 1/16 |
| ACQ | in | 1 | | enables the one-cycle jump correction |
| PRESET_EN | in | 1 | | selects the presets below instead of the mid codes |
| PRESET_COARSE | in | 6 | code | coarse code while in reset and after release |
| PRESET_FINE | in | 9 | code | fine code and integrator value while in reset |
| PRESET_PERIOD | in | 16 | U8.8 TDC steps | period estimate while in reset |
| HOLD | in | 1 | | codes follow the presets while the decoder keeps sampling, for calibration |
| TRACK_EN | in | 1 | | enables band tracking and the band correction of NORM_GAIN |
| STEP_LOAD | in | 1 | | writes STEP_BELOW and STEP_ABOVE on the load edge |
| STEP_VALID | in | 2 | | bit 0 for STEP_BELOW, bit 1 for STEP_ABOVE |
| STEP_BELOW | in | 9 | fine LSB | step from PRESET_COARSE - 1 to PRESET_COARSE |
| STEP_ABOVE | in | 9 | fine LSB | step from PRESET_COARSE to PRESET_COARSE + 1 |
| DITHER | in | 1 | | dithers PHASE_OFFSET, driven by the lock detector in the logic top and low by default |
| COARSE | out | 6 | code | coarse code |
| FINE | out | 9 | code | fine code, 0 to 511 |
| PHE | out | 18 | S6.12 cycles | phase error of the last sample, two's complement modulo 64 |
| EPS | out | 13 | U1.12 | fraction of a CKV period from FREF to the next rising edge, 0 to 1 |
| PERIOD | out | 16 | U8.8 TDC steps | running period estimate |
| SAMPLE_VALID | out | 1 | | high from the first aligned sample on |
| GAIN_USED | out | 16 | U12.4 | gain the decoder and filter use, NORM_GAIN plus the band correction |

| Parameter | Default | Meaning |
|---|---|---|
| NT | 80 | TDC word width |
| PHASE_OFFSET | 12'h800 | fraction of PHR in 2^-12 cycle, 1/2 by default |

A positive PHE means the reference is ahead of the DCO. It lowers FINE, which raises the frequency.

## Timing

The word and PHV registered on one rising CKR produce PHE, EPS and FINE on the next rising CKR, so a sample's code reaches the DCO one reference cycle plus the CKR delay after its FREF edge. The whole path is one cycle and must close at 3.0 ns.

## Reset and preset

While RST_N is low the outputs show the reset codes without any CKR edge. With PRESET_EN high they are PRESET_COARSE, PRESET_FINE and PRESET_PERIOD, otherwise 32, 256 and 40 steps. PHE, EPS and SAMPLE_VALID read 0. Every output is known from the first instant of reset.

After RST_N rises, the edges run as follows.

| Edge after release | Action |
|---|---|
| 1 and 2 | reset synchroniser; the reciprocal registers take the preset period |
| 3 | state registers take the presets; the first sample is captured |
| 4 | first sample processed; PHR aligned; SAMPLE_VALID rises with PRESET_EN high |

Alignment sets PHR to the measured phase plus the wrap of PHASE_OFFSET less its fraction into [-1/2, 1/2), so the first PHE is that wrap and the loop then settles with eps at PHASE_OFFSET. You set the initial phase error by timing FREF. Without PRESET_EN the logic waits for the first word with an edge pair, loads that period, and aligns three edges later.

The reciprocal registers have no reset. They are unknown inside Icarus until the first CKR edge, which never reaches an output because they are written on the two synchroniser edges before the first sample.

## Phase error

The decoder removes single bubbles with a three-bit majority, then takes the time since the rising edge dtr as the position of the first 1-to-0 step in the word. With no rising edge in the word, it takes the first falling edge plus half the period estimate, which assumes a duty cycle near 50%. A word with no edge keeps the previous time. The fraction is F = dtr / T and eps = 1 - F.

PHE = PHR - (PHV - eps) modulo 64 cycles. PHR adds N each cycle. During ACQ, when the increment of PHV - eps differs from the previous increment by more than 1/2 cycle, PHE and the increment move by one cycle against the jump, and so does PHR from then on. The stored phase stays as measured, so a count that stays a cycle off (while FREF sits between the retimer's decision and the TDC's sampling instant) is corrected once and not again on every sample. That comparison is made on the time since the edge against a threshold times the whole-step period, which places the 1/2-cycle threshold to about 1/64 cycle and one TDC step.

## Period estimate

Two rising edges in the word give T = k2 - k1 steps, and two falling edges do the same. With both pairs the two are averaged. The estimate moves by 1/1024 of the error each sample, rounded in a U8.18 average whose top 16 bits are the estimate, and holds when the word has no pair. While HOLD is high, every pair is loaded directly instead, because calibration changes the frequency faster than the average could follow. The loop runs tie HOLD low, so this does not reach them. The reciprocal used for F comes from a table of 2^20/T at whole steps from 8 to 128, interpolated linearly, and trails the estimate by two cycles.

## Dither

While DITHER is high, the base of PHE carries a dither d = h·(b[k] - b[k-1]), where b is bit 0 of a 16-bit LFSR (taps 16, 14, 13 and 11, seed 0xACE1) and h is half a TDC step, (R + 256) >> 9 in 2^-12 cycle from the reciprocal R. The LFSR steps on every run sample with DITHER high and restarts on reset, and d is 0 while DITHER is low. PHR and the stored phase never take the dither. The filter registers its offset rows from PHASE_OFFSET plus the dither of the next sample, so both paths see the same error. The note Period estimate and dither gives the reasons and figures.

## Loop filter

The filter forms y = alpha·PHE + rho·ΣPHE with alpha = 5/32 and rho = 1/256, and FINE = saturate(I - NORM_GAIN·y) to 0 to 511. The integrator holds the code I in U9.26 and steps by NORM_GAIN·rho·PHE each sample, so one TDC step of error at the lowest gain still moves it. The decoder and the filter take the 16-bit U12.4 code and shift their products up by two bits, so every product stays on the 2^-26 grid of the integrator. The integrator is clamped to [0, 512) against windup. NORM_GAIN is registered on every edge, so a new value acts from the next sample on. The filter works on the phase error before its rounding to 2^-12, so FINE can differ by one LSB at a rounding boundary from a filter fed with PHE itself.

Set NORM_GAIN to round(16 · f_REF / |K_DCO|). A fine gain of 0.097 MHz per LSB gives 41,237 (2577.3), and 0xFFFF gives 4095.94. The internal widths below hold every gain up to 0xFFFF, every period estimate the decoder accepts (8 to 128 steps) and every error the detector can pass (base -32 to 31, slip -1 to 1, time since the edge up to 255.5 steps).

| Signal | Module | Width | Largest magnitude |
|---|---|---|---|
| gain, the NORM_GAIN code | core, decoder, filter | 16 | 2^16 - 1 |
| G·R product and integral weight G·R/2^7 | `tdc_decoder` | 34 and 27 | under 2^33 and 2^26 |
| 41·G·R product and code weight 41·G·R/2^7 | `tdc_decoder` | 40 and 32 | under 2^38.4 and 2^31.4 |
| 41·G | `loop_filter` | 22 | under 2^21.4 |
| integrator and code sums, two's complement, 2^-26 LSB | `loop_filter` | 44 | under 2^41.4 |

## Tests

Run the cocotb cases with `make -C tests/cocotb`. They build the RTL in Icarus under `build/logic/` and print what each case checks.

| Module | Cases |
|---|---|
| `phase_cases` | CKV delay stepped by 1/32 cycle over two periods, later and earlier, with ACQ low and high; a one-count PHV error with ACQ high and low |
| `filter_cases` | sign and gain at four gains and errors; first step and step per cycle at G = 2600, 4000 and 4095.94 in both signs; the rails at G = 4095.94 and T = 8 with every part of the error at its end, and the way back; saturation at both rails and the way back; one TDC step at G = 200 over 400 cycles; the error split across base, slip and TDC fraction |
| `period_cases` | a pair seeds and then averages; single edges hold; bubbles and both polarities; eps from the rising edge and from the fallback; the decoder's filter weights at G = 200, 2600 and 4095.94 with T = 8, 40 and 127 |
| `reset_cases` | no unknown output in reset, at release and over 40 random samples; presets and mid codes; asynchronous assertion between edges |
| `loop_cases` | closed loop around a z-domain DCO from a 0.25-cycle error at N = 8, 10 and 12, and at N = 8 with a fine gain of 0.097 MHz per LSB (NORM_GAIN 2577.3) |

## Results

These figures come from the RTL in Icarus and from synthesis, all run on 2026-12-20 with NORM_GAIN in U12.4. None of them comes from a transistor run.

| Check | Run | Result |
|---|---|---|
| cocotb cases | `make -C tests/cocotb`, Icarus 13, 22 s of CPU | 19 of 19 pass |
| PHE against the CKV delay sweep | `phase_cases` | 2.000 cycles over 64 steps of 1/32, worst step error 0.019 cycle against a limit of 0.026 |
| settling from a 0.25-cycle error | `loop_cases`, cycle from which \|PHE\| stays under one TDC step for 32 cycles | 105 at N = 10, 73 at N = 8, 149 at N = 12, 70 at N = 8 with NORM_GAIN 2577.3 |
| largest PHE difference from the unquantised loop | `loop_cases` | 0.65, 0.86, 1.10 and 0.96 TDC steps |
| generic synthesis | `yosys -p "read_slang rtl/*.sv --top basalt_tick_core; synth -top basalt_tick_core; stat"`, 82 s | no error, 18,845 cells of which 426 flip-flops |
| setup slack at 3.0 ns, pre-layout | scratch mapping to the ASAP7 slow RVT libraries with OpenSTA, no wire load | +0.36 ns worst, on the filter's registers (19,838 mapped cells, 2,320 µm²) |

The stock flow with placement, routing and the 5% derate has not been run on this logic.
