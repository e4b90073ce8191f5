# Regulator operating point and start

## Reference current start at ss_cold

The start-up transient at ss_cold stopped with "Timestep too small" 25 ns after PD fell. The constant-gm reference had not started. Its bias node sat at 0.17 V, because the 5 MΩ start-up resistor fed only 80 nA into it, too little to leave the zero-current state at -40 °C. The resistor is now 1 MΩ, and the reference at ss_cold is up about 10 ns after PD falls. Its current from the supply is 1 to 2% of the reference current, and it reaches the amplifier only as a common-mode change.

## Operating point search

Decks with the regulator often needed source stepping to find their operating point, and with the DCO attached they failed at the cold corners. The start-up timer was the main cause. Its node was charged from the supply through 800 kΩ, so while ngspice stepped gmin down the node sat low and the bypass switch was on. Partway down, the timer node rose, the switch opened, and the 250 MΩ reference node was suddenly left to gmin, which pulled it to ground and the whole loop with it.

The timer node now rests at 0 V and is lifted to VDD by its capacitor at power-up, or held there by a PMOS under PD, and the switch opens as it falls. An operating point search that starts from zero therefore finds the bypass already open. With that change 35 decks of the regulator alone (five corners, loads of 0.5 to 5 mA, with and without the loop probe) all converged after dynamic gmin stepping, where 11 had needed source stepping before. Of 15 decks with the DCO at three codes, none failed, against 5 before.

The result stays sensitive to small changes anywhere in the deck. With the cell as it stands, the regulator alone converges in 50 decks out of 50 (five corners, ten loads including 100 Ω, 500 Ω and no load), 12 of them at ff and ss_cold only after source stepping. With the DCO attached at nine codes, 10 of 18 decks at ff and ss_cold fail without help and all 18 converge with `rshunt=1e12`. The DCO fed through 5 Ω from a source also fails at ss_cold with code 0, so its floating bank plates take part. A comparator output with lower gain, or a different comparator tail, moved failures from one set of decks to another without removing them, and was not kept.

If a deck with the regulator does not converge, set `rshunt=1e12` (it moves the reference by under 0.2 mV) or a `.nodeset` on the nodes listed in the note on the regulator and its first AC bench.

## Runs

Operating-point decks of the schematic at tt, ss, ff, ss_cold and ff_hot_low, with the regulator alone, with its loop probe, and with the DCO cell, and the start-up transient of `benches/regulator_ac.py` at ss_cold, all on 2026-12-20.

## Solved alone with HOLD high, then released

With the start-up section of the lockout and the rise and brown-out comparators, the regulator alone with HOLD low failed its operating point in about half the decks at tt and ff. The bypass is open then, and gmin stepping pulls the 300 MΩ reference node to ground at every step above about 3 nS, so the amplifier loses its input and the search jumps as the node recovers. A full nodeset of the solved state converged in one pass, and one without the load mirror's gate failed, so a nodeset must cover every node the bench adds.

Every bench now starts the regulator from `basalt_tick/regulator_start.py`. It solves the regulator alone with HOLD high, where the bypass ties the reference to its divider and every start-up condition sits far from its threshold, and drops HOLD in a 400 ns transient as the logic does. The run's last point is the released state. A load through the 1:20 mirror is solved first, and an ideal load then takes that state as its nodeset, because an ideal load pulled VREG below ground in the search (trouble shown at `pd_n`). A DC sweep of HOLD in place of the transient failed at mid-supply at two seeds, where the gates on HOLD switch.

With this, the regulator alone converged at tt, ss and ff in 39 of 39 survey sets: nine loads from 0.5 to 5 mA, VDD ± 15 mV, the dco bench's eight seeds at 1.7 mA and the supply bench's nine seeds at 3 mA through the mirror, each seed's AC deck from its own state (a survey script run on 2026-12-21, about 2 to 3 s of CPU a state). One seed at ff failed with the 1 TΩ shunt and converged with 0.5 TΩ, so the start deck tries 1, 0.5 and 10 TΩ in turn.

In a stand-in of three resistors and the load mirror, ngspice reported an operating point with nodes at 4·10¹⁰ V with `rshunt=1e12` at one load and a correct one without the shunt. The solved state is therefore refused when a node lies more than 0.1 V outside the rails.
