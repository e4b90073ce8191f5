# TDC and reference buffer

The reference buffer (`cells/refbuf.sp`, subcircuit `refbuf`) squares the 100 ps edges of REF_IN into FREF with two lvt inverters of 2 and 6 fins, so FREF has the polarity of REF_IN.

The TDC (`cells/tdc.sp`, subcircuit `tdc`) passes CKV through a one-fin input buffer into a chain of 80 one-fin slvt inverters, one inverter a step. Every tap is sampled by a 13-transistor TSPC flop with a latch on its second stage. Even taps use a P-type flop on the rising CLK and odd taps an N-type flop on the falling CLKB. Both flop types correct the chain's inversion, so Q[k] is the value that CKV had k steps before the sampling instant. A rising CKV edge that came k_r steps before the sample shows as ones below Q[k_r] and zeros from Q[k_r] on. A small FREF tree drives CLK through two inverters and CLKB through three. The cell holds 1216 transistors.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| refbuf | REF_IN | in | 0 to 0.7 V reference, 100 ps edges through 50 ohm and 20 fF of pad |
| refbuf | FREF | out | reference to the TDC and the counter's retimer |
| tdc | CKV | in | oscillator clock, loaded by one one-fin rvt inverter |
| tdc | FREF | in | from refbuf, loaded by a 2-fin and a 3-fin lvt inverter |
| tdc | Q0 to Q79 | out | the word, each output sized for about 0.5 fF |
| both | VDD, VSS | supply | 0.7 V supply and ground |

## Timing

The flop clocks switch about 24 ps after FREF crosses half the supply at tt, so a CKV edge that arrives just after FREF can still reach Q0. Each output settles within 115 ps of FREF in the runs below, and a sample that lands on a tap's decision instant resolves within 150 ps. The outputs are driven while FREF is high and held on their own capacitance while FREF is low, until the next rising FREF.

In a word a falling CKV edge sits about 2 steps nearer Q0 than a 50% duty CKV would put it, because the flops decide later on the taps that a rising CKV edge moves. Pair edges of one polarity only to measure the period, and add the shift when you place a rising edge from a falling one (doc/notes/tdc-aperture.md).

## Results

All figures are from the tdc bench on the schematic, 2026-12-20, at the three corners and at the two crossings run outside CI (ss_cold is ss at -40 C, ff_hot_low is ff at 0.665 V and 125 C). The step is fitted over 5 words, the largest step is read from the chain's tap crossings, and the CPU time is that of ngspice.

| Corner | Step (ps) | Span (ps) | Largest step (ps) | Word valid (ps) | Falling shift (steps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 9.69 | 776 | 10.32 | 76 | 2.09 | 222 |
| ss | 12.79 | 1023 | 13.57 | 79 | 2.44 | 231 |
| ff | 7.73 | 619 | 8.21 | 52 | 1.52 | 232 |
| ss_cold | 10.74 | 859 | 11.23 | 69 | 2.01 | 197 |
| ff_hot_low | 9.65 | 772 | 10.30 | 113 | 1.85 | 183 |

| Corner | FREF 20-80% edge (ps) | REF_IN to FREF delay (ps) | Buffer current at 250 MHz (uA) |
|---|---|---|---|
| tt | 8.98 | 24.4 | 0.68 |
| ss | 12.87 | 29.5 | 0.70 |
| ff | 6.73 | 20.1 | 0.73 |
| ss_cold | 9.84 | 29.4 | 0.56 |
| ff_hot_low | 9.22 | 23.2 | 0.86 |

A 16-word run at tt with samples 2 ps apart and CKV at 3 GHz gave a step of 9.71 ps, and the odd taps sampled within 0.34 ps of the even taps.

## Using the cells in a deck

The flops' nodes float at DC, so an operating point of the TDC does not converge. Start the transient with `uic` and ramp the supply, or hold the cell at a state solved with a shunt (doc/notes/tdc-operating-point.md). The chain toggles on every CKV edge, so the TDC costs about 31 s of CPU for each nanosecond at a 2 ps step limit and about 50 s at 1 ps, at tt.

`basalt_tick.tdc` holds what a loop bench needs:

| Function | Returns |
|---|---|
| `step(setup, folder)` | the step in seconds at the setup's corner, from one short run with FREF low (about 55 s of CPU); 9.69 ps at tt, 7.73 ps at ff and 12.81 ps at ss |
| `bits(levels, vdd)` | a word of 0 and 1 from sampled output levels |
| `edges(word)` | positions of rising and falling CKV edges in steps, after bubbles are removed |
| `period(word)` | the mean spacing of same-polarity edges in steps, or None |

`edges` and `bits` raise `ValueError` on a word that is not one row of 0 and 1 or of finite levels.

## Running the bench

Run `python3 benches/tdc.py --corner tt` from the project root. It runs about 7 ns in one transient, with CKV at 2 GHz and FREF stepping 100 ps across the CKV period from one sample to the next, and writes to `build/tdc/CORNER`. Under signoff it uses the signoff header, netlist and folder. `--samples 16 --shift 2 --ckv 3.0` gives the fine sweep that also prints the odd-tap offsets, in about 11 minutes of CPU.

| Figure | Meaning |
|---|---|
| `step_ps`, `span_ps` | step fitted to the edge positions of all words against the known CKV edge times, and 79 times that (80 taps make 79 intervals) |
| `step_max_ps` | largest delay between adjacent chain taps, read from their crossings |
| `valid_ps` | latest crossing of any output after FREF, over all words |
| `unresolved_bits` | outputs more than 20% of the supply from both rails just before the next FREF |
| `fit_rms_steps` | residual of the step fit, about 0.29 for pure quantisation |
| `fall_shift_steps` | offset of falling-edge positions against rising ones |
| `clock_skew_ps` | time by which CLKB falls after CLK rises |
| `parity_rise_ps`, `parity_fall_ps` | odd-tap offsets, fine sweep only |
| `refbuf_edge_ps`, `refbuf_delay_ps`, `refbuf_ua` | FREF edge, delay from REF_IN and buffer current scaled to 250 MHz |
| `devices`, `cpu_s` | transistors in the TDC and ngspice CPU time |

## Not covered

Mismatch is not simulated, and the buffer's added jitter is not measured. The passive spread against the transistor corner was not run: the TDC's only capacitor, the 0.04 fF trim, moves the step by about 0.05 ps over cfac ±10%, by estimate from its 0.5 ps share at tt. The bench holds FREF low for 1.1 ns between words, not the 2 ns of a 250 MHz reference. By estimate, the leakage of a one-fin rvt PMOS at ss (1.1 nA) moves a 0.75 fF output by about 3 mV in 2 ns.
