# Plant tables of the logic bench

## Design

The logic bench simulates no corner. It closes the logic's loops around the model's plant at tt, ss and ff, and takes each corner's plant from a table in `tests/cases` (`logic_parameters_tt.json`, `_ss` and `_ff`). Each table is the parameter file that the model bench writes at that corner (`model_parameters.json` in its run folder), with every field carried over as the bench wrote it. Three fields are added under `extra`:

| Field | Content |
|---|---|
| `generated` | that the file is generated, by which script, and that it is not to be edited |
| `source` | the run that wrote it: command, date, commit and CPU time |
| `stamp` | the hash of every input, the hash of the input list and the hash of the table's own parameters |

`benches/plant_tables.py` makes the tables, and `make plant-tables` runs it at the three corners. At each corner it runs `python benches/model.py --corner C` in the model bench's own run folder (`build/model/C`), which it empties of the parameter file first, and writes the table from the file that run leaves. A failed model run or a missing parameter file stops it with no table written for that corner.

## The stamp

The stamp lists every file that the model bench and the generator read, each with its SHA-256. The set is taken from the run itself, not from a list:

* The model bench runs in a child process under a Python audit hook, which records every file opened for reading or writing and, at the end, the source of every imported module.
* Every SPICE deck, header and `.spiceinit` that the run wrote or read is scanned for `.include`, `.lib` and `osdi` lines, which name what ngspice reads. Included files in the tree are scanned in turn.
* The generator adds itself and the modules it imports.
* Files that the run wrote, and anything under `build`, `.venv` or `__pycache__`, are left out. Files of the kit are named under `$PDK_ROOT`, and files outside the tree and the kit (Python and its packages) are left out.

The corner settings are one more input, `corner C`, whose hash is that of the header `basalt_tick/corners.py` builds for the corner, with the kit's path written as `$PDK_ROOT`. That header carries the model card, the temperature, VDD and the corner parameters (`rfac`, `cfac`, `cwire`, `sigvt`) from `signoff/basalt_tick.limits.toml`, which is an input too.

The stand-alone header lacks the `.option seed=1 method=trap` line that `signoff` adds from the configuration's `[spice]` table. Trapezoidal integration is ngspice's default, and no deck of the model bench draws a random number in ngspice (the offsets come from `alter` lines with fixed seeds), so the line changes nothing there, and the tables are made stand-alone, where the tracer can run.

## The check

Before it simulates, the logic bench rehashes every input named in each table's stamp, in the tree it runs in, and rebuilds each corner's header. It refuses a table and exits with an error when any of these holds, naming the table and every changed input:

| Condition | Message names |
|---|---|
| an input's hash differs | the file, or the corner whose settings changed |
| an input is missing | the file |
| the table has no stamp | the table |
| the input list does not match its hash | the table |
| the parameters do not match their hash, as after a hand edit | the table |

`python benches/logic.py --check-tables` runs the check alone. After any change to a cell, a bench or measurement module that the model bench reads, the model, the corner table or the kit, you regenerate the tables with `make plant-tables` (three model runs, about 35 minutes of CPU) and commit them with the change.

## Tests

`tests/test_plant_tables.py` copies the tree, stamps fresh tables in the copy and runs the copy's logic bench with `--check-tables`. The unchanged copy is accepted. One added line in `benches/model.py`, VDD of tt moved from 0.70 to 0.71 V in the corner table, a removed cell file, an unstamped table, a doubled TDC step and a dropped input each make it refuse, with the cause in its message. The tracer is tested on a small script, and the include scan on decks that include a cell, a header and a kit model. One case checks the committed tables against the tree, so a stale table fails the tests as well as the sign-off.

## Tables in the tree

The three tables were made by `make plant-tables` on 2026-12-22 from 02:03 to 02:32 UTC, one model run at a time beside up to seven other runs (1,769 s of CPU in all, 29.5 minutes of wall time). The cells are those of b529c8e, and the model bench, `basalt_tick/` and `model/` are unchanged from it. Each table's stamp lists the same 27 inputs: the six cells, `benches/model.py`, the generator, eight modules of `basalt_tick/`, seven of `model/`, the corner table, the kit's model card of the corner and its BSIM-CMG model, and the corner's settings.

| Corner | Model run | CPU | TDC step | Band mid frequencies | Stamp |
|---|---|---|---|---|---|
| tt | 02:03 UTC, at 8db4cfe | 531 s | 9.443 ps | 1.196 to 5.183 GHz | e2c8bc6eca00 |
| ss | 02:11 UTC, at 7f4f9fb | 597 s | 12.333 ps | 0.781 to 3.426 GHz | da85c84dcc93 |
| ff | 02:21 UTC, at 7f4f9fb | 644 s | 7.645 ps | 1.891 to 8.038 GHz | 184e06b4838c |

The `source` field of the ss and ff tables says the tree had uncommitted changes. Those changes were the tables of the corners already written, which are not inputs. The earlier tables, copied by hand from model runs of 2026-12-20, had TDC steps of 9.69, 12.81 and 7.73 ps.
