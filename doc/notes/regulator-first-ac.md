# Regulator and its first AC bench

The regulator makes the 0.55 V rail for the ring DCO from the shared supply. It is a capacitor-less low-dropout regulator after Frequency Generation for ADPLLs in Automotive FMCW Radar using Nano-Scale CMOS, sections 4.1 to 4.2.3, redrawn for a 0.665 V supply and a 142 mV dropout. This note describes the design, how to run its bench, and what the bench showed. Every figure comes from the schematic (`cells/regulator.sp` on transistors), run on 2026-12-20.

## Design

A resistor divider sets the reference at 0.786 VDD, and a 300 MΩ, 10 pF filter takes it below 53 Hz (40 to 74 Hz over the corners). A PMOS switch across the filter resistor holds the reference to the divider for 0.3 to 0.75 µs after power-up or after PD falls, so that the reference settles in that time.

The error amplifier is an NMOS pair in weak inversion with a PMOS mirror load. Its tail current comes from a constant-gm reference made inside the block, so its transconductance holds across corners and its bias does not follow the supply. The tail takes its own copy of the reference current through a degenerated PMOS branch and diode, and the tail itself is degenerated, because the rejection at 100 MHz follows the tail current and a bare mirror let mismatch move it by a third. A 1.2 kΩ resistor and a 20 pF capacitor returned to VDD lower its gain from 11 to 37 at dc to 2 to 3 at 100 MHz. Every matched device of the amplifier and the reference is drawn as parallel instances (see the note on the supply bench under mismatch).

The amplifier output follows VDD, so it drives a PMOS transconductor whose source is on VDD. Its current is mirrored four times by an NMOS mirror into a diode-connected PMOS that holds the gate of the pass device, and the pass device carries five times the diode's current. Because the diode ties the pass gate to VDD at every frequency, a supply tone changes the gate-source voltage of the pass device only through small errors in the chain. What is left is the pass device's own output conductance, which the loop and 75 pF of decoupling work against.

The impedance scaler senses VREG with a 0.5 pF capacitor C0 on the sense line. Its current is mirrored by four into the chain's drive node and then by 20 more through the chain onto VREG (N·C0 = 40 pF), and it leads the amplifier's path at the loop's crossover. The note on the impedance scaler gives its design and what it is worth. The scaler's dc current also loads the drive node, so the transconductor works over a narrow current range across the load range.

A comparator watches VREG against a divider tap at 0.66 VDD (84% of target). VREG_OK rises 100 ns after the start-up bypass opens, and 100 ns after VREG returns above the trip point. It falls within about 5 ns when VREG drops below the trip point and within 10 ns of PD rising, as a transient at tt and ss with a heavy load step showed (2026-12-20).

PD high turns the divider, the reference current and the amplifier off, pulls the pass gate to VDD and holds VREG_OK low. The block then draws only leakage.

## Ports and nodes

| Port | Direction | Function |
|---|---|---|
| VDD | supply | shared 0.7 V supply |
| PD | input, VDD logic | power-down, active high |
| VREG | output | 0.786 VDD rail for the DCO, 0.5 to 5 mA |
| VREG_OK | output, VDD logic | high when VREG is above 84% of target, with 100 ns of qualification |
| VSS | ground | |

The block has 246 transistors, most of them parallel instances of matched devices. On its own it converges at every corner. These internal nodes are the ones to look at, or to set with `.nodeset`, when a deck around it does not converge.

| Node | Steady value |
|---|---|
| `ref` | filtered reference, up to 1 mV below `tap` from gate leakage through the filter resistor |
| `tap` | 0.786 VDD less the switch drop |
| `timer` | 0 V, lifted to VDD at power-up and held there under PD |
| `done` | VDD after the start-up window |
| `gate` | pass gate, 0.36 to 0.47 V at 4 mA |
| `sense` | VREG through 10 Ω |

The filter node `ref` sits at its dc value at the operating point, so a transient that starts there (no `uic`) and puts a tone on VDD at t = 0 sees the reference already settled. Note that the start-up window needs VDD to rise in under about 0.5 µs, because the timer node is lifted by its capacitor. With a slower supply ramp, hold PD high until VDD is up.

## Running the bench

`benches/regulator_ac.py` runs outside CI (`make regulator-ac`). By default it runs ss, ss_cold, tt and ff with a 4 mA load and writes `doc/plots/regulator_psrr.png`. Every AC run is made twice, with and without C0, and the figures without it end in `_no_c0`, with the cost of removing it as `pm_cost_deg` and `rej_cost_db`. Use `--corner` and `--load-ma` (both repeatable, the transients use the first load), `--ac-only` to skip the transients, and `--no-plot`. It prints each figure as `corner.name = value`, or `corner.loadXma.name = value` when several loads are given.

The load is a 1:20 NMOS current mirror from an ideal reference current. It has almost no conductance, so the rejection it shows is the worst case. The tone transient instead loads VREG with a three-stage inverter ring standing in for the DCO (2.1 GHz and 2.4 mA at ss). The loop gain is measured by replacing the sense resistor with a series voltage probe, so the scaler, which also senses that node, is inside the measured loop.

## What the first AC bench showed

At the slow corner the pass device has 143 mV across it, and its gds/ID is 1.66 per volt at 4 mA, an output resistance of 150 Ω. For 30 dB of rejection at 100 MHz the rest of the output must then look like about 5 Ω, or 0.2 to 0.3 S once the chain's own errors are counted. The ways to get there were compared by hand from these figures, and the chosen one was refined in the exploratory runs described in the other regulator notes.

| Way | What it takes for 0.3 S at 100 MHz | Outcome |
|---|---|---|
| On-chip capacitance alone | about 480 pF | rejected, 0.05 mm² of MOS capacitor |
| Scaler current on VREG | about 15 to 20 mS per mA of scaler current, so about 15 to 20 mA | rejected, over the 5 mA budget |
| Feed-forward of the ripple to the pass gate | a cancelling gain that tracks gds/ID of the pass device, which moves from 1.1 to 1.7 per volt over corners | rejected as the main path |
| Loop with a current-mirror output stage | 0.3 to 0.9 S from about 1.6 mA of quiescent current | chosen |

The loop's output stage is itself a current-mode scaler. The transconductor's current is multiplied by 20 on its way to VREG, and the pass device, which already carries the load current, delivers it. The capacitive scaler adds little at 100 MHz on top of that, as the run with and without C0 shows.

| Corner, 4 mA | Rejection at 100 MHz with C0 | without C0 | Unity-gain frequency with, without | Phase margin with, without |
|---|---|---|---|---|
| ss | 33.34 dB | 33.20 dB | 565, 545 MHz | 79.9°, 79.5° |
| tt | 38.34 dB | 38.29 dB | 1204, 1172 MHz | 66.0°, 65.7° |
| ff | 40.37 dB | 40.35 dB | 1974, 1927 MHz | 54.6°, 54.2° |

## Results at 4 mA

The tables in this section and the next are from the first design (100 pF of decoupling, 3 kΩ lag resistor, resistor-biased scaler). The note on the impedance scaler gives the figures of the present one.

From `benches/regulator_ac.py` at each corner, 2026-12-20. The load reads 3.9 to 4.1 mA because the mirror's output sits at VREG.

| Figure | ss | ss_cold | tt | ff | ff_hot_low |
|---|---|---|---|---|---|
| VREG error from 0.786 VDD | -0.63 mV | -0.70 mV | -0.41 mV | +0.17 mV | +1.91 mV |
| Quiescent current | 1.57 mA | 1.45 mA | 1.61 mA | 1.74 mA | 1.86 mA |
| Pass device VSD | 142.9 mV | 143.0 mV | 150.2 mV | 157.1 mV | 140.4 mV |
| Pass device gds/ID | 1.66 /V | 1.10 /V | 1.20 /V | 1.18 /V | 1.61 /V |
| Output impedance at 100 MHz | 2.52 Ω | 1.24 Ω | 1.28 Ω | 0.82 Ω | 2.01 Ω |
| Rejection at 100 MHz | 33.3 dB | 37.5 dB | 38.3 dB | 40.4 dB | 38.8 dB |
| Phase of VREG/VDD at 100 MHz | -4.8° | +0.7° | +1.8° | +4.5° | +3.5° |
| Worst rejection, 1 kHz to 1 GHz | 27.2 dB | 29.8 dB | 27.5 dB | 24.7 dB | 22.1 dB |
| Worst rejection, 100 kHz to 200 MHz | 33.2 dB | 37.5 dB | 38.3 dB | 40.3 dB | 38.8 dB |
| Unity-gain frequency | 565 MHz | 1113 MHz | 1204 MHz | 1974 MHz | 883 MHz |
| Phase margin | 79.9° | 65.1° | 66.0° | 54.6° | 76.7° |
| Output noise, worst from 10 to 100 MHz | 4.07 nV/√Hz | 3.11 nV/√Hz | 3.19 nV/√Hz | 2.53 nV/√Hz | 3.59 nV/√Hz |
| CPU time of the four AC runs | 1.5 s | 8.1 s | 2.2 s | 2.6 s | 1.8 s |

The worst rejection from 1 kHz to 1 GHz always falls at 1 kHz, where it is set by the reference filter. From 100 kHz upward the rejection is at least 33 dB at every corner, as the plot shows.

![Supply rejection against frequency](../plots/regulator_psrr.png)

### Load range

AC runs of the same bench (`--ac-only --load-ma`) at ss, ss_cold, tt, ff and ff_hot_low for each load, 2026-12-20. Each entry is the worst over the five corners, with the corner where it falls.

| Load | Rejection at 100 MHz | Phase margin | VREG error from 0.786 VDD | Noise, 10 to 100 MHz | Quiescent current |
|---|---|---|---|---|---|
| 0.5 mA | 43.4 dB (ff_hot_low) | 53.2° (ff) | +0.4 to +7.9 mV | 4.36 nV/√Hz (ss) | 0.47 to 0.92 mA |
| 1 mA | 46.3 dB (ss_cold) | 56.3° (ff) | +0.2 to +6.4 mV | 4.26 nV/√Hz (ss) | 0.62 to 1.05 mA |
| 2.5 mA | 39.4 dB (ss) | 56.3° (ff) | -0.3 to +3.7 mV | 4.13 nV/√Hz (ss) | 1.04 to 1.46 mA |
| 4 mA | 33.3 dB (ss) | 54.6° (ff) | -0.7 to +1.9 mV | 4.07 nV/√Hz (ss) | 1.45 to 1.86 mA |
| 5 mA | 30.5 dB (ss) | 53.5° (ff) | -1.6 to +1.0 mV | 4.03 nV/√Hz (ss) | 1.72 to 2.13 mA |

The largest errors are at light load and 125 °C, where the amplifier output runs near VDD (see the note on light load). The worst rejection from 1 kHz to 1 GHz is 22.1 to 22.2 dB at every load, at 1 kHz and ff_hot_low.

### Tone and start-up transients

The tone run puts 10 mV peak at 100 MHz on VDD with the ring load, starts from the operating point, and fits the tone in VREG and VDD after 20 ns. The start-up run releases PD at 20 ns through an inverter pair with a 20 ps edge, with the 4 mA load, and runs to 1.5 µs.

| Figure | ss | ss_cold | tt | ff | ff_hot_low |
|---|---|---|---|---|---|
| VREG ripple, peak | 92 µV | 85 µV | 96 µV | 105 µV | 100 µV |
| Rejection with the ring load | 40.7 dB | 41.4 dB | 40.3 dB | 39.6 dB | 40.0 dB |
| Phase of VREG/VDD | -0.5° | +2.5° | +2.7° | +3.8° | +4.5° |
| VDD current with the ring | 3.44 mA | 3.36 mA | 4.70 mA | 6.86 mA | 5.58 mA |
| VREG within 5 mV of final after PD falls | 455 ns | 506 ns | 322 ns | 238 ns | 240 ns |
| VREG_OK rises after PD falls | 857 ns | 766 ns | 593 ns | 425 ns | 602 ns |
| Final VREG error | -0.58 mV | -1.23 mV | -0.35 mV | +0.18 mV | +1.88 mV |
| CPU time, tone run | 60 s | 70 s | 70 s | 68 s | 67 s |
| CPU time, start-up run | 19 s | 26 s | 25 s | 31 s | 26 s |

The ring's conductance helps, so the ring load shows more rejection than the current-mirror load. For the supply-jitter budget, use the current-mirror figure at the DCO's own current as the safe value.

## On-chip capacitance

| Capacitor | Value | Kind | Area |
|---|---|---|---|
| Output decoupling | 75 pF | MOS | 7500 µm² |
| Reference filter | 10 pF | MOM, because its 300 MΩ node must not see gate leakage | 5000 µm² |
| Lag network to VDD | 20 pF | MOS | 2000 µm² |
| Scaler C0, timer, tail gate, qualification | 3 pF | MOS | 300 µm² |
| Total | 108 pF | | 14800 µm², 0.015 mm² |

The decoupling sets the loop's dominant pole. It was sized for 45° of margin at ff and 0.5 mA with the scaler in place (see the note on the impedance scaler). In the first design, without a working scaler, 100 pF held the fast corner at 54° and 80 pF gave 48° at 4 mA. The filter capacitor and resistor set the 1 kHz rejection. The total is close to the 0.017 mm² of the reference design.

## Open points

* The operating point of the regulator alone converges at every corner and load tried (50 decks), 12 of them only after source stepping at ff and ss_cold. With the DCO attached and no help, 10 of 18 decks at ff and ss_cold failed. With `rshunt=1e12`, all 18 converged. See the note on the regulator's operating point.
* The 1 kHz rejection at ff_hot_low is 22.1 dB, 2 dB above the 20 dB budget, because the bypass switch leaks at 125 °C.
* Mismatch is run by the supply bench over seeds 1 to 8 (see the note on the supply bench under mismatch). The 3-sigma VREG offset is 25.5 to 26.1 mV. The comparator's devices are still single instances.
* Removing C0 costs 5.7 to 8.5° of phase margin, short of the 10° aimed for (see the note on the impedance scaler).
