# Settling run at ff stops on the TDC's operating point

## What was seen

In the `signoff run` of 2026-12-20 that the README quotes, the settling run at ff (N = 8) stopped in its first deck, `tdc_state`, which finds the TDC's held state before the transient. Gmin stepping, source stepping and the transient operating point all failed after 621 s, so `settle.locked` was not measured at ff.

## Cause

Not proven. The TDC's flop nodes float while its clock is held, so their DC values are set only by leakage, and at -40 °C that leakage is smallest. The TDC's own bench avoids the question by starting with `uic` and a supply ramp.

## Fix

Open. The held-state deck needs either `uic` with a supply ramp, as the tdc bench uses, or a shunt of about 1 GΩ on every node (`rshunt=1e9`). With that shunt the held state converged in 8 to 12 s at tt, ss and ff in stand-alone runs of the TDC.
