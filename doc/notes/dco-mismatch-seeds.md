# DCO mismatch seeds

## Design

The dco bench gives every transistor of the regulator a threshold offset from seeds 1
to 8 (20 mV sigma) and solves VREG at each seed, with the running DCO's current as a
DC load. It runs the top of the range (code 0/0) at the seed of lowest VREG and the
whole band sweep at the seed of highest VREG, both with the DCO's devices seeded too,
and reports the worst of them. It also runs codes 0/0 and 63/511 with VREG from a
source shifted by three sigma of the seeds' VREG, down and up.

Each seed's VREG comes from a transient, not from an operating point. The regulator
is solved once without mismatch, and each seed is relaxed for 1 µs from that state
with its offsets applied (gear integration). A second 1 µs pass starts from the end of
the first with the reference node left free, so that the operating point that starts
the transient solves it. The reference settles through 300 MΩ and 10 pF (3 ms), and
it moves with the input pair's gate leakage, which the offsets change. VREG must move
by less than 50 µV over the last fifth of each pass. A pass that stops on a time step
is repeated with trap integration, and a seed whose passes still stop brings its
offsets in over two, then four, steps.

## Failures met

### Operating point of the seeded regulator

The first form solved the operating point of the regulator and the DCO together. The
ring then sits at its metastable point, and the operating point failed without
mismatch and at seeds 4, 6 and 8 at tt, after gmin and source stepping.

The regulator alone with a 1.75 mA DC load still failed at seeds 6 and 8, with the
trouble reported at the power-down inverter's output. Nodesets from the solution
without mismatch, a 1 GΩ shunt on every node, gmin of 1e-15, 1000 iterations and 100
gmin and source steps all failed too. Removing offsets one group at a time left a
single device: at seed 6 the operating point failed with only the -51.1 mV offset
of the reference divider's switch (Ntop) applied, and passed with -50 mV. At seed 8
Ntop with the bypass switch failed. Both devices, and the power-down inverter, carry
almost no current, so the failure is Newton cycling, not a missing solution.

The relaxation replaced the operating point. At the six seeds that did converge it
agrees with the operating point within 0.02 mV. A single pass with the reference
held at its value without mismatch was 0.5 mV high at seed 5, which the second pass
removed. Seed 8 stops on a time step at 9.2 ns in both integrations when its offsets
come in at once, and relaxes through a half step.

| Seed | VREG at tt, operating point | VREG at tt, relaxed |
|---|---|---|
| none | 550.40 mV | |
| 1 | 575.43 mV | 575.43 mV |
| 2 | 555.11 mV | 555.11 mV |
| 3 | 571.75 mV | 571.73 mV |
| 4 | 571.01 mV | 571.02 mV |
| 5 | 530.50 mV | 530.51 mV |
| 6 | failed | 575.34 mV |
| 7 | 548.87 mV | 548.88 mV |
| 8 | failed | 553.67 mV |

The eight seeds spread by 16.0 mV sigma at tt, so three sigma is 48 mV. At the ring's
slope of 5.0 to 5.3 GHz per volt of VREG at mid codes this moves the range by about
250 MHz, which the error amplifier's offset must bring down (design review R17).

## Runs

The operating-point column and the device search are from development runs of the
regulator alone at tt on 2026-12-20, 1 to 10 s each. The relaxed column is from
`python benches/dco.py --corner tt` on 2026-12-20 with the first coarse hold (note on the
DCO plate hold), 17 CPU s for the eight seeds. The same load, 1.747 mA, was used in both.
