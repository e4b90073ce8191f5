# COARSE glitch after band search

While STATE is GAIN, COARSE comes from gain normalisation's own band register, which its start pulse loads one edge after the sequencer enters GAIN.

## Cause

For that one cycle COARSE showed the band of the previous calibration, or 32 after reset, so it went from the search's result to the old band and back. The design review raises this as R37 (Review of logic, model and corners). On a scratch copy of the RTL with the new load tied low, the case `logic_cases.band_changes_once_after_search` on 2026-12-22 (11 s of CPU) saw gain normalisation drive bands 32, 19, 20, 18 and 19 after a search that ended on 19, and 19, 21, 22, 20 and 21 in the relock after a search that ended on 21.

## Fix

Gain normalisation loads the search's result, with FINE at 256, on the edge where the search ends. COARSE then changes once at the end of band search, from the last trial to the result.

## Case

`logic_cases.band_changes_once_after_search` runs from reset to lock at N = 10, then makes the ring 6% faster so that LOCK drops and the loop relocks in another band. For both searches, COARSE at the last edge of band search must be the result, and gain normalisation must drive exactly the result, the band above, the band below and the result again.
