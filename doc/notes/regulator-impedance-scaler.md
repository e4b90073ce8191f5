# Regulator impedance scaler

## Design

The scaler is a derivative path in the regulation loop. C0 (0.5 pF, between the sense line and a diode-connected NMOS) carries a current proportional to the rate of change of VREG. The diode's mirror takes 4 times that current out of the drive node, and the chain to the pass gate multiplies it by 20 more (4 in the NMOS mirror, 5 from the gate diode to the pass device), so N = 80 and N·C0 = 40 pF. This follows the capacitance enhancer of the low-noise regulator in the thesis on ADPLL frequency generation for FMCW radar (section 4.2.1), with the multiplication done by the pass device instead of a mirror on the output.

The regulation loop crosses over at 0.5 to 2.5 GHz, far above the scaler in the thesis. To stay capacitive up to the crossover, the diode is biased at about 150 µA from a PMOS mirror on the sense line, whose gate follows VREG, so that no resistive path reaches the scale node. At the crossover the scaler's current leads the error amplifier's path by up to 90°, because it bypasses the amplifier's output pole and its lag-lead network. The on-chip capacitor was then sized for 45° of margin at the worst point (ff, 0.5 mA) with C0 in place.

| Item | Value |
|---|---|
| C0 | 0.5 pF MOS, 50 µm² |
| N, N·C0 | 80, 40 pF |
| Output capacitor | 75 pF MOS, 7500 µm² (was 100 pF, 10000 µm²) |
| Lag capacitor | 20 pF MOS, 2000 µm² (was 10 pF) |
| Crossover with C0 | 0.52 to 2.41 GHz over the corners and loads |
| Scaler bias | about 150 µA in the diode, 0.6 mA from the drive node |

The two MOS capacitors of the loop together fall from 11000 to 9500 µm².

## Results

| Corner | Load | Phase margin with, without C0 | Crossover with, without | Rejection at 100 MHz with, without | Largest impedance, 1 MHz to 1 GHz, with, without | VREG error | Quiescent |
|---|---|---|---|---|---|---|---|
| ss | 0.5 mA | 73.2°, 65.1° | 519, 475 MHz | 46.3, 46.2 dB | 3.89, 3.92 Ω | +3.8 mV | 1.06 mA |
| ss | 2.5 mA | 75.8°, 68.9° | 796, 705 MHz | 35.8, 35.7 dB | 2.62, 2.63 Ω | +1.9 mV | 1.61 mA |
| ss | 4 mA | 76.3°, 70.0° | 856, 761 MHz | 31.6, 31.5 dB | 2.41, 2.42 Ω | +0.9 mV | 2.02 mA |
| ss | 5 mA | 76.7°, 70.7° | 875, 781 MHz | 29.4, 29.4 dB | 2.34, 2.35 Ω | +0.3 mV | 2.29 mA |
| ss_cold | 0.5 mA | 60.2°, 52.6° | 865, 797 MHz | 41.4, 41.4 dB | 2.27, 2.77 Ω | +0.9 mV | 0.82 mA |
| ss_cold | 2.5 mA | 63.7°, 57.5° | 1217, 1104 MHz | 37.3, 37.3 dB | 1.59, 1.80 Ω | +0.9 mV | 1.39 mA |
| ss_cold | 4 mA | 63.5°, 57.7° | 1320, 1202 MHz | 35.1, 35.1 dB | 1.45, 1.63 Ω | +0.7 mV | 1.81 mA |
| ss_cold | 5 mA | 63.3°, 57.7° | 1365, 1247 MHz | 33.8, 33.8 dB | 1.39, 1.56 Ω | +0.5 mV | 2.09 mA |
| tt | 0.5 mA | 56.8°, 48.9° | 951, 893 MHz | 41.6, 41.6 dB | 2.40, 2.95 Ω | +1.8 mV | 1.15 mA |
| tt | 2.5 mA | 61.0°, 53.9° | 1408, 1287 MHz | 37.4, 37.4 dB | 1.49, 1.72 Ω | +1.2 mV | 1.72 mA |
| tt | 4 mA | 61.4°, 54.9° | 1533, 1402 MHz | 35.2, 35.2 dB | 1.35, 1.54 Ω | +1.0 mV | 2.15 mA |
| tt | 5 mA | 61.5°, 55.2° | 1589, 1455 MHz | 34.0, 33.9 dB | 1.30, 1.47 Ω | +0.8 mV | 2.42 mA |
| ff | 0.5 mA | 47.8°, 39.5° | 1416, 1360 MHz | 39.8, 39.8 dB | 1.81, 2.03 Ω | +1.7 mV | 1.39 mA |
| ff | 2.5 mA | 51.1°, 42.9° | 2100, 1974 MHz | 37.5, 37.5 dB | 1.08, 1.15 Ω | +1.5 mV | 2.00 mA |
| ff | 4 mA | 51.4°, 43.4° | 2309, 2166 MHz | 36.3, 36.3 dB | 0.96, 1.02 Ω | +1.3 mV | 2.43 mA |
| ff | 5 mA | 51.2°, 43.4° | 2407, 2259 MHz | 35.6, 35.6 dB | 0.91, 0.96 Ω | +1.2 mV | 2.72 mA |

At 4 mA the output impedance with C0 is 0.77, 2.21, 2.40 and 1.77 Ω at 1 MHz, 10 MHz, 100 MHz and 1 GHz at ss, and 0.13, 0.67, 0.89 and 0.96 Ω at ff. The worst output noise from 10 to 100 MHz is 4.33 nV/√Hz (ss), under the 5 nV/√Hz budget. With the ring load the tone transient rejects 36.0 to 37.8 dB, and VREG is within 5 mV of its final value 251 to 523 ns after PD falls. The bench took 1078 s for the four corners, most of it in the tone transients (142 to 152 s of CPU time each).

Against the first design, the rejection at 100 MHz at ss fell from 33.3 to 31.6 dB at 4 mA and from 30.5 to 29.4 dB at 5 mA, the lowest phase margin fell from 53.2° to 47.8° (both at ff and 0.5 mA), and the quiescent current rose from at most 2.1 to 2.7 mA. The VREG error at 0.5 mA fell from +6.2 to +3.8 mV at ss.

## What was tried

The first scaler (0.5 pF into a 10-fin diode biased by 7 kΩ from the sense line, mirrored into the drive node) changed the rejection at 100 MHz by 0.1 dB and the phase margin by 0.4°. Its diode carried 36 µA, so C0 saw about 1 kΩ and the path turned resistive above 40 MHz. Its admittance, referred to VREG, was about a fifth of the error amplifier's path at 100 MHz.

Larger C0 (1 to 8 pF) with the same bias changed nothing, because the diode's 1/gm limits the current. More diode current (120 to 250 µA through a smaller resistor) made the scaler visible (1 to 1.7 dB at ss) but did not shrink the capacitor. The extra current passes through the transconductor, whose gm grows with it, so the amplifier's path grows as fast as the scaler's, and the transconductor's output conductance brings in supply ripple at the drive node, which cost 3.5 dB of rejection at ss at 250 µA. A longer transconductor (l=40n) recovered the rejection but lowered the amplifier's output pole, and the margin at ff fell to 17°.

A resistor bias from the sense line is itself a proportional path that stays when C0 is removed. The PMOS mirror bias removed it, and a small C0 (0.25 to 0.5 pF) with a well-biased diode then gave 7 to 9° of lead, where a 4 pF C0 gave about 1°.

Returning the scaler's dc current to the drive node through a PMOS on the sense line kept the transconductor small, and the margin at ff and 0.5 mA rose to 55°, but the amplifier's balance moved and the rejection at ss fell to 25.5 to 29.3 dB at 4 to 5 mA. It was not kept.

## Open point

Removing C0 costs 5.5 to 8.4° of phase margin at every corner and load (8.4° at ff and 0.5 mA, the worst corner for the margin), and the rejection at 100 MHz moves by 0.12 dB or less. The aim of 10° or 3 dB at the worst corner is not met. The scaler's lead is set by its admittance against the amplifier's at the crossover, and both grow with the transconductor's current, so the lead rises only slowly with the scaler's bias. Rejection at ss needs the amplifier's path to be strong at 100 MHz, and the margin at ff limits how strong it can be for a given capacitor.

A second attempt on the regulator's mismatch (see the note on the supply bench under mismatch) left the scaler as it is. With the degenerated tail the margin at ff and 0.5 mA is 50.2°, and removing C0 costs 8.5° there (`python benches/regulator_ac.py --ac-only --no-plot --corner ff --load-ma 0.5 --load-ma 5`, 2026-12-20). One step toward a larger share was tried at ff and 0.5 mA. C0 of 1 pF (N·C0 = 80 pF) with a 60 pF output capacitor gave 41.7° of margin, and removing C0 cost 7.1°, so the crossover rose faster than the scaler's lead. The scaler's share remains open.

## Runs

Exploratory AC runs of the schematic with and without C0 at ss, ss_cold, tt and ff, 0.5 to 5 mA, on 2026-12-20, through the functions of `benches/regulator_ac.py`. The results table is from `python benches/regulator_ac.py --corner ss --corner ss_cold --corner tt --corner ff --load-ma 4 --load-ma 0.5 --load-ma 2.5 --load-ma 5` with the regulator of the first attempt, on the same day. The figures of the first design are from the note on the regulator and its first AC bench.
