# DCO bench convergence

## Operating point at the fast corner

The first dco bench run at the fast corner stopped before the transient started. The
operating point failed through dynamic gmin stepping, true gmin stepping and source
stepping ("Transient op failed, timestep too small"). The regulator alone converges
there, but only after gmin stepping, and with a 100 Ω load only after source stepping.
The DCO alone, fed from a source, converges after dynamic gmin stepping.

The deck now sets `rshunt=1e12`, which puts 1 TΩ from every node to ground. The
operating point then converges after dynamic gmin stepping. The shunt carries under 1 pA,
its time constant on the largest floating plate is 0.3 s, and it pulls the regulator's
250 MΩ reference node down by 0.025% (0.14 mV on VREG).

With the preload described in the note on the regulator's start, the operating point at
the fast corner failed again in one of the short `locate` runs, and converged after the
preload was rounded from 1.90747 to 1.9 mA. A change of 1% did not help, nor did a
larger shunt resistance. A 10 GΩ shunt helped, but it would pull the regulator's 250 MΩ
reference node down by 2.5%. After the regulator gained an RC filter on its tail gate,
the operating point at the fast corner failed in every form tried that held ring1 low
with `.ic`, with or without the preload, with a 0.5 TΩ shunt, and with ring2 and ring3
held as well.

The benches now leave the ring free at the operating point, so that it settles at its
metastable point near VREG/2, and a 4-fin NMOS pulls ring1 low from 20 to 50 ps to start
it (`start_conditions`, as the supply bench does). That operating point converged at the
fast corner after dynamic gmin stepping. A run whose operating point or first steps
still fail is retried, with a 0.5 TΩ shunt, then with a 10% smaller time step, and last
without the preload, whose first nanoseconds then carry the regulator's slow start.

## Time step at a breakpoint

A development run at typical aborted on its very last step with "Timestep too small;
time = 2.65977e-08, timestep = 2.5e-24". The stop time was the sum of the slot lengths
and fell off any round value. Every change time, window and stop time is now rounded up
to a 10 ps grid.

The same failure then came back in the middle of a run at the fast corner, at a code
change ("time = 9.766e-08, timestep = 2.375e-24"), which is the corner of a PWL code
line. A step of 2.4e-24 s is the last bit of a time value near 100 ns, so the run had
stopped just short of the corner and could not converge on the step left over. The deck now sets `minbreak=1e-15`,
so that a breakpoint closer than 1 fs counts as reached, and the same deck ran through
that point.

## VDD moved at the fast corner

The VDD sensitivity runs move VDD by 20 mV each way at code 32/256. At ff the operating
point at -20 mV failed in every retry, with the trouble reported at the regulator's
power-down inverter, while -15 and -25 mV passed on the last retry. A larger shunt is
no way out, because the shunt on the reference node, which sits behind 300 MΩ, moves
VREG (1e10 Ω lowers it by about 3%). The bench now tries 20, 15 and 25 mV in turn on
each side and takes the sensitivity from the two VDD values that ran. Note that the
last retry runs without the preload, so the regulator then starts away from its
running load.

## Runs

All three failures were met on 2026-12-20 in the dco bench with the regulator on
transistors at the fast corner, except the one at the stop time, which came from a
development run at typical with VREG from a source. The VDD failure at ff is from `python benches/dco.py --corner ff`
on 2026-12-20, and the trial shifts from development runs of the same deck.

## Regulator's second attempt at ff

With the regulator's degenerated bias (246 devices), the dco bench at ff stopped in `dco_load`, the first run of the regulator and DCO together: the operating point failed in all four attempts, each through gmin and source stepping (`signoff run` inside `.ci/run` of 2026-12-21). The same deck, without the preload and with a `.nodeset` of every regulator node from the regulator solved alone with a 2 mA load, converged and ran to its stop time in 14 s. A run that fails the four attempts now takes a fifth with that nodeset. The next run, `dco_top_seed` at the seed of lowest VREG, failed the fifth attempt too, with the trouble on the power-down inverter's node `pd_n`, even with the nodeset taken from that seed's own relaxed regulator state. With those nodes held by `.ic` in the operating point instead, the same deck ran to its stop time in 35 s and read 8.42 GHz (`python benches/dco.py --corner ff`, 2026-12-21, and the deck rerun by hand). A sixth attempt therefore holds the regulator's nodes, and seeded runs take their seed's relaxed state. Runs that passed an earlier attempt are unchanged, because the last two attempts come only after the other four fail.

## Seeded regulator states

The dco bench solved each seed's regulator by relaxing it in 1 µs transients from the state without mismatch, in two passes, going on while VREG still moved by more than 50 µV in the last fifth, and bringing the offsets in by steps when a run stopped. That scheme came from seeded operating points of the first regulator that cycled near its zero-current switches. With the third attempt's regulator the bench took 2,540 s of CPU at ff. The relaxation was not where the time went: run again on its own with that regulator at ff and 2.6 mA, it relaxed all eight seeds without a single further run, ramp or method change, in 79 s of CPU. The rest was in the regulator and DCO runs. A seeded run took its seed's relaxed state only in its fifth attempt, as a nodeset, and held it only in its sixth, so every seeded run whose operating point failed from the default start (as `dco_top_seed` did at ff with the second regulator, above) paid four failed attempts first, each a full gmin and source stepping of about 440 transistors, or a transient that stopped part-way. The bench's log of that run was not kept, so the split of the 2,540 s between these attempts is not known.

Each seed is now one operating point of the regulator alone, with its offsets and a `.nodeset` of the state without mismatch. Every seed converged at once at tt, ss and ff with the regulator of the new scaler, in 3 to 17 s of CPU for the nine points.

The state without mismatch is solved in two steps. With the ideal DC load the regulator alone failed its operating point at ff (gmin and source stepping, the trouble shown at `pd_n`), because the load keeps pulling its current out of VREG while the solver holds VREG near ground. Through a 1:20 mirror of the same current, whose output stops drawing as VREG falls, it converged at the first gmin stepping, and that state is the nodeset of the operating point with the ideal load. Under `signoff sim signoff/basalt_tick.toml dco --corner ss` (2026-12-21, 80 s before it stopped) seed 7 then failed its own operating point at the ideal load in the same way, although the stand-alone run had solved it, so every seed now takes the same two steps, with its offsets in both and the state without mismatch as the mirror step's nodeset. On that run's netlist all eight seeds then converged, in 8.5 s of CPU, with the same VREG to 0.01 mV as the stand-alone run. The same pull is left in the first runs of regulator and DCO together, whose preload draws an ideal current from VREG at the operating point, and they still retry at tt and ff. Every run that has a solved regulator state holds it by `.ic` in its operating point from the first attempt: the seeded runs their seed's state, the creep runs the state without mismatch, and each VDD run the regulator solved alone at its own VDD. Runs before the state is known, and those with VREG from a source, keep the retry ladder above.

## Model's fine tables at ff

In the model bench at ff the fine-table run (`model_fine`, 45 codes of bands 33 to 35, 43 to 45 and 58 to 60 in one transient at 3.5 ps) failed its first two attempts and ran on the third, with the 0.5 TΩ shunt and a 3.2 ps step (`signoff sim signoff/basalt_tick.toml model --corner ff --out build/chk_model_ff`, 2026-12-22, 222 s of CPU for the three attempts). The first attempt, rerun by hand from the same deck, stopped at 14.19 ns with "Timestep too small", the trouble at the regulator's lockout inverter output `xregulator.vdd_low`, 40 ps before a fine-code edge, after 30 s of CPU. The fine tables ran in one transient at the 3.5 ps limit before the sweeps were split by time step too, so the split does not change this deck's step. The node carries only its wire load. The cause in the regulator was not looked into further, so the two failed attempts, about 70 s of CPU, remain part of the bench's cost at ff.
