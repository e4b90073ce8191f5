# CPU time of the loop runs

Both loop runs take longer than the budget of 25 CPU minutes a corner, and with them the sign-off run takes longer than 45 minutes on 8 cores. This note gives where the time goes, what was cut, and why the rest is out of reach with the present TDC. The CPU times of every bench at every corner in the sign-off run are in the README.

## Where the time goes

Device evaluation is nearly all of it. In the tdc bench at tt with 2 ps steps, ngspice took 3,836 steps with no rejection, 4.0 Newton iterations a step, and 10 us a device an iteration, and 88% of the analysis time was matrix load. A run therefore costs devices times steps times iterations. The TDC's devices, 1,216 with flops and 834 with the sampling latches, are most of either deck.

A step over about 3 ps that meets an edge in the TDC chain ends the run (see the note on solver failures), so the step is bounded wherever the chain moves. In the cycle run the real DCO drives the chain all the time, so the whole run takes 2 ps steps. In the settling run the chain takes edges only in a window around each FREF and drains after it.

## What was cut

| Change | Effect |
|---|---|
| Every block of the cycle deck starts from its own solved state, the ring with one node low | operating point at tt in about 7 s, from 300 s of gmin stepping |
| The flops' state from a 2 ns relaxation in place of an operating point with a shunt | the loop runs at ff reach their transients; 45 s at ff |
| First PHE accepted within two TDC steps of its target | no retry in any run of this note |
| Settling run: drain in 3 ps steps, 2 ps for the 60 ps after the window shuts, a 150 ps guard on the falling FREF edge in place of 300 ps, 100 ps steps between | 14% fewer steps a cycle, the same PHE, fraction, code, count and CKR times as before over 29 rows at tt |
| Drain in 5 ps steps | the same results over 32 rows at tt and 18% less CPU, but the run at ff stopped with the time step too small in its first drain, so 3 ps is used |

## What is left

The sign-off run that the README quotes, inside `.ci/run` from a fresh clone, ran eight benches at a time on 8 cores and took 61 minutes. A stand-alone sign-off run of the same code earlier the same day took 57 minutes, with the same figures and 7 to 13% less CPU. The loop runs, with the CPU of the whole bench and of the transient alone:

| Run | tt, N = 10 | ss, N = 12 | ff, N = 8 |
|---|---|---|---|
| Settling run, cycles to the end | 80 | 42 | 90 |
| Settling run, CPU of the bench, in `.ci/run` | 3,121 s | 1,890 s | 3,406 s |
| Settling run, CPU of the transient, in `.ci/run` | 2,934 s | 1,710 s | 3,203 s |
| Settling run, CPU of the bench, stand-alone sign-off | 2,763 s | 1,646 s | 3,132 s |
| Ten-cycle run, CPU of the bench, in `.ci/run` | 2,545 s | 2,418 s | 2,774 s |
| Ten-cycle run, CPU of the transient, in `.ci/run` | 2,362 s | 2,239 s | 2,585 s |
| Ten-cycle run, CPU of the bench, stand-alone sign-off | 2,295 s | 2,199 s | 2,583 s |

Stand-alone runs of the same day, on the schematic, gave the effect of each change:

| Run | Corner, N | Length | CPU | Source |
|---|---|---|---|---|
| Settling run, 2.5 ps drain, 50 ps steps between | tt, N = 10 | 80 cycles, lock from sample 48 | 3,050 s in the transient, 3,209 s for the bench | `benches/settle.py --corner tt` |
| Settling run, 3 ps drain | tt, N = 10 | first 25 cycles | 932 s in the transient (8.2 s a ns with 7 other runs on the machine) | `benches/settle.py --corner tt --limit 25` |
| Settling run, 3 ps drain | ff, N = 8 | first 20 cycles | 761 s in the transient (8.3 s a ns) | `benches/settle.py --corner ff --limit 20` |
| Ten-cycle run, 3 ps steps, kicked ring | tt, N = 10 | 57 ns | 2,276 s in the transient, 2,426 s for the bench | `benches/cycles.py --corner tt --max-step 3e-12` |
| Ten-cycle run, 2 ps steps, kicked ring | tt, N = 10 | 57 ns | about 2,740 s for ngspice, 300 s of it in the operating point | `benches/cycles.py --corner tt` |

The 3 ps run at tt and the 2 ps run, whose presets were trimmed 4 codes apart, agreed within 0.34 TDC steps on the output phase error over the ten cycles.

The check that would allow 3 ps, a 1 ps run at ff within half a TDC step of the 3 ps one, was then run in full on the flop TDC, both with the same trimmed preset (fine 367). It fails, so the cycle run keeps 2 ps steps.

| Step | Output phase error over the ten cycles, in cycles | Fine codes | CPU of the transient |
|---|---|---|---|
| 1 ps | 0.1133 0.1132 0.0995 0.0817 0.0630 0.0480 0.0354 0.0251 0.0170 0.0094 0.0034 | 321 320 318 330 335 341 347 347 352 352 | 3,234 s |
| 3 ps | 0.1133 0.1139 0.1010 0.0839 0.0685 0.0547 0.0427 0.0336 0.0244 0.0170 0.0098 | 321 320 325 330 336 341 341 347 346 352 | 1,581 s |

The largest difference is 0.0085 cycles at the eighth sample, against half a TDC step of 0.0077 cycles (7.73 ps in a 500 ps period). The 3 ps run read one TDC step differently at the third sample, and its codes differ from there on. Both runs are `benches/cycles.py --corner ff --max-step 1e-12` and `--max-step 3e-12` of 2026-12-20, on the project as it stood before the sampling-latch TDC.

The settling run cannot be short. From a 0.25-cycle error the integrator's tail decays with a time constant of about α/ρ = 40 cycles, and the logic's own loop around an ideal TDC in Icarus first holds 32 cycles under one step from sample 48 to 59 at ff, 66 to 72 at tt and 10 to 11 at ss, with the blocks' own steps and gains. That is 80 to 100 reference cycles, 320 to 400 ns. At the floor of about one chain traversal a cycle in short steps, the run costs 7 to 8 s a ns with 1,216 TDC devices, 40 to 55 CPU minutes.

The cycle run is 57 ns of the whole IP at 2 ps. The trim of the preset and the three cycles that the logic needs after reset before its first valid sample take 17 ns of it, and the ten cycles the rest.

Reaching 25 CPU minutes needs fewer devices in the TDC, since its flops are most of both decks. The plain 9-transistor TSPC flop it replaced left bits unresolved (see the note on unresolved bits), so the latch can go only with another way to resolve a marginal sample.

## Sampling-latch TDC

The TDC now samples each tap pair with an 8-transistor latch, written during a short pulse after the rising FREF (note on the sampling latch). The TDC has 834 devices instead of 1,216, and the TDC bench takes about 40% less CPU. The settling run keeps fine steps to 180 ps after FREF, from 100 ps, because the latch samples 59 to 117 ps after FREF and can take another 50 ps to settle at ss.

In the sign-off run of 72011f3 that the README quotes, the loop runs took these CPU times, with the whole IP also carrying the regulator's new devices (167 from 41) and the held DCO plates:

| Run | tt, N = 10 | ss, N = 12 | ff, N = 8 |
|---|---|---|---|
| Settling run, CPU of the bench | 2,047 s | 2,088 s | 3,246 s |
| Settling run, CPU of the transient | 1,747 s | 1,845 s | 2,942 s |
| Settling run, attempts, cycles to the end | 2, 61 | 2, 60 | 2, 112 |
| Ten-cycle run, CPU of the bench | 2,599 s | 2,344 s | 2,202 s |
| Ten-cycle run, CPU of the transient | 2,332 s | 2,130 s | 1,919 s |
| Ten-cycle run, attempts | 2 | 2 | 1 |

Every settling run and two of the ten-cycle runs retried their reference timing. At tt the first settling attempt read a PHE of 0.169 cycles against its target of 0.25, about 3.4 TDC steps short. No run with the flop TDC retried, so the likely cause is that the latch decides later after FREF than the timing assumes, but that is not shown yet. Each retry costs about four reference cycles of run. Timing the reference from the latch's own sampling instant is the next step. Before the latch, a stand-alone ten-cycle run at ff with 3 ps steps took 1,581 s in the transient, and with the latch 943 s (`benches/cycles.py --corner ff --max-step 3e-12`, 2026-12-20), but 3 ps steps are not used, as above.

## Reference timing from the TDC word

Both harnesses now measure the delay from the reference edge to the TDC's sampling instant on the sample taken as the logic leaves reset. The word's first rising edge gives the CKV phase that the TDC saw, in the decoder's own convention, and the harness compares it with the CKV phase at the reference edge (the fitted line of CKV edges in the cycle run, the behavioural oscillator's phase in the settling run). The steer on the next reference edge uses the measured delay. The delay holds the reference buffer, the FREF tree and the latch's decision together, and it costs no extra reference cycle. An ideal loop in Icarus (`tests/test_loop_harness.py`) checks that its first PHE lands on target without a retry.

The cycle run also fits its trim from 4.5 ns instead of 1 ns, after the DCO's start (note on the ten-cycle run at ss), so its first valid sample comes one reference period later.

| Run | tt, N = 10 | ss, N = 12 | ff, N = 8 |
|---|---|---|---|
| Cycle run, measured delay from the reference edge | 125.0 ps | 147.2 ps | 107.4 ps |
| Settling run, measured delay from the FREF edge | 36.2 ps | 55.7 ps | 16.5 ps |
| Cycle run, first PHE against 0.1, attempts | 0.0986, 1 | 0.0930, 1 | 0.1025, 1 |
| Settling run, first PHE against 0.25, attempts | 0.2639, 1 | 0.2410, 1 | 0.2554, 1 |
| Cycle run, CPU of the transient | 1,736 s | 1,631 s | 1,883 s |
| Cycle run, CPU of the bench | 2,016 s | 1,812 s | 2,149 s |
| Settling run, cycles to the end, lock from sample | 58, 26 | 70, 38 | 92, 60 |
| Settling run, CPU of the transient | 1,439 s | 1,836 s | 2,168 s |
| Settling run, CPU of the bench | 1,744 s | 2,041 s | 2,553 s |

The delays agree with what the retries of the sign-off run of 2026-12-20 implied (about 129, 154 and 106 ps in the cycle run and 36, 55 and 17 ps in the settling run), and no run retried. The runs are `python benches/cycles.py --corner C` and `python benches/settle.py --corner C` of 2026-12-21, seven at a time on the 8 cores, with the regulator's second attempt (246 devices in place of 167). They ran the logic before the fixes of the note on the retimer skew, which act only while the codes are held or on a phase slip. The cycle run at ss first stopped at 22.4 ns with the time step too small, with the trouble on a code bridge's output, from a held state solved without the regulator's shunt. The run above, from the held state solved with the shunt, went through.

Each bench also spends 250 to 340 s before its transient, most of it locating the preset (dco span, band and local runs, 209 to 229 s at ff). The transient of the settling run is the larger share. A short settling run at ff (`--limit 6`, 5,532 time points) took 56% of its points in 2 ps steps, 35% in the 3 ps drain and 8% in the long steps between, at 3.6 Newton iterations a point and about 9 µs a device an iteration. The fine steps cover the CKV edge's travel down the chain from the window's opening to the latch's decision and the falling FREF edge, so each cycle costs about 340 fine and 210 drain points. The 5 ps drain stopped the run at ff again (note on solver failures).

With the retries gone the settling run at tt is inside 25 minutes in its transient but not as a bench, and every other loop run is still over. The settling run at ff is the longest, because from a 0.25-cycle error its PHE dwells one TDC step out for many cycles before 32 samples fall under one step. The budget stays open in `signoff/pending` after three recorded attempts: the cuts and solved states of the first section, the sampling-latch TDC, and the reference timing from the TDC word.

## Start-up of the settling run at ff

The settling bench spends its start-up in the DCO runs of `dco.locate`, not in the blocks' held states or the loop deck's operating point. With every block held, the settling deck's operating point needs no stepping. The short runs below (`python benches/settle.py --corner ff --limit 6`, 2026-12-21, with two or three other ngspice runs on the machine) give the CPU of each step before the transient.

| Step | First regulator | Third regulator |
|---|---|---|
| DCO span, both ends of the code range | 25 s | 64 s, 10 s of it a failed first attempt |
| DCO band runs, 15 codes | 56 s, 16 s of it a failed first attempt | 98 s, 11 s failed |
| DCO local runs, 3 codes | 16 s, 7 s failed | 77 s, 47 s in three failed attempts |
| DCO current at the preset (`dco_load`) | 13 s | 35 s |
| TDC state, 2 ns relaxation | 11 s | 13 s |
| Reference buffer and regulator solved alone | 1 s | 2 s |
| TDC step | 14 s | 19 s |
| Before the transient, in all | 136 s | 308 s |
| Transient, 6 cycles after the first sample (33 ns) | 102 s | 170 s |

Two parts of the start-up could be saved without touching the loop's timing:

* The DCO runs search the regulator's state in their own operating points, with the DCO's metastable ring beside it, and at ff their first attempts fail. The failed attempts cost 23 s with the first regulator and 68 s with the third. Those runs are the dco bench's own (`dco.sweep`), and they take the regulator's solved state only in their last two retries. Starting their first attempt from the regulator solved alone would save that time.
* The settling bench runs the DCO once more at the preset to take its current as the regulator's load (`dco_load`, 13 to 35 s). The cycle bench takes the current that the local runs measured at the code nearest the preset, which lies within a few codes of it.

Together that is 36 s with the first regulator and 103 s with the third, against about 2,800 s for the whole settling run at ff in the sign-off run, so the budget still depends on the transient.

## Sign-off run of 89e7b17

Every DCO run now holds the regulator's state solved alone from its first attempt. In the sign-off run of 89e7b17 one DCO run retried, the model bench's fine-gain run at ff, twice. In that run (`.ci/run` of 2026-12-21, eight runs side by side) the settling run took 1,187, 1,240 and 1,614 CPU s at tt, ss and ff, against 1,291, 1,530 and 2,794 s in the run of 3005f65, and the ten-cycle run 1,174, 1,045 and 1,191 s. The sign-off's rows took 1,999 s and its fault 291 s, 38 minutes together on 8 cores. The stand-alone times of these runs were not measured.

## Sign-off run of 59912a1

The ten-cycle run now starts from a step of 10 to 20 TDC steps, and the settling run from 0.4 cycle, so the settling run locks later (cycles 45, 54 and 57) and runs 77 to 89 cycles. The supply bench runs four tone seeds in place of one. In the sign-off run of 59912a1 (`.ci/run` of 2026-12-22, eight runs side by side, with up to three more for about its first 20 minutes) the settling run took 1,175, 1,258 and 1,247 CPU s at tt, ss and ff, the ten-cycle run 1,203, 1,131 and 1,258 s, and the supply bench 792, 684 and 862 s. The benches took 16,072 CPU s in all, and the rows took 2,799 s and the fault 267 s, 51 minutes together on 8 cores, over the 45 aimed for. The stand-alone times of these runs were not measured.

## Sign-off run of 9477db1

The DCO carries a two-inverter ring buffer ahead of its level shifter, and the logic bench one more case. In the sign-off run of 9477db1 (`.ci/run` of 2026-12-22, eight runs side by side on 8 cores with no other work) the settling run took 1,607, 1,737 and 1,805 CPU s at tt, ss and ff, the ten-cycle run 1,758, 1,655 and 1,801 s, the dco bench 1,222, 1,420 and 1,173 s, and the supply bench 1,083, 852 and 1,094 s. The benches took about 23,000 CPU s in all, and the rows took 3,499 s and the fault 346 s, 64 minutes together, over the 45 aimed for. The ten-cycle run at tt on the cells before the ring buffer took 1,631 s run alone on the same machine the same day (`python benches/cycles.py --corner tt`), and 1,758 s on the present cells in the sign-off, against 1,203 s under load in the run of 59912a1, which points to a slower machine rather than to the ring buffer. That single run alone is over the 20 minutes of a bench. The other benches were not run alone.

## Sign-off run of 236c251

The DCO's fine plates of bits 3 to 6 and of the segments are held at VSS. In the sign-off run of 236c251 (`.ci/run` of 2026-12-23, eight runs side by side on 8 cores with no other work) the settling run took 1,583, 1,367 and 3,205 CPU s at tt, ss and ff, the ten-cycle run 1,553, 1,388 and 1,582 s, the dco bench 1,070, 1,223 and 1,146 s, and the supply bench 1,100, 915 and 1,145 s (`doc/runs/signoff-236c251.md`). The settling run at ff ran its whole 200 cycles without lock (note Settling run at ff on a TDC bin edge), which doubled its time. The benches took about 23,300 CPU s in all, and the rows took 3,441 s and the fault 306 s, 62 minutes together, over the 45 aimed for. The other benches were not run alone.
