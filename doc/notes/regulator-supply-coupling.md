# Regulator supply coupling

## What was seen

The first version of the regulator drove the pass gate from an NMOS driver sinking current out of a diode-connected PMOS, with the error amplifier's output on the driver's gate. At ss with a 4 mA current-mirror load it rejected only 7 to 12 dB of a supply tone at 100 MHz, with an output impedance of 18 to 23 Ω.

Open-loop AC runs showed why. The amplifier's output moved by 0.38 of the supply at low frequency and 0.15 at 100 MHz, and the pass gate followed the supply by only 0.70 to 0.88. The NMOS driver, referred to ground, turned the ripple on its gate into pass current, which doubled the coupling of the pass device's own output conductance.

A second version fed the pass gate from a PMOS transconductor, whose source is on VDD like the amplifier's output, through an NMOS mirror. It still held the rejection at 16.5 dB from 10 kHz to 300 MHz. Its tail current came from a resistor to VDD, so the tail node moved by -0.10 to -0.15 of the supply, and the amplifier's two halves were not balanced enough to cancel it.

## Cause

The five-transistor amplifier's output follows VDD only when its two halves see the same drain voltages and a tail current that does not depend on the supply. Any stage after it must be referred to VDD in the same way, or the difference reaches the pass gate.

## Fix

The amplifier output drives a PMOS transconductor on VDD, whose current reaches the pass gate through an NMOS mirror and a diode-connected PMOS, so the pass gate follows VDD at every frequency. The tail current comes from a constant-gm reference inside the block, and the tail gate is filtered at 1.6 MHz. The transconductor and the mirror load were sized so that the amplifier balances near the middle of the load range. The rejection at 100 MHz at ss, 4 mA, rose to 28.9 dB with the balanced amplifier, to 31.8 dB with the constant-gm reference, and to 33.3 dB with the filtered tail gate.

## Runs

Exploratory AC runs of the schematic at ss, 4 mA current-mirror load, on 2026-12-20, with the loop broken at the sense node for the open-loop figures. The final figure is from `benches/regulator_ac.py` at ss on the same day.
