# Dead fine bank

Gain normalisation measures the phase advance over 32 cycles at the first code +32 and -32, and divides 2^27 by their difference D (2^-12 cycle) to give NORM_GAIN in U12.4. A fine gain K in Hz per LSB gives D = 2^23 · K / fREF.

## Cause

Only D at or below zero failed normalisation. A D from 1 to 2,048, where 2^27 / D no longer fits 16 bits, set NORM_GAIN to 0xFFFF and calibration went on. A dead or weak fine bank therefore reached ACQUIRE with a gain far too small, never locked, and the sequencer went back to band search every 1,024 cycles without end, with no flag raised. The design review raises this as R35 (Review of logic, model and corners).

## Fix

Normalisation now fails when D is 2,048 or less, the threshold that the note on the logic top derives from the weakest measured fine gain. The sequencer counts failed acquisitions, a failed normalisation or an ACQUIRE that ends without LOCK, and after the fourth it stops in FAIL with its own flag, ACQ_FAIL, on a pin and in STATUS bit 10. CAL_FAIL keeps its meaning, no band reaching the target. The count clears when LOCK rises and on the restart after a reference loss. The saturation of NORM_GAIN is gone, because every D that passes gives a quotient under 2^16.

The model's calibration (`model.calibration.calibrate`) makes the same test on D and starts again from band search after a failed normalisation or an acquisition without lock. After four it returns with `cal_fail` and `acq_fail` set. On the three corners' parameter tables in `tests/cases`, the model's calibration at N = 8, 10 and 12 and five target positions gave the same band, preset, NORM_GAIN and lock cycle in all 45 runs as before the change (a comparison script outside the project, 2026-12-22), so no model figure moves where calibration succeeds.

The test ring of the logic top's cases spanned 1.9 to 3.15 GHz at 40% overlap, which gives 43 kHz per LSB at 2 GHz (D = 1,447). It locked at N = 8 with NORM_GAIN stuck at 0xFFFF, and with the fix it fails, as it should. Those cases now use a ring spanning 1.2 to 4.6 GHz, about the bands measured at tt, with 127 kHz per LSB at 2 GHz (D = 4,267).

## Cases

| Case | What it checks |
|---|---|
| `logic_cases.dead_fine_bank_fails` | a fine bank without gain and one with a quarter of the ring's gain (D about 1,670) at N = 10: four band searches and four normalisations, then FAIL with ACQ_FAIL on the pin and in STATUS, CAL_FAIL low, codes at 32 and 256, LOCK low |
| `gain_cases.gain_threshold` | linear fine gains of 58, 66 and 58 kHz per LSB (D about 1,946 and 2,215): the first and last fail, the middle one passes with NORM_GAIN within 0.5% |
| `gain_cases.no_gain_fails` | a fine bank without gain fails |
| `tests/test_model.py` | the model with a dead bank and with 0.22 of the synthetic ring's gain (D about 1,846) fails after exactly four band searches with `acq_fail`; with 0.27 (D about 2,265) it locks after one, with NORM_GAIN between 55,000 and 0xFFFF; a target outside every band sets `cal_fail` without `acq_fail` |
