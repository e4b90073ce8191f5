# Settling run stops on the oscillator table

## What was seen

The settling run at tt (bench `settle`, in the `signoff run` of 2026-12-20 that the README quotes) stopped before its transient. `dco.locate` found band 19, fine code 351, at -0.2346 MHz per LSB, and the harness then refused the fitted table with "the DCO table does not fall with the fine code". So `settle.locked` was not measured at tt, and the rows that read it stay open.

## Cause

Not found yet. The table handed to the behavioural oscillator mixes the points of the band sweep and the three points of the local fit, all measured over short windows of a few nanoseconds. A step of 0.23 MHz is about 1e-4 of the frequency, close to what a window that short resolves, so two neighbouring points can come out in the wrong order. The dco bench's own sweep shows the bank falling with the code at every corner, so the bank itself is not suspected.

## Fix

Open. The table should be built from the local fit alone (three points far apart in code), or the frequencies measured over longer windows, before the harness checks that it falls.
