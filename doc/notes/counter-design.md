# Counter and retimer

The counter cell (`cells/counter.sp`, subcircuit `counter`) counts rising CKV edges in six bits and retimes FREF to CKV as CKR. Once a reference cycle it registers the count as PHV, on the falling CKV edge between the retimer's two flops. The logic registers PHV and the TDC word together on the rising CKR edge, so PHV as registered counts through the first CKV edge after FREF, and it then holds for a whole reference period. Everything runs on VDD and the cell holds 256 transistors.

## Ports

| Port | Direction | Function |
|---|---|---|
| CKV | input | Oscillator clock at VDD levels, one 3-fin inverter of load |
| FREF | input | Reference from the reference buffer, one flop input of load |
| CKR | output | FREF retimed by two rising CKV edges, 4-fin driver for the logic clock tree |
| PHV0 to PHV5 | output | Count registered once a reference cycle on the falling CKV edge before CKR, PHV0 the LSB, 2-fin drivers |
| DIV64 | output | Running count bit 5 through an inverter, CKV/64 free-running, for the watchdog, 2-fin driver |
| VDD, VSS | supply | Core supply |

## Operation

The count is a synchronous counter of six nine-transistor TSPC flops, all clocked by the buffered CKV. A NAND and NOR carry chain gives each bit its toggle enable during the previous period, and a pass-gate multiplexer feeds each flop either its own output or its inverse. Every bit therefore changes one flop delay after the edge, whatever the carry, and the count settles in 45.4 ps at ss and 3.6 GHz, against a budget of 40% of that period (111 ps). A ripple counter would need six flop delays in series, about 120 ps at ss, and would hold the dynamic nodes of its upper flops for up to 32 periods at 125 °C. In the synchronous counter every flop is rewritten each period.

The register is six twelve-transistor TSPC flops clocked by the inverted CKV, each with a pass-gate multiplexer at its input. The multiplexer passes the count while the load enable is high and the flop's own output otherwise. The enable is the AND of the retimer's first flop (r1, FREF taken) and its second flop's output before the CKR inverter (r2, CKR still low). Both are high only from the rising edge that takes FREF until the next rising edge, so the register loads on exactly one falling edge a reference cycle, half a period before the edge that launches CKR. PHV then stays put until the same edge of the next reference cycle, so its hold at CKR is the CKR interval less its setup at CKR. With the logic timed to a 3.0 ns interval that is at least 2.7 ns. The flops are clocked every period rather than clock-gated, so no dynamic node has to hold for a reference period and no runt clock can come from the enable. They have no precharged stage, so PHV does not dip when a bit stays high.

The count must settle within half a CKV period of the rising edge, before the falling edge that loads it. That setup window is 159 ps at 3.15 GHz and 139 ps at 3.6 GHz. The enable reads r1 half a period after the edge that set it, instead of the whole period that the second flop has, so a FREF edge inside the retimer's decision window has half a period less to resolve before it can load a mixed word. The lock point keeps FREF 167 to 250 ps from that window.

PHV moves only once a reference cycle, so PHV5 toggles at about CKV/64 only while FREF runs. It stops with FREF and cannot clock a watchdog that has to notice a missing reference. The counter therefore has a seventh output, DIV64, an inverter on the running count's bit 5, which toggles at CKV/64 whether FREF runs or not. The watchdog is clocked by DIV64.

The retimer is two twelve-transistor TSPC flops clocked by rising CKV, with an inverter between them for gain. CKR rises on the second rising CKV edge after FREF, one to two periods after FREF. The first flop takes FREF when FREF leads the CKV edge at the cell's inputs by 3 ps at ff and 12 ps at ss (capture bench). FREF arriving later is taken one edge later, and PHV then counts through that later edge too, so the count stays consistent with CKR.

The cell has no reset. Any state of the six bits is a valid count, the logic works modulo 64, and every internal dynamic node is rewritten within two CKV periods. The capture bench forces random levels onto every internal state node, releases them and checks that the count steps by one from the second edge and that PHV at CKR equals the count at its capture edge.

## Timing

The figures below come from the capture bench (`benches/capture.py`) on the schematic, 2026-12-20, with the TDC's input stages as loads. The count's settling time runs from the rising CKV edge at the cell's input to the last crossing of the register's inputs, worst over the carries out of 31 and 63 at 3.6 GHz. The setup figures are worst over FREF stepped across a CKV period at 2.0 and 3.15 GHz and swept over two periods before a carry at 3.15 GHz. The capture results note has the runs and the rest.

| Figure | ss | ff | Budget |
|---|---|---|---|
| Count settled after the rising CKV edge, 3.6 GHz | 45.4 ps (16.3%) | 28.3 ps (10.2%) | 40% of a period (111 ps) |
| Count setup to its capture edge, 3.15 GHz | 114.5 ps | 131.1 ps | positive, within a 159 ps window |
| PHV setup at CKR, 3.15 GHz | 152.2 ps | 156.6 ps | positive |
| PHV hold at CKR, 3.15 GHz | CKR interval less 152 ps | CKR interval less 157 ps | positive |
| PHV after its capture edge, 3.6 GHz | 40.1 ps | 23.3 ps | stated for the logic's input delays |
| FREF lead on CKV that the retimer still takes | 12 ps | 3 ps | below the lock point's 167 ps |

## Using the cell in a bench

The cell's DC operating point does not converge at the ff corner (-40 °C), because the TSPC stacks leave nodes with no DC path. Find it with a short transient by putting `optran 0 0 0 1p 100p 0` in the deck's control block. The transient operating point ignores `.ic`, so preset a count with switches from each count node (`x<instance>.c0` to `c5`) to a fixed level that open before the first CKV edge, while CKV is low and the count nodes float. `benches/capture.py` does this.

See the simulation note for the other workarounds that the bench carries.
