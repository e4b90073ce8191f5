# Logic co-simulation in the loop runs

The settle and cycles benches run the loop logic (`basalt_tick_core`) inside ngspice through the XSPICE `d_cosim` model with Icarus Verilog. The bench compiles a harness module from `benches/loop/` together with `rtl/*.sv` into a `.vvp` file, and the deck loads it with `simulation="ivlng"`. The harness holds the core, its reset and preset sequence, and in the settling run the behavioural oscillator and counter.

## Ports

The Icarus shim maps the top module's ports by their order in the declaration. Every input comes first in that order, then every output, and each vector is passed most significant bit first. The shim keeps one 32-bit word for each port, so no port may be wider than 32 bits. The 80 TDC taps therefore enter as three ports.

| Harness | Inputs, in order | Outputs, in order |
|---|---|---|
| `settle_harness` | `fref`, `vreg_ok`, `q_high[15:0]` (Q79 to Q64), `q_middle[31:0]`, `q_low[31:0]` | `ckv_tdc`, `fine_steps`, `short_steps`, `done` |
| `cycles_harness` | `ckv`, `ckr`, `phv[5:0]`, `vreg_ok`, `q_high`, `q_middle`, `q_low` | `ref_clock`, `coarse[5:0]`, `fine[8:0]`, `done` |

Every harness file uses `timescale 1ps/1fs`, and the shim then passes times to the femtosecond. Outputs leave `d_cosim` with its `delay` parameter, set to 1 ps, and XSPICE bridges default to 1 ns, so every bridge delay and edge is set in the deck. An `adc_bridge` takes at least 1 ps of delay.

## Problems met

**Unknown states from the input bridges.** In the first example, a four-bit counter counted two for each clock edge. An `adc_bridge` with `in_low` below `in_high` outputs an unknown state between them, and Verilog counts both 0 to x and x to 1 as rising edges. Every input bridge now switches at one level, half the supply.

**Phase integrator fed by bridge ramps.** A first oscillator integrated the fine code on a capacitor, with the code made by `dac_bridge` ramps. A step from code 100 to 511 left a phase error of 1.7e-3 cycles, because a ramp is not a breakpoint and the trapezoidal step that straddled it was 20 ps long (no transistors, 20 ns run). The oscillator was moved into the harness (`benches/loop/oscillator.sv`), where it integrates its table exactly and places each edge to 1 fs. The test `test_oscillator_edges_match_the_table` checks its edges in ngspice against the integral of the table. The largest error is 0.5 fs, against a limit of 1e-5 of a period (3.9 fs).

**A bridge output alone on its node.** The settling deck at ff ran its operating point for 10 minutes without an answer while the `done` flag's `dac_bridge` drove a node with nothing else on it. With 1 Mohm on the node the same deck solved in 55 s. Every bridge output has such a load.

**Time reversal.** When ngspice rejects a step that the logic has already run through, the shim prints `Error: time reversal` and goes on. The settling run at ff printed 31 of these in 40 ns, the largest 6.7 ps. The CKV edges that the harness drives into the TDC arrived exactly where they were placed (no error above 1 fs over 20 edges). An input, though, can be registered up to one step late, and FREF edges were seen 4.7 to 6.6 ps after their crossing. The harness therefore predicts each FREF from the first, and `harness.run_cosim` takes these notes out of the log before checking it. It fails the run if any went back by more than 50 ps.
