# DCO plate hold

## Design

Every open plate of the coarse and fine banks is held while its switch is off, so
the benches no longer set any plate with an initial condition.

| Plates | Hold device | Time constant on the plate |
|---|---|---|
| Coarse bits 0 to 5 | PMOS to VDD, gate on the code bit, 1 fin at 320, 160 and 80 nm, then 1, 2 and 4 fins at 20 nm | 0.6 to 0.7 ns |
| Fine bits 3 to 6 | PMOS to VDD, gate on the code bit, 1 fin at 640, 320, 160 and 80 nm | about 1 ns |
| Fine segments | PMOS to VDD, gate on the segment line, 1 fin at 20 nm | about 1 ns |
| Fine bits 0 to 2 | NMOS with its gate on VDD from the inverted bit | slow, 7 LSB of weight |

The PMOS resistance is at least 6 times the capacitor's reactance at 2 GHz, so an
open capacitor still adds little to the ring node. A 1-fin rvt PMOS measured 8.4,
11.2, 17.3, 30 and 55 kΩ at 20, 40, 80, 160 and 320 nm (operating point at tt,
50 mV across it).

## Failures met

The dco bench now reads the frequency in a window 5 to 9 ns and in a window 26 to
30 ns after a code step (31/256 to 32/256, and 32/255 to 32/256), with no initial
condition on any plate. These development runs used VREG from a source at tt.

| Plate hold | After the coarse step | After the fine step |
|---|---|---|
| None (floating plates) | -0.743 MHz | -0.385 MHz |
| NMOS, gate on VDD, from the inverted bit, on every plate | -3.18 MHz | -0.574 MHz |
| PMOS on the coarse plates, NMOS on the fine plates | +0.156 MHz | -0.082 MHz |

The fine step near 1.9 GHz is about 0.13 MHz at tt, so even the best of these is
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

## Runs

All rows of the table above are from development runs of the DCO library's `creep`
on the DCO alone, with VREG from a source at 0.786 VDD through 2 Ω, at tt on
2026-12-20, 39 to 89 CPU seconds a step. The final cell, with PMOS holds on fine bits
3 to 6 and the segments as well, has not had a creep run yet, and no corner run of
the dco bench has finished with it (see the note on the DCO mismatch seeds).
