# Sampling instant and retimer decision in the model bench

The model's plant takes FREF at the TDC's sampling instant and counts PHV from the retimer's decision, `retimer_skew_s` later (doc/notes/logic-retimer-skew.md). The `model` bench measures both instants at its own corner in its block stage, before it runs the model, and writes them into its parameter file. Both are times after FREF at the reference buffer's output, with CKV taken at the block's own CKV input.

## Runs

| Instant | Run | Reading |
|---|---|---|
| TDC sampling (`tdc_sample_delay_s`) | the tdc bench's deck: reference buffer and TDC, CKV at 2 GHz, three FREF edges 1.4 ns apart, each 100 ps earlier against CKV than the one before | the tdc bench's own step fit over the edges of the three words, whose rising offset is the time at which a rising CKV edge lands on tap 0 (`sample_delay_ps`) |
| Retimer decision (`retimer_decision_s`) | the capture bench's carry deck: reference buffer and counter on transistors, the TDC's input stages as loads, CKV at 3.15 GHz, one FREF edge a run on the carry out of 31 | midway between the largest FREF lead on the carry edge that the retimer missed and the smallest that it took |

The retimer runs bracket the decision. The first two runs place FREF 18 ps before and 6 ps after the carry edge, and the bracket widens by 24 ps away from any side whose outcome is not seen. Each later run halves the bracket, until it is narrower than 2 ps, so the decision is known to ±1 ps in about seven runs of 4 s of CPU each at tt. A bracket still open after ten runs, or a missed edge with a larger lead than a taken one, fails the bench. The first run takes the edge time from the CKV source, and each later run places FREF from the edge and buffer delay that the run before measured.

The bench prints where each parameter was measured. A parameter file from before these runs (read with `--parameters`) has neither instant, and the bench then takes the skew from the table in `model/plant.py` and says so.

## Results

| Figure | tt |
|---|---|
| `tdc_sample_delay_ps` | 52.40 (fit step 9.48 ps, residual 0.29 steps, 6 rising and 3 falling edges) |
| `retimer_decision_ps` | 4.52 (missed at 3.81 ps, taken at 5.23 ps, 7 runs) |
| `retimer_skew_ps` | -47.88 |
| CPU of the TDC sampling run | 32 s |
| CPU of the retimer runs | 28 s |
| CPU of the whole bench | 605 s |

The tt column is from `signoff sim signoff/basalt_tick.toml model --corner tt --out build/chk_model_tt` of 2026-12-22 (commit bb9c0aa), run beside one other ngspice run of this work and others' runs on the machine. The tdc bench gave 51.09 ps at tt on 2026-12-21 with five FREF edges, and the skew that the model took at tt before, with the retimer at FREF, was -51.1 ps. The retimer at tt decides between the ff figure (1.5 ps) and the ss figure (9.0 ps) of the capture bench.
