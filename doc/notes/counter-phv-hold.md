# PHV hold at CKR

## Seen

In the first counter the register took the count on every falling CKV edge. In the capture bench's timing runs with the TDC (schematic, 2026-12-20, `benches/capture.py --corner ss` and `--corner ff`, 3.0 GHz), PHV moved again half a CKV period after each rising CKR edge, and its hold at CKR was 161.3 ps at ss and 161.7 ps at ff. Every count was right on the schematic, but a CKR clock tree in the placed logic slower than about 160 ps would read the next count, one too high.

## Cause

The register was clocked on every falling CKV edge, so PHV was valid for only one CKV period around each rising edge. The logic's CKR register sits behind its own clock tree, so its hold at the counter's outputs is PHV's change after CKR less that tree's delay.

## Fix

The register now loads only on the falling edge between the retimer's two rising edges, through a load enable taken from the retimer's flops, and recirculates its own output on every other falling edge. PHV then holds until the same edge of the next reference cycle. Registering PHV on CKR inside the counter was not used, because it would race the logic's own CKR register. The capture results note gives the new setup and hold figures and the runs that made them.
