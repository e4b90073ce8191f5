# Capture bench results

The capture bench (`benches/capture.py`) puts the reference buffer, the counter and, in its timing part, the TDC on transistors. It checks that every count that the rising CKR edge registers equals the count through the CKV edge before the one that launched CKR, and it times the count, PHV and the TDC word against the edges that take them. It runs outside CI (`make capture`). Run it for one corner with

```
python3 benches/capture.py --corner ss
```

and choose parts with `--parts settle,timing,carry,startup`. With `--no-tdc` the timing part runs with the TDC's input stages as loads and reports no TDC word figures, which cuts a corner from about 40 to 13 minutes of CPU time.

## Bench

CKV comes from a pulse source with 20 ps edges through a 4-fin and a 12-fin inverter, and also drives a 4-fin inverter standing for the driver's input. The reference comes from a 0 to VDD source with 100 ps edges through 50 ohm into 20 fF of pad and the reference buffer. Each TDC word bit and PHV bit is loaded with 0.5 fF for a logic flop, and CKR with a 4-fin inverter for the root of the logic clock tree. A count is preset through switches that open before the first CKV edge (see the counter simulation note). Without the TDC, its FREF input (a 4-fin inverter) and CKV input (a 1-fin inverter) stand in as loads.

| Part | What it does | TDC |
|---|---|---|
| settle | CKV at 3.6 GHz, count preset so that the second edge carries out of 31 and 63, time from each rising CKV edge to the last change of the register's inputs, and PHV's delay after its capture edge | no |
| timing | CKV at 2.0 and 3.15 GHz, eight FREF edges 1.5 ns plus an eighth of a period apart, so that their phase against CKV steps across a whole period, count and PHV timing at CKR | yes, or input loads with `--no-tdc` |
| carry | CKV at 3.15 GHz, starting counts 31 and 63, one FREF edge a run at 16 points over the two periods before the carry, plus five fine points around each of the two CKV edges in that span | no |
| startup | every internal state node of the counter forced to a random level (fixed seeds), released, the count checked to step by one from the second edge and PHV at CKR checked against the count at its capture edge | no |

The figures are defined as follows. The capture edge is the falling CKV edge between the counted edge and the edge that launched CKR, where the register takes the count.

| Figure | Definition |
|---|---|
| `phv_setup_ps` | capture edge less the last change of the register's inputs after the counted edge, worst over the timing and carry runs |
| `phv_setup_ckr_ps` | rising CKR edge less PHV's last change before it |
| `phv_hold_ckr_ps` | PHV's first change after the rising CKR edge less that edge, worst over the timing runs |
| `settle_ps` | rising CKV edge to the last change of the register's inputs, 3.6 GHz |
| `settle_phv_delay_ps` | capture edge to PHV's last change, 3.6 GHz |
| `retimer_caught_min_ps`, `retimer_late_max_ps` | smallest FREF lead on a CKV edge that the retimer took on that edge, and largest that it took one edge later |

A capture is late when the retimer takes the CKV edge after the first one following FREF. The count then moves with it, so a late capture is not a count error.

The timing runs space FREF 1.5 ns apart, so their PHV hold at CKR is that spacing less PHV's setup at CKR. In the loop the hold is the CKR interval less the same setup. The logic is timed to a 3.0 ns interval, and PHV sets up at most 248 ps before CKR (ff, 2.0 GHz), so the hold there is at least 2.7 ns.

## Results

Every figure below is from the schematic, run on 2026-12-20 with the counter that takes the count once a reference cycle. CPU is the ngspice time of the bench's runs, measured by the bench.

| Run | Corner | CPU |
|---|---|---|
| `python benches/capture.py --corner ss --no-tdc` | ss | 767 s |
| `python benches/capture.py --corner ff --no-tdc` | ff | 612 s |
| `python benches/capture.py --corner ss_cold --no-tdc` | ss_cold | 679 s |
| `python benches/capture.py --corner ss --parts settle` | ss | 10 s |
| `python benches/capture.py --corner ff --parts settle` | ff | 11 s |

### Count and PHV at 3.6 GHz

| Corner | Count settled after the edge | Share of the period | PHV after its capture edge | Count errors |
|---|---|---|---|---|
| ss | 45.4 ps | 16.3% | 40.1 ps | 0 |
| ff | 28.3 ps | 10.2% | 23.3 ps | 0 |
| ss_cold | 40.6 ps | 14.6% | 35.0 ps | 0 |

The budget is 40% of the period (111 ps) at ss. The count has half a period (139 ps) before its capture edge.

### PHV at its capture edge and at CKR

| Corner | CKV | Count errors | Late | Count setup to the capture edge | PHV setup at CKR | PHV hold at CKR, FREF 1.5 ns apart | CKR after FREF |
|---|---|---|---|---|---|---|---|
| ss | 2.0 GHz | 0 of 8 | 0 | 206.3 ps | 244.0 ps | 1,243 ps | 547 to 984 ps |
| ss | 3.15 GHz | 0 of 8 | 0 | 115.0 ps | 152.6 ps | 1,422 ps | 381 to 659 ps |
| ff | 2.0 GHz | 0 of 8 | 0 | 222.9 ps | 248.1 ps | 1,244 ps | 538 to 975 ps |
| ff | 3.15 GHz | 0 of 8 | 0 | 132.3 ps | 156.8 ps | 1,423 ps | 372 to 650 ps |
| ss_cold | 2.0 GHz | 0 of 8 | 0 | 210.8 ps | 245.1 ps | 1,244 ps | 542 to 979 ps |
| ss_cold | 3.15 GHz | 0 of 8 | 0 | 119.9 ps | 153.8 ps | 1,422 ps | 376 to 654 ps |

The setup window of the count is half a CKV period, 250 ps at 2.0 GHz and 159 ps at 3.15 GHz. Counted from the CKV edge at the cell's input, the count uses 44 ps of it at ss, 40 ps at ss_cold and 27 to 28 ps at ff.

### Carry at 3.15 GHz

| Corner | Start 31 errors | Start 63 errors | Count setup to the capture edge | PHV setup at CKR | Retimer takes FREF leading by | Retimer misses FREF leading by |
|---|---|---|---|---|---|---|
| ss | 0 of 26 | 0 of 26 | 114.5 ps | 152.2 ps | 12.0 ps | 6.0 ps |
| ff | 0 of 26 | 0 of 26 | 131.1 ps | 156.6 ps | 3.0 ps | 0.05 ps |
| ss_cold | 0 of 26 | 0 of 26 | 119.0 ps | 153.5 ps | 6.0 ps | 3.0 ps |

The lock point puts FREF 167 to 250 ps before a CKV edge, far outside the retimer's decision window at every corner run.

### Start-up

Six seeds at each of ss, ff and ss_cold gave no error. In every run the count stepped by one from the second edge and PHV at CKR equalled the count at its capture edge.

### Whole IP at ss

The ten-cycle run of the whole IP on transistors was repeated at ss (N = 12) with this counter, stand-alone (`python benches/cycles.py --corner ss`, 2026-12-20, 1,792 s of CPU, 1,667 s of it in the transient). Every count stepped by 12 (`cycles.count_errors` = 0), and the PHE samples (0.0774 to 0.1155), the fine codes (202, then 195 and 191) and the output phase error (0.077 to 0.111 cycles) were those of the sign-off run with the previous counter. `cycles.sign_ok` stayed 0 at ss for the reason given in the note on the ten-cycle run at ss. The run was not repeated at the other corners.

## Figures for the logic's input delays

Taken against CKR, PHV changes at least 152 ps before the rising CKR edge at the counter's output (ss, 3.15 GHz) and holds for the CKR interval less that. Against CKV, PHV changes 23 ps (ff) to 40 ps (ss) after the falling CKV edge that takes it.

## TDC word

The TDC word timing at CKR was last run on 2026-12-20 with the previous counter, which registered the count on every falling edge, and with the TDC in the timing part (`python3 benches/capture.py --corner ss` and `--corner ff`, CKV at 2.0 and 3.0 GHz). The counter's change adds a NAND gate to the retimer's flop outputs and leaves the TDC untouched, but those runs have not been repeated. They gave:

| Corner | CKV | TDC word last change after FREF | TDC setup at CKR | CKR after FREF |
|---|---|---|---|---|
| ss | 2.0 GHz | 290.4 ps | 323.2 ps | 544 to 981 ps |
| ss | 3.0 GHz | 372.2 ps | 26.5 ps | 399 to 690 ps |
| ff | 2.0 GHz | 91.6 ps | 494.3 ps | 536 to 973 ps |
| ff | 3.0 GHz | 80.8 ps | 346.5 ps | 390 to 681 ps |

The TDC word does not always settle within the 200 ps budget at ss. In the 3.0 GHz run a word bit at the edge of the thermometer code (Q76) rose slowly from 0 to 0.44 V over 400 ps after FREF, and another (Q64) fell 372 ps after FREF, when the earliest CKR came 399 ps after FREF. In each case the slow bit is the tap that sampled the chain's edge, so its value moves the decoded edge by one tap.

## Not run

- The timing part with the TDC in place, for this counter.
- The tt, ss_hot and ff_hot_low corners.
- Mismatch seeds. The carry part ran with nominal devices, so the retimer's decision window above has no spread.
- Steps of 1 ps across the CKV edge with the TDC in place, which would place the TDC's own decision against the retimer's.
