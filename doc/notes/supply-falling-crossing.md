# Supply jitter on the falling crossing

## What was seen

Both outputs of the driver sample the ADC's input: CLK_P's switches open on its falling edge and CLK_N's on the rising crossing of CLK_P - CLK_N. The supply bench timed only the rising crossings, because `measure.crossings` takes rising edges unless told otherwise, so `supply.dj_pp_ps` held only half of what the row binds. With both crossings timed, the stand-alone run `python benches/supply.py --corner ss` of 2026-12-22 on the cells of 804482c (bench of e019630, up to seven other runs on 8 cores, 1,015 s of ngspice CPU) gave these tone-locked figures in ps peak-to-peak.

| Seed | Rising crossing | Falling crossing | CKV |
|---|---|---|---|
| 6 | 2.47 | 6.29 | 4.33 |
| 4 | 2.75 | 6.60 | 4.69 |
| 8 | 2.79 | 6.52 | 4.66 |
| 1 | 2.99 | 6.93 | 5.09 |

Every seed missed the 6 ps limit on the falling crossing. The rising crossing's 2.99 ps at seed 1 is the figure that the sign-off run of 59912a1 reported for the row.

## Cause

The level shifter was an inverter on VDD driven straight from ring1, which swings only to VREG and has slow edges, because each ring node carries its fixed load and the coarse bank. The shifter's threshold follows VDD, and on that slow input edge a threshold move becomes a large time move. A higher VDD raises the threshold, so CKV's rising edge comes later and its falling edge earlier. The driver, also on VDD, gets faster with a higher VDD on both edges. The two effects add on CKV's falling edge, which becomes CLK_P's falling edge and CLK_N's rising edge and so sets the falling crossing, and partly cancel on the rising crossing. The regulator shields only the ring and was not the cause: its rejection in the same runs was 35.8 to 40.6 dB.

## Fix

Two inverters on VREG now sit between ring1 and the shifter (`cells/dco.sp`, ring buffer). They switch on the quiet rail, and the shifter sees their sharp edge, so its threshold move hardly shifts CKV. The first inverter puts the same fin count on ring1 as the shifter did, and two inverters keep CKV in phase with ring1, as the loop decks' held states assume. The ring's range did not move: the dco bench's stand-alone runs of 2026-12-22 at afa2edd gave `dco.fmin_ghz` 1.2447, 0.8171 and 1.9664 GHz at tt, ss and ff, against 1.25, 0.82 and 1.97 GHz in the sign-off run of 59912a1, and a smallest band overlap of 35.9, 33.7 and 39.3%.

## Runs

The stand-alone runs `python benches/supply.py --corner tt` (and ss, ff) of 2026-12-22 at afa2edd, each beside up to seven other runs on 8 cores, gave these worst figures over the four tone seeds.

| Figure | tt | ss | ff |
|---|---|---|---|
| `dj_rise_pp_ps` | 1.12 | 2.90 | 1.64 |
| `dj_fall_pp_ps` | 1.59 | 2.98 | 1.85 |
| `dj_pp_ps` | 1.59 | 2.98 | 1.85 |
| `dj_ckv_fall_pp_ps` | 0.76 | 1.70 | 1.63 |
| `vreg_rejection_db` | 36.47 | 35.79 | 32.42 |
| ngspice CPU | 983 s | 921 s | 1,090 s |

The row is met at every corner in one attempt, by 3.0 ps at ss. The falling crossing at ss fell from 6.93 to 2.98 ps at the same seed, and the tone on CKV from 5.09 to 1.89 ps.

The same bench at the crossings outside CI (`--corner ss_cold` and `--corner ff_hot_low`, 2026-12-22 at cfbb3c9, whose cells are those of afa2edd) gave `dj_pp_ps` 2.70 and 4.34 ps, the falling crossing the worse at both. At ff_hot_low the tone rejection at VREG was 26.6 dB, under the 30 dB of the rejection row, which `signoff/pending` lists under the crossings.

## Loop runs on the new cells

The ring buffer moves the DCO's rate in the whole IP by a few fine LSB, so the ten-cycle runs start one to four codes from where they started before, and their readings moved. The stand-alone runs `python benches/cycles.py --corner C` of 2026-12-22 at b876411, whose cells are those of afa2edd, gave these figures, against the same bench on the cells of 804482c.

| Figure | tt, before | tt, now | ss, before | ss, now | ff, now |
|---|---|---|---|---|---|
| `cycles.agreement_pct` | 16.27 | 55.43 | 142.87 | 159.98 | 32.99 |
| `cycles.spur_dbc` | -44.09 | -29.16 | -44.35 | -27.54 | -35.15 |
| preset, then codes | 237, 286 to 238 | 236, 283 to 241 | 300, 334 to 306 | 301, 335 to 304 | 180, 294 to 200 |

The count and the sign held at every corner, and so did lock in the settling runs (`settle.agreement_pct` 4.95, 15.88 and 2.64% against floors of 6.60, 12.71 and 3.95%). The before columns at tt and ss are `python benches/cycles.py` at 3b5dcf0 with `cells/dco.sp` of 804482c, which gave the sign-off's figures of 59912a1 to the last digit.

The behaviour that these readings turn on did not change. The DCO's kick at a fine-code change, which `signoff/pending` lists as `dco_code_kick`, is the same on both cells: at ss the change 322 to 316 stretched one CKV period by 9.4 ps, where the change 321 to 315 on the old cells stretched it by 8.9 ps, and at tt both runs cross 256 twice with kicks of 15 to 16 ps from the block.

- **Spur.** The spur fit takes out a change of slope at each code update in its window of six reference periods. The old runs' last update left the code unchanged, so their fits held five such terms. The new runs changed the code at all six updates, and a slope change at every reference period can stand in for part of the modulation at the reference rate, so the fit loses its hold on the kick's step. Refitting the new runs' edges with any one update left out gives -42.3 to -45.0 dBc at tt and -37.7 to -43.9 dBc at ss. The bench's own bound beside the figure reads -17.7 and -19.5 dBc.
- **Agreement at tt.** The model places the first sample in its TDC bin from block figures, and on both cells it is about 0.37 of a step late: 0.61 against the run's 0.22 on the old cells, and 0.23 against 0.88 on the new, where a bin edge lies between the two. Neither model follows its run's PHE bin for bin, but on the old cells the model's code crossed 256 at the same update as the run's. On the new cells it crosses 256 three updates after the run's, and the kick of +16.3 ps falls in the model's tenth increment instead of the seventh. The other increments agree within 0.004 cycle.

The sign-off run of 9477db1 gave the same loop and supply figures as these stand-alone runs.

## Kick mended

The fine plates of bits 3 to 6 and of the segments are now held at VSS, so a closing switch no longer draws the charge of a plate held at VDD (0b02791, note DCO kick at a fine-code change). In the sign-off run of 236c251 the ten-cycle runs started from presets of 238, 322 and 145 at tt, ss and ff and gave these figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| `cycles.spur_dbc` | -77.1 | -50.9 | -52.1 |
| `cycles.agreement_pct` | 9.9 | 105.8 | 17.7 |

The spur and the agreement at tt hold again, and the agreement at ff is met. The agreement at ss misses as it did before the ring buffer, because `dco.locate` puts the DCO 22 codes faster than it runs in the whole IP.
