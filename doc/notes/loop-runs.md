# Loop runs on transistors

The loop is shown in two runs at each corner, the settling run (bench `settle`) and the cycle run (bench `cycles`). Both run the loop logic in Icarus inside ngspice, and each measures its own blocks at its own corner before it starts. N is 10 at tt, 12 at ss and 8 at ff, and `--n` sets another value when you run a bench by hand:

```
python3 benches/settle.py --corner ff
python3 benches/cycles.py --corner tt
```

## Settling run

The reference buffer, the TDC and the regulator are on transistors. The DCO is replaced by a behavioural oscillator, and the counter and retimer by their logic. The bench first finds the preset band and fine code on the transistor DCO (`dco.locate`), takes the DCO's VREG current at that code as the regulator's load, and measures the TDC step (`tdc.step`). The oscillator follows the table of frequency against fine code that `dco.locate` measured, linear between its points, and it lives in the harness, which places each CKV edge to 1 fs.

The TDC sees CKV only in a window around each FREF. The window opens just before the last rising edge ahead of the sample, like a clock-gating cell, and shuts 100 ps after FREF. The chain then drains and stays still until the next window. Because a window holds one period at most, the word rarely shows a pair of like edges, and the decoder keeps the preset period. The harness also bounds the solver's time step inside the windows and around the falling FREF edge (see the note on solver failures).

Before the first sample, the harness shifts the oscillator's phase so that the first PHE is 0.25. It corrects its estimate of the TDC's sampling delay from the first PHE, and resets the logic and tries again when that PHE is more than two TDC steps off, three times at most. The run stops when PHE has stayed under one TDC step for 32 cycles, or after 200 cycles.

The time step is bounded by the harness (see the note on solver failures): 2 ps while the chain takes its edges and around both FREF edges, 3 ps while it drains, and up to 100 ps between. From a 0.25-cycle error the loop needs about 80 cycles at tt before it has held 32. The proportional path removes most of the error within 12 cycles, but the integrator, charged by that error, leaves a tail that decays with a time constant of about α/ρ = 40 cycles. The TDC's bins at tt lie at -0.0330, -0.0085 and +0.0159 cycles, so PHE reads -0.0330 for as long as the tail holds the phase below -0.0085. The logic's own loop around an ideal TDC with the tt step and gain, in Icarus, first held 32 cycles from sample 66 to 72 over four sampling delays.

| Figure | Meaning |
|---|---|
| `locked` | 1 when PHE stayed under one TDC step for 32 cycles |
| `lock_cycle` | first cycle of that stretch, counted from the first sample, printed only when locked |
| `agreement_pct` | largest difference of the model's output phase error from the run's, in percent of the first PHE (see the note on agreement with the model) |
| `cycles_run` | cycles from the first sample to the end of the run |
| `phe_initial` | first PHE, in cycles |
| `cpu_s` | CPU time of the whole bench, block measurements included |

The bench also prints the output phase error of each kept sample. It is taken from the oscillator's phase that the harness logs at each FREF edge, which places the CKV edges exactly, and not from PHE.

## Cycle run

Every block of `cells/basalt_tick.sp` is on transistors, with each driver output loaded by the ADC's sampling switches (`benches/adc_load.sp`). The logic reaches the DCO's code lines through bridges and logic-type inverter buffers on VDD, and reads CKR, PHV and the TDC taps through bridges. The harness makes REF_IN through a 50 ohm source and 20 fF of pad with 100 ps edges. Every transistor node starts from a state solved block by block, the ring with one node low, so the deck's operating point takes seconds and the ring runs from the first picosecond.

The run starts from the preset codes found by `dco.locate` on the same DCO and the period preset from `tdc.step`. The harness fits the CKV period from 1 ns to 4.5 ns and trims the preset fine code once, so that the DCO runs at N times the reference, because the short windows of `dco.locate` leave the preset several codes off. It then releases the logic's reset and times the reference against CKV so that the first PHE is 0.1, with the same retries as the settling run (two TDC steps). It then runs ten reference cycles, in trapezoidal steps of at most 2 ps.

| Figure | Meaning |
|---|---|
| `count_errors` | cycles whose registered PHV step differs from N |
| `sign_ok` | 1 when the fine code moves to cancel the first PHE, and the output phase error from FREF and CKV edge times shrinks over the run |
| `spur_dbc` | reference spur from the CKV edges of the last six reference periods, with the loop's code steps taken out (see the note on the reference spur) |
| `agreement_pct` | largest difference of the model's output phase error from the run's, in percent of the first PHE |
| `phe_initial` | first PHE, in cycles |
| `cpu_s` | CPU time of the whole bench, block measurements included |

The fine code judged for each sample is the one in force while it was taken, so the series starts from the preset.

## Checks on both runs

Both decks are run by `harness.run_cosim`, which plans, clears and checks them as `spice.run` does. Every file that the deck writes, and its log, is removed before ngspice starts, so a run that writes nothing can't be read from an earlier one. The transient must reach its stop time, or end early with the log showing that its `stop when` condition was met. The harness logs are written by Icarus, not by the deck, so each bench removes its own log before the run.
