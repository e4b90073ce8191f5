# Solver failures in the loop decks

The loop decks put the TDC, with its 80 dynamic flops, beside the regulator and, in the cycle run, every other block. Three failures of the solver were met while they were built. Each was seen with the TDC and regulator cells of 2026-12-20, on transistors.

## No operating point with the dynamic flops

The operating point of a deck that holds the TDC fails at every corner: dynamic and true gmin stepping fail, then source stepping, and the transient operating point stops with the time step too small. The TSPC flops leave nodes with no DC path while their clock is low. The TDC alone at ff solves in 7 s with a 1 Gohm shunt on every node (`.options rshunt=1e9`), but not with 10 Gohm or more, and such a shunt would pull the regulator's 250 Mohm reference divider by a fifth.

Starting from zero with `uic` avoids the operating point but not the problem. With the regulator's nodes set from its own operating point, VREG still fell from 0.578 V to 0.494 V within 3 ns at ff, because the devices' internal nodes start at zero and kick the pass-device loop.

The benches therefore solve each block alone and hold every transistor node at that state with `.ic` (`harness.held_state`). The loop deck's own operating point then solves at once, where the settling deck at ff had needed 275 s of gmin stepping with only the TDC held. The shunt later failed too: at ff the TDC's state with the 1 Gohm shunt ran through every stepping method and then stalled in the transient operating point for over 10 minutes, in the settling run of the `signoff run` and again stand-alone. The flops' state is now the end of a 2 ns transient from zero with `uic` and 2 ps steps, with both clocks low. It takes 45 s of CPU at ff for the TDC and counter together and needs no shunt. The reference buffer is solved by its own operating point, and the regulator alone by a sweep of its load from zero to the DCO's running current (note on the regulator start in the loop decks).

The cycle run also holds the DCO, the code buffers, the driver and the ADC load, solved on the regulator's VREG with ring1 forced low by a source. Its operating point at tt then took under a minute, against 300 s of gmin stepping with only the flops held. The ring starts from that state at once, so it needs no kick. A first version solved the regulator together with the forced ring, whose current differs from a running ring's, and the fit of the CKV period 1 to 4.5 ns later moved the preset by 48 codes, so VREG was still recovering.

## Time step too small at switching edges

With a largest step of 4 ps or more, the run stops with "Timestep too small" as soon as an edge travels down the TDC chain. Steps of 2 ps, with gear or trap, and of 3 ps with gear pass the same 1.5 ns of chain activity at ff. Once a large step fails to converge, no smaller step recovers, down to 1e-23 s. The cycle run uses a largest step of 2 ps throughout.

The failure is not the co-simulation's. The tdc bench's deck, with a plain PULSE source on CKV and no XSPICE model, stopped in the same way at tt with a largest step of 5 ps (trap at 4.9 ns, gear at 0.36 ns) and of 10 ps (at 57 ps), each time with the trouble on the CKV input node. `itl4=60`, `rshunt=1e12` and a tighter `chgtol` did not help. At 2 ps the same deck ran 3,836 steps with no rejection, at 4.0 Newton iterations a step and 10 us a device an iteration.

The settling run needs short steps only while the TDC, the reference buffer or the FREF tree switch, which is about a third of each reference period. The harness raises `fine_steps` from just before the chain takes its edges until 60 ps after the window shuts, and again from 50 ps before to 100 ps after the falling FREF edge. It raises `drain_steps` while the chain drains. Two B-sources hold a 0.1 V quadrature pair at 125 GHz or 50 GHz on a 10 V level across 100 pF while a flag is up, and the truncation error of that pair bounds the step at an even 2.0 ps or 5.0 ps with no rejected steps. Outside the flags the step grows to 100 ps. A first version with a 1 V sine and no level held 1.6 ps steps but rejected a quarter of them.

The drain first ran in 2.5 ps steps. With 5 ps steps that began as the window shut, the run at tt stopped with the time step too small in its 13th cycle, 100 ps after FREF, as the gate's falling edge entered the chain. With 2 ps steps for the first 60 ps after the window shuts, the 5 ps drain gave the same PHE, fraction, fine code, count and CKR times as the 2.5 ps drain over 32 rows of the log at tt, and about 18% less CPU a nanosecond. At ff it stopped the same way in its first drain, 0.8 ns into the run, where the window had been open from the start and the chain held several edges. The drain therefore runs in 3 ps steps, which passed 20 cycles at ff and gave the same log as the 2.5 ps drain over 29 rows at tt, and then the whole sign-off run.

The 5 ps drain was tried again at ff with the sampling-latch TDC, which has fewer devices on the chain's taps. With 5 ps from the start it stopped in the first drain again, at 0.82 ns. With the first drain in 2 ps steps and 5 ps in every later one, it stopped in the second drain at 4.82 ns, about 30 ps after the step rose to 5 ps, with the time step at 1.25e-22 s (`python benches/settle.py --corner ff --limit 12` on a copy of the tree with both changes, 2026-12-21). So the 5 ps drain fails at ff with either TDC and the 3 ps drain stays.

## Trapezoidal ringing

With trap and steps of 10 ps, the settling deck stopped within 10 ps of its start with the trouble on `ref_in`, the pad node, whose time constant is 1 ps. Trapezoidal integration rings on a node much faster than its step. The settling deck uses gear, because it takes long steps between the guarded windows. The cycle run keeps trap at 2 ps.

## Ten-cycle run at ss stops after the first code update

The ten-cycle run at ss stopped with "Timestep too small", the time step at 2.5e-24 s and the trouble on the first code bridge's branch (`acodes#branch_1_0`), at 22.42 ns and again at 22.44 ns, about 1.28 ns after the first tracked CKR had moved the fine code by 8. The first stop came from `python benches/cycles.py --corner ss` of 2026-12-21 with the regulator's second attempt and a held state solved without the shunt, the second from the `.ci/run` of 2026-12-21 at 0c66c96 with the first regulator and the shunt.

The deck of that `.ci/run` was copied and run to 24 ns in six versions (2026-12-21, about 13 minutes each). Unchanged, it stopped at 22.438 ns as in CI. Each of the following also stopped between 22.428 and 22.439 ns with the trouble on the same branch: a 100 ps edge on the code bridges in place of 20 ps, gear in place of trap, a 1 fF capacitor on each bridge output in place of the 1 Mohm resistor, and `abstol=1e-11`. With a 1 kohm resistor in series between each bridge and its buffer's gate it ran through to 24 ns. The exact mechanism inside the bridge's output branch is not known, but the stop needs the bridge to drive the buffer's gate directly. The deck now has that resistor on every code line. With the buffer's input of about 0.5 fF, gate and wire together, its time constant is about 0.5 ps, small beside the bridge's 20 ps edge.

In the whole run at ss with the resistor (`python benches/cycles.py --corner ss`, 2026-12-21, 1,865 s of CPU in ngspice), the solver still cut its step at 22.438 ns, as a CKV edge began, but recovered. Sixteen rows of the wave table then carried the same printed time, and the edge finder refused the table as not strictly increasing. The table reader now keeps the last row of each repeated time and refuses a table whose time goes back. Judged again from that run's files, the run at ss counted right, corrected with the right sign (PHE 0.093 to 0.018 cycles) and agreed with the model within 4.1%.

