# Generic synthesis of the loop logic ran for over an hour

The plain check `yosys -p "read_slang rtl/*.sv --top basalt_tick_core; synth -top basalt_tick_core; stat"` normally finishes in under a minute. After the datapath was rearranged for timing, it sat in ABC for more than 60 minutes of CPU on 2026-12-20 and was stopped. Each module synthesised alone finished in 1 to 184 s, so the cause lay between modules.

## Cause

The decoder formed eps from the product `since_rise * reciprocal` as a Yosys multiply, and the phase detector formed the same product again from its own carry-save rows. After flattening, ABC's default script (`&fraig -x`, `scorr`) found bits of the two products equal in simulation and tried to prove each equality by SAT. Two differently built multipliers are a hard case for SAT. Within the phase detector the error and the measured phase had the same trouble, one built from -R rows and one from +R rows.

## Fix

The decoder now forms F = since_rise · R once, as a carry-save pair, and passes both halves on. The decoder's eps and the detector's error, measured phase and increment each add the pair into a three-operand sum. No product is built twice. The same check then ran in 43 s and reported 18,656 generic cells with no error or warning from the RTL (run of 2026-12-20). The timing of the pre-layout estimate improved slightly, because each sum still has a single carry-propagate adder.
