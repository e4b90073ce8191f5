# Regulator error at light load

## What was seen

At 0.5 mA VREG sat 14.5 mV above target at ss and 22.8 mV above at ff_hot_low, against a budget of 10 mV. At 125 °C and light load the amplifier's output sat at 0.58 to 0.60 V, close enough to VDD that its load transistor left saturation and the gain collapsed.

## Cause

The transconductor's current follows the load over a 10:1 range, so its gate-source voltage moves by about 0.11 V in weak inversion. At light load and high temperature that pushed the amplifier's output into the top of its range.

## Fix

The scaler's mirror draws a fixed 0.1 mA or so from the chain's drive node, so the transconductor carries that current on top of its share of the load and works over a 3:1 range. The transconductor and the amplifier's load were resized so that the amplifier balances near the middle of that range. The error at 0.5 mA is now +6.2 mV at ss and +7.9 mV at ff_hot_low, and within -1.6 to +3.7 mV from 2.5 to 5 mA at every corner.

A larger drawn current (60 fins instead of 40 in the mirror) brought the light-load error down to +3.7 and +5.0 mV, but cut the phase margin at ff and 0.5 mA to 46°, so it was not kept.

## Runs

Exploratory AC runs of the schematic at 0.5 and 5 mA at ss, ff, ss_cold and ff_hot_low on 2026-12-20, then `benches/regulator_ac.py --ac-only --load-ma 0.5` at the same corners on the same day.
