# DCO mismatch seeds

## Design

The dco bench solves VREG at the regulator's operating point without mismatch and
at seeds 1 to 8, with the running DCO's current as a DC load. It runs the top of the
range (code 0/0) at the seed of lowest VREG and the whole band sweep at the seed of
highest VREG, and reports the worst of them. It also runs codes 0/0 and 63/511 with
VREG from a source shifted by three sigma of the seeds' VREG, down and up.

## Failures met

The first form solved the operating point of the regulator and the DCO together. The
ring then sits at its metastable point, and the operating point failed without
mismatch and at seeds 4, 6 and 8 at tt, after gmin and source stepping.

The regulator alone with a 1.95 mA DC load converged without mismatch and at seeds 1
to 5 and 7, and failed at seeds 6 and 8. The bench therefore stops at tt. This is open.
A retry of a failed seed from a transient, or a larger shunt on the regulator's
reference node, has not been tried.

| Seed | VREG at tt |
|---|---|
| none | 550.4 mV |
| 1 | 575.4 mV |
| 2 | 555.1 mV |
| 3 | 571.7 mV |
| 4 | 571.0 mV |
| 5 | 530.5 mV |
| 7 | 548.9 mV |

The six seeds that converged spread by 17.3 mV sigma, so three sigma is about 52 mV.
At the ring's sensitivity to VREG this moves the range by several hundred MHz, which
the error amplifier's offset must bring down (design review R17).

## Runs

`python benches/dco.py --corner tt` on 2026-12-20, with the regulator on transistors,
75 s of wall time until the operating-point run stopped. The same command's span run
gave 1.179 to 5.131 GHz at codes 63/511 and 0/0 without mismatch.
