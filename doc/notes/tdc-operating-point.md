# TDC operating point

## What was seen

An operating-point analysis of the TDC cell does not converge. With CKV and FREF held at fixed levels, ngspice fails Newton iteration, dynamic and true gmin stepping and source stepping, and the transient operating point then stops with "timestep too small" after several minutes. One flop alone solves at once, four flops need the transient operating point, and twenty flops fail. The 81-inverter chain alone solves in 0.3 s.

## Cause

The TSPC flops leave nodes with no DC path. While a flop's clock is low its output stage is off in both directions, and the inner nodes of its series stacks sit between two devices that are off. Only leakage ties these nodes, so the Jacobian is nearly singular there. A shunt on every node (`rshunt`) of 1e10 ohm let twenty flops solve at once, and one of 1e12 ohm did not.

## Fix

The TDC bench and the step run in `basalt_tick/tdc.py` skip the operating point. They start the transient with `uic` from every node at zero and ramp both supplies over 50 ps, and CKV starts at 100 ps. A deck that needs the TDC in a known state can solve that state with a shunt and hold it with `.ic`, as the loop benches do. Keep that shunt out of the transient: by estimate, 1e10 ohm drains a 0.8 fF output held at 0.7 V by about 90 mV a nanosecond.

## With the sampling latches

The flops were replaced by static sampling latches (doc/notes/tdc-sampling-latch.md). An operating point of the cell at tt with CKV and FREF held low then converged in 6 s of CPU through dynamic gmin stepping, but it left latches at their metastable point, with Q0 at 0.31 V. Such a state is no sample of the chain, so a deck should still start the TDC with `uic` or from a held state.

## Runs

Operating-point decks of the cell alone and of 1, 4 and 20 flops at tt, on the schematic, 2026-12-20. The operating point with the latches is from a scratch deck of the cell alone at tt, 2026-12-20.
