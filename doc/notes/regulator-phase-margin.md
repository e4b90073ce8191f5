# Regulator phase margin over corners

## What was seen

Once the regulator rejected 30 dB at 100 MHz at ss, its loop had far too much gain at the fast corner. The unity-gain frequency went from 1.1 GHz at ss to 2.0 GHz at tt and 2.8 GHz at ff, and the phase margin fell to 21° at tt and 11° at ff.

## Cause

The loop transconductance at 100 MHz is the amplifier's gain times the transconductor's gm times the mirror ratios. With a resistor-biased tail and no lag network, the amplifier gain went from 8.6 at ss to 25 at ff, and the transconductor's gm/ID rose by 1.7 from 125 °C to -40 °C. Together they spread the loop gain by about three.

## Fix

* The tail current comes from a constant-gm reference, so the pair's gm no longer follows the resistor spread and temperature.
* A 3 kΩ resistor and 10 pF capacitor to VDD set the amplifier's gain at 100 MHz to 5 to 8, defined by a resistor ratio, while keeping 11 to 37 at dc.
* The transconductor uses l=20n instead of 40n, which moved the amplifier's output pole up and gave 14° more margin at ff.
* The output decoupling went from 80 to 100 pF, which moved the fast corner from 48° to 55° at 4 mA.

The phase margin is now 53° or more at every corner and load from 0.5 to 5 mA, and the rejection at 100 MHz at ss and 5 mA is 30.5 dB.

## Runs

Exploratory AC runs of the schematic at ss, tt, ff, ss_cold and ff_hot_low with 0.5 to 5 mA loads on 2026-12-20, then `benches/regulator_ac.py` at the same corners and loads on the same day.
