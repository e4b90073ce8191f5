# Supply bench block state

## What was seen

Once the supply bench ran its tone transient at four seeds instead of one, the transient of seed 8 at tt stopped in its operating point, 13 s into the run. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed ("Transient op failed, timestep too small"), with singular-matrix warnings at internal nodes of the ADC load's switches and the trouble reported at the PD line's code driver. Seed 6 at the same corner had converged after dynamic gmin stepping.

The deck then held only the regulator's nodes, at the seed run's solved state, and kicked the ring from its balanced operating point. Two cut-down operating-point decks of seed 8 failed in the same way:

| Deck at tt, seed 8 | Result |
|---|---|
| As run | failed |
| Ring1 held at 0 V by `.ic`, no kick | failed |
| Offsets on the regulator only, none on the DCO and driver | failed |

So the failure did not come from the DCO's or the driver's offsets. The ring, the driver and the two ADC loads were left for the solver to find at every seed, and at seed 8 it found no path to them.

## Fix

Each tone seed now first solves the DCO, the code-line drivers, the driver and every load alone, with the seed's offsets on the DCO and the driver, VDD and VREG from sources (VREG at the seed run's level), VREG_OK high and ring1 held at 0 V. That operating point takes under a second. The tone deck holds every node of that state and the regulator's seed state with `.ic`, so its own operating point has nothing left to search, and the ring starts from ring1 low when the transient releases it. The kick device is gone. This is the start the loop benches already use for their blocks.

A 50 ps transient of seed 8 at tt with the held state converged at once. The start does not move the figures. Seed 6 at tt gave 36.48 dB and 1.563 ps with the held state, where the kicked start gave 36.47 dB and 1.561 ps.

## Runs

The failing run was `signoff sim signoff/basalt_tick.toml supply --corner tt --out build/chk_supply_tt` of 2026-12-22 with the four tone seeds. The cut-down decks were copies of its seed 8 deck with the transient replaced by an operating point, about 57 s of CPU each. The short transient was run through the bench's own functions at tt, and the seed 6 comparison is from the failing run and from the run after the fix, the same command on the same day.
