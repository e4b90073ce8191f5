# Regulator reference filter

## What was seen

The first filter, 64 MΩ and 5 pF, has its corner near 0.5 kHz. It passes about half of a 1 kHz tone to the reference, which is itself 0.786 of VDD, so the rejection at 1 kHz could not exceed about 9 dB. Later, with the filter at 250 MΩ and 10 pF and an rvt bypass switch of 8 fins, the worst rejection at ff_hot_low was 17.2 dB at 1 kHz. The switch's off-resistance at 125 °C, about 250 MΩ, halved the filter resistance.

## Cause

For 20 dB at 1 kHz the filter corner must stay under about 110 Hz at the fast passives (rfac 0.8, cfac 0.9), which needs an RC of about 2 ms nominal. A bypass switch across the filter resistor must then leak much less than 1 nA/V at 125 °C.

## Fix

The filter is 300 MΩ and 10 pF (53 Hz nominal, 40 to 74 Hz over the corners), and the bypass is an sram PMOS of 8 fins, about 0.8 GΩ off at 125 °C and 1.6 to 2.8 kΩ on. The worst rejection at 1 kHz is now 22.1 dB at ff_hot_low and 24.7 dB at ff. The resistor stands for a subthreshold pseudo-resistor, and the capacitor must be MOM, because gate leakage into a 300 MΩ node would shift the reference. The amplifier's own gate leakage through the resistor already moves the reference by up to 1 mV.

The bypass was first held on for 0.3 to 0.75 µs after power-up or PD falling by a 650 kΩ, 1 pF timer. It is now closed while PD or HOLD is high or VDD is under the lockout, and the logic drops HOLD once the supply has settled (`doc/notes/regulator-startup.md`). With HOLD high, VREG is within 5 mV of its final value 225 to 489 ns after PD falls.

## Runs

The first case is worked from the filter's transfer. The second is an exploratory AC run of the schematic at ff_hot_low on 2026-12-20. The final figures are from `benches/regulator_ac.py` at every corner on the same day.
