# TDC and reference buffer

The reference buffer (`cells/refbuf.sp`, subcircuit `refbuf`) squares the 100 ps edges of REF_IN into FREF with two lvt inverters of 2 and 6 fins, so FREF has the polarity of REF_IN.

The TDC (`cells/tdc.sp`, subcircuit `tdc`) passes CKV through a one-fin input buffer into a chain of 81 one-fin slvt inverters, one inverter a step. Every tap k is sampled by an 8-transistor clocked latch that reads the chain nodes c[k] and c[k+1]. Even taps use an N-type latch enabled by the positive pulse CLK, and odd taps a P-type latch enabled by the negative pulse CLKB. Both latch types correct the chain's inversion, so Q[k] is the value that CKV had k steps before the sampling instant. A rising CKV edge that came k_r steps before the sample shows as ones below Q[k_r] and zeros from Q[k_r] on. The pulse starts at the rising FREF and is about 54 ps long at tt. The latches follow the chain while it lasts, sample when it ends, and hold the word as static latches until the next pulse. The cell holds 834 transistors. The design and the samplers that were tried before it are in doc/notes/tdc-sampling-latch.md.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| refbuf | REF_IN | in | 0 to 0.7 V reference, 100 ps edges through 50 ohm and 20 fF of pad |
| refbuf | FREF | out | reference to the TDC and the counter's retimer |
| tdc | CKV | in | oscillator clock, loaded by one one-fin rvt inverter |
| tdc | FREF | in | from refbuf, loaded by a 2-fin lvt inverter |
| tdc | Q0 to Q79 | out | the word, each output sized for about 0.5 fF |
| both | VDD, VSS | supply | 0.7 V supply and ground |

## Timing

The pulse ends 82 ps after FREF crosses half the supply at tt (59 ps at ff, 117 ps at ss), and that is the sampling instant. A CKV edge that arrives up to about 50 ps after FREF at tt can therefore still reach Q0, and the bench's edge matching allows for it. The outputs change only within the first 150 ps after FREF in the runs below and are driven by the latches for the rest of the reference period. A sample that lands on a tap's decision instant resolves within 50 ps of the end of the pulse at ss.

In a word a falling CKV edge sits about 0.9 of a step nearer Q0 than a 50% duty CKV would put it (`fall_shift_steps`), because for a falling edge each latch is keyed to c[k+1] instead of c[k]. Pair edges of one polarity only to measure the period, and add the shift when you place a rising edge from a falling one.

## Results

All figures are from the tdc bench on the schematic, 2026-12-20, at the three corners. The step is fitted over 5 words, the largest step is read from the chain's tap crossings, and the CPU time is that of ngspice. The tt and ff runs ran side by side and the ss run alone, on a machine shared with other work, so the CPU times vary by about 15% from run to run. The runs at ss_cold and ff_hot_low that were made with the earlier flops were not repeated with the latches.

| Corner | Step (ps) | Span (ps) | Largest step (ps) | Word valid (ps) | Falling shift (steps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 9.45 | 756 | 10.61 | 98 | 0.86 | 115 |
| ss | 12.41 | 993 | 13.90 | 148 | 1.04 | 80 |
| ff | 7.57 | 606 | 8.57 | 65 | 0.88 | 119 |

| Corner | FREF 20-80% edge (ps) | REF_IN to FREF delay (ps) | Buffer current at 250 MHz (uA) |
|---|---|---|---|
| tt | 8.25 | 23.9 | 0.62 |
| ss | 11.76 | 28.9 | 0.65 |
| ff | 6.21 | 19.7 | 0.66 |

The bench also runs its deck at both ends of the 0.665 to 0.735 V supply window and prints the step there (`step_vdd_low_ps`, `step_vdd_high_ps`, `step_window_pct`). The note Period estimate and dither gives those figures.

A 16-word run with samples 2 ps apart and CKV at 3 GHz gave a step of 9.44 ps at tt, and the odd taps sampled within 0.42 ps of the even taps. The same run put them within 2.1 ps at ff and 5.2 ps at ss, 0.27 and 0.42 of a step (doc/notes/tdc-aperture.md).

## Using the cells in a deck

An operating point of the TDC converges, but it can leave latches at their metastable point, and the inner nodes of the write stacks float at DC whenever both of their devices are off. Start the transient with `uic` and ramp the supply, or hold the cell at a solved state (doc/notes/tdc-operating-point.md). The chain toggles on every CKV edge, so the TDC with its reference buffer costs 15 to 17 s of CPU for each nanosecond at a 2 ps step limit at tt and ff, against 25 to 27 s with the earlier flops. The cost at a 1 ps limit was not measured with the latches.

`basalt_tick.tdc` holds what a loop bench needs:

| Function | Returns |
|---|---|
| `step(setup, folder)` | the step in seconds at the setup's corner, from one short run with FREF low; 9.44 ps at tt with the latches (24 s of CPU), not run at ff and ss, where the mean chain step in the tdc bench is 7.70 ps and 12.44 ps |
| `bits(levels, vdd)` | a word of 0 and 1 from sampled output levels |
| `edges(word)` | positions of rising and falling CKV edges in steps, after bubbles are removed |
| `period(word)` | the mean spacing of same-polarity edges in steps, or None |

`edges` and `bits` raise `ValueError` on a word that is not one row of 0 and 1 or of finite levels.

## Running the bench

Run `python3 benches/tdc.py --corner tt` from the project root. It runs about 7 ns in one transient, with CKV at 2 GHz and FREF stepping 100 ps across the CKV period from one sample to the next, and writes to `build/tdc/CORNER`. Under signoff it uses the signoff header, netlist and folder. `--samples 16 --shift 2 --ckv 3.0` gives the fine sweep that also prints the odd-tap offsets, in about 5 minutes of CPU.

| Figure | Meaning |
|---|---|
| `step_ps`, `span_ps` | step fitted to the edge positions of all words against the known CKV edge times, and 79 times that (80 taps make 79 intervals) |
| `step_max_ps` | largest delay between adjacent chain taps, read from their crossings |
| `valid_ps` | latest crossing of any output after FREF, over all words |
| `unresolved_bits` | outputs more than 20% of the supply from both rails just before the next FREF |
| `fit_rms_steps` | residual of the step fit, about 0.29 for pure quantisation |
| `fall_shift_steps` | offset of falling-edge positions against rising ones |
| `sample_delay_ps` | time after FREF at which a rising CKV edge at the cell's input lands on tap 0, from the offset of the step fit: 51.1 ps at tt, 77.0 ps at ss and 33.1 ps at ff (runs of 2026-12-21) |
| `clock_skew_ps` | time by which CLKB falls after CLK rises at the start of the pulse; the end of the pulse, which is the sampling instant, is not in this figure |
| `parity_rise_ps`, `parity_fall_ps` | odd-tap offsets, fine sweep only |
| `refbuf_edge_ps`, `refbuf_delay_ps`, `refbuf_ua` | FREF edge, delay from REF_IN and buffer current scaled to 250 MHz |
| `devices`, `cpu_s` | transistors in the TDC and ngspice CPU time |

## Not covered

Mismatch is not simulated, and the buffer's added jitter is not measured. The passive spread against the transistor corner was not run: the chain's 0.025 fF trim moves the step by about 0.03 ps over cfac ±10%, by estimate from the 0.3 ps it added at tt in an earlier version of the latches, and the pulse width follows cfac through the 0.2 fF on each delay stage. The bench holds FREF low for 1.1 ns between words, not the 2 ns of a 250 MHz reference. The outputs are held by static latches, so leakage does not move them.
