# Capture bench results

The capture bench (`benches/capture.py`) puts the reference buffer, the counter and, in its timing part, the TDC on transistors. It checks that the count and the TDC word are valid when the rising CKR edge registers them, that every registered count equals the count through the CKV edge before the one that launched CKR, and that the counter counts from any state. It runs outside CI. Run it for one corner with

```
python3 benches/capture.py --corner ss
```

and choose parts with `--parts settle,timing,carry,startup`. A full corner takes about 35 to 40 minutes of CPU time, most of it in the two timing runs with the TDC.

## Bench

CKV comes from a pulse source with 20 ps edges through a 4-fin and a 12-fin inverter, and also drives a 4-fin inverter standing for the driver's input. The reference comes from a 0 to VDD source with 100 ps edges through 50 ohm into 20 fF of pad and the reference buffer. Each TDC word bit and PHV bit is loaded with 0.5 fF for a logic flop, and CKR with a 4-fin inverter for the root of the logic clock tree. A count is preset through switches that open before the first CKV edge (see the counter simulation note). Only the parts marked below hold the TDC. Elsewhere its FREF input (a 4-fin inverter) and CKV input (a 1-fin inverter) stand in as loads.

| Part | What it does | TDC |
|---|---|---|
| settle | CKV at 3.6 GHz, count preset so that the second edge carries out of 31 and 63, time from each rising CKV edge to the last change of the register's inputs | no |
| timing | CKV at 2.0 and 3.0 GHz, eight FREF edges whose phase against CKV advances by an eighth of a period each time, PHV and TDC word timing at CKR | yes |
| carry | CKV at 3.15 GHz, starting counts 31 and 63, one FREF edge a run at 16 points over the two periods before the carry, plus five fine points around each of the two CKV edges in that span | no |
| startup | every internal state node of the counter forced to a random level (fixed seeds), released, and the registered count checked to step by one from the second edge | no |

A capture is late when the retimer takes the CKV edge after the first one following FREF. That happens when FREF leads the edge by less than the retimer's decision time, and the count then moves with it, so a late capture is not a count error.

## Results

Every figure below is from the schematic, run on 2026-12-20 with the cells of that day. CPU is the ngspice time of the part's runs, measured by the bench.

### Count settling, 3.6 GHz

| Corner | Settled after the edge | Share of the period | Count errors | CPU |
|---|---|---|---|---|
| ss | 46.7 ps | 16.8% | 0 | 17 s |
| ff | 29.1 ps | 10.5% | 0 | 17 s |

The budget is 40% of the period at ss.

### PHV and TDC word at CKR

| Corner | CKV | Count errors | Late | PHV setup | PHV hold | TDC word last change after FREF | TDC setup at CKR | CKR after FREF | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ss | 2.0 GHz | 0 of 8 | 0 | 242.4 ps | 244.6 ps | 290.4 ps | 323.2 ps | 544 to 981 ps | 776 s |
| ss | 3.0 GHz | 0 of 8 | 0 | 159.1 ps | 161.3 ps | 372.2 ps | 26.5 ps | 399 to 690 ps | 600 s |
| ff | 2.0 GHz | 0 of 8 | 0 | 247.0 ps | 245.0 ps | 91.6 ps | 494.3 ps | 536 to 973 ps | 872 s |
| ff | 3.0 GHz | 0 of 8 | 0 | 163.7 ps | 161.7 ps | 80.8 ps | 346.5 ps | 390 to 681 ps | 764 s |

### Carry

| Corner | Start 31 errors | Start 63 errors | PHV setup | PHV hold | Retimer takes FREF leading by | Retimer misses FREF leading by | CPU |
|---|---|---|---|---|---|---|---|
| ss | 0 of 26 | 0 of 26 | 150.5 ps | 153.8 ps | 12.0 ps | 6.0 ps | 624 s |
| ff | 0 of 26 | 0 of 26 | 155.3 ps | 154.0 ps | 3.0 ps | 0.05 ps | 533 s |
| ss_cold | 0 of 26 | 0 of 26 | 152.0 ps | 154.0 ps | 6.0 ps | 3.0 ps | 675 s |

The lock point puts FREF 167 to 250 ps before a CKV edge, far outside the retimer's decision window at every corner run.

### Start-up

| Corner | Seeds | Errors | CPU |
|---|---|---|---|
| ss | 6 | 0 | 64 s |
| ff | 6 | 0 | 61 s |
| ss_cold | 6 | 0 | 66 s |
| ff_hot_low | 3 | 0 | 27 s |

## Findings

The count path meets its budgets at every corner run. Every registered count was right, PHV had at least 150 ps of setup and hold at CKR at 3.0 and 3.15 GHz, and the count settled within 17% of a 3.6 GHz period at ss.

The TDC word does not always settle within the 200 ps budget at ss. In the 3.0 GHz timing run a word bit at the edge of the thermometer code (Q76) rose slowly from 0 to 0.44 V over 400 ps after FREF, and another (Q64) fell 372 ps after FREF, when the earliest CKR came 399 ps after FREF. That leaves 26.5 ps of setup for the TDC word at the logic's input. In each case the slow bit is the tap that sampled the chain's edge, so its value moves the decoded edge by one tap. At ff the word settled within 92 ps. An earlier ss run with the previous TDC version (the same day) had its latest change at 316 ps, also from a single tap at the edge.

## Not run

- The tt corner, and the timing part at ss_cold and ff_hot_low.
- Mismatch seeds. The carry part ran with nominal devices, so the retimer's decision window above has no spread.
- Steps of 1 ps across the CKV edge with the TDC in place, which would place the TDC's own decision against the retimer's.
