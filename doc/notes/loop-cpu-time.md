# CPU time of the loop runs

Every figure here is ngspice CPU on one thread, from the runs named beside it.

| Run | Corner, N | Length | CPU | Source |
|---|---|---|---|---|
| Settling run, behavioural oscillator and counter, TDC gated to a window around FREF | ff, N = 8 | 12 reference cycles, 106 ns | 796 s (7.5 s a nanosecond) | stand-alone `benches/settle.py --corner ff --limit 12`, 2026-12-20 |
| Settling run, as above | ss, N = 12 | 42 reference cycles, locked from cycle 10 | 1,760 s in the transient, 1,919 s for the whole bench | `signoff run`, 2026-12-20 |
| TDC and reference buffer alone (tdc bench) | tt, ss, ff | one FREF sweep | 171 to 174 s | `signoff run`, 2026-12-20 |

The settling run spends most of its time in the TDC, which has 1,216 devices with the reference buffer. The run at ss locked from cycle 10 and ended after 42 cycles, in 29 minutes of transient. A run that needs as many cycles as the logic's own closed-loop case (73 to 149 before the 32-cycle hold, cocotb `loop_cases`) would take 50 to 90 minutes a corner at 7.5 to 10.5 s a nanosecond, and the 200-cycle limit about 100. The bench's time-out in `signoff/basalt_tick.toml` is 50 minutes.

The ten-cycle run of the whole IP on transistors (about 1,700 devices for 100 ns, after the block measurements) took 3,261 CPU s (54 minutes) at tt in a stand-alone run of an earlier version of the bench (`benches/cycles.py --corner tt`, started before the tree that the README quotes was taken, 2026-12-20). That run printed `count_errors = 0`, `sign_ok = 1` and `phe_initial = 0.113`, and its output phase error fell from 0.113 to -0.070 cycles over the ten cycles. In the `signoff run` that the README quotes, the bench reached its 50-minute time-out at every corner, so the rows stay unmeasured there. Raising the time-out to about 70 minutes would fit in CI's time and let the rows be judged.

To bring the settling run under 30 minutes, the TDC's device count must fall (a lighter flop per tap) or the run must start nearer its end state. Neither has been tried yet.
