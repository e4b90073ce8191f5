# Counter and retimer

The counter cell (`cells/counter.sp`, subcircuit `counter`) counts rising CKV edges in six bits, registers the count on the falling CKV edge as PHV, and retimes FREF to CKV as CKR. The logic registers PHV and the TDC word together on the rising CKR edge, so PHV as registered counts through the first CKV edge after FREF. Everything runs on VDD and the cell holds 226 transistors.

## Ports

| Port | Direction | Function |
|---|---|---|
| CKV | input | Oscillator clock at VDD levels, one 3-fin inverter of load |
| FREF | input | Reference from the reference buffer, one flop input of load |
| CKR | output | FREF retimed by two rising CKV edges, 4-fin driver for the logic clock tree |
| PHV0 to PHV5 | output | Count registered on the falling CKV edge, PHV0 the LSB, 2-fin drivers |
| VDD, VSS | supply | Core supply |

## Operation

The count is a synchronous counter of six nine-transistor TSPC flops, all clocked by the buffered CKV. A NAND and NOR carry chain gives each bit its toggle enable during the previous period, and a pass-gate multiplexer feeds each flop either its own output or its inverse. Every bit therefore changes one flop delay after the edge, whatever the carry, and the count settles in 46.7 ps at ss and 3.6 GHz, against a budget of 40% of that period (111 ps). A ripple counter would need six flop delays in series, about 120 ps at ss, and would hold the dynamic nodes of its upper flops for up to 32 periods at 125 °C. In the synchronous counter every flop is rewritten each period.

The register is six twelve-transistor TSPC flops clocked by the inverted CKV. PHV changes half a period after the count, so it is flat across every rising CKV edge, where CKR samples it. These flops have no precharged stage, so PHV does not dip when a bit stays high. This matters because PHV5 clocks the watchdog.

The retimer is two twelve-transistor TSPC flops clocked by rising CKV, with an inverter between them for gain. CKR rises on the second rising CKV edge after FREF, one to two periods after FREF. The first flop takes FREF when FREF leads the CKV edge at the cell's inputs by 3 ps at ff and 12 ps at ss (capture bench). FREF arriving later is taken one edge later, and PHV then counts through that later edge too, so the count stays consistent with CKR.

The cell has no reset. Any state of the six bits is a valid count, the logic works modulo 64, and every internal dynamic node is rewritten within two CKV periods. The capture bench forces random levels onto every internal state node, releases them and checks that the count steps by one from the second edge.

## Timing

The figures below come from the capture bench (`benches/capture.py`) on the schematic, 2026-12-20. The settling time runs from the rising CKV edge at the cell's input to the last crossing of the register's inputs, worst over the carries out of 31 and 63 at 3.6 GHz. The slack is that of PHV at the rising CKR edge, worst over FREF stepped across a CKV period at 3.0 GHz with the reference buffer and TDC in place. The capture results note has the rest.

| Figure | ss | ff | Budget |
|---|---|---|---|
| Count settled after the rising CKV edge, 3.6 GHz | 46.7 ps (16.8%) | 29.1 ps (10.5%) | 40% of a period (111 ps) |
| PHV setup slack at CKR, 3.0 GHz | 159.1 ps | 163.7 ps | positive |
| PHV hold slack at CKR, 3.0 GHz | 161.3 ps | 161.7 ps | positive |
| FREF lead on CKV that the retimer still takes | 12 ps | 3 ps | below the lock point's 167 ps |

## Using the cell in a bench

The cell's DC operating point does not converge at the ff corner (-40 °C), because the TSPC stacks leave nodes with no DC path. Find it with a short transient by putting `optran 0 0 0 1p 100p 0` in the deck's control block. The transient operating point ignores `.ic`, so preset a count with switches from each count node (`x<instance>.c0` to `c5`) to a fixed level that open before the first CKV edge, while CKV is low and the count nodes float. `benches/capture.py` does this.

See the simulation note for the other workarounds that the bench carries.
