# DCO corner spread

## What was seen

The first ring used 40 nm devices, following the usual advice to double the length for
flicker noise. At equal codes the fast corner ran 2.44 times faster than the slow corner
at code 0/0 and 2.67 times faster at code 63/511. To keep 1.9 to 3.15 GHz at every
corner, the banks then had to span a capacitance ratio of about 4.3. With a 6-bit coarse
bank this leaves no fine bank that gives both a fine step under 0.5 MHz near 3 GHz at the
slow corner and a band overlap of at least 40% at the fast corner. The best split came
out at 38% overlap with a 0.47 MHz step.

A second spread came from the fine bank. Its floating plates carried only the 0.15 fF wire
load, which does not scale with `cfac`, while the capacitors do. The fine range as a share
of the frequency was then 19% larger at the slow corner than at the fast one, against 11%
for the coarse step, so the overlap and the fine step could not be set at the same time.

| Ring length | Fast/slow ratio at 0/0 | Fast/slow ratio at 63/511 |
|---|---|---|
| 40 nm | 2.44 | 2.67 |
| 30 nm | 2.37 | 2.56 |
| 20 nm | 2.26 | 2.42 |

## Cause

The ring runs from 0.52 to 0.58 V, so its drive is set close to threshold, and longer
devices spread more over process and temperature. The bank capacitors add the ±10% of
`cfac` on top, which is why the ratio grows towards the heavily loaded codes.

## Fix

The ring devices are at 20 nm. Each fine plate carries a pad of 0.5 fF per LSB, scaled
with `cfac`, so that the plate parasitic scales with the corner like the capacitor does.
With the pad the fine range moves by 7.4% between the slow and fast corners, against
6.8% for the coarse step.

The price is flicker noise, which is about 3 dB higher at 20 nm than at 40 nm for the
same fins. Phase noise has not been estimated yet.

## Runs

All figures are from the schematic, with VREG from a source at 0.786 VDD through 2 Ω,
made while developing the dco bench on 2026-12-20 with four codes per corner (0/0, 0/511,
63/0, 63/511) at the slow and fast corners.
