# Solver failures in the loop decks

The loop decks put the TDC, with its 80 dynamic flops, beside the regulator and, in the cycle run, every other block. Three failures of the solver were met while they were built. Each was seen with the TDC and regulator cells of 2026-12-20, on transistors.

## No operating point with the dynamic flops

The operating point of a deck that holds the TDC fails at every corner: dynamic and true gmin stepping fail, then source stepping, and the transient operating point stops with the time step too small. The TSPC flops leave nodes with no DC path while their clock is low. The TDC alone at ff solves in 7 s with a 1 Gohm shunt on every node (`.options rshunt=1e9`), but not with 10 Gohm or more, and such a shunt would pull the regulator's 250 Mohm reference divider by a fifth.

Starting from zero with `uic` avoids the operating point but not the problem. With the regulator's nodes set from its own operating point, VREG still fell from 0.578 V to 0.494 V within 3 ns at ff, because the devices' internal nodes start at zero and kick the pass-device loop.

The benches therefore solve each block with flops alone, with the shunt, and the regulator and reference buffer alone, without it. They hold every transistor node at those states with `.ic` (`harness.held_state`). The loop deck's own operating point then solves at once, where the settling deck at ff had needed 275 s of gmin stepping with only the TDC held.

## Time step too small at switching edges

With a largest step of 4 ps or more, the run stops with "Timestep too small" as soon as an edge travels down the TDC chain. Steps of 2 ps, with gear or trap, and of 3 ps with gear pass the same 1.5 ns of chain activity at ff. Once a large step fails to converge, no smaller step recovers, down to 1e-23 s. The cycle run uses a largest step of 2 ps throughout.

The settling run needs short steps only while the TDC, the reference buffer or the FREF tree switch, which is about a third of each reference period. The harness raises `fine_steps` from just before the chain takes its edges until just after FREF, and `short_steps` while the chain drains and around the falling FREF edge. Two B-sources hold a 0.1 V quadrature pair at 125 GHz or 100 GHz on a 10 V level across 100 pF while a flag is up, and the truncation error of that pair bounds the step at an even 2.0 ps or 2.5 ps with no rejected steps. Outside the flags the step grows to 50 ps. A first version with a 1 V sine and no level held 1.6 ps steps but rejected a quarter of them.

## Trapezoidal ringing

With trap and steps of 10 ps, the settling deck stopped within 10 ps of its start with the trouble on `ref_in`, the pad node, whose time constant is 1 ps. Trapezoidal integration rings on a node much faster than its step. The settling deck uses gear, because it takes long steps between the guarded windows. The cycle run keeps trap at 2 ps.
