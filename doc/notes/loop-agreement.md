# Agreement of the loop runs with the model

Each loop bench runs the z-domain model (`model.calibration.track` on the model's plant, TDC and filter) from the start of its own run and prints `agreement_pct`. The figure is the largest difference between the model's output phase error and the run's, over every kept sample, in percent of the run's first PHE. Both sides are output phase errors taken from edge times, so the TDC's quantisation does not set a floor under the figure.

## What the model is given

| Input | Settling run | Cycle run |
|---|---|---|
| DCO law | the oscillator table that the harness runs | the rate at the preset, measured from the CKV edges over the first kept period, and the local fine gain from `dco.locate` |
| TDC step, N, NORM_GAIN, preset codes, first PHE | as the bench applied them | as the bench applied them |
| CKR delay | the second rising CKV edge after FREF, the model's own rule, which the behavioural counter follows | measured from FREF to CKR over the eleven samples (`harness.measured_ckr_delay`) |
| Phase at the first sample | logged oscillator phase at that FREF edge | last rising CKV edge before that FREF edge |
| Place of the first sample inside its TDC bin | fitted to the run's PHE steps (`loop_phase.tdc_position`) | fitted to the run's PHE steps |

The output phase error of the run is the first PHE less the CKV phase gained on N cycles a reference period since the first sample. The cycle run takes it from the FREF and CKV crossings at VDD/2 in `cycles_waves.txt`. The settling run takes it from the behavioural oscillator's phase, which the harness logs at each FREF edge and which places every CKV edge exactly.

## Problems met

**The bin position moves the trajectory.** With the measured phase at the first sample but the place inside its TDC bin swept over a step, the cycle run at ss read 18 to 53% and tt 3 to 14%. The loop's codes follow the quantised PHE, so the position decides when each code step comes. The model run against itself half a step apart differs by one TDC step in PHE (10 to 25% of the offset) and by 3 to 19% in output phase over 11 to 80 cycles at the tt step and gain. The output phase therefore has no floor of one step, but it is not free of quantisation either. The bench now places the model's first sample where the run's PHE steps show the run's sample sat. In each run one position explains every PHE step, except the settling run at ff, where the best position explains 46% of them. A position fitted to the first eleven samples alone left a settling run that the model itself made 3.4% from the model, because the error sits near a bin edge for much of the tail, so every sample is used.

**The CKR delay.** The counter on transistors puts CKR 605 to 827 ps after FREF, where the model's rule gives 1 to 2 CKV periods. With the model's rule the cycle run at tt read 8.9% and with the measured delay 3.4%, both from the model's default start (CKV edge half a period after FREF, no TDC offset).

**The DCO at ss drifts from its law.** In the cycle run at ss the run's error grows from 0.092 to 0.116 cycles over the six periods at fine code 195, while the model's grows to 0.102. The run's DCO ran 0.4 to 0.8 MHz slower than the preset's rate and the local gain predict, and slowed through those periods. This is the same drift that the note on the ten-cycle run at ss describes, and the model has no term for it.

## Results

Figures from the `signoff run` of 2026-12-20 that the README quotes, re-read with `settle.judge` and `cycles.judge` (the benches' own post-processing) on copies of each corner's harness log, oscillator table and waves. The corner facts (N, band, preset, local gain, TDC step) were taken from each run's `command.log`, where the step is printed to 0.01 ps. No simulation was run for them, and the re-reading took 2 s of CPU for the six runs.

| Run | tt | ss | ff |
|---|---|---|---|
| Settling run, `settle.agreement_pct` | 3.3 | 2.0 | 3.6 |
| Settling run, the same comparison on PHE | 11.1 | 20.1 | 7.1 |
| Cycle run, `cycles.agreement_pct` | 4.7 | 17.7 | 1.9 |
| Cycle run, the same comparison on PHE | 27.6 | 50.4 | 13.8 |

The fresh stand-alone cycle run at tt that the note on the reference spur names gave the same log and waves, and its folder re-read with the present `cycles.judge` gave 4.7% as well.

Every figure is under the specification's 20% limit. The cycle run at ss has the least margin, for the reason above.
