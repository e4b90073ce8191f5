# Regulator impedance scaler

## Design

The scaler is a derivative path in the regulation loop. C0 (0.25 pF, between the sense line and a diode-connected NMOS) carries a current proportional to the rate of change of VREG. The diode's mirror takes 8 times that current out of the drive node, and the chain to the pass gate multiplies it by 20 more (4 in the NMOS mirror, 5 from the gate diode to the pass device), so N = 160 and N·C0 = 40 pF as drawn. To VREG the scaler looks like a capacitor of N·C0 up to the corners of C0 against the diode and of the chain, so it stands in for output capacitance that the loop's phase margin needs. This follows the capacitance enhancer of the low-noise regulator in the thesis on ADPLL frequency generation for FMCW radar (section 4.2.1), with the multiplication done by the pass device instead of a mirror on the output.

The scale diode is biased by a PMOS copy of the constant-gm reference, 5.2 times its current, degenerated like the reference and cascoded, so no path from VREG reaches the scale node and C0 alone carries its signal. The copy's gate is filtered to VDD (100 kΩ, 1 pF), so that its source-gate voltage holds at 100 MHz. A second cascoded copy sources about 30% of the first mirror's dc current into the drive node. The transconductor then carries 0.42 to 1.01 mA over the corners and loads, where the third attempt's carried 0.54 to 1.06 mA, its gm falls, the crossover falls, and the output capacitor shrinks from 75 to 55 pF. The cascodes' gate comes from a 1-fin PMOS diode on a copy of the reference current, 0.37 to 0.44 V below VDD, and is decoupled to VDD.

| Item | Value |
|---|---|
| C0 | 0.25 pF MOS, 25 µm² |
| First mirror, diode to mirror | 1:8, 120 to 960 fins at l=20n |
| N and N·C0 as drawn | 160, 40 pF (36 pF at ff and 44 pF at ss with the corners' capacitor spread) |
| N·C0 measured at 10 MHz | 15.6 to 31.6 pF, the least at 0.5 mA |
| C0's corner, measured | 1.95 to 6.28 GHz, 1.41 to 6.6 times the crossover |
| Crossover with C0 | 0.46 GHz (ss, 0.5 mA) to 2.51 GHz (ff, 5 mA) |
| Scale diode current | 69 µA (ss_cold) to 121 µA (ss) |
| Current sourced into the drive node | 0.16 to 0.29 mA |
| Transconductor current | 0.42 to 1.01 mA |
| Output capacitor | 55 pF MOS, 5500 µm² (was 75 pF, 7500 µm²) |
| Output capacitor for 45° without C0, at ff | about 89 pF, 8900 µm² (80 pF gives 42.0°, 95 pF 47.1°) |
| Capacitance and area the scaler saves | about 34 pF and 3400 µm² for 45° |
| Bias filter and cascode decoupling | 1.5 pF MOS, 150 µm² |
| Quiescent current | 1.00 to 2.85 mA |

## Results

The regulator AC bench at every corner and load, with C0 and without it. The N·C0 column is the scaler's measured current into a held VREG for 1 V on the sense line, over ω, with N (the same current over C0's own) beside it, against the drawn 160 and 36 to 44 pF.

| Corner | Load | Phase margin with, without C0 | Crossover with, without | C0 corner | Rejection at 100 MHz with, without | Largest impedance 1 MHz to 1 GHz with, without | N*C0 at 10 MHz (N) | VREG error | Quiescent |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0.5 mA | 71.6°, 58.4° | 457, 439 MHz | 3014 MHz | 33.5, 33.4 dB | 5.55, 6.11 Ω | 16.1 pF (59) | +3.1 mV | 1.58 mA |
| ss | 2.5 mA | 74.0°, 57.4° | 899, 800 MHz | 2269 MHz | 45.4, 45.6 dB | 2.96, 3.42 Ω | 26.3 pF (96) | +1.3 mV | 2.16 mA |
| ss | 4 mA | 75.4°, 59.6° | 975, 862 MHz | 2044 MHz | 36.6, 36.6 dB | 2.74, 3.06 Ω | 26.8 pF (98) | +1.0 mV | 2.58 mA |
| ss | 5 mA | 76.5°, 61.1° | 990, 876 MHz | 1953 MHz | 31.6, 31.6 dB | 2.70, 2.94 Ω | 25.6 pF (94) | +0.5 mV | 2.85 mA |
| ss_cold | 0.5 mA | 55.8°, 39.0° | 870, 819 MHz | 3373 MHz | 45.6, 45.6 dB | 3.28, 5.08 Ω | 24.2 pF (88) | +0.1 mV | 1.00 mA |
| ss_cold | 2.5 mA | 60.2°, 44.1° | 1406, 1257 MHz | 2521 MHz | 39.5, 39.5 dB | 1.84, 2.43 Ω | 31.0 pF (113) | -0.2 mV | 1.58 mA |
| ss_cold | 4 mA | 60.1°, 44.8° | 1548, 1382 MHz | 2331 MHz | 36.6, 36.6 dB | 1.65, 2.08 Ω | 31.6 pF (115) | -0.4 mV | 2.00 mA |
| ss_cold | 5 mA | 59.9°, 45.1° | 1606, 1437 MHz | 2267 MHz | 35.0, 35.0 dB | 1.58, 1.95 Ω | 31.1 pF (113) | -0.6 mV | 2.28 mA |
| tt | 0.5 mA | 53.0°, 37.9° | 856, 832 MHz | 4547 MHz | 49.8, 49.9 dB | 3.84, 5.74 Ω | 17.5 pF (70) | +1.0 mV | 1.45 mA |
| tt | 2.5 mA | 58.0°, 40.7° | 1522, 1394 MHz | 3666 MHz | 43.6, 43.7 dB | 1.87, 2.34 Ω | 26.3 pF (105) | +0.6 mV | 2.04 mA |
| tt | 4 mA | 58.6°, 41.9° | 1700, 1544 MHz | 3401 MHz | 39.3, 39.3 dB | 1.64, 1.97 Ω | 27.8 pF (111) | +0.3 mV | 2.47 mA |
| tt | 5 mA | 58.8°, 42.4° | 1776, 1611 MHz | 3294 MHz | 37.2, 37.2 dB | 1.55, 1.84 Ω | 26.7 pF (107) | +0.1 mV | 2.75 mA |
| ff | 0.5 mA | 45.6°, 30.3° | 1198, 1176 MHz | 6281 MHz | 43.5, 43.5 dB | 3.21, 4.16 Ω | 15.6 pF (69) | +0.4 mV | 1.47 mA |
| ff | 2.5 mA | 50.3°, 32.5° | 2109, 1973 MHz | 5269 MHz | 39.9, 39.9 dB | 1.40, 1.54 Ω | 22.9 pF (102) | +0.2 mV | 2.09 mA |
| ff | 4 mA | 50.3°, 32.8° | 2384, 2215 MHz | 4976 MHz | 38.1, 38.2 dB | 1.20, 1.30 Ω | 24.7 pF (110) | +0.0 mV | 2.53 mA |
| ff | 5 mA | 50.0°, 32.8° | 2514, 2330 MHz | 4855 MHz | 37.2, 37.2 dB | 1.13, 1.21 Ω | 25.0 pF (111) | -0.1 mV | 2.82 mA |

| Corner | Load | Impedance at 1, 10, 100 MHz and 1 GHz | Noise, worst 10 to 100 MHz | CPU |
|---|---|---|---|---|
| ss | 0.5 mA | 1.65, 5.01, 5.54, 3.25 Ω | 5.21 nV/√Hz | 4 s |
| ss | 2.5 mA | 0.83, 2.67, 2.95, 2.38 Ω | 4.98 nV/√Hz | 4 s |
| ss | 4 mA | 0.76, 2.48, 2.74, 2.21 Ω | 4.88 nV/√Hz | 3 s |
| ss | 5 mA | 0.75, 2.44, 2.69, 2.16 Ω | 4.81 nV/√Hz | 4 s |
| ss_cold | 0.5 mA | 0.52, 2.29, 2.57, 3.27 Ω | 3.47 nV/√Hz | 4 s |
| ss_cold | 2.5 mA | 0.35, 1.54, 1.72, 1.84 Ω | 3.40 nV/√Hz | 4 s |
| ss_cold | 4 mA | 0.32, 1.39, 1.56, 1.65 Ω | 3.37 nV/√Hz | 4 s |
| ss_cold | 5 mA | 0.31, 1.34, 1.49, 1.58 Ω | 3.36 nV/√Hz | 4 s |
| tt | 0.5 mA | 0.50, 2.34, 2.81, 3.84 Ω | 3.67 nV/√Hz | 4 s |
| tt | 2.5 mA | 0.30, 1.39, 1.67, 1.87 Ω | 3.59 nV/√Hz | 4 s |
| tt | 4 mA | 0.27, 1.26, 1.51, 1.64 Ω | 3.56 nV/√Hz | 5 s |
| tt | 5 mA | 0.26, 1.21, 1.44, 1.55 Ω | 3.54 nV/√Hz | 4 s |
| ff | 0.5 mA | 0.26, 1.50, 2.04, 3.21 Ω | 2.83 nV/√Hz | 4 s |
| ff | 2.5 mA | 0.16, 0.89, 1.21, 1.40 Ω | 2.78 nV/√Hz | 7 s |
| ff | 4 mA | 0.14, 0.79, 1.07, 1.20 Ω | 2.76 nV/√Hz | 4 s |
| ff | 5 mA | 0.13, 0.75, 1.01, 1.13 Ω | 2.75 nV/√Hz | 3 s |

With the ring load at 4 mA the tone transient rejects 44.1, 41.5, 37.8 and 40.0 dB at ss, tt, ff and ss_cold. With HOLD high, as the logic holds it while VREG_OK is low, VREG is within 5 mV of its final value 469, 330, 225 and 489 ns after PD falls, and VREG_OK rises at 402, 298, 222 and 458 ns (`python benches/regulator_ac.py --no-plot --corner C`, one run a corner side by side, 2026-12-21, 538 to 560 s of wall time each). The PD transient starts from every node at zero with VDD rising in 1 ns under PD, because the operating point with PD high failed at ff and ss_cold, and it runs with chgtol=1e-18, without which it stopped 30 ps after PD fell.

![Supply rejection against frequency](../plots/regulator_psrr.png)

## Removing C0

Removing C0 costs 13.2 to 17.7° of phase margin at every corner and load, and 15.3° at ff and 0.5 mA, where the margin with C0 is least (45.6°). The rejection at 100 MHz moves by 0.2 dB at most, because at 100 MHz N·C0 gives about 25 mS against 0.3 to 0.8 S from the amplifier's path. The scaler's worth is the output capacitor it replaces, not rejection.

## Where the rejection went at ss

The first cut of this scaler lost up to 13 dB of rejection at ss and 5 mA against the third attempt's 35.2 dB. Each supply-referenced source was then replaced, one at a time, by an ideal dc current of its own value, and its share of VREG's response to VDD read at 100 MHz. Two paths were sources, and one was not:

* The scale source's gate sat on `bias_p`, which lags VDD at 100 MHz under its gate load, so the copy's source-gate voltage carried the ripple. The scale source delivered 67 µA/V into the scale node, which N refers to VREG at 160 times. A 100 kΩ, 1 pF filter from `bias_p` to VDD cut it to 8.9 µA/V.
* The drive node's cascode had 50 mV across it at ss and 5 mA, so it was in triode and passed 570 µA/V into the drive node. A cascode gate 50 mV higher (6 kΩ in place of 12 kΩ on its diode) gives it 80 mV there.
* The largest loss was not a source at all. With an ideal current in place of the drive source the rejection was 21.0 dB against 20.0 dB. It came from the transconductor, cut from 500 to 170 fins so that its source-gate voltage held at its smaller current. Ndrive's gm sets the loop's admittance at 100 MHz, about 0.4 S at ss and 5 mA, and at 3.6 µA a fin it left weak inversion. Ndrive keeps its 500 fins, and the share of the mirror current sourced into the drive node is about a half, where three quarters put the VREG error at ss and 0.5 mA at 15 mV.

With the final scaler bias and a third of the source current the rejection at ss and 5 mA is 31.6 dB, 3.6 dB under the third attempt. Replacing each source of the cell by an ideal current of its own value at 3 mA, the rejection at 100 MHz read as below (scaler bias at 4 times the reference, as committed before the last change, `/tmp` exploration runs of the cell through the functions of `benches/regulator_ac.py`, 2026-12-21). At ss the drawn drive source even helps, because its ripple partly cancels the pass device's. Neither source is what limits the rejection any more.

| Corner, 3 mA | As drawn | Drive source ideal | Scale source ideal | Both ideal |
|---|---|---|---|---|
| ss | 44.07 dB | 41.92 dB | 43.87 dB | 43.55 dB |
| ff | 39.05 dB | 39.37 dB | 38.57 dB | 38.94 dB |

## Design failures met

* Scale bias following the supply late. Cause: the source copies hung on `bias_p`, whose gate load makes it lag VDD at 100 MHz. Fix: their gate is filtered to VDD.
* Drive cascode in triode at ss and 5 mA. Cause: the cascode gate sat too low for the drive node's 0.37 V there. Fix: the gate diode's resistor fell from 12 to 6 kΩ.
* Rejection lost with a smaller transconductor. Cause: Ndrive left weak inversion and its gm fell. Fix: Ndrive keeps 500 fins.
* VREG 15 mV high at ss and 0.5 mA with three quarters of the mirror current sourced. Cause: Ndrive carried 77 µA and its gate, `ea_out`, rose until the amplifier's load left saturation. Fix: about a half is sourced.
* C0's corner under the crossover at ss_cold and 4 to 5 mA (1.70 and 1.68 GHz against 1.83 and 1.92 GHz). Cause: the reference current, and the scale diode's with it, is lowest at -40 °C and ss. Fix: the scaler's bias went from 4 to 5.2 times the reference, and the drive source with it. The margin at ff and 0.5 mA fell from 49.9° to 46.6°.
* Rejection lost at one mismatch seed. With the start-up section in the cell the supply bench's seeds draw other offsets, and seed 6 gave 30.9, 27.2 and 27.8 dB at 100 MHz at tt, ss and ff against 42.0 to 44.3 dB without mismatch. Cause: Ndrive carries the difference between the scaler's first mirror and the current sourced into the drive node, and the seed's offsets cut the mirror's ratio from 8.3 to 5.6 (its devices are in weak inversion) and the reference current by 18%, so Ndrive's current fell from 677 to 264 µA at ss and its gm with it. The offsets of the scaler's bias, the reference, the amplifier's tail and its loads cost 8.6, 8.5, 6.1 and 4.7 dB each alone. Fix: a third of the source current (Rdsrc 96 to 288 Ω), so Ndrive keeps 424 µA at that seed, and the output capacitor from 40 to 55 pF for the margin. The seed then gives 33.8, 32.6 and 31.8 dB, and removing C0 still costs 13.2° at least.
* Operating points of the AC sets. At ss_cold and 2.5 mA the operating point converged by source stepping, and the AC analysis after it failed its own, with the trouble at the power-down node `pd_n`, and at 4 mA the set without C0 failed outright. Each set now solves its operating point once and starts every run from that state, and the set without C0 starts from the state with it, because C0 changes no dc node. The AC sets then take 2 to 6 s each, where the sets at ff took 25 to 120 s.

## Open points

* The measured N·C0 is below the drawn 36 to 44 pF, most at light load (15.6 to 25 pF at 0.5 mA). At light load the drive diode carries only the pass current over 20, 23 to 28 µA, and its gm competes with the output conductance of the scaler's 960-fin mirror and of the transconductor on the same node, so the chain passes 62 to 91 of the drawn 160 at 0.5 mA and 93 to 115 above it. A cascode on the scaler's mirror would keep more of it.
* The largest output noise density from 10 to 100 MHz is 5.21 nV/√Hz at ss and 0.5 mA, over the 5 nV/√Hz budget, and 4.98 and 4.88 nV/√Hz at 2.5 and 4 mA. The scale diode's and its source's current noise reach VREG 160 times over. It was not worked on.
* The VREG error at ss and 0.5 mA is +3.1 mV, within the 10 mV budget.

## Earlier scalers

The first scaler (0.5 pF into a 10-fin diode biased by 7 kΩ from the sense line) changed the rejection at 100 MHz by 0.1 dB and the margin by 0.4°, because its diode's 1/gm limited C0's current above 40 MHz. The second (0.5 pF on a 1:4 mirror, the diode biased at about 150 µA by a PMOS mirror on the sense line, 75 pF of output capacitor) cost 5.5 to 8.6° when C0 was removed, short of 10°, because the whole scaler current ran through the transconductor and its gm, and the crossover with it, grew as fast as the scaler's lead. With the third attempt's amplifier it gave 49.8° at ff and 0.5 mA, 8.6° without C0 (`python benches/regulator_ac.py --ac-only --no-plot --corner ff --corner tt --corner ss --load-ma 0.5 --load-ma 5`, 2026-12-21).

## Runs

The tables of Results and the figures of Removing C0 come from `python benches/regulator_ac.py --ac-only --no-plot --folder build/dev/ac_v3` on 2026-12-21 with the cell as committed (66 s, beside seven other runs). The capacitor without C0 was found with the same command on copies of the cell with 80, 95 and 110 pF, and the seed figures of the rejection failure come from the supply bench's seed decks, run through its own functions at tt, ss and ff, and from the same decks with one group of offsets at a time at ss.

The runs below were made on the cell with the start-up timer and half the mirror current sourced.

All on 2026-12-21, with the regulator as committed, beside up to two other runs of these benches and other projects' runs (a load of about 5.5 on 8 cores).

* Results and transients: `python benches/regulator_ac.py --no-plot --corner ss` (301 s of CPU), `--corner tt` (308 s) and `--corner ff` (300 s), each with its own `--folder`, and `python benches/regulator_ac.py --ac-only --no-plot --corner ss_cold` (123 s). The plot was drawn from the three runs' rejection curves at 4 mA with the bench's own plot function.
* Capacitor without C0: the cell with C0 taken out and 70 or 80 pF of output capacitor, at ff and 0.5 and 5 mA, through the functions of `benches/regulator_ac.py`.
* Exploration: variants of the scaler (mirror ratio, bias, share sourced into the drive node, transconductor size, cascode bias, 35 to 75 pF of output capacitor) at ss, ff, tt and ss_cold, and the one-source-at-a-time runs, through the same functions. Each figure of the sections above comes from these runs.
* The second scaler's figures: `python benches/regulator_ac.py --ac-only --no-plot --corner ff --load-ma 0.5 --load-ma 5`, and `--corner tt`, `--corner ss`, with the third attempt's regulator.
