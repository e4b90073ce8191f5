# DCO plate hold

## Design

Every open plate of the coarse and fine banks is held while its switch is off, so
the benches no longer set any plate with an initial condition. The coarse plates are
held at VDD, which keeps the switch's junction capacitance low across a wide range. The
larger fine plates, which the loop moves at every update, are held at VSS, so a closing
switch finds its plate at ground and draws no charge from the ring (note DCO kick at a
fine-code change).

| Plates | Hold device | Time constant on the plate |
|---|---|---|
| Coarse bits 0 to 2 | PMOS to VDD, gate on the code bit, 1 fin at 160, 80 and 40 nm | 0.3 to 0.5 ns |
| Coarse bits 3 to 5 | PMOS to VDD, gate on the code bit, 2, 4 and 8 fins at 20 nm | 0.35 ns |
| Fine bits 3 to 6 | NMOS to VSS, gate on the inverted bit, 1 fin at 1280, 640, 320 and 160 nm | about 1 ns |
| Fine segments | NMOS to VSS, gate on the inverted segment line, 1 fin at 40 nm | about 1 ns |
| Fine bits 0 to 2 | NMOS with its gate on VDD from the inverted bit, pulling up | slow, 7 LSB of weight |

The time constants are the hold's resistance times the bank capacitor alone. With the
switch's own capacitance on the plate, an opened coarse plate settled with about 1.5
times that. The coarse hold resistance is at least 4 times the capacitor's reactance
at 2 GHz, and the fine hold at least 6 times. A 1-fin rvt PMOS measures 8.4, 11.2,
17.3, 30 and 55 kΩ at 20, 40, 80, 160 and 320 nm at tt, with 50 mV across it. An NMOS
of twice the length measures 0.90 to 1.21 times that at tt and ss, and up to 1.43 times
at ff, so each fine NMOS hold is twice as long as the PMOS it replaced and the fine
plates keep their time constants within that ratio. These figures are from
`doc/runs/hold_resistance.py`, which keeps them in `doc/runs/hold-resistance.md`.

## Failures met

### Clamp-type hold

The dco bench reads the frequency in a window 5 to 9 ns and in a window 26 to 30 ns
after a code step (31/256 to 32/256, and 32/255 to 32/256), with no initial
condition on any plate. These development runs used VREG from a source at tt.

| Plate hold | After the coarse step | After the fine step |
|---|---|---|
| None (floating plates) | -0.743 MHz | -0.385 MHz |
| NMOS, gate on VDD, from the inverted bit, on every plate | -3.18 MHz | -0.574 MHz |
| PMOS on the coarse plates, NMOS on the fine plates | +0.156 MHz | -0.082 MHz |

The fine step near 1.9 GHz is about 0.15 MHz at tt, so even the best of these is
about one fine step.

The NMOS hold of the thesis's constantly conducting NMOS bias (Frequency Generation
for ADPLLs in Automotive FMCW Radar using Nano-Scale CMOS, section 3.4.3) made the
creep four times worse. It acts as a clamp at the bottom of the plate's swing, which
charges the plate logarithmically, like the switch's own subthreshold clamp did. Plate
c4a had its lowest point at 0.29 V 5 ns after the step and at 0.41 V after 30 ns, and
the frequency fell as the plate rose, because the switch's drain then swings up to
0.92 V. The coarse plates were moved to the triode PMOS hold of section 3.4.2, which
settles exponentially. Bits 0 to 2 of the fine bank would need PMOS over 1 µm long,
so they keep the NMOS hold.

### Coarse hold too weak

The first PMOS hold had twice the resistances above (1 fin at 320, 160 and 80 nm, then
1, 2 and 4 fins at 20 nm). With the regulator on transistors the coarse step still
crept by +1.24 fine steps at tt, of which VREG's own move explained 0.26. The plates'
mean levels, taken over whole periods in 4 ns windows after the step, showed why. An
opened plate charges from 0 V, first in saturation and then with a time constant of
about 0.95 ns, not the 0.6 to 0.7 ns of the bank capacitor alone, so 5 ns after the
step plate c2a was still 3.5 mV below its level. The frequency rises as the plates
rise, because the switch's junction capacitance falls. The frequency was flat from
9 ns on.

Halving the coarse hold resistances cut the same creep, with VREG from a source, from
+0.168 MHz to +0.003 MHz (0.02 fine steps). It also raised the top of the range at ss
from 3.407 to 3.571 GHz without mismatch, because the open plates sit closer to VDD.
The bottom of the range, with every switch closed, did not move. What remains, about
0.07 fine steps between 12 and 26 ns, comes from the NMOS hold of fine bits 0 to 2,
whose plates still rise by about 2 mV over that time.

## Creep at the corners

The dco bench records VREG through both creep windows and splits the creep into the
part that VREG's move explains, at the ring's measured slope to VREG at code 32/256,
and the rest, which is the plates'. The sign-off run of 236c251 gave these figures, in
fine steps of band 32, as magnitudes (`dco.creep_coarse_fine_steps`,
`dco.creep_coarse_plate_fine_steps`, `dco.creep_fine_fine_steps` and
`dco.creep_fine_plate_fine_steps` in `doc/runs/signoff-236c251.md`).

| Corner | Coarse step creep | of it the plates' | Fine step creep | of it the plates' |
|---|---|---|---|---|
| tt | 0.016 | 0.023 | 0.031 | 0.039 |
| ss | 0.184 | 0.617 | 0.248 | 0.024 |
| ff | 0.084 | 0.081 | 0.263 | 0.050 |

With the fine plates held at VSS, the plates' part after a fine step is at most 0.05
fine steps at every corner, and what the bench reads after the fine step at ss and ff
is VREG's recovery from the run's start. At ss the coarse plates still creep by 0.62
fine steps, partly offset by VREG's move, so the coarse hold at 125 °C and the slow
corner is still too weak for the 0.2-step target. The same coarse step at ss with VREG
from a source crept by +86 kHz (0.82 fine steps) in a development run of 2026-12-20,
with plate c2a still 5 mV short of its level 5 ns after the step, and with the coarse
hold doubled once more (1 fin at 80, 40 and 20 nm, then 4, 8 and 16 fins at 20 nm) it
crept by +4 kHz (0.04 fine steps). That hold has not been run through the dco bench,
so its range and overlap at the three corners are not known, and the cell keeps the
present one.

## Runs

The table of clamp-type holds is from development runs of the DCO library's `creep`
on the DCO alone, with VREG from a source at 0.786 VDD through 2 Ω, at tt on
2026-12-20, 39 to 89 CPU seconds a step. The weak-hold figures are from
`python benches/dco.py --corner tt` on 2026-12-20 (513 CPU s), and the plate levels
and the comparison of the two holds from development runs of the same coarse step on
the DCO alone with VREG from a source and the plates recorded, at tt on 2026-12-20,
64 CPU s each. The ss figures are from `span` runs with the regulator at ss on the
same day, 26 and 27 CPU s. The creep table is from the sign-off run of 236c251. The two ss runs with VREG from a source are
development runs of the same coarse step with the plates recorded, at ss on 2026-12-20,
about 60 CPU s each.
