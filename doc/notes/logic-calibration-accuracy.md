# Calibration accuracy

Calibration sets three things the loop depends on: NORM_GAIN, the fine preset and the period estimate that the TDC decoder starts from. The loop gain is NORM_GAIN·KDCO/fREF times the true CKV period over the estimate, so both NORM_GAIN and the period estimate must be right to about 1% each for the total to stay within the specification's ±8%.

## Design

While the sequencer holds the codes (WAIT, BAND and GAIN), the TDC decoder loads every same-polarity edge pair it sees directly. Its estimate is then a period measured at the current band whenever a pair has been seen there, never a running average that still carries a band tried earlier. A trial that sees no pair keeps the estimate of an earlier band, and when the word shows it too short the decoder loads twice the spacing of a rising and a falling edge instead (doc/notes/logic-retimer-skew.md).

Each calibration trial reads its frequency with the split-half phase meter described in the logic top note. Gain normalisation adds up the decoder's estimate at the 64 summed samples of its two 32-cycle trials, which run at the calibrated band and its first code ±32. The mean is scaled to the target by the trials' mean frequency over N·fREF, and the result is the PRESET_PERIOD of the core's restart in START. The loop therefore starts with the period at the target, so the decoder needs no edge pair in acquisition or lock.

| Quantity | Source | Format |
|---|---|---|
| mean period | 64 samples of PERIOD during the two gain trials, rounded | U8.8 TDC steps |
| frequency error E | mean of the two trials' phase advances less 32·N cycles | 2^-12 cycle |
| period preset | mean·(1 + E / (N·2^17)), limited to 8 to 128 steps | U8.8 TDC steps |

The logic does not know the TDC step in seconds, so the preset cannot come from N·fREF alone. It needs at least one pair during the gain trials. At ff and N = 8 the CKV period is 64.7 steps of the 80-step span, and a pair is seen only while an edge lies within 15 steps of FREF. At the first code ±32 the phase slips fast enough that, in every model case at tt, ss and ff, at least 47 of the 78 samples of the two trials carry a pair (a scratch count of 2026-12-20 on the tt, ss and ff parameter files of that day). The loop runs start from PRESET_PERIOD directly, with HOLD low, so none of this reaches them.

## Failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| At ff and N = 8 the period estimate ended 13 to 24% low, the loop gain was 25 to 47% high (14 to 18 MHz) and ε locked up to 7.9 steps from PHASE_OFFSET | The estimate moved by 1/16 of each pair. Band search started it at band 32, near 3.0 GHz (43 steps), and near 2.0 GHz pairs were too rare to pull it back. The loop then locked where the low estimate put the true edge 25 to 28 steps before FREF, where no pair of either polarity fits the span, so it never recovered | Direct loading while held, and the period preset above |
| The total gain after normalisation spread by about ±10% at tt and ss | The same lagging estimate scaled eps at both ends of each gain trial. An error of a few percent in the period moves each end by up to a few hundredths of a cycle, against a difference D of 1 to 3 cycles between the two trials. TDC quantisation added to it | Direct loading while held, and the split-half meter |

The loop model, run with the previous calibration and only the decoder changed to load every pair while held, put KDCO within 0.975 to 1.024 of the local gain at tt and 0.978 to 1.023 at ss, against 0.925 to 1.106 and 0.891 to 1.106 with the running average (scratch runs of 2026-12-20 on the tt and ss parameter files of that day, N = 8, 10 and 12 at ten target positions). Most of the spread came from the estimate, not from the quantisation.

The split-half meter then adds a smaller gain. With the present model and its meter replaced by end points, the total gain over the same 30 cases spreads as below (scratch runs of 2026-12-20 on the tt, ss and ff parameter files of that day).

| Corner | Split-half meter | End points |
|---|---|---|
| tt | 0.963 to 1.022, 1.63% rms | 0.971 to 1.032, 1.45% rms |
| ss | 0.961 to 1.008, 2.26% rms | 0.948 to 1.004, 2.57% rms |
| ff | 0.975 to 1.044, 2.25% rms | 0.956 to 1.070, 2.79% rms |

## Results

The model bench's figures with this calibration are in the loop model guide. In short, the total gain lies within 0.961 to 1.041 at tt, ss and ff, the period estimate within 1.6% and ε at lock within 1.0 step of PHASE_OFFSET, and the bandwidth within 9.6 to 10.7 MHz. Lock takes up to 1.88 us, longer than the 1.20 to 1.36 us before, because the model now runs calibration for as many cycles as the logic does. Each trial waits as long as in the logic, and the division, the two neighbour trials and the restart are counted. The margin to the specification's 2 us is 0.12 us.

In the RTL, `gain_cases` checks the period preset and the meter, and `logic_cases` locks the logic top from reset in 1.45 to 1.67 us. The split-half meter and the period preset cost 1,473 generic cells and 129 flip-flops, and reuse the existing multiplier.
