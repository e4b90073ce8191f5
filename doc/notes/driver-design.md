# ADC clock driver

The driver cell (`cells/driver.sp`, subcircuit `driver`) turns CKV into the differential sampling clock CLK_P and CLK_N for the time-interleaved ADC. It has an input inverter, a duty trim stage, a splitter, two cross-coupled phase aligners and two buffer chains tapered by about four. Everything runs on VDD and the cell holds 46 transistors.

## Ports

| Port | Direction | Function |
|---|---|---|
| CKV | input | Oscillator clock at VDD levels, one 4-fin inverter of load |
| DCC0 to DCC3 | input | Duty trim code, DCC0 the LSB, static, gate load only |
| CLK_P | output | Sampling clock in phase with CKV |
| CLK_N | output | Sampling clock in antiphase |
| VDD, VSS | supply | Core supply |

## Operation

The trim stage is an inverter with four binary pairs of legs. Each code bit turns on a pull-down leg and turns off a pull-up leg of the same weight, and a fixed one-fin pull-up leg makes the two sides equal at code 8. A higher code strengthens the pull-down and shortens the high phase of CLK_P. The trim stage feeds the splitter, where an inverter drives the CLK_P chain and a pass gate of matched delay drives the CLK_N chain. Weak cross-coupled inverters at the first two nodes of the chains pull the two phases into alignment, and three inverters in each chain drive the load.

Code 8 is the nominal code. The trim is monotonic and moves the duty cycle of CLK_P from 54.39% at code 0 to 46.89% at code 15 at 3 GHz.

| Code | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| CLK_P duty (%) | 54.39 | 52.35 | 51.37 | 50.75 | 50.16 | 49.61 | 48.86 | 47.75 | 46.89 |

The table comes from `benches/driver.py --corner tt --codes 8,0,1,...,15` at 3 GHz, 2026-12-20, on the schematic, and holds for a CKV of 50% duty from the bench's oscillator-like buffer. At 2 GHz the same trim covers 52.93 to 47.92%, because it moves the edges by a fixed time. CLK_P's duty follows CKV's, and the DCO's own CKV is not at 50% under mismatch. With the DCO's CKV at mid code, CLK_P at code 8 spans 46.3 to 50.8% at tt, 45.7 to 50.7% at ss and 46.8 to 50.9% at ff over the supply bench's four mismatch seeds (`supply.clk_p_duty_min_pct` and `supply.clk_p_duty_max_pct` in the sign-off run of 9477db1), so it fails the stretch row's 50 ± 2% before trim.

## Load

Each output drives one `adc_load` from `benches/adc_load.sp`. It holds eight nmos_lvt sampling switches of 32 fins with source and drain at 0.35 V behind 50 ohm, and 40 fF of route. The subcircuit's ports are `IN VSS`.

## Figures

All figures are from `benches/driver.py` on the schematic, 2026-12-20, CKV at 3 GHz through an oscillator-like buffer with 20 ps source edges, code 8, both outputs loaded by `adc_load`. The edge is the slowest 20 to 80% edge of either output, the skew is the largest offset of a CLK_N crossing from the opposite CLK_P crossing, and the power is the driver's own supply.

| Corner | Edge (ps) | CLK_P duty (%) | CLK_N duty (%) | Skew (ps) | Delay (ps) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 10.43 | 50.16 | 49.71 | 0.22 | 43.3 | 0.195 | 7 |
| ss | 16.70 | 50.09 | 49.42 | -0.82 | 59.0 | 0.182 | 8 |
| ff | 7.05 | 50.18 | 49.85 | 0.06 | 33.5 | 0.214 | 7 |
| ss_cold | 13.14 | 50.11 | 49.77 | 0.21 | 49.4 | 0.177 | 9 |
| ff_hot_low | 9.34 | 50.15 | 49.66 | 0.33 | 42.9 | 0.177 | 7 |

The budgets are 20 ps of edge at the load and 2 mW at 3 GHz, so the slow corner's 16.7 ps edge sets the output stage.

Under mismatch (20 seeds of a 20 mV threshold sigma on every driver transistor, tt, code 8, 3 GHz, a 50% CKV) the duty cycle stayed within 1.38% of 50% on both outputs, against the stretch row's 2%, and the skew within 2.2 ps. That figure covers the driver's own offsets only, and the DCO's CKV adds its own spread (Operation). That run took 265 s of CPU time with the code sweep.

## Running the bench

`benches/driver.py --corner tt` runs one code at 3 GHz. `--codes` takes a comma-separated list of codes, the first of which is reported in full, and `--seeds N` adds N mismatch runs at the first code. Each run takes about 8 s of CPU time.
