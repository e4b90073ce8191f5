# Width and sign slips in the loop arithmetic

Two arithmetic faults reached the cocotb cases while the datapath was being rearranged for timing. Both were caught by a known-answer case and fixed in the RTL.

## Negative error gave FINE = 0

The filter case `sign_and_gain` drove PHE = -0.5 cycle at G = 300 and read FINE = 0 where 324 was expected. The saturation case showed the same on the way back from the lower rail.

The code candidates were written as one expression that added `SLIP * SW'(gain_pi_q)`. The cast of an unsigned register stays unsigned, and one unsigned operand makes the whole expression unsigned in SystemVerilog. The signed base was then zero-extended, so a negative base became a large positive number. Every product that takes a register is now wrapped in `$signed(...)` after the width cast, and the final sums are explicit carry-save rows in two's complement. The run that showed it was `make -C tests/cocotb` on 2026-12-20 (Icarus, `filter_cases`).

## EPS read 0.875 for 0.75

The case `fraction_from_edges` fed a rising edge 10 steps back with T = 40 and read EPS = 0.875. The closed-loop case settled with EPS near 1.0 instead of 1/2.

The product `since_rise * reciprocal_q` sat inside a concatenation, where its width is that of the wider operand, 18 bits, and not the 27 bits the product needs. The top bits were lost. The product now goes to its own 27-bit signal before the subtraction. The run that showed it was `make -C tests/cocotb` on 2026-12-20 (Icarus, `period_cases` and `loop_cases`).
