# Supply bench transient run twice

## What was seen

The supply bench took about 420 s of CPU time at typical and slow for a 45 ns transient, twice the cost of a 15 ns trial run scaled up. The log held two "Initial Transient Solution" blocks and printed each measure twice. At the fast corner the first of the two runs failed its operating point, and the second one converged from the state the first left behind, so the bench would have reported figures from a run that had failed once.

## Cause

The deck had a `.tran` line, `.meas` lines and a control block that called `run`. In batch mode ngspice then runs the analysis once from the control block and once more after it. A test deck with the same structure but no `.meas` line ran only once.

## Fix

The deck has no `.tran` line. The control block runs the transient with a `tran` command and then writes the table, and the `.meas` lines are still evaluated. The CPU time at typical fell from 424 s to 210 s, and a failed operating point now stops the bench.

## Runs

Stand-alone runs of the supply bench at typical, slow and fast, 2026-12-20, with the regulator, DCO and driver on transistors.
