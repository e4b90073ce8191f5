# Regulator start in the loop decks

The settling and cycle decks hold every transistor node at a solved static state, so that their own operating points have nothing left to search. The regulator's part of that state comes from the regulator solved alone (`basalt_tick/regulator_start.py`). The regulator is released, with PD and HOLD low, and the DCO's running current at the preset is drawn from VREG as a DC current. The operating point is found at a load of 2 mA, about the DCO's running current, and a DC sweep of the load then carries it to the running current in 40 steps, each started from the last. Every node under `xregulator.` and the VREG and VREG_OK nets are taken from the last point of the sweep, and VREG_OK must be high there. No internal node name of the regulator is used, so any regulator with the ports below can be started this way.

| Port | Net in the solve |
|---|---|
| VDD | `vdd`, the corner's supply |
| PD | ground |
| HOLD | ground |
| VREG | `vreg`, with the load |
| VREG_OK | `vreg_ok`, with a wire load |
| VSS | ground |

The loop decks hold those nodes with `.ic`, under the names of their own deck (`xtop.xregulator.` and `xtop.vreg` in the cycle run). The reference buffer is solved apart, by its own operating point. The model bench's AC and noise runs of the regulator take the same state as a `.nodeset`, with the gate of their current-mirror load solved from the mirror's reference branch alone. Without that gate in the nodeset their operating point still went to gmin stepping, and with it the operating point converged at once. The solve deck holds nothing but the regulator and its load. With the mirror's reference branch beside it, the search at 2 mA failed at ff with the first regulator in the model bench (`signoff sim signoff/basalt_tick.toml model --corner ff`), so even a branch that leaves the regulator alone changes the search.

## What was seen

With the regulator's third attempt, the settling bench at ff stopped before its run. Its held state then came from one operating point of the regulator and the reference buffer together, with the DCO's current at the preset (2.564 mA) as the load. Gmin stepping, source stepping and the transient operating point all failed, with every node at NaN and the trouble reported at `xregulator.pd_n`.

The regulator alone at ff behaves no better at its running load. The operating point converges or fails on the fourth digit of the load, and finer gmin steps only move the failures.

| Load at ff | Plain operating point | With `gminsteps=100` |
|---|---|---|
| 0 | converges after source stepping | |
| 1.0, 2.0, 2.5, 2.55 mA | converges | |
| 2.4 mA | | fails |
| 2.5604 mA (the cycle run's load) | fails | converges |
| 2.564 mA (the settling run's load) | converges after source stepping | |
| 2.58, 2.6, 3.0 mA | converges | |

## Cause

The search for the regulator's state passes or fails on small changes of the load, so a deck that searches it at the DCO's measured current works by chance. A first version of this change solved the regulator alone by one operating point at the running load. It let the settling bench at ff through at 2.564 mA, and the cycle bench stopped at 2.5604 mA.

## Fix

The search is made once, at 2 mA, which is the same point whatever current the DCO draws. The load sweep from there needed no stepping at any of its points. The sweep ends half a step past the load, because ngspice sums its steps and dropped the last point when the printed step rounded up.

A second version searched at zero load. It worked for the first and third regulators, but a draft of the regulator with the VREG_OK comparator and the HOLD input sits at VDD with no load, out of regulation, and its sweep failed on the first step up at tt, ff and ss_cold. From 2 mA the sweep reached 1.2, 2.56 and 3.5 mA at tt, ss, ff, ss_cold, ss_hot and ff_hot_low with each of the three regulators, with one stepped search at 2 mA each time.

The search at 2 mA is the same computation whatever the DCO draws, so for a given cell and corner it passes every time or fails every time, and a cell that fails it stops every loop bench at that corner in its first deck. Solutions reached along different paths differ in VREG by up to 0.3 mV (579.08 mV from zero load and 579.37 mV from 2 mA or directly, for the third attempt at ff and 2.564 mA). Nearly all of the difference is on the reference node, which hangs on a 300 Mohm resistor and is converged only to the default tolerance (0.58 mV at 0.58 V). Tighter tolerances made the search fail, so they are not used.

## Runs

All runs are of 2026-12-21. The third attempt was run from a scratch copy of the tree holding `cells/regulator.sp` of 41fadd6 with the port list `VDD PD HOLD VREG VREG_OK VSS`, and the first regulator from the tree itself.

| Run | Regulator | Result |
|---|---|---|
| `python benches/settle.py --corner ff --limit 6`, before the change | third attempt | the held state failed after 39 s, as in the sign-off run |
| `python benches/cycles.py --corner ff`, solve alone by one operating point at the load | third attempt | the solve alone failed after 38 s at 2.5604 mA |
| `python benches/settle.py --corner ff --limit 6` | third attempt | VREG 579.36 mV and VREG_OK 0.735 V at 2.564 mA, the deck's operating point with no stepping, all 6 cycles run, 478 s of CPU |
| `python benches/cycles.py --corner ff` | third attempt | VREG 579.36 mV and VREG_OK 0.735 V at 2.560 mA, the deck's operating point with no stepping, stopped by hand at 13.6 ns, 654 s of CPU |
| `python benches/settle.py --corner ff --limit 6` | first | VREG 578.89 mV at 2.559 mA, no stepping in the deck, all 6 cycles run, 238 s of CPU |
| `signoff sim signoff/basalt_tick.toml cycles --corner ff` | first | VREG 578.88 mV at 2.563 mA, run to its done flag, every row met, 1,473 s of CPU for the bench and 1,260 s in the transient |

The model bench's AC and noise runs of the regulator at ff, with and without the nodeset, gave the same rejection at 100 MHz within 0.002 dB (37.397 dB with the first regulator and 39.387 dB with the third, both at 2.617 mA, the model bench's load), the same DC gain and noise, and the operating point's VREG within 41 µV. Without the nodeset each of their operating points went through gmin stepping, which took the third regulator's two runs 14 s of CPU against 1.9 s with it (`model.blocks.regulator` run alone at ff, and at tt at 1.7 mA with the first regulator). The whole model bench at ff with the first regulator (`signoff sim signoff/basalt_tick.toml model --corner ff`, 479 s of CPU) gave a bandwidth of 10.09 to 10.47 MHz, 65.69° of phase margin, a lock time of 1.58 µs and 2.04 ps of random jitter, the figures of the sign-off run that the README quotes.

The ten-cycle run at ff with the first regulator gave the figures below, beside those of the same command on the tree before this change (bf4df5f), which reproduced the figures of the sign-off run that the README quotes. The held VREG of the two runs differs by 2 µV (578.885 and 578.887 mV). The trim of the preset came out one code apart (226 and 225), and every later code with it, so the spur's window of 48 CKV edges held six code updates instead of four. The spur read from it is 11 dB higher, with a bound of -42.1 dBc in place of -56.2 dBc. The first PHE and the output phase error agree within 0.003 cycles, so the loop ran the same, and the spur figure moves by that much on a one-code change of the trim.

| Figure | Regulator solved alone | Before the change |
|---|---|---|
| `cycles.count_errors` | 0 | 0 |
| `cycles.sign_ok` | 1 | 1 |
| `cycles.phe_initial` | 0.1025 | 0.1025 |
| Output phase error, first to last sample | 0.1025 to 0.0112 cycles | 0.1025 to 0.0115 cycles |
| Preset trimmed from 210 to | 226 | 225 |
| `cycles.agreement_pct` | 12.3 % | 13.0 % |
| `cycles.spur_dbc` | -53.8 dBc | -65.2 dBc |
| CPU of the bench, of the transient | 1,473 s, 1,260 s | 1,416 s, 1,252 s |

Both runs are `signoff sim signoff/basalt_tick.toml cycles --corner ff` of 2026-12-21, side by side with one or two other ngspice runs on the machine.


Two more ten-cycle runs went to their done flags with the regulator solved alone, stand-alone with one other ngspice run on the machine (`python benches/cycles.py --corner C`, 2026-12-21).

| Figure | Third attempt, ff | First regulator, tt |
|---|---|---|
| `cycles.count_errors` | 0 | 0 |
| `cycles.sign_ok` | 1 | 1 |
| `cycles.phe_initial` | 0.0872 | 0.0986 |
| Output phase error, first to last sample | 0.0872 to 0.0122 cycles | 0.0986 to 0.0097 cycles |
| Preset trimmed | from 191 to 256 | from 243 to 235 |
| `cycles.agreement_pct` | 13.7 % | 17.4 % |
| `cycles.spur_dbc` | -58.6 dBc | -62.0 dBc |
| CPU of the bench, of the transient | 1,328 s, 1,114 s | 1,158 s, 1,006 s |

The run at tt agrees with the model less well than the sign-off run that the README quotes (9.2 %), and its output phase error ends at 0.0097 cycles against 0.0024 there.

The same command on the tree before this change (bf4df5f) gave the README's figures at tt again: a trim from 243 to 244, 9.2 % agreement, -59.7 dBc and 1,142 s of CPU. The regulator solved alone therefore moves the trim at tt by nine codes, and the agreement moves from 9.2 % to 17.4 %, still inside 20 %. The held VREG is 550.924 mV against 551.323 mV before, 0.4 mV apart, the size of the spread between solution paths given above. Which of the two is nearer the DC solution was not run down.
