# Driver duty trim linearity

## Seen

The first trim stage had one 4-fin input transistor on each side, with the binary code switches (1 to 8 fins) in parallel between its source and the rail. In driver runs at tt and 3 GHz on the schematic (2026-12-20, before the change) codes 4 to 12 moved the duty cycle of CLK_P by only 50.50 to 49.41%, while code 0 gave 57.76% and code 15 gave 46.87%. Most of the code range did almost nothing and the two end codes made large, unequal steps.

## Cause

Once the switches that are on hold more fins than the input transistor, the shared input transistor limits the current, so the leg's strength saturates. Only the codes that leave a side nearly without switches change its strength much.

## Fix

Each code bit now has its own pair of legs, an input transistor in series with a switch of the same weight (1, 2, 4 and 8 fins), so the strength of each side grows in proportion to the fins that are on. A fixed 2-fin inverter in parallel sets the range, and a fixed 1-fin pull-up leg balances code 8. With a 1-fin fixed inverter the ends were still steep (62.24% at code 0 and 42.51% at code 15), and 2 fins gave the monotonic table in the driver design note, from 54.39% at code 0 to 46.89% at code 15.

## Run

`benches/driver.py --corner tt --codes 8,0,1,...,15`, 2026-12-20, schematic.
