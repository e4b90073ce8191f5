# Settling run at ff stops on the TDC's operating point

## What was seen

In the `signoff run` of 2026-12-20 before this fix, the settling run at ff (N = 8) stopped in its first deck, `tdc_state`, which finds the TDC's held state before the transient. Gmin stepping, source stepping and the transient operating point all failed after 621 s, so `settle.locked` was not measured at ff. A stand-alone run on the same day stalled in the same deck for over 10 minutes.

## Cause

The flops' nodes float while their clock is low, so their DC values are set only by leakage, which is smallest at -40 °C. The 1 Gohm shunt that the deck put on every node was not enough to make the operating point converge at ff.

## Fix

The flops' held state is now the end of a 2 ns transient from zero with `uic`, both clocks low and 2 ps steps (`relax` in `harness.held_state`), with no shunt. The TDC bench had always started this way. At ff the TDC and counter together take 45 s of CPU, and both loop runs at ff went on into their transients. The regulator's state later failed at ff in the same way, and it is now solved alone (note on the regulator start in the loop decks).

## Runs

Stand-alone `benches/settle.py --corner ff` and `benches/cycles.py --corner ff`, 2026-12-20, on the schematic.
