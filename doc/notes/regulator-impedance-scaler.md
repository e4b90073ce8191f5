# Regulator impedance scaler

## Design

The scaler is a derivative path in the regulation loop. C0 (0.25 pF, between the sense line and a diode-connected NMOS) carries a current proportional to the rate of change of VREG. The diode's mirror takes 8 times that current out of the drive node, and the chain to the pass gate multiplies it by 20 more (4 in the NMOS mirror, 5 from the gate diode to the pass device), so N = 160 and N·C0 = 40 pF as drawn. To VREG the scaler looks like a capacitor of N·C0 up to the corners of C0 against the diode and of the chain, so it stands in for output capacitance that the loop's phase margin needs. This follows the capacitance enhancer of the low-noise regulator in the thesis on ADPLL frequency generation for FMCW radar (section 4.2.1), with the multiplication done by the pass device instead of a mirror on the output.

The scale diode is biased by a PMOS copy of the constant-gm reference, four times its current, degenerated like the reference and cascoded, so no path from VREG reaches the scale node and C0 alone carries its signal. The copy's gate is filtered to VDD (100 kΩ, 1 pF), so that its source-gate voltage holds at 100 MHz. A second cascoded copy sources about half of the first mirror's dc current into the drive node. The transconductor then carries 0.34 to 0.69 mA over the load range instead of 0.54 to 1.06 mA, its gm falls, the crossover falls, and the output capacitor shrinks from 75 to 40 pF. The cascodes' gate comes from a 1-fin PMOS diode on a copy of the reference current, 0.37 to 0.44 V below VDD, and is decoupled to VDD.

| Item | Value |
|---|---|
| C0 | 0.25 pF MOS, 25 µm² |
| First mirror, diode to mirror | 1:8, 120 to 960 fins at l=20n |
| N and N·C0 as drawn | 160, 40 pF (36 pF at ff and 44 pF at ss with the corners' capacitor spread) |
| N·C0 measured at 10 MHz | see the results; 18 to 31 pF at ff and 19 to 29 pF at ss |
| C0's corner, measured | 1.4 to 2.1 GHz at ss, 3.9 to 5.4 GHz at ff, above the crossover at every corner and load |
| Crossover with C0 | 0.44 to 2.9 GHz over the corners and loads |
| Scale diode current | 53 to 93 µA |
| Current sourced into the drive node | 0.22 to 0.38 mA |
| Output capacitor | 40 pF MOS, 4000 µm² (was 75 pF, 7500 µm²) |
| Output capacitor for the same margin without C0 | TBD |
| Bias filter and cascode decoupling | 1.5 pF MOS, 150 µm² |
| Quiescent current | 0.84 to 2.57 mA |

## Results

TBD

## Removing C0

Removing C0 costs 16 to 20° of phase margin at every corner and load, and 18.2° at ff and 5 mA, where the margin with C0 is least (48.6°). The rejection at 100 MHz moves by under 0.4 dB, because at 100 MHz N·C0 gives about 25 mS against 0.3 to 0.8 S from the amplifier's path. The scaler's worth is the output capacitor it replaces, not rejection.

## Where the rejection went at ss

The first cut of this scaler lost up to 13 dB of rejection at ss and 5 mA against the third attempt's 35.2 dB. Each supply-referenced source was then replaced, one at a time, by an ideal dc current of its own value, and its share of VREG's response to VDD read at 100 MHz. Two paths were sources, and one was not:

* The scale source's gate sat on `bias_p`, which lags VDD at 100 MHz under its gate load, so the copy's source-gate voltage carried the ripple. The scale source delivered 67 µA/V into the scale node, which N refers to VREG at 160 times. A 100 kΩ, 1 pF filter from `bias_p` to VDD cut it to 8.9 µA/V.
* The drive node's cascode had 50 mV across it at ss and 5 mA, so it was in triode and passed 570 µA/V into the drive node. A cascode gate 50 mV higher (6 kΩ in place of 12 kΩ on its diode) gives it 80 mV there.
* The largest loss was not a source at all. With an ideal current in place of the drive source the rejection was 21.0 dB against 20.0 dB. It came from the transconductor, cut from 500 to 170 fins so that its source-gate voltage held at its smaller current. Ndrive's gm sets the loop's admittance at 100 MHz, about 0.4 S at ss and 5 mA, and at 3.6 µA a fin it left weak inversion. Ndrive keeps its 500 fins, and the share of the mirror current sourced into the drive node is about a half, where three quarters put the VREG error at ss and 0.5 mA at 15 mV.

With the final cell the rejection at ss and 5 mA is 32.1 dB, 3.1 dB under the third attempt, and each source's share is in the table below (`/tmp` exploration runs of the cell through the functions of `benches/regulator_ac.py`, see the runs).

TBD

## Design failures met

* Scale bias following the supply late. Cause: the source copies hung on `bias_p`, whose gate load makes it lag VDD at 100 MHz. Fix: their gate is filtered to VDD.
* Drive cascode in triode at ss and 5 mA. Cause: the cascode gate sat too low for the drive node's 0.37 V there. Fix: the gate diode's resistor fell from 12 to 6 kΩ.
* Rejection lost with a smaller transconductor. Cause: Ndrive left weak inversion and its gm fell. Fix: Ndrive keeps 500 fins.
* VREG 15 mV high at ss and 0.5 mA with three quarters of the mirror current sourced. Cause: Ndrive carried 77 µA and its gate, `ea_out`, rose until the amplifier's load left saturation. Fix: about a half is sourced.
* Slow operating points at ff. The AC sets at ff with and without C0 converge only after source stepping, in 25 to 120 s where the others take 2 s. No set failed.

## Open points

* The measured N·C0 is below the drawn 40 pF, most at light load (18 to 20 pF at 0.5 mA). At light load the drive diode carries only the pass current over 20, 23 to 28 µA, and its gm competes with the output conductance of the scaler's 960-fin mirror and of the transconductor on the same node, so the chain passes 70 to 110 of the drawn 160. A cascode on the scaler's mirror would keep more of it.
* The largest output noise density from 10 to 100 MHz is 6.25 nV/√Hz at ss and 0.5 mA, over the 5 nV/√Hz budget, where the third attempt gave 4.99. The scale diode's and its source's current noise reach VREG 160 times over.
* The VREG error at ss and 0.5 mA is +8.0 mV, within the 10 mV budget.

## Earlier scalers

The first scaler (0.5 pF into a 10-fin diode biased by 7 kΩ from the sense line) changed the rejection at 100 MHz by 0.1 dB and the margin by 0.4°, because its diode's 1/gm limited C0's current above 40 MHz. The second (0.5 pF on a 1:4 mirror, the diode biased at about 150 µA by a PMOS mirror on the sense line, 75 pF of output capacitor) cost 5.5 to 8.6° when C0 was removed, short of 10°, because the whole scaler current ran through the transconductor and its gm, and the crossover with it, grew as fast as the scaler's lead. With the third attempt's amplifier it gave 49.8° at ff and 0.5 mA, 8.6° without C0 (`python benches/regulator_ac.py --ac-only --no-plot --corner ff --corner tt --corner ss --load-ma 0.5 --load-ma 5`, 2026-12-21).

## Runs

TBD
