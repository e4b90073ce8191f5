# Loop logic timing at 3.0 ns

The loop logic has one clock, CKR, and a sample must go from the TDC word and PHV registered on one edge to the FINE code registered on the next. The logic is timed to 3.0 ns, the shortest CKR interval out of lock. This note records why the first cut missed that by more than a factor of two and how the datapath was rearranged.

## What was seen

The first cut computed the phase error in the obvious order: decode the word, divide the time since the rising edge by the period estimate, subtract from PHV, correct the jump, then multiply by NORM_GAIN in the filter. A scratch synthesis of it (Yosys `synth` with ABC mapped to the ASAP7 slow RVT libraries at `-D 3000`, then OpenROAD `repair_design` and `repair_timing` without placement) gave these arrival times at the slow corner.

| Path | Arrival |
|---|---|
| period estimate through a restoring divider to the reciprocal register | 11.3 ns |
| TDC word through the decoder, phase detector and filter to FINE (divider moved off the path) | 7.4 ns |

Each figure comes from that scratch run on 2026-12-20, a pre-layout estimate with no wire load. It is not the stock flow's result.

## Causes

- A divider has as many carry chains in series as it has quotient bits.
- The search for the first edge was a prefix chain 80 bits long, which ABC left as a chain.
- The error went through four carry-propagate adders and two multipliers in series.
- Yosys merges a sum of products into one Wallace tree, which is good, but it also shares a product that two sums use and then finishes it with its own adder. A late operand then passes two adders.

## Fixes

| Change | Where |
|---|---|
| The reciprocal of the period comes from a 121-entry table with linear interpolation, two register stages behind the estimate. The registers have no reset, so they hold the preset's reciprocal before the first sample. | `tdc_decoder` |
| The weights G·R/2^9 and 41·G·R/2^9 are registered beside the reciprocal, so the filter needs only the time since the rising edge, not the fraction. | `tdc_decoder` |
| The fraction F = dtr·R is formed once, in carry-save form, and each user adds the two halves into its own sum. | `tdc_decoder` |
| Edges are found by a tree of halves. The fallback for a word with no rising edge searches the falling edges shifted by half the period, so no adder follows the search. | `tdc_decoder` |
| The jump and the first-sample wrap compare the time since the edge with a threshold times the period, which is ready early, instead of the fraction. | `phase_detector` |
| PHR keeps the fraction PHASE_OFFSET, so the filter multiplies NORM_GAIN by a 6-bit whole-cycle count and adds a registered offset product. | `phase_detector`, `loop_filter` |
| Each of the filter's sums is an explicit carry-save tree (`carry_save`), with the early rows reduced first and one carry-propagate adder at the end. The detector's sums add the fraction's carry-save pair to one early term. | `loop_filter`, `phase_detector` |
| The three codes for slip -1, 0 and +1 are added in parallel and chosen last. The integrator takes the slip one cycle later, so it needs no choice. | `loop_filter` |

After these changes the same scratch flow (Yosys with the Kogge-Stone carry map and the flow's speed script for ABC, OpenSTA, slow RVT libraries, no wire load) reports a worst setup slack of +0.52 ns at 3.0 ns, on the PHE and EPS output registers, with the filter's registers at +0.53 ns and the phase detector's at +0.55 ns. The mapped netlist has 19,740 cells and 2,300 µm². That run is from 2026-12-20 and is a pre-layout estimate. After NORM_GAIN moved to U12.4, which widens the code weight to 32 bits and the filter's cycle terms by two bits, the same scratch flow reports +0.36 ns worst, on the loop filter's registers, with 19,838 cells and 2,320 µm² (run of 2026-12-20, 3 min 49 s). The flow with placement, routing and the 5% derate has not been run on this logic.
