# Retimer-to-TDC skew

The counter's retimer and the TDC each decide which CKV edge follows FREF, at different instants. When a CKV edge falls between the two, PHV counts it and the TDC does not, or the other way round, so the measured phase PHV - eps carries one extra cycle for as long as FREF sits there. In lock FREF lies half a CKV period from the edges and nothing happens. During band search and gain normalisation the ring runs free through every phase, and the phase meter must remove these one-cycle jumps.

## The skew in the plant

The model's plant (`model.plant.Plant`) takes FREF at the TDC's sampling instant. The retimer decides `skew_s` later (earlier when negative), PHV is the count through the first CKV edge after the retimer's decision, and CKR follows the second edge after it. The TDC word and ε come from the sampling instant. The skew at a corner is the retimer's decision less the TDC's sampling instant, both after FREF at the reference buffer's output.

| Corner | Retimer decides after FREF | TDC samples after FREF | Skew | Source |
|---|---|---|---|---|
| tt | 4.52 ps | 52.40 ps | -47.88 ps | model bench's block stage |
| ss | 6.72 ps | 77.11 ps | -70.39 ps | model bench's block stage |
| ff | 2.04 ps | 34.16 ps | -32.12 ps | model bench's block stage |

The model bench measures both instants at its own corner, the retimer's as the midpoint between the largest FREF lead on a CKV edge that it missed and the smallest that it took over seven carry points, and the TDC's as the time after FREF at which a rising CKV edge lands on tap 0 (`signoff sim signoff/basalt_tick.toml model --corner C`, 2026-12-22, the note on the instants measured in the model bench). Before that, the skew came from the capture bench at ss and ff (ss 6 and 12 ps, ff 0.05 and 3 ps) and the tdc bench, and at tt, where the capture bench had not run, the logic bench swept its sign and size. The failures below were found with those earlier skews.

The model bench prints the skew it uses as `retimer_skew_ps` and writes both instants into its parameter file, and the logic bench takes that file's skew for every case at a corner.

## Failure: one jump in the meter's training

With the skew in, the logic bench's starting-phase sweep at tt and N = 10 gave a NORM_GAIN error of +68.5% from starting phase 0.125 with the retimer 25.5 ps before the TDC. The other seven phases were within 1.5% (`python benches/logic.py --case starting_phase --phase-runs tt:10`, 2026-12-21).

The phase meter took the first increment after the dropped sample as its jump reference and corrected each later increment by one cycle when it differed from the one before by more than half a cycle. When FREF entered the skew window on that first increment, the reference was a cycle off. Each later increment was then pulled a cycle towards it, and the carried phase drifted a cycle at a time, which a trial reads as a different frequency. The loop model, run with the same reference, showed gain errors of +14 to +280% at tt over eight phases and skews of ±30 and ±60 ps (scratch run of 2026-12-21 on the tt parameter file).

The fix trains the reference on four increments and takes their mean (`rtl/phase_meter.sv`). The skew only ever adds the same one cycle to a phase, so the span of four increments is off by one cycle at most and their mean by a quarter. The first summed increment is corrected against that mean, and every later one against the increment before it, as before. Summing starts two edges later, so each trial takes two more cycles. The model's meter (`calibration.Jumps`) trains the same way. Over N = 8, 10 and 12 at tt, ss and ff, 16 starting phases and skews of ±20, ±50 and ±80 ps, the model then chose the band of the nearest mid frequency in all 864 runs (four at ss within 0.35 MHz of a tie) with the gain within 4.7% (scratch run of 2026-12-21).

## Failure: stale period estimate at ff and N = 8

After that fix, the sweep at ff and N = 8 still gave NORM_GAIN errors of -34.3%, -16.9% and -11.9% from phases 0.125, 0.25 and 0.625 (`python benches/logic.py --case starting_phase --phase-runs tt:10,ff:8`, 2026-12-21). The same cases with no skew gave -18.3% and -11.9% at 0.25 and 0.625, and the logic before the meter fix gave +13.6% at 0.625 with no skew, so this failure does not come from the skew.

A trace of the gain trials showed the decoder's period estimate at 43 steps, left from band 32 near 3 GHz, while the CKV period at band 58 was 64.7 steps. At ff and 2 GHz a same-polarity pair fits the 80-step span only while the edge lies within 15 steps of FREF. The slow trial ran 0.006 cycles a sample from the target, so the edge never came near and no pair was seen for the whole trial. With the time since the rising edge above the estimate, F reached 1 and eps was limited to 0, so the phase stood still on whole cycles and the trial read exactly 8 cycles a sample.

The decoder now checks, while the codes are held, whether the word shows its estimate too short: the time since the rising edge at or above it, or a first edge of either polarity whose next edge would lie inside the span and is missing. It then loads twice the spacing of the first rising and falling edges, which are adjacent, and the next same-polarity pair replaces it (`rtl/tdc_decoder.sv`). This assumes a duty cycle near 50%, as the decoder's fallback for a word without a rising edge already does. The TDC places a falling edge about 0.9 steps nearer Q0 than a 50% duty would, so in the circuit this estimate can be about 2 steps (3%) long at 64.7 steps. It only stands in until a pair is seen. The model's TDC (`loop.Tdc`) does the same while held.

## Failure: PHE steps a cycle when ACQ falls

With both fixes in, the whole bench (`python benches/logic.py`, 2026-12-21) passed the sweep but failed `reset_ss_n8` and `reset_ff_n10`, both with the measured skew. LOCK fell 5 cycles after it rose, with a peak |PHE| of 41 TDC steps, about one CKV period at ss.

A trace of the ss case showed acquisition aligned while FREF sat inside the skew window, so PHR was aligned to a phase one cycle low. When the phase left the window the phase detector slipped by one cycle, as it should, but it kept the slip in its stored phase. Every later sample then differed from the stored phase by a cycle and slipped again, which held PHE right for as long as ACQ lasted. On the edge that entered TRACK the slips stopped and PHE stepped by a whole cycle, which sent the fine code to its rail and dropped LOCK.

The phase detector now moves PHR by the slip and keeps the stored phase as measured (`rtl/phase_detector.sv`). PHE is the same on the sample that slips, and the next sample compares the measured phase with the measured one before it, so a lasting jump is taken once. The same ss case then locked in band 12 with NORM_GAIN within 0.53% from starting phases 0, 0.3 and 0.5 (scratch runs of 2026-12-21 with the bench's plant). The model's acquisition carries the corrected phase and never had this fault.

## Results

With the three fixes, `signoff sim signoff/basalt_tick.toml logic` of 2026-12-21 gave `failures = 0` in 420 s of CPU. The starting-phase sweep at tt and N = 10 chose band 19 from every phase, with NORM_GAIN errors of -1.04 to +2.37% and lock at cycles 388 to 415, and held LOCK for 32 cycles. The stand-alone run with the ff sweep added (489 s of CPU) chose band 58 at ff and N = 8 from every phase, with errors of -3.05 to +3.24%. The logic bench note has the other figures.

New cocotb cases cover each fix on its own block. Three of them fail on the logic before its fix (runs of 2026-12-21 in a copy of commit 9f0bde7):

| Case | What it checks |
|---|---|
| `gain_cases.lasting_count_jumps` | a count one cycle off for 12 samples from anywhere in the slow trial's training or the fast trial's start leaves NORM_GAIN within 0.5% (the earlier meter gave -66.8%) |
| `band_cases.corrects_lasting_count_jumps` | the same errors in the first band trial leave the band unchanged (it also passes on the earlier meter, because a band decision has a wide margin) |
| `phase_cases.lasting_jump_through_acq_fall` | a count one cycle off from a sample in ACQ on leaves PHE steady when ACQ falls (the earlier detector stepped PHE by a cycle) |
| `period_cases.short_estimate_while_held` | a 43-step estimate against a word with its rising edge 54 steps back loads 64 steps while held, and a word that allows the estimate keeps it (the earlier decoder kept 43) |

Each trial now takes two more cycles, so calibration takes about 22 more cycles, and lock at tt moved from 1.42 to 1.52 µs to 1.55 to 1.56 µs in the reset cases.

## Limits

The model's plant has a 50% CKV duty and no falling-edge shift, so the half-period estimate is exact in the logic bench, and its error in the circuit was not simulated. The transistor runs that close the loop through the RTL (the settle, cycles and loop benches) were not repeated with the changed logic.
