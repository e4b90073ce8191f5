# Settling run stops on the oscillator table

## What was seen

The settling run at tt (bench `settle`, in the `signoff run` of 2026-12-20 before this fix) stopped before its transient. `dco.locate` found band 19, fine code 351, at -0.2346 MHz per LSB, and the harness then refused the table with "the DCO table does not fall with the fine code". So `settle.locked` was not measured at tt.

## Cause

The table mixed the five points of the band sweep with the three points of the local sweep, each from its own short transient. At tt the local sweep put code 383 at 2.49225 GHz and the band sweep put code 384 at 2.49226 GHz. One code is 0.23 MHz, and two transients of a few nanoseconds each differ by more than that, so neighbouring points from different runs came out in the wrong order. The bank itself falls with the code at every corner in the dco bench.

## Fix

`harness.fitted_table` fits the period as a straight line in the fine code, by least squares through the points within 64 codes of the preset, and refuses only a fitted line that does not fall. The period of a ring is linear in its switched capacitance, so the line is the physical form. At tt the fitted table gives 2.49984 GHz at code 351 against 2.49995 GHz measured there. pytest cases check the fit on a known linear period, in both orders of the points, with far points left out, and with bad tables refused.

## Runs

Stand-alone `benches/settle.py --corner tt`, 2026-12-20, on the schematic: the table was taken and the transient ran.
