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
