# Supply bench operating point

## What was seen

At ff, ss_cold and ff_hot_low the supply bench stopped before its transient began. The operating point failed through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point ("Transient op failed, timestep too small"). At tt and ss the same deck converged after dynamic gmin stepping.

The regulator with the DCO alone, both fed from sources, fails in the same way at ff, so the failure is not in the driver, the ADC load or the code-line drivers. The result of each attempt below was erratic: a change as small as one extra device on a ring node could turn a failing deck into a converging one and back.

| Attempt at ff | Result |
|---|---|
| Shunt on every node (`rshunt`) of 1e9, 1e10, 1e11, 1e12, 1e13 ohm alone | converged at 1e9 and 1e11 only, and 1e9 pulls the regulator's filtered reference down by 17% |
| `gmin` of 1e-10 to 1e-13, `itl1=1000`, more gmin or source steps | failed, except `gmin=1e-11` in one deck with PD from a source |
| `.nodeset` of every regulator node and the ring at a converged solution | failed |
| `optran` with 100 ps to 100 ns steps | failed |
| Ring started by a pull-down pulse instead of an `.ic` | failed |
| `rshunt=1e12` with the DCO library's start conditions | converged |

## Fix

The deck sets `rshunt=1e12` and starts the ring with the DCO library's start conditions (`start_conditions` in the DCO library: ring1 held low and the open coarse plates on ring2 at 0.95 VREG), as the DCO bench does. With both, an operating point with a 20 ps transient converged at tt, ss, ff, ss_cold and ff_hot_low, with and without an extra device on ring1, ten decks out of ten. Neither one alone was enough at ff. The 1 Tohm shunt moves the regulator's filtered reference by about 0.03%, under 0.2 mV on VREG.

The regulator's own operating point at ff needs source stepping even with a plain resistive load, so a deck that adds anything to it is at risk. The regulator is the place for a lasting fix.

## Runs

Stand-alone runs of the supply bench, and operating-point decks cut from it, at ff, ss_cold and ff_hot_low on 2026-12-20, all on the schematic. The full bench then ran at every one of the five corners.
