# Logic top

`basalt_tick_logic` holds the loop core and the modules that start it, calibrate the DCO, watch the reference and talk to the bus. Everything runs on CKR except the register block, which runs on PCLK, and the watchdog, which runs on DIV64 (CKV/64 from the counter). The loop core is described in the loop logic core note.

## Start-up

The logic reset is asserted while RST_N is low, PD is high or VREG_OK is low. It is released on the second CKR edge after all three are good. The codes follow the reset at once, so the DCO runs at COARSE = 32 and FINE = 256 from power-up. HOLD, which keeps the regulator's start-up bypass closed, is set by the reset as well. After release the sequencer steps through the states below. STATE shows the code.

| State | Code | Codes at the DCO | Leaves when |
|---|---|---|---|
| WAIT | 0 | 32 and 256 | 8 cycles have passed, so the core delivers eps |
| SETTLE | 8 | 32 and 256 | two successive readings of the rate agree within 1 MHz, then HOLD falls |
| BAND | 1 | band search trials | the search is done, to FAIL if no band reaches the target |
| GAIN | 2 | gain normalisation trials | the gain, preset and band steps are measured, or back to BAND when the gain cannot be normalised |
| START | 3 | the band and the preset | the core has restarted from them (4 cycles) |
| ACQUIRE | 4 | loop, ACQ high | LOCK rises, or after 1,024 cycles without it back to BAND |
| TRACK | 5 | loop, band tracking on | LOCK falls, back to BAND |
| FAIL | 6 | 32 and 256, CAL_FAIL or ACQ_FAIL high | reset, or the reference returns after a loss |
| OPEN | 7 | the PRESET_COARSE and PRESET_FINE registers | reset |

An acquisition fails when gain normalisation cannot normalise the gain or when ACQUIRE ends without LOCK. The sequencer counts failed acquisitions from reset, clears the count when LOCK rises, and goes to FAIL with ACQ_FAIL instead of BAND after the fourth, so a DCO that cannot lock does not recalibrate without end. A band search that finds no band reaching the target goes to FAIL at once with CAL_FAIL. The restart after a reference loss clears both flags and the count.

The core keeps sampling through WAIT, SETTLE, BAND and GAIN with its own HOLD input high, so its period estimate follows the DCO and its codes follow the presets on the edge that sets them. In START the core is reset for one cycle and takes the band, the preset, the measured NORM_GAIN and the period preset from gain normalisation as its presets. When CKR returns after a reference loss, the sequencer starts again from BAND. SETTLE carries on instead, because a reading across the gap only delays the agreement by one interval (see the note on SETTLE and false reference losses).

With CONTROL.START_LOCKED set, WAIT goes straight to START without SETTLE and the loop starts from the PRESET registers and PRESET_GAIN, as the runs started in lock need. HOLD is then low throughout, in reset too, because those runs begin with the regulator at its operating point. With CONTROL.OPEN_LOOP set, the logic goes through SETTLE to OPEN and then drives the preset codes.

## Supply settling

SETTLE keeps the regulator's bypass closed until the supply has stopped moving, so that the reference is left on the divider of the settled supply and calibration sees the DCO at its final VREG. It measures the rate at COARSE = 32 and FINE = 256 with a 64-cycle window of the calibration meter, started on entry and again every 250 cycles (1 µs). The reading is the advance over the window in 2^-12 CKV cycles, found from the split halves as in the trials. When a reading differs from the one before it by 1,048 or less, HOLD falls and band search starts on the next edge. HOLD then stays low until the next logic reset, whatever the sequencer does.

The reading counts CKV cycles against the fixed 250 MHz reference, so 1 MHz is 64 · 4096 / 250 = 1,048.6 units at every N. The threshold is rounded down to 1,048 (0.9998 MHz).

| N | Target | Reading at the target | 1 MHz |
|---|---|---|---|
| 8 | 2.00 GHz | 2,097,152 | 1,048 |
| 9 | 2.25 GHz | 2,359,296 | 1,048 |
| 10 | 2.50 GHz | 2,621,440 | 1,048 |
| 11 | 2.75 GHz | 2,883,584 | 1,048 |
| 12 | 3.00 GHz | 3,145,728 | 1,048 |

The mid-code reading does not depend on N, so SETTLE takes the same time at every N. On a settled supply SETTLE lasts 325 cycles (1.30 µs), which is one interval and one reading. A ring that moves faster than 1 MHz/µs keeps SETTLE going. A 1 ms ramp at ff moves the mid-code ring about 4.3 MHz/µs, so SETTLE holds through the last 116 µs of the ramp after VREG_OK and releases HOLD on the final supply. A ramp slower than about 4 ms at ff, with the sensitivity of the logic bench's ff parameters, would pass as settled.

## Start time-out

START_TIMEOUT is a sticky STATUS bit, set when WAIT or SETTLE has lasted START_LIMIT PCLK cycles with RST_N high and PD low. The time in reset while VREG_OK is low counts, because STATE reads WAIT then. The count runs on PCLK, since CKR need not run before VREG_OK. RST_N, PD and a flag from the sequencer that is high in WAIT and SETTLE (and in reset) reach PCLK through the two status flops. The reset value of START_LIMIT, 200,000, is 2 ms at a PCLK of 100 MHz, so a different bus clock needs its own value written before RST_N rises. PRESETN or a write of 1 to STATUS bit 9 clears the bit and restarts the count.

## Calibration

Each trial sets the codes, then measures the frequency as the phase PHV - eps over a window of 16 or 32 cycles. The first sample after the code change is dropped, because the code reaches the DCO after FREF. The next four increments only train the jump reference, which is their mean, and the following 16 or 32 increments are accumulated into phases taken from the start of the window. The first of them is compared with that mean and every later one with the increment before it, and an increment that differs by more than 1/2 cycle is moved by one cycle, which removes the one-cycle jumps of the count. A single training increment could itself carry a jump, which the retimer-to-TDC skew makes common (doc/notes/logic-retimer-skew.md). The result is the sum of the later half of those phases less the sum of the earlier half, divided by 4 (16 cycles) or 8 (32 cycles), which gives the advance over the whole window for a steady frequency. Because every phase enters the result, the TDC's quantisation averages while the phase ramps through its steps, where an advance read between two end points carries up to a step at each end. A 16-cycle trial takes 25 edges, a 32-cycle trial 41, one more than the phases because each phase is added to the sum on the edge after it is formed.

Band search tries bits 5 to 0 of COARSE with FINE at 256, keeping a bit when the band runs faster than N times the reference. A seventh trial measures whichever neighbour of the result the search did not, and the band whose mid frequency is nearer the target is kept. When the target is beyond the middle of band 0 or band 63, the seventh trial is replaced by one at that band's fine rail (FINE = 0 or 511). CAL_FAIL is raised only when that rail does not reach the target. The search takes 175 cycles, or 198 with the rail trial, which is 14 more than before the four-increment training.

Gain normalisation loads the band on the edge where the search ends, so COARSE changes once, from the last trial to the result, and gain normalisation's own trials start on it. Gain normalisation first estimates the preset from the band's mid frequency and PRESET_GAIN, limited to 32 to 479. It then measures at that code +32 and -32 over 32 cycles each. With D the phase difference of the two trials in 2^-12 cycle, NORM_GAIN = 2^27 / D in U12.4, found by a 16-cycle division. A fine gain K gives D = 2^23 · K / fREF. Normalisation fails when D is 2,048 or less, where 2^27 / D no longer fits 16 bits, which is a fine gain of 61 kHz per LSB. The weakest fine gain in the three corners' tables between 2.0 and 3.0 GHz is about 94 kHz per LSB, at ff near 2.0 GHz (D about 3,150), so a working bank clears the threshold by 35%, and a dead or weak bank fails instead of running with a saturated gain. The preset then moves from the estimate by the measured error times the new gain. Two 16-cycle trials at FINE = 256 in the bands above and below give the codes at which each reaches the target, and the steps to both neighbours are their differences from the preset. Normalisation takes 157 cycles, 8 more than before the four-increment training.

Normalisation also sets the period estimate that the loop starts from. While the codes are held, the decoder loads every same-polarity pair it sees directly, so its estimate at any sample is the last pair. When the word shows that estimate too short and holds no pair, it loads twice the spacing of the first rising and falling edges until the next pair comes (doc/notes/logic-retimer-skew.md). gain_norm adds the estimate at each of the 64 summed samples of its two 32-cycle trials. The mean is taken at the band and near the target, and it is scaled to the target by the ratio of the two trials' mean frequency to N·fREF. The scaling uses the trials' error E (2^-12 cycle over 32 cycles), T = T_mean·(1 + E / (N·2^17)), with 1/N from a table of five constants, in two passes of the existing 21 by 16 bit multiplier during the division. The result is limited to 8 to 128 steps. The loop does not depend on the decoder's estimate at the end of calibration, which comes from the neighbouring bands' trials.

## Band tracking

In TRACK, when FINE reaches 480 in any band but 63, COARSE steps up by one and the loop state steps down by the step of that boundary. When FINE falls below 32 in any band but 0, COARSE steps down and the state steps up. The step enters the filter as one more early row of its carry-save sums, so it adds nothing to the path from the TDC fraction. A change waits 256 cycles (1 us) after the last one and after the core restarts.

The table holds one step for each of the 63 boundaries. Calibration writes the two around the calibrated band. A boundary without a step uses the default, which is the step above the calibrated band. After such a change the filter stores the default plus what the integrator moved in the next 128 cycles, less what it moved in 128 cycles before the change, so the boundary is learned at its first crossing and a steady drift does not enter the step. The loop absorbs about 97% of a step error in 128 cycles, because the integral tail decays with a time constant of 33 to 40 cycles. The table is cleared when the core restarts.

The gain is corrected at each band change. The ring's total load is about N·NORM_GAIN fine LSBs, and the frequency is held, so the gain in LSB per cycle grows by the load added since calibration divided by N. The filter counts the load as FINE plus the steps taken, less the preset, and the core adds 16 times that over N to NORM_GAIN. This model assumes that the coarse and fine banks load the same nodes of the ring.

## Lock and reference loss

LOCK rises after 32 consecutive samples with |PHE| under 2 TDC steps and falls after 4 consecutive samples over 8 steps. The step is taken from the core's period estimate. The detector runs only in ACQUIRE and TRACK.

The watchdog toggles a request bit on every DIV64 edge, copies it on CKR with one flop and samples the copy on DIV64 through two flops. A live CKR copies each toggle within one CKR period, so at any CKR rate above DIV64's every sample differs from the one before, however many CKR edges a DIV64 period holds. One sample without a change sets REF_LOSS, two to four DIV64 periods after the last CKR edge, and LOCK is masked at once. REF_LOSS falls when the copy moves again. A CKR slower than DIV64 reads as lost.

Note that the watchdog needs a clock that keeps toggling while FREF is stopped. PHV is taken only once a reference cycle and holds while FREF is missing, so the watchdog is clocked by the counter's DIV64 output, which comes from the running count.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| CKR | in | 1 | reference retimed to CKV, clock of the loop |
| RST_N | in | 1 | reset, active low |
| PD | in | 1 | power-down, holds the logic in reset |
| VREG_OK | in | 1 | regulator ready, low holds the logic in reset |
| PHV | in | 6 | count of CKV edges, taken once a reference cycle |
| DIV64 | in | 1 | CKV/64 from the running count, clocks the watchdog |
| TDC_Q | in | NT | TDC word |
| PCLK | in | 1 | bus clock |
| PRESETN | in | 1 | bus reset, active low, which keeps the configuration through RST_N |
| PSEL, PENABLE, PWRITE | in | 1 each | APB control |
| PADDR | in | 8 | byte address |
| PWDATA | in | 32 | write data |
| PRDATA | out | 32 | read data, zero outside a read |
| PREADY | out | 1 | always high |
| PSLVERR | out | 1 | refused access |
| COARSE | out | 6 | coarse code |
| FINE | out | 9 | fine code |
| LOCK | out | 1 | lock, masked by REF_LOSS |
| CAL_FAIL | out | 1 | no band reaches the target |
| ACQ_FAIL | out | 1 | four acquisitions failed in a row |
| REF_LOSS | out | 1 | CKR missing, in the DIV64 domain |
| CFG_ERR | out | 1 | a configuration write was refused, in the PCLK domain |
| HOLD | out | 1 | keeps the regulator's start-up bypass closed, high from reset until SETTLE ends |
| PHE | out | 18 | phase error, S6.12 cycles, for debug |
| STATE | out | 4 | sequencer state, for debug |
| NORM_GAIN | out | 16 | gain in use, U12.4, for debug |

| Parameter | Default | Meaning |
|---|---|---|
| NT | 80 | TDC word width |
| PHASE_OFFSET | 12'h800 | fraction of PHR in 2^-12 cycle |

PHASE_OFFSET stays a parameter because the phase detector builds its thresholds from it as a constant.

## Registers

N, CONTROL and the four preset registers are written only while RST_N is low or PD is high, because the CKR logic uses them without a synchroniser. A write at any other time is refused with PSLVERR, keeps the old value and sets CFG_ERR. Refusal was chosen over a handshake that restarts at band search, because such a handshake can finish only while CKR runs, and CKR is missing whenever the reference or the ring is, so the write would hang or be lost. To change N in service, hold RST_N low or PD high, wait two PCLK cycles, write, and release. The loop then calibrates again from SETTLE.

RST_N and PD reach PCLK through two flops, so the refusal starts two to three PCLK cycles after RST_N rises or PD falls. The CKR logic first reads the configuration at the end of WAIT, at least nine CKR cycles (35 ns) after that release, so PCLK must run at 86 MHz or faster for a write in that window to be taken before it is read.

The flags (LOCK, CAL_FAIL, ACQ_FAIL, REF_LOSS, VREG_OK and the start inputs) pass two PCLK flops each. STATE, BAND and NORM_GAIN cross together as a snapshot. The bus side toggles a request, the CKR side loads all three on one CKR edge and toggles an acknowledge, and the bus side takes the snapshot once the acknowledge has passed its two flops, and asks again on that edge. A read therefore shows one snapshot, never a mix of two, and the snapshot is at most six PCLK and three CKR cycles old (72 ns at 100 and 250 MHz). While the CKR logic is in reset the three read WAIT, 32 and 0, because CKR may be stopped then. When CKR stops with the logic out of reset, after a reference loss, they keep the last snapshot. The flow must constrain the snapshot and its handshake as paths between unrelated clocks.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | N | read, write in reset | 10 | [3:0] control word, 8 to 12 |
| 0x04 | CONTROL | read, write in reset | 0x8 | [0] START_LOCKED, [1] OPEN_LOOP, [2] GAIN_OVERRIDE, [3] TRACK_EN |
| 0x08 | PRESET_COARSE | read, write in reset | 32 | [5:0] coarse code for OPEN_LOOP and START_LOCKED |
| 0x0C | PRESET_FINE | read, write in reset | 256 | [8:0] fine code for OPEN_LOOP and START_LOCKED |
| 0x10 | PRESET_GAIN | read, write in reset | 16000 | [15:0] U12.4 gain for START_LOCKED and GAIN_OVERRIDE, and the nominal gain of the first preset estimate |
| 0x14 | PRESET_PERIOD | read, write in reset | 10240 | [15:0] U8.8 TDC steps, the period estimate at the first start |
| 0x18 | STATUS | read, write 1 to clear bits 3 and 9 | 0 | [0] LOCK, [1] CAL_FAIL, [2] REF_LOSS, [3] CFG_ERR, [7:4] STATE, [8] VREG_OK, [9] START_TIMEOUT, [10] ACQ_FAIL |
| 0x1C | BAND | read | 32 | [5:0] COARSE |
| 0x20 | NORM_GAIN | read | 0 | [15:0] gain in use, U12.4 |
| 0x24 | START_LIMIT | read, write | 200000 | [23:0] PCLK cycles of WAIT and SETTLE before START_TIMEOUT |

Here "in reset" means while RST_N is low or PD is high, as seen on PCLK. A write of N outside 8 to 12 is refused in the same way. A write to BAND, NORM_GAIN or an unmapped address also returns PSLVERR and changes nothing. GAIN_OVERRIDE uses PRESET_GAIN in the loop instead of the measured gain.

## Tests

Run the cases with `make -C tests/cocotb`. The cases below were added with the logic top. The figures come from the run of `make -C tests/cocotb PYTHON=/work/main/.venv/bin/python` on 2026-12-20 in Icarus 13, and those of `gain_cases`, `register_cases`, `logic_cases` and `supply_cases` from the run of `make cocotb` on 2026-12-22 with the repairs of the dead fine bank, the clock crossings and the band change, none from a transistor run.

| Case file | Module | What it checks | Result |
|---|---|---|---|
| `band_cases` | `band_search` | targets at 0.1 to 0.9 of a band spacing around bands 2, 31 and 60 at N = 8, 10 and 12, 40% and 25% overlap, 1/40-cycle TDC; one-cycle count errors at the ends and inside the trials; targets beyond both end bands and just inside their fine rails | 30 of 30 searches give the nearest band; fail only beyond the rails |
| `gain_cases` | `gain_norm` | linear fine gains of 0.097, 0.25 and 0.5 MHz per LSB with five count errors; the period preset with first codes 2.6% above and below the target; the same gains at five target positions with a 1/37-cycle TDC; a ring whose gain follows its load; fine gains of 58, 66 and 58 kHz per LSB on either side of the threshold; a fine bank without gain | NORM_GAIN within 0.022% (linear) and 0.021% of the local gain, preset within one LSB, steps within one LSB; period preset within 0.010% of the target's; NORM_GAIN within 1.16% (0.50% rms) with the quantised TDC; fail at 58 kHz (D about 1,946), pass at 66 kHz (D about 2,215) with NORM_GAIN 3788.88 for 3787.88; fail without gain |
| `tracking_cases` | `loop_filter` | FINE ramped to each rail and back; a boundary without a stored step, with different drifts before and after the change; FINE kept between the rails with and without tracking | steps of 280 and 310 applied to one LSB, no change within 256 cycles, gain correction 15.000 for 14.961, learned step 375 for 375.0, identical FINE when inert |
| `lock_cases` | `lock_detect` | 1.9 and 2.1 steps at T = 40 and 25, 8.1 and 7.9 steps, invalid samples, clear | LOCK on the 32nd sample, dropped on the 4th over 8 steps |
| `watchdog_cases` | `watchdog` | CKR at 250 MHz with CKV at 2.0, 2.5 and 3.0 GHz, stopped and restarted; 16 CKR edges a DIV64 period (250 MHz at CKV 1.0 GHz, 500 MHz at 2.0 GHz) and about 16.2 (500 MHz at 1.97 GHz), stopped; reset without CKR | no REF_LOSS while running, REF_LOSS 116, 90 and 72 ns after the stop and falling 128, 102 and 86 ns after CKR returns; no REF_LOSS at 16 edges a period, REF_LOSS 216, 120 and 102 ns after the stop |
| `register_cases` | `registers` | N = 7, 13 and 25 refused, 8 to 12 taken, CFG_ERR cleared; defaults and writes; flag synchronisers and the snapshot, in and out of reset; status whose bits change 50 ps apart every three CKR cycles, read 222 times; configuration writes with RST_N high and PD low, then with PD high and with RST_N low; START_LIMIT of 40 cycles with the start inputs toggled | as expected; no torn read, both values of STATE, BAND and NORM_GAIN seen; six writes refused with PSLVERR and CFG_ERR while running and taken in reset; START_TIMEOUT after 40 cycles of a start and not after two runs of 36 split by an end, sticky, cleared by bit 9 and not by bit 3, never with RST_N low or PD high |
| `logic_cases` | `basalt_tick_logic` | reset to lock at N = 8, 10 and 12 around a ring of 1.2 to 4.6 GHz whose frequency follows its load, no unknown output from reset on, HOLD high in reset and low in TRACK; a ring that cannot reach the target; a drift of 0.5 fine LSB a cycle after lock at N = 10; a start with START_LOCKED; a fine bank without gain and one with a quarter of the ring's; a write of N = 12 while locked at 10, then with RST_N low; band search from reset and in a relock after the ring jumps 6% faster | TRACK with LOCK after 710, 713 and 717 cycles, 334 of them in WAIT and SETTLE (1.50, 1.52 and 1.53 us after them), NORM_GAIN within 1.3% of the local gain; CAL_FAIL with the codes at mid; band 19 to 20 and 20 to 21, LOCK held, largest \|PHE\| 5.02 TDC steps, step 307 learned for 307.2; with START_LOCKED, START after 9 edges of WAIT and ACQUIRE 4 edges later, no SETTLE, HOLD low from reset on; FAIL after four band searches and four normalisations (1,387 cycles) with ACQ_FAIL and STATUS 0x560; the write refused, N 10, LOCK held 64 cycles, then taken and locked at 2.9999 GHz; gain normalisation drove bands 19, 20, 18, 19 and 21, 22, 20, 21 after searches ending on 19 and 21 |
| `supply_cases` | `basalt_tick_logic` | VREG_OK held low with RST_N high and no CKR; a 10 us and a 1 ms VDD ramp at ff and N = 10 with RST_N released at its start, against a start on the steady supply; a 35 mV VDD step down after lock | START_TIMEOUT low at 1 ms and high at 3 ms, cleared by bit 9 and by PRESETN, low after 3 ms of RST_N low; on both ramps STATE, the codes and HOLD held in reset on 276 edges before VREG_OK, HOLD released at 0.735 V after SETTLE of 2.30 and 117.3 us (1.30 us steady), band 42 as on the steady supply, NORM_GAIN +0.11% and +0.00% from it; after the step VREG_OK high, HOLD low, LOCK held in TRACK for 10 us, VREG 0.094 mV lower |

The whole suite, 62 cases in 15 files, passed on 2026-12-22 in 427 s of wall time beside the logic bench and one ngspice run (`make cocotb`). In the run before the START_LOCKED case was added, `supply_cases` took 203 s of 300, and the 1 ms ramp 151 s of that.

The supply cases close the loop around the model's plant at ff with a regulator model. While the bypass is closed (VREG_OK low or HOLD high) VREG sits on the divider of VDD, scaled so that VREG is the corner's level at 0.735 V. The release is latched and leaves the reference on the divider of VDD at that instant, from where it follows the divider through the 3 ms reference filter. VREG_OK rises 100 ns after VDD passes the 0.65 V lockout and falls only below the lockout or under 85% of the divider. The ring scales with VREG by the parameter file's KVREG over the frequency at which it was measured (2.47 per volt at ff). The TDC step is held at its value on the steady supply. CKR runs from 1 us before the lockout, because the logic is in reset before that. Between SETTLE's readings (settle timer 80 to 239) the TDC word of the last cycle is held on TDC_Q, which the logic reads only through the core's period estimate there, and that estimate is loaded again from the fresh words before each reading. This keeps the 1 ms ramp, about 30,000 cycles in SETTLE, within three minutes.

Each case was also run against a deliberate slip in a scratch copy of the RTL. With the agreement limit opened so that the first pair of readings always passes, the 1 ms ramp released HOLD at 0.651 V and chose band 32 with NORM_GAIN 17.7% low. With WAIT going straight to BAND, the 10 us ramp released HOLD at 0.661 V and chose band 33 with NORM_GAIN 16.4% low. The 10 us ramp does not catch the first slip, because less than SETTLE's shortest time (1.30 us) of the ramp remains after VREG_OK. The existing core cases ran unchanged and gave the same settling cycles and PHE differences as before the change. The first test ring, of 1.9 to 3.15 GHz, had a fine gain of 43 kHz per LSB at 2 GHz, below what U12.4 can normalise, and the cases of the logic top now use a ring of 1.2 to 4.6 GHz (see the note on the dead fine bank). The bench that closes the loop around the block model, with the benches' band steps and the drift across the 31 to 32 boundary at 25% overlap, has not been written. The drift case above first crosses the boundary measured in calibration and then one that it learns, with no binary carry between them.

## Synthesis

The `make rtl` target compiles the logic top in Icarus and synthesises it with `yosys -p "read_slang rtl/*.sv --top basalt_tick_logic; synth -top basalt_tick_logic; stat"`. On 2026-12-22, with the repairs of the dead fine bank, the clock crossings and the band change, it finished in 40 s of CPU with 35,184 generic cells, of which 2,273 are flip-flops, and no warning from the RTL. The status snapshot and its handshake replace the 33 bits of the former status synchronisers, and the saturation of NORM_GAIN is gone, so the count rose by 13 cells and 14 flip-flops. No timing run has been made with them. On 2026-12-21, with SETTLE, HOLD and the start time-out, it finished in 47 s of CPU with 35,171 generic cells, of which 2,259 are flip-flops, and no warning from the RTL. The same target gave 33,635 cells on the branch just before the change, so the settle detector with its 64-cycle meter, the sequencer's state and the PCLK time-out with START_LIMIT added 1,536 cells. No timing run has been made with them. On 2026-12-20 it finished in 130 s of CPU with 32,974 generic cells and no warning from the RTL. Of the cells 1,980 are flip-flops, 576 of them in the band step table, against 426 in the core alone. The split-half meter and the period preset added 1,473 cells and 129 flip-flops to the 31,501 and 1,851 before them, and no multiplier.

A scratch timing run on 2026-12-20 mapped the same RTL to the ASAP7 slow RVT libraries (Yosys `dfflibmap` and `abc -D 3000`), then ran OpenROAD `repair_design` and `repair_timing -setup_margin 400` with ideal clocks and no placement. It reports a worst setup slack of +0.19 ns at 3.0 ns on CKR and 2,888 µm², with 95 s of CPU in Yosys and 458 s in OpenROAD. Before the repair the worst slack was -2.4 ns, set by unbuffered fanout. This run did not use the carry map and ABC script of the core's earlier runs, so its slack is not comparable with their +0.36 ns. It predates the split-half meter and the period preset. For those, `gain_norm` with its meter was mapped alone in the same way (Yosys `dfflibmap` and `abc -D 3000` on the slow RVT libraries, 37 s of CPU) and timed in OpenSTA at 3.0 ns with the phase input arriving at 500 ps, without repair or wire load. The worst slack is +1.09 ns, from the phase input through the jump correction, a path the change did not lengthen, because each phase is added to the sum one edge after it is formed. The whole logic top with the change was then mapped and repaired as in the first scratch run, with a near-zero wire resistance and capacitance set for `repair_design` and every input and output timed at 0 ns against CKR. It reports a worst setup slack of +0.14 ns at 3.0 ns on CKR and 3,037 µm² after repair, and -3.09 ns before it, with 154 s of CPU in Yosys and 399 s in OpenROAD (run of 2026-12-20). Its set-up differs from the first run's in those two points, so the two slacks are close but not strictly comparable. The stock flow with placement, routing and the 5% derate has not been run on the logic top.

## Limits

With SETTLE the logic locks 2.84 to 3.02 µs after reset on a steady supply in the logic bench, and calibration with acquisition takes 1.54 to 1.72 µs of that. The specification's lock row is judged on the model, which starts at band search and leaves SETTLE out.

Gain normalisation measures D, about 0.8 cycle at 0.097 MHz per LSB, with a TDC step of 1/40 to 1/25 cycle. The split-half meter averages the quantisation only while the phase ramps through several steps within a half window. When the ramp is close to a simple fraction of a step a cycle (1/2 step at 0.097 MHz per LSB and a 1/40-cycle step), the phases repeat a short pattern and are not averaged. With a 1/40-cycle step in place of 1/37, `quantised_gain` gives 2.09% largest and 0.63% rms, and the same RTL with the meter reading its end points gives 0.68% and 0.40% (scratch copies of the worktree, 2026-12-20). At 1/37 the end points give 1.96% and 1.13%, and the case fails with them. Neither reading is better at every ramp, so the split-half meter is a gain on average only. Most of the improvement in the loop model comes from the period estimate during the trials, as described in the calibration accuracy note. The cases above feed exact phases to `linear_gain`, 1/37-cycle phases to `quantised_gain` and 1/40-cycle phases to `band_cases`.
