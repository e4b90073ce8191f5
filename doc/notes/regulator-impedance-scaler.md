# Regulator impedance scaler

## Design

The scaler is a derivative path in the regulation loop. C0 (0.25 pF, between the sense line and a diode-connected NMOS) carries a current proportional to the rate of change of VREG. The diode's mirror takes 8 times that current out of the drive node, and the chain to the pass gate multiplies it by 20 more (4 in the NMOS mirror, 5 from the gate diode to the pass device), so N = 160 and N·C0 = 40 pF as drawn. To VREG the scaler looks like a capacitor of N·C0 up to the corners of C0 against the diode and of the chain, so it stands in for output capacitance that the loop's phase margin needs. This follows the capacitance enhancer of the low-noise regulator in the thesis on ADPLL frequency generation for FMCW radar (section 4.2.1), with the multiplication done by the pass device instead of a mirror on the output.

The scale diode is biased by a PMOS copy of the constant-gm reference, 5.2 times its current, degenerated like the reference and cascoded, so no path from VREG reaches the scale node and C0 alone carries its signal. The copy's gate is filtered to VDD (100 kΩ, 1 pF), so that its source-gate voltage holds at 100 MHz. A second cascoded copy sources about half of the first mirror's dc current into the drive node. The transconductor then carries 0.30 to 0.81 mA over the corners and loads, where the third attempt's carried 0.54 to 1.06 mA, its gm falls, the crossover falls, and the output capacitor shrinks from 75 to 40 pF. The cascodes' gate comes from a 1-fin PMOS diode on a copy of the reference current, 0.37 to 0.44 V below VDD, and is decoupled to VDD.

| Item | Value |
|---|---|
| C0 | 0.25 pF MOS, 25 µm² |
| First mirror, diode to mirror | 1:8, 120 to 960 fins at l=20n |
| N and N·C0 as drawn | 160, 40 pF (36 pF at ff and 44 pF at ss with the corners' capacitor spread) |
| N·C0 measured at 10 MHz | 16.5 to 31.5 pF, the least at 0.5 mA |
| C0's corner, measured | 1.78 to 6.04 GHz, 1.08 to 4.5 times the crossover |
| Crossover with C0 | 0.48 GHz (ss, 0.5 mA) to 2.98 GHz (ff, 5 mA) |
| Scale diode current | 69 µA (ss_cold) to 121 µA (ss) |
| Current sourced into the drive node | 0.28 to 0.50 mA |
| Transconductor current | 0.30 to 0.81 mA |
| Output capacitor | 40 pF MOS, 4000 µm² (was 75 pF, 7500 µm²) |
| Output capacitor for 45° without C0, at ff | about 71 pF, 7100 µm² (70 pF gives 44.7°, 80 pF 48.6°) |
| Capacitance and area the scaler saves | about 31 pF and 3100 µm² for 45°, about 35 pF and 3500 µm² for the 46.6° it reaches |
| Bias filter and cascode decoupling | 1.5 pF MOS, 150 µm² |
| Quiescent current | 0.98 to 2.83 mA |

## Results

The regulator AC bench at every corner and load, with C0 and without it. The N·C0 column is the scaler's measured current into a held VREG for 1 V on the sense line, over ω, with N (the same current over C0's own) beside it, against the drawn 160 and 36 to 44 pF.

| Corner | Load | Phase margin with, without C0 | Crossover with, without | C0 corner | Rejection at 100 MHz with, without | Largest impedance 1 MHz to 1 GHz with, without | N*C0 at 10 MHz (N) | VREG error | Quiescent |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0.5 mA | 77.3°, 59.8° | 479, 438 MHz | 2633 MHz | 31.3, 31.1 dB | 7.64, 8.22 Ω | 17.0 pF (62) | +6.2 mV | 1.55 mA |
| ss | 2.5 mA | 75.8°, 56.4° | 1055, 868 MHz | 1972 MHz | 43.2, 43.3 dB | 3.71, 4.41 Ω | 26.5 pF (97) | +3.4 mV | 2.14 mA |
| ss | 4 mA | 75.5°, 57.4° | 1179, 972 MHz | 1835 MHz | 36.5, 36.5 dB | 3.28, 3.86 Ω | 26.5 pF (97) | +2.1 mV | 2.56 mA |
| ss | 5 mA | 75.8°, 58.4° | 1213, 1007 MHz | 1784 MHz | 31.3, 31.3 dB | 3.15, 3.65 Ω | 25.4 pF (93) | +1.4 mV | 2.83 mA |
| ss_cold | 0.5 mA | 56.4°, 36.2° | 1007, 904 MHz | 3168 MHz | 46.2, 46.2 dB | 3.85, 6.85 Ω | 25.0 pF (91) | +0.4 mV | 0.98 mA |
| ss_cold | 2.5 mA | 57.9°, 39.7° | 1695, 1445 MHz | 2306 MHz | 39.6, 39.6 dB | 2.06, 2.77 Ω | 31.5 pF (114) | +0.0 mV | 1.56 mA |
| ss_cold | 4 mA | 56.7°, 39.5° | 1888, 1619 MHz | 2164 MHz | 36.7, 36.7 dB | 1.81, 2.31 Ω | 29.0 pF (106) | -0.6 mV | 1.99 mA |
| ss_cold | 5 mA | 56.0°, 39.3° | 1970, 1698 MHz | 2123 MHz | 35.1, 35.1 dB | 1.72, 2.14 Ω | 28.5 pF (104) | -0.7 mV | 2.26 mA |
| tt | 0.5 mA | 54.3°, 35.3° | 966, 907 MHz | 4321 MHz | 48.2, 48.3 dB | 4.56, 7.73 Ω | 18.6 pF (74) | +1.7 mV | 1.42 mA |
| tt | 2.5 mA | 57.1°, 37.0° | 1803, 1570 MHz | 3391 MHz | 44.6, 44.6 dB | 2.12, 2.71 Ω | 27.3 pF (109) | +1.1 mV | 2.01 mA |
| tt | 4 mA | 56.6°, 37.3° | 2041, 1772 MHz | 3161 MHz | 39.9, 39.9 dB | 1.83, 2.23 Ω | 27.7 pF (111) | +0.8 mV | 2.44 mA |
| tt | 5 mA | 56.2°, 37.3° | 2144, 1864 MHz | 3074 MHz | 37.6, 37.6 dB | 1.72, 2.06 Ω | 27.3 pF (109) | +0.6 mV | 2.72 mA |
| ff | 0.5 mA | 46.6°, 27.3° | 1344, 1283 MHz | 6042 MHz | 43.7, 43.8 dB | 3.64, 4.86 Ω | 16.5 pF (74) | +0.8 mV | 1.43 mA |
| ff | 2.5 mA | 49.6°, 28.7° | 2464, 2211 MHz | 4966 MHz | 39.7, 39.8 dB | 1.60, 1.78 Ω | 24.0 pF (107) | +0.5 mV | 2.04 mA |
| ff | 4 mA | 48.5°, 28.2° | 2816, 2518 MHz | 4694 MHz | 38.0, 38.0 dB | 1.35, 1.47 Ω | 25.1 pF (112) | +0.3 mV | 2.48 mA |
| ff | 5 mA | 47.7°, 27.8° | 2980, 2668 MHz | 4595 MHz | 37.1, 37.1 dB | 1.26, 1.35 Ω | 26.0 pF (115) | +0.2 mV | 2.78 mA |

| Corner | Load | Impedance at 1, 10, 100 MHz and 1 GHz | Noise, worst 10 to 100 MHz | CPU |
|---|---|---|---|---|
| ss | 0.5 mA | 2.61, 6.95, 7.58, 4.19 Ω | 5.81 nV/√Hz | 2 s |
| ss | 2.5 mA | 1.13, 3.36, 3.70, 2.85 Ω | 5.25 nV/√Hz | 2 s |
| ss | 4 mA | 0.96, 2.97, 3.27, 2.61 Ω | 5.04 nV/√Hz | 5 s |
| ss | 5 mA | 0.90, 2.86, 3.15, 2.54 Ω | 4.93 nV/√Hz | 3 s |
| ss_cold | 0.5 mA | 0.64, 2.79, 3.13, 3.85 Ω | 3.58 nV/√Hz | 3 s |
| ss_cold | 2.5 mA | 0.41, 1.77, 1.98, 2.06 Ω | 3.45 nV/√Hz | 4 s |
| ss_cold | 4 mA | 0.36, 1.56, 1.74, 1.81 Ω | 3.40 nV/√Hz | 60 s |
| ss_cold | 5 mA | 0.34, 1.48, 1.65, 1.72 Ω | 3.38 nV/√Hz | 56 s |
| tt | 0.5 mA | 0.62, 2.89, 3.47, 4.56 Ω | 3.82 nV/√Hz | 3 s |
| tt | 2.5 mA | 0.35, 1.65, 1.97, 2.12 Ω | 3.68 nV/√Hz | 2 s |
| tt | 4 mA | 0.31, 1.45, 1.74, 1.83 Ω | 3.62 nV/√Hz | 3 s |
| tt | 5 mA | 0.29, 1.37, 1.64, 1.72 Ω | 3.59 nV/√Hz | 3 s |
| ff | 0.5 mA | 0.32, 1.84, 2.51, 3.64 Ω | 2.93 nV/√Hz | 3 s |
| ff | 2.5 mA | 0.18, 1.06, 1.43, 1.60 Ω | 2.84 nV/√Hz | 4 s |
| ff | 4 mA | 0.16, 0.92, 1.24, 1.35 Ω | 2.80 nV/√Hz | 4 s |
| ff | 5 mA | 0.15, 0.86, 1.16, 1.26 Ω | 2.78 nV/√Hz | 6 s |

With the ring load at 4 mA the tone transient rejects 42.1, 42.2 and 37.7 dB at ss, tt and ff, and after PD falls VREG is within 5 mV of its final value in 457, 323 and 221 ns, with VREG_OK at 873, 594 and 426 ns.

![Supply rejection against frequency](../plots/regulator_psrr.png)

## Removing C0

Removing C0 costs 16.7 to 20.9° of phase margin at every corner and load, and 19.3° at ff and 0.5 mA, where the margin with C0 is least (46.6°). The rejection at 100 MHz moves by 0.2 dB at most, because at 100 MHz N·C0 gives about 25 mS against 0.3 to 0.8 S from the amplifier's path. The scaler's worth is the output capacitor it replaces, not rejection.

## Where the rejection went at ss

The first cut of this scaler lost up to 13 dB of rejection at ss and 5 mA against the third attempt's 35.2 dB. Each supply-referenced source was then replaced, one at a time, by an ideal dc current of its own value, and its share of VREG's response to VDD read at 100 MHz. Two paths were sources, and one was not:

* The scale source's gate sat on `bias_p`, which lags VDD at 100 MHz under its gate load, so the copy's source-gate voltage carried the ripple. The scale source delivered 67 µA/V into the scale node, which N refers to VREG at 160 times. A 100 kΩ, 1 pF filter from `bias_p` to VDD cut it to 8.9 µA/V.
* The drive node's cascode had 50 mV across it at ss and 5 mA, so it was in triode and passed 570 µA/V into the drive node. A cascode gate 50 mV higher (6 kΩ in place of 12 kΩ on its diode) gives it 80 mV there.
* The largest loss was not a source at all. With an ideal current in place of the drive source the rejection was 21.0 dB against 20.0 dB. It came from the transconductor, cut from 500 to 170 fins so that its source-gate voltage held at its smaller current. Ndrive's gm sets the loop's admittance at 100 MHz, about 0.4 S at ss and 5 mA, and at 3.6 µA a fin it left weak inversion. Ndrive keeps its 500 fins, and the share of the mirror current sourced into the drive node is about a half, where three quarters put the VREG error at ss and 0.5 mA at 15 mV.

With the final scaler bias the rejection at ss and 5 mA is 31.3 dB, 3.9 dB under the third attempt. Replacing each source of the cell by an ideal current of its own value at 3 mA, the rejection at 100 MHz read as below (scaler bias at 4 times the reference, as committed before the last change, `/tmp` exploration runs of the cell through the functions of `benches/regulator_ac.py`, 2026-12-21). At ss the drawn drive source even helps, because its ripple partly cancels the pass device's. Neither source is what limits the rejection any more.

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
* Operating points of the AC sets. At ss_cold and 2.5 mA the operating point converged by source stepping, and the AC analysis after it failed its own, with the trouble at the power-down node `pd_n`, and at 4 mA the set without C0 failed outright. Each set now solves its operating point once and starts every run from that state, and the set without C0 starts from the state with it, because C0 changes no dc node. The AC sets then take 2 to 6 s each, where the sets at ff took 25 to 120 s.

## Open points

* The measured N·C0 is below the drawn 36 to 44 pF, most at light load (16.5 to 25 pF at 0.5 mA). At light load the drive diode carries only the pass current over 20, 23 to 28 µA, and its gm competes with the output conductance of the scaler's 960-fin mirror and of the transconductor on the same node, so the chain passes 62 to 91 of the drawn 160 at 0.5 mA and 93 to 115 above it. A cascode on the scaler's mirror would keep more of it.
* The largest output noise density from 10 to 100 MHz is 5.81 nV/√Hz at ss and 0.5 mA and 5.25 and 5.04 nV/√Hz at 2.5 and 4 mA, over the 5 nV/√Hz budget, where the third attempt gave 4.99 at 0.5 mA. The scale diode's and its source's current noise reach VREG 160 times over. It was not worked on.
* The VREG error at ss and 0.5 mA is +6.2 mV, within the 10 mV budget.

## Earlier scalers

The first scaler (0.5 pF into a 10-fin diode biased by 7 kΩ from the sense line) changed the rejection at 100 MHz by 0.1 dB and the margin by 0.4°, because its diode's 1/gm limited C0's current above 40 MHz. The second (0.5 pF on a 1:4 mirror, the diode biased at about 150 µA by a PMOS mirror on the sense line, 75 pF of output capacitor) cost 5.5 to 8.6° when C0 was removed, short of 10°, because the whole scaler current ran through the transconductor and its gm, and the crossover with it, grew as fast as the scaler's lead. With the third attempt's amplifier it gave 49.8° at ff and 0.5 mA, 8.6° without C0 (`python benches/regulator_ac.py --ac-only --no-plot --corner ff --corner tt --corner ss --load-ma 0.5 --load-ma 5`, 2026-12-21).

## Runs

All on 2026-12-21, with the regulator as committed, beside up to two other runs of these benches and other projects' runs (a load of about 5.5 on 8 cores).

* Results and transients: `python benches/regulator_ac.py --no-plot --corner ss` (301 s of CPU), `--corner tt` (308 s) and `--corner ff` (300 s), each with its own `--folder`, and `python benches/regulator_ac.py --ac-only --no-plot --corner ss_cold` (123 s). The plot was drawn from the three runs' rejection curves at 4 mA with the bench's own plot function.
* Capacitor without C0: the cell with C0 taken out and 70 or 80 pF of output capacitor, at ff and 0.5 and 5 mA, through the functions of `benches/regulator_ac.py`.
* Exploration: variants of the scaler (mirror ratio, bias, share sourced into the drive node, transconductor size, cascode bias, 35 to 75 pF of output capacitor) at ss, ff, tt and ss_cold, and the one-source-at-a-time runs, through the same functions. Each figure of the sections above comes from these runs.
* The second scaler's figures: `python benches/regulator_ac.py --ac-only --no-plot --corner ff --load-ma 0.5 --load-ma 5`, and `--corner tt`, `--corner ss`, with the third attempt's regulator.
