# DCO band prediction after the plate hold

## What was seen

With every open plate held, the settling and ten-cycle benches stopped at tt before their runs with "no band among [19, 20, 21] reaches 2.5000 GHz" (`benches/cycles.py --corner tt` and `benches/settle.py --corner tt`, 2026-12-20). The three bands swept from 2.503 to 2.772 GHz, every point above the target.

## Cause

`dco.locate` predicts the band by interpolating the period between the two ends of the code range, and sweeps that band and its two neighbours. The hold devices load the coarse plates differently across the bank, so the period is no longer close to linear in the coarse code, and the prediction fell two bands short at tt.

## Fix

Where every band swept lies on one side of the target, `locate` sweeps the next three bands on the far side, up to three rounds, and names each round's table in turn. A pytest case bows the oscillator by ±30% between its ends, so that the first three bands miss, and checks that the second round finds the band a full search would.
