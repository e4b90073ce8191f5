# Agreement of the loop runs with the model

Each loop bench runs the z-domain model (`model.calibration.track` on the model's plant, TDC and filter) from the start of its own run and prints `agreement_pct`. Both sides give the output phase error at each kept sample, from edge times rather than from PHE. The figure is the largest difference between the run's per-cycle increments of that phase and the model's, in percent of the model's largest increment. A loop gain off by a share g scales every increment of a step response by about 1 + g, so the figure reads a gain error one to one. The model at 0.8 of its own gain reads 20% against itself (pytest `test_agreement_of_a_loop_at_0_8_of_its_gain_reads_20_percent`), 0.9 reads 10% and 0.6 reads 40%.

## The phase step

The ten-cycle run starts at the lock frequency with a phase step of at least 10.5 TDC steps or 0.3 cycle, whichever is larger, and the harness accepts a first PHE within 2 steps of it. The retimer decides `skew` after the TDC's sampling instant. With a lasting error e the last rising CKV edge lies 0.5 - e periods before the sampling instant, so an error between 0.5 - |skew|/T and 0.5 puts that edge between the two decisions and the count a cycle off (for a negative skew, and the mirror image for a positive one). The step is therefore taken with the sign of the skew, whose far side meets only the wrap at half a cycle. No accepted start comes within 0.03 cycle of the wrap, and the response may overshoot by a fifth of the step without reaching the window (`harness.step_target`).

| Corner | Skew | Window of errors | Step | TDC steps |
|---|---|---|---|---|
| tt | -51.1 ps (retimer taken at FREF) | +0.372 to +0.5 cycle | -0.300 cycle | -12.7 |
| ss | -68.0 ps | +0.296 to +0.5 cycle | -0.391 cycle | -10.5 |
| ff | -31.6 ps | +0.437 to +0.5 cycle | -0.300 cycle | -19.8 |

The settling run's counter is the model's rule with no retimer, so it keeps a positive step, now 0.4 cycle, which lowers the floor that quantisation sets (see Problems met).

## What the model is given

Nothing is fitted to the run that the model is judged against. The cycle bench measures each block before the loop run and prints every parameter that the model took, with where it was measured.

| Input | Cycle run | Settling run |
|---|---|---|
| DCO rate and fine gain | `dco.locate` at the corner, the rate at the located code moved to the harness's trimmed preset through the measured gain | the oscillator table from `dco.locate`, which the harness runs |
| TDC step and sampling delay | the TDC bench's run at the corner (`harness.tdc_block`: fitted step, `sample_delay_ps`, reference buffer delay) | the same |
| CKR | 35.4 to 35.9 ps after its clocking CKV edge at tt, 48.1 to 49.0 ps at ss and 27.1 ps at ff, from the counter alone at four FREF phases from the step to lock (`harness.counter_delay`), at the second CKV edge after the retimer's decision | the second CKV edge after FREF, the rule of the harness's counter |
| Retimer skew | `model.plant.retimer_skew` (capture and tdc benches) | none |
| Code kick | each fine element closing and opening alone on the DCO with its code buffers, the code timed by flops on CKV a CKR delay after the edge (`harness.code_kicks`) | none, the oscillator is behavioural |
| Phase at the first sample | the harness's logged CKV phase at its reference event, moved by the reference bridge's half edge, the buffer and sampling delays and the CKV bridge's 1 ps | the harness's logged oscillator phase at FREF, moved by the sampling delay less the FREF bridge's 1 ps and half the CKV bridge's 25 ps ramp |
| First PHE | the model's own TDC, with tap 0 at the sampling instant | the same |

The run's output phase is the first PHE less the CKV phase gained on N cycles a reference period since the first sample. The cycle run takes it from the FREF and CKV crossings at VDD/2 in `cycles_waves.txt`. The settling run takes it from the behavioural oscillator's phase, which the harness logs at each FREF edge.

The bin position that the run's PHE steps imply (`loop_phase.tdc_position`) is printed as a diagnostic only. At tt it lies 0.4 of a step below the block figure in the cycle run and 0.2 below it in the settling run.

The settling run also prints `agreement_floor_pct`, the model against itself with its TDC bins moved by half a step. It is the largest figure that quantisation alone gives when the position in the bin is unknown.

## Results

In the sign-off run of 236c251, on the DCO whose fine plates are held at VSS, the cycle run reads 9.9, 105.8 and 17.7% at tt, ss and ff, and the settling run 4.2, 12.2 and 7.1% against floors of 5.9, 12.4 and 5.1% (`doc/runs/signoff-236c251.md`). The rate gap at ss described below remains. The code kicks that the tt and ff paragraphs describe are now about a tenth as large (note DCO kick at a fine-code change), and the settling run at ff no longer locks within its 200 cycles (note Settling run at ff on a TDC bin edge). The table and paragraphs below are from the earlier runs that they name.

Each figure is from `signoff sim signoff/basalt_tick.toml BENCH --corner C --out build/chk_BENCH_C` of 2026-12-22 on this branch (the cycle runs at tt and ss at commits 2998ad5 and 6f1ba18, whose benches are the same, at ff at 3d23e28, the settling runs at 9a29029 and 6f1ba18), run with two other loop runs of the same kind and other work on the machine (load average 5 to 7 on 8 cores). The CPU time is the bench's `cpu_s` under that load.

| Run | tt | ss | ff |
|---|---|---|---|
| Cycle run, `cycles.agreement_pct` | 16.1 | 135.7 | 36.0 |
| Cycle run, first PHE in TDC steps | -12.8 | -10.6 | -20.0 |
| Cycle run, `cycles.spur_dbc` | -44.1 | -44.2 | -34.5 |
| Cycle run, count errors and sign | 0 and 1 | 0 and 1 | 0 and 1 |
| Cycle run, CPU | 1,150 s | 1,106 s | 1,170 s |
| Settling run, `settle.agreement_pct` | 4.5 | 14.2 | 5.8 |
| Settling run, `settle.agreement_floor_pct` | 6.1 | 10.7 | 4.5 |
| Settling run, lock cycle | 42 | 51 | 121 |
| Settling run, CPU | 1,128 s | 1,192 s | 1,932 s |

At tt the largest difference is in the second cycle after the first code update, where the run gains 0.0567 cycle and the model 0.0447. The model's rate at the preset is 2.50096 GHz, from the located code 241 at 2.49998 GHz moved by 4 codes, while the harness's trim shows the DCO in the whole IP about 1 MHz slower than in `dco.locate`. That is 0.004 cycle in every increment.

At ss the cycle run misses. `dco.locate` gives 3.00023 GHz at code 322 and -0.4684 MHz per LSB, but in the whole IP the harness's trim moved the preset 22 codes to 300, and the run's first period at 300 ran within 0.45 MHz of 3 GHz. The model therefore runs 10.5 MHz fast, 0.042 cycle a reference period, which is as large as its largest increment. Re-read from the run's files with the run's own rate at the preset (a diagnostic that the model may not take), the figure is 33.9%. The rest is the code kicks. At ss the code reaches the DCO about a fifth of a period after the CKV edge, where the block's kicks of bits 5 and 6 closing have opposite signs (+0.49 and -1.23 ps) and a segment's reads -25.1 ps. For the run's changes 300 to 334 and 320 to 315 the block gives -0.7 and +2.2 ps, while the run's increments after them exceed the diagnostic model's by 0.017 and 0.024 cycle (5.5 and 8 ps).

At ff the cycle run misses for the same two reasons. `dco.locate` gives 1.99999 GHz at code 150 and -0.098 MHz per LSB, the trim moved the preset 26 codes to 176, and the run's first period there ran within 0.15 MHz of 2 GHz, so the model runs 2.5 MHz slow, 0.010 cycle a reference period against a largest increment of 0.066. The step also drove the code across 256 twice (176 to 300 and 265 to 248), with block kicks of 8.3 and 8.9 ps. The largest difference is in the fifth increment, 0.0597 cycle in the model against 0.0360 in the run: the model's own code, moved by its rate error, came back across 256 one update before the run's, so the segment's kick falls a cycle earlier in the model. The run at 1 ps below, whose code crossed in the same update as its model's, reads 16.4%. The reference spur read -34.5 dBc, over the -35 dBc limit. The spur window runs from 36.4 to 60.4 ns, and the second crossing's update at 37.2 ns stretched the CKV edges after it by 7.6 ps, read from the waves with lines through the edges before and after each update (8.1 ps at the first crossing, at most 0.9 ps at the other updates, against 8.3 and 8.9 ps from the block). The spur fit takes out a change of slope at each update but no step of phase, so that one step leaks into the fitted harmonics (residual 0.74 ps rms). Inside each reference period the CKV period stayed within 0.07 ps, so no slow recovery of the plates shows. In the sign-off run of 89e7b17 at tt, from a 0.1-cycle offset, the code stayed within 16 codes of its preset.

The settling run at ff took 1,932 s of CPU, 20% over its 1,614 s in the sign-off of 89e7b17, because the 0.4-cycle step locks at cycle 121 and the run goes on to 153 cycles.

## Problems met

**The code kick.** The first cycle run at tt with these inputs read 98.6%: the run gained 0.0807 cycle in the first cycle after the step and the model 0.0372, and 0.0548 against 0.0188 in the seventh. Both cycles followed a code change that closed a 128-LSB segment of the fine bank (237 to 286 and 256 to 253), which stretches the CKV edges after it by about 15 ps. The note on the DCO kick at a fine-code change gives the mechanism. The model now takes the kick of each fine element measured alone on the DCO at the loop's code timing: +12.6 ps when a segment closes and +2.5 ps when it opens, +0.88 to +6.84 ps when bits 3 to 6 close, and at most +0.5 ps when they open, at tt. For the run's two segment changes the block gives 15.3 and 16.1 ps, against 17.4 and 14.4 ps in the run's increments. The same run with the kick in the model read 16.1%.

**XSPICE delays in the kick run.** The first kick run fed each code line through a `d_dff` with only its clock delay set, and every change reached the DCO about 1.1 ns late, because the flop's output rise and fall delays default to 1 ns. The kicks then read about -0.09 ps an LSB for a closing and +0.09 for an opening, the error of a late change against an instant one. Every digital delay in that run is now set.

**The settling run's start.** The first settling runs read 29.5% at tt and 46.4% at ss with a 0.25-cycle step, against floors of 11.8% and 24.3%. The model's start left out the FREF bridge's 1 ps and the 12.5 ps by which the TDC sees each CKV edge after the behavioural oscillator makes it, 1.4 TDC steps at tt, which put the model's first sample 0.4 of a step from where the run's PHE steps put it. The floor at ss came from the small step, 6.7 TDC steps: with the increment metric a quantisation step of PHE moves the first code update by a fixed share of the step's own update. The start now takes both delays, and the step is 0.4 cycle, which halves the floor (model runs at the three corners' steps and gains: 19.6% at ss for 0.25 cycle and 12.0% for 0.4).

**The DCO's rate in the whole IP at ss.** Open. The gap between `dco.locate` and the DCO in the whole IP at the same code is 22 codes (10.3 MHz) at ss and 4 codes (1 MHz) at tt. Both runs hold the DCO on its regulator and code buffers, but `dco.locate` reads each code in a window shortly after the code and the regulator's start, while the cycle run's trim reads the DCO 4.5 to 8 ns after its start on the regulator solved alone at the DCO's current. A block-stage reading of the DCO under the cycle run's own start (regulator state, CKV load and settle time) would give the model the rate that the trim finds, without taking it from the run. It was not built.

**The counter run's end at ff.** The counter's block run at ff failed its end check, because its stop time was written with six digits and read back 3 parts in a million short. The stop now lies on the 10 ps grid and is written in full.

**The kick run's last change at ff.** At ff (500 ps period) the last element's change left fewer than four CKV edges before the run's end, and the bench stopped. Each slot now lasts at least seven CKV periods, and each change is read between the settle time after the change before it and the earliest time of the next.

## Time step of the cycle run

The cycle run at ff was repeated at 1 ps and 3 ps largest time steps, each trimming its own preset (`python benches/cycles.py --corner ff --max-step 1e-12 --folder build/cycles_step/ff_1ps`, and the same with `3e-12` and `ff_3ps`, 2026-12-22 at commit 3d23e28, run beside the 2 ps sign-off run). The comparison takes the output phase moved since the first sample, against the 1 ps run, in TDC steps of 7.57 ps.

| Largest step | Preset | First PHE | Phase moved, largest difference from 1 ps | Increments, largest difference | `agreement_pct` | `spur_dbc` | CPU |
|---|---|---|---|---|---|---|---|
| 1 ps | 179 | -20.0 steps | | | 16.4 | -34.5 | 1,681 s |
| 2 ps | 176 | -20.0 steps | 0.45 steps | 0.17 steps | 36.0 | -34.5 | 1,170 s |
| 3 ps | 173 | -19.0 steps | 1.36 steps | 0.36 steps | 37.1 | -34.0 | 953 s |

The 2 ps run agrees with the 1 ps run within half a TDC step and the 3 ps run does not, so the cycle run stays at 2 ps. The presets show that each step size moves the DCO's frequency by about 0.3 MHz (3 codes) from the next.
