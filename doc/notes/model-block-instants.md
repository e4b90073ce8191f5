# Sampling instant and retimer decision in the model bench

The model's plant takes FREF at the TDC's sampling instant and counts PHV from the retimer's decision, `retimer_skew_s` later, as the note Retimer-to-TDC skew describes. The `model` bench measures both instants at its own corner in its block stage, before it runs the model, and writes them into its parameter file. Both are times after FREF at the reference buffer's output, with CKV taken at the block's own CKV input.

## Runs

| Instant | Run | Reading |
|---|---|---|
| TDC sampling (`tdc_sample_delay_s`) | the tdc bench's deck: reference buffer and TDC, CKV at 2 GHz, three FREF edges 1.4 ns apart, each 100 ps earlier against CKV than the one before | the tdc bench's own step fit over the edges of the three words, whose rising offset is the time at which a rising CKV edge lands on tap 0 (`sample_delay_ps`) |
| Retimer decision (`retimer_decision_s`) | the capture bench's carry deck: reference buffer and counter on transistors, the TDC's input stages as loads, CKV at 3.15 GHz, one FREF edge a run on the carry out of 31 | midway between the largest FREF lead on the carry edge that the retimer missed and the smallest that it took |

The retimer runs bracket the decision. The first two runs place FREF 18 ps before and 6 ps after the carry edge, and the bracket widens by 24 ps away from any side whose outcome is not seen. Each later run halves the bracket, until it is narrower than 2 ps, so the decision is known to ±1 ps in about seven runs of 4 s of CPU each at tt. A bracket still open after ten runs, or a missed edge with a larger lead than a taken one, fails the bench. The first run takes the edge time from the CKV source, and each later run places FREF from the edge and buffer delay that the run before measured.

The bench prints where each parameter was measured. A parameter file from before these runs (read with `--parameters`) has neither instant, and the bench then takes the skew from the table in `model/plant.py` and says so.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| `tdc_sample_delay_ps` | 52.40 | 77.11 | 34.16 |
| Fit of the sampling run: step, residual, rising and falling edges | 9.48 ps, 0.29 steps, 6 and 3 | 12.43 ps, 0.24 steps, 6 and 5 | 7.58 ps, 0.33 steps, 4 and 3 |
| `retimer_decision_ps` | 4.52 | 6.72 | 2.04 |
| Largest lead missed, smallest taken | 3.81, 5.23 ps | 6.03, 7.40 ps | 1.34, 2.73 ps |
| `retimer_skew_ps` | -47.88 | -70.39 | -32.12 |
| CPU of the sampling run, of the seven retimer runs | 27 s, 27 s | 27 s, 29 s | 31 s, 28 s |
| CPU of the whole bench | 601 s | 658 s | 650 s |

The columns are from `signoff sim signoff/basalt_tick.toml model --corner C --out build/chk_model_C`, with `--out build/chk_model_tt2` at tt, all of 2026-12-22 at commits b76d920 (tt), 6172f93 (ss) and 0dbf245 (ff), which hold the same benches and model. Each ran beside one other ngspice run of this work and others' runs on the machine. An earlier tt run at commit bb9c0aa gave the same instants.

The instants agree with the benches they stand in for. The tdc bench gave 51.09, 76.98 and 33.13 ps on 2026-12-21 with five FREF edges. The capture bench's carry part bracketed the retimer between 6 and 12 ps at ss and between 0.05 and 3 ps at ff. The skew that the model took at tt before, with the retimer at FREF, was -51.1 ps, and the logic bench still sweeps ±25.5 and ±51.1 ps at tt until its tables carry the measured instants.
