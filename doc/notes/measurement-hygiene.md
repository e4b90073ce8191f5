# Truncated runs, stale files, unlocked tones and the TDC span

## What was seen

Four faults could let a bench print a figure that no complete run had made.

- `spice.run` failed a run only on the failure strings in its log. A transient that ended before its stop time without one of those strings passed, and so did a table cut short.
- Most benches left their old output files in place, so a run that wrote nothing could be read from the previous run's table.
- The supply tone fit let part of a tone that is not locked to the supply tone into the locked terms. A 3 ps peak-to-peak tone at 137 MHz, with nothing at the 100 MHz supply tone, read 0.78 to 0.85 ps over the bench's four tone periods, depending on its phase.
- The TDC span was the step times the 80 taps, but 80 taps make 79 intervals, so the span read one step long.

## Cause

Over four tone periods a 137 MHz sine is far from orthogonal to the 100 MHz terms, and the fit had nothing else to put it in. Its residual was about 1 ps rms, but nothing looked at it.

## Fix

`spice.run` now plans each deck before it starts ngspice.

| Check | How it is made |
|---|---|
| Each transient reached its stop time | A `print time[length(time)-1]` line is added after every `tran` command, and after `run` when the deck has a `.tran` card. The printed time must reach the stop time within 2 ppm. A transient that follows a `stop` breakpoint may end early, but only when the log shows the breakpoint's condition met. |
| No stale file can pass | The log, `NAME.raw` and every file that the deck names in `wrdata`, `write` or a redirected `print` are removed before the run, and each must exist after it. |
| A table is whole | `read_table` fails a table that `run` wrote after a transient when its last time is short of that transient's stop time, and fails any table short of `until` when that is given. A line cut short fails too. |

A deck whose stop time can't be read (a `.tran` card with no control block, a stop given as a parameter, or a `.tran` card beside other analysis cards) is refused. You can call `spice.plan`, `spice.clear` and `spice.check` yourself when you start ngspice in another way.

`measure.tone_fit` now fits one unlocked sine beside the locked terms when the residual is over a tenth of the bar and the sine at least halves the residual's energy. Its frequency is searched below half the edge rate and at least one bin (the inverse of the window) from every multiple of the tone. The fit then fails with a `ValueError` when the residual is over 0.1 ps rms (`residual_bar`). The 137 MHz case reads under 0.001 ps. A tone within a bin of the supply tone, or a locked harmonic above those fitted, can't be placed and trips the bar.

`tdc.span` gives (taps - 1) times the step.

## Results

| Figure | Before | After |
|---|---|---|
| `tdc.span_ps` at ff | 619 | 611 |
| `tdc.step_ps` at ff | | 7.734 |
| `supply.dj_pp_ps` refitted at tt, ss, ff | 1.407, 2.677, 0.7504 | unchanged |
| driver fit residual at tt, ss, ff (ps rms) | 0.0049, 0.0023, 0.0095 | unchanged |

The refit of the supply tables also left the CKV and ring figures unchanged at every corner, and no unlocked tone was fitted in any of them. The span at tt and ss was not rerun. From the steps of the earlier runs it is about 766 ps and 1010 ps.

## Runs

- `python benches/tdc.py --corner ff`, 2026-12-20, 188 s of ngspice CPU time, with the end-time check in place (the log printed 7.2 ns against a 7.2 ns stop).
- The supply refit used the tables that the sign-off run of 2026-12-20 left for the supply bench at tt, ss and ff, read with `spice.read_table` and fitted with both the old and the new `tone_fit`. No supply simulation was run.
