Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was worked as a concrete failing case by arithmetic or a z-domain model, and the plan was fixed before design started. No limit of the specification was eased. The table gives each finding, its severity, the fix that the design carries, and the test or run that covers it with its status today.

A status of *built* means the test or run exists and runs in CI. *Pending* means it is listed in ``signoff/pending`` with its reason. *Outside CI* means a make target whose recorded result is in ``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - R1
     - serious
     - The TDC fraction added with the wrong sign makes the measured phase fall as the DCO moves ahead, and jump by two cycles at each edge crossing, so the loop chatters.
     - PHE = PHR - (PHV - eps), with PHV counting through the edge that eps refers to, in the RTL and every bench.
     - cocotb case stepping the CKV delay across two periods in 1/32-cycle steps (built, ``make cocotb``), and ``cycles.sign_ok`` (built).
   * - R2
     - serious
     - An integer PHR drives eps to zero, so lock puts FREF on a CKV edge, inside the retimer's metastable window and the TDC's wrap.
     - PHASE_OFFSET of 1/2 cycle in PHR, a period estimate from same-polarity edge pairs held when none is seen, and a one-cycle jump correction during acquisition.
     - Lock-point check in the model (pending with the model). Capture bench of refbuf, TDC and counter at slow and fast (outside CI, ``make capture``).
   * - R3
     - serious
     - Counting and capturing on the same CKV edge lets a carry be read as any value at the slow corner.
     - The count is sampled on the falling CKV edge before CKR.
     - Counter case of the capture bench at slow and fast with starting counts 31 and 63 (outside CI, ``make capture``). Every count was correct at ss, ff and slow-cold (``doc/notes/capture-results.md``).
   * - R4
     - serious
     - CKR can come before the TDC word is valid, so a mixed word is captured for a fifth of FREF phases.
     - A two-flop retimer puts CKR one to two CKV periods after FREF, and the TDC word and count are registered together on CKR.
     - Capture bench reporting TDC_Q and PHV slack at CKR (outside CI, ``make capture``, ``doc/notes/capture-results.md``). SDC input delays come with the flow (pending).
   * - R5
     - serious
     - A five-trial binary band search can end a whole band step from the target and raise CAL_FAIL for a reachable target.
     - A sixth trial on the adjacent band, keeping the nearer middle, each trial measured as phase, CAL_FAIL only when neither band reaches.
     - ``band_search`` with its cocotb cases, and the logic bench's target sweep across one band spacing at 40% and 25% overlap with no CAL_FAIL (built, ``logic.failures``). As corrected in the later review, the preset of a target midway between two bands lies (1 - o)/2 of the fine range from the nearer middle, so the bench checks it within 0.5 ± (1 - o)/2 of the range and inside codes 32 to 479, not in the middle 70%, which holds only from 30% overlap up (``doc/notes/logic-bench.md``).
   * - R6
     - serious
     - KDCO measured at mid code differs by up to 13% from the local KDCO at a preset near the end of the fine range.
     - Gain normalisation at the preset code plus and minus 32.
     - ``gain_norm`` and its cocotb cases, and ``model.bw_mhz`` after normalisation at every corner (built).
   * - R7
     - serious
     - A closed loop of about two thousand devices needs hours a corner, and 40 cycles from a 0.25-cycle error leave no locked part.
     - The two-run form at every corner: a settling run with a behavioural oscillator and counter, and ten cycles of the whole IP on transistors started in lock.
     - Benches ``settle`` and ``cycles`` (built, in CI at every corner). In the sign-off run that the README quotes, the settling run locked at tt, ss and ff, and the ten-cycle runs counted right and corrected with the right sign at every corner (``doc/notes/loop-cycles-ss-sign.md``, ``doc/notes/loop-solver-failures.md``). Each run is over its budget of 25 CPU minutes a corner, with the reasons in ``doc/notes/loop-cpu-time.md``.
   * - R8
     - moderate
     - Agreement taken on quantised PHE has a floor of one TDC step.
     - Agreement on the output phase from FREF and CKV edge times.
     - ``settle.agreement_pct`` and ``cycles.agreement_pct``, compared on the output phase from FREF and CKV edge times (built). The model's start within the TDC bin is fitted to the run's PHE steps, because a half-step offset moves the model's own output phase by 3 to 19% (``doc/notes/loop-agreement.md``).
   * - R9
     - serious
     - Quantisation is not white in an integer-N loop, so a linear budget underestimates random jitter.
     - Fine step of at most 0.5 MHz at the top of the range, and random jitter from a time-domain model run with both quantisers.
     - ``model.rj_rms_ps`` from the time-domain run with both quantisers, with the linear estimate and the run without quantisers printed beside it (built). Fine step reported by the ``dco`` bench (built).
   * - R10
     - serious
     - With CKR as the only clock, a stopped reference freezes the logic with LOCK high, and reset released during the VREG ramp picks a wrong band.
     - Reset while RST_N is low, PD is high or VREG_OK is low, a VREG_OK comparator, and a watchdog on the counter's free-running CKV/64 (DIV64).
     - Logic bench cases with FREF stopped and restored, a PD pulse and reset released during a VREG ramp (built, ``logic.failures``), and the watchdog's cocotb cases (built).
   * - R11
     - serious
     - A reference divider filtered at 2 MHz lets VREG follow VDD below 15 MHz, so a 1 MHz tone gives hundreds of ps.
     - Divider filtered below 1 kHz with a start-up bypass, rejection budgeted from 1 kHz to 1 GHz.
     - Regulator AC sweep (outside CI, ``make regulator-ac``, ``doc/notes/regulator-first-ac.md``). Closed-loop tones in the model are pending.
   * - R12
     - serious
     - At the slow corner the pass device's low output resistance leaves 8 to 22 dB of rejection at 100 MHz.
     - Quiescent budget of 5 mA and a low output impedance at 100 MHz from the impedance scaler, chosen from a first AC bench at slow hot and cold.
     - Regulator AC bench at slow hot and cold with 4 mA (outside CI, ``make regulator-ac``, recorded in ``doc/notes/regulator-first-ac.md``: 33.3 dB at ss and 37.5 dB at slow-cold at 100 MHz), then ``supply.dj_pp_ps`` (built, met at every corner).
   * - R13
     - serious
     - A short settle before the tone adds a decaying drift to the measured peak-to-peak.
     - Tone started from steady state and only the tone-locked part counted, from a fitted drift plus three harmonics.
     - pytest known answer, tone plus exponential drift returns 3.00 +/- 0.05 ps (built).
   * - R14
     - moderate
     - Out of lock the CKR interval shrinks below the period the logic was timed to.
     - Logic timed to 3.0 ns, and the calibration-failure case built from a low-side reference.
     - ``flow.setup_slack_ns`` (pending with the flow).
   * - R15
     - moderate
     - The level shifter and driver on VDD give more supply jitter than budgeted.
     - Level shifter at the driver's input, fed by a ring buffer on VREG so that its VDD-dependent threshold meets a sharp edge. VDD share budgeted at 2.0 ps and the DCO share at 3.5 ps.
     - ``supply`` bench times both crossings of CLK_P - CLK_N and prints the DCO-output and ring shares (built, ``doc/notes/supply-falling-crossing.md``).

Review of the first loop
------------------------

The first closed loop on transistors was reviewed in the same way, and a second reading corrected some of its first fixes (R24 to R28). The figures in the status column come from the sign-off run that the README quotes unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - R16
     - serious
     - The impedance scaler carried almost none of the regulator's rejection. At ss with a 4 mA load, shorting C0 moved the rejection at 100 MHz from 33.34 to 33.20 dB, because a 100 pF output capacitor and a fast regulation loop did the work.
     - The scaler stands in for output capacitance that the phase margin needs. C0 is 0.5 pF with N = 80, so N·C0 is 40 pF, and the on-chip capacitor shrinks from 100 to 75 pF (7,500 µm² of MOS). The crossover lies between 0.52 and 2.41 GHz.
     - Regulator AC bench with and without C0 at every corner (outside CI, ``make regulator-ac``, ``doc/notes/regulator-impedance-scaler.md``). Removing C0 costs at most 8.5° of margin and at most 0.12 dB of rejection, short of the 10° or 3 dB aimed for, which stays open in that note and in ``signoff/pending``. The margin is at least 47.8° at every corner and load with the regulator in the cell, and 50.2° with the degenerated bias of R17's second attempt, which is not used.
   * - R17
     - serious
     - Mismatch was never run. The amplifier's offset of about 30 mV sigma can drop the rejection at ss to 21 dB, hold the logic in reset through VREG_OK, or take the top of the range below 3.0 GHz.
     - Matched devices drawn as parallel instances. The dco and supply benches run seeds 1 to 8 at every corner, every seed for the cheap regulator operating point and AC rejection, the transients at the worst seeds, and print the worst and the 3-sigma VREG offset.
     - ``supply.vreg_rejection_db`` and ``supply.dj_pp_ps`` are the worst seed (built). The first regulator missed the rejection row at ff (28.8 dB at seed 5). A second attempt degenerated the reference mirror and gave the tail its own degenerated copy of the reference current. It met the rejection row (32.9, 33.5 and 31.5 dB at the worst seed), but its larger VREG spread moved the DCO's lowest frequency at ff to 2.023 GHz at the worst seed. A third attempt kept that bias, drew each side of the input pair as 40 instances and degenerated the loads. It met both rows in its stand-alone runs (32.0 dB and 1.866 GHz at ff), but in a sign-off run the settling bench's held state of that regulator failed its operating point at ff, so the cell keeps the first regulator and the row stays pending after three attempts (``doc/notes/supply-mismatch.md``). The dco rows hold at every corner over the seeds (built), and the 3-sigma VREG offset of 21 to 22 mV leaves the range at 1.94 to 7.88 GHz at ff and 0.81 to 3.37 GHz at ss (``doc/notes/dco-mismatch-seeds.md``).
   * - R18
     - serious
     - VREG follows VDD below the reference filter, so a slow 35 mV supply change after calibration moves the DCO by about the whole fine range and restarts calibration.
     - Band tracking in the loop filter: COARSE steps by one band near a fine rail and the loop state moves by that boundary's step, both neighbours measured in calibration, others learned at their first crossing, NORM_GAIN corrected for the band.
     - cocotb drift case of the logic bench across the 31 to 32 boundary at 25% overlap at ff, LOCK held with a peak PHE of 6.4 TDC steps against the 8-step drop level (``logic.failures``, built). The dco bench prints the DCO's sensitivity to VDD through the regulator (built).
   * - R19
     - serious
     - A start-up bypass released by a timer never closes on a slow supply ramp, and VREG_OK rises while VREG is about 85 mV low.
     - Bypass closed while the divider and the filtered reference differ by more than about 15 mV, disabled after VREG_OK, and VREG_OK within 5% of the unfiltered divider.
     - ``startup`` bench with 100 ns, 10 µs and 1 ms ramps (built). Three attempts at the start-up circuit are recorded in ``doc/notes/regulator-startup.md`` and none was kept. The fourth, with the lockout and HOLD (R29, R42), is in the cell, and ``startup.vreg_error_pct`` is met at 1.60, 1.62 and 1.43% in the sign-off run of 89e7b17.
   * - R20
     - serious
     - The open capacitor plates of the DCO banks float, so the frequency creeps for 30 ns after a code step and the benches hid it with initial conditions.
     - Every open plate is held by a weak device, and no plate has an initial condition.
     - The dco bench prints the creep from 5 to 30 ns after a coarse and a fine step at every corner, split into VREG's part and the plates' part (built). The plates' part is under 0.05 fine steps at tt and ff and 0.86 fine steps after a coarse step at ss, and VREG's slow recovery adds 0.26 to 0.49 fine steps at every corner, so the 0.2 aimed for is missed (``doc/notes/dco-plate-hold.md``).
   * - R21
     - serious
     - The count was registered on every falling CKV edge, so its hold at CKR was about 161 ps at 3 GHz.
     - The count register takes the count only on the falling CKV edge between the retimer's two flops, so PHV holds for a whole reference period. A free-running CKV/64 output (DIV64) clocks the watchdog, because PHV now stops with FREF.
     - Capture bench at ss and ff (outside CI, ``make capture``): PHV setup 152 and 157 ps at CKR, hold over 1.2 ns (``doc/notes/capture-results.md``). ``cycles.count_errors`` at every corner (built).
   * - R22
     - serious
     - The loop runs could not finish in CI: a refused oscillator table at tt, a failed held state at ff, a retried reference timing and a 300 s operating point.
     - Reference timed from measured delays with ±2 TDC steps accepted, every block of the cycle deck started from its solved state, and an 8-transistor sampling latch in place of each 13-transistor TDC flop.
     - CPU time of every bench in the README (built). Both harnesses measure the sampling delay from the TDC's word as the logic leaves reset, and no loop run retries its timing. The loop runs still take 1,744 to 2,553 s a corner, over 25 CPU minutes, and the sign-off run more than 45 minutes, which stays pending after three recorded attempts (``doc/notes/loop-cpu-time.md``). The 5 ps drain stopped at ff with either TDC, and a 1 ps cycle run at ff differed from the 3 ps one by more than half a TDC step, so 3 ps and 2 ps steps stay.
   * - R23
     - moderate
     - A truncated or stale run could pass, the tone fit let part of an unlocked tone through, and the TDC span counted NT steps.
     - Every transient's end time is checked and its outputs removed before it runs, the fit takes out an unlocked tone and holds its residual under 0.1 ps rms, and the span is NT - 1 steps.
     - pytest cases for each (built, ``doc/notes/measurement-hygiene.md``).
   * - R24
     - serious
     - A bypass held until the filtered reference meets the divider releases at once, so a 1 ms ramp ends 245 to 258 mV low.
     - As R19.
     - ``startup`` bench (built, open as R19).
   * - R25
     - serious
     - A 1 ms ramp with the ring on transistors costs tens of CPU-hours a corner.
     - The ring is on transistors for the 100 ns ramp only, and the slower ramps load the regulator with the ring's measured current, which the bench says.
     - ``startup`` bench CPU time in the README (built).
   * - R26
     - serious
     - One measured band step fails at the binary carry, where the 31 to 32 step is 7.1% larger than bit 0's.
     - Steps to both neighbours measured in calibration, others learned at their first crossing, NORM_GAIN corrected for the band.
     - As R18 (built).
   * - R27
     - serious
     - A 20 pF capacitor, 30 dB of rejection at ss and 45° of margin cannot all hold.
     - The capacitor is sized from the phase margin, and the scaler's share is shown by the bench.
     - As R16.
   * - R28
     - moderate
     - Registering PHV on CKR inside the counter races the logic's own CKR register.
     - Not used; the count is taken once a cycle between the retimer's flops.
     - As R21.

The logic, the model and the corners were reviewed in the same way after they landed, and a review of that review's fixes corrected some of them (R42 to R46, which take precedence). Figures in this table come from the stand-alone runs named in each row, all of 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - R29
     - blocker
     - On a supply ramp slower than about 1 µs the start-up timer never lifts, the bypass stays open and VREG creeps up through the 3 ms reference filter. VREG_OK trips at 84% of the target, and the logic shows a dead regulator as a normal WAIT.
     - VREG_OK rises when VDD is above a lockout and VREG is within 5% of the unfiltered divider's target, and falls only on a brown-out. No start-up element is lifted by the supply's own edge. STATUS shows VREG_OK, and a sticky START_TIMEOUT rises when WAIT or SETTLE lasts 2 ms with RST_N high and PD low.
     - Built. Cell: a supply lockout, a rise comparator on the unfiltered divider that counts while HOLD is high, a brown-out comparator on the filtered reference, and the bypass closed by PD, HOLD or the lockout, with no timer (``doc/notes/regulator-startup.md``). Logic: VREG_OK and START_TIMEOUT in STATUS, START_LIMIT register, cocotb cases for the 3 ms timeout and for reset held through a ramp (``make cocotb``). The startup bench, in CI, ramps VDD in 100 ns, 10 µs and 1 ms at tt, ss and ff with HOLD driven as SETTLE drives it. Stand-alone runs before the scaler change gave ``startup.vreg_error_pct`` 1.589, 1.306 and 1.317% with VREG_OK rising once on every ramp, and a run at ff on the merged cell 1.433%.
   * - R30
     - serious
     - The scaler's mirror starves its drive diode, C0's corner sits at the loop's crossover, and removing C0 costs only 5.5 to 8.4° of margin, because a 75 pF output capacitor does the work.
     - About 30% of the scaler's DC current is sourced into the drive node by a cascoded copy of the bias reference, C0 is 0.25 pF on a 1:8 mirror (N = 160, N·C0 = 40 pF), the scale diode takes a cascoded copy of the constant-gm reference, and the output capacitor is sized from the margin with C0 in place (55 pF, about 5,500 µm² of MOS, against about 89 pF that 45° needs without C0). Half the current was sourced at first, and one mismatch seed then cut the transconductor's current by 60% and the rejection at ss to 27.2 dB.
     - Regulator AC bench at ss, ss_cold, tt and ff and 0.5 to 5 mA (outside CI, ``benches/regulator_ac.py --ac-only``, ``doc/notes/regulator-impedance-scaler.md``): margin at least 45.6° with C0, removing C0 costs 13.2 to 17.7°, and 15.3° at the point of least margin. C0's measured corner lies 1.41 to 6.6 times above the crossover. Measured N·C0 is 15.6 to 31.6 pF against 36 to 44 pF drawn, and the output noise from 10 to 100 MHz reaches 5.21 nV/√Hz at ss and 0.5 mA, over the plan's 5 nV/√Hz; both are listed in ``signoff/pending``. The bench's tone transient rejects 37.8 to 44.1 dB at 4 mA, and VREG_OK rises 222 to 458 ns after PD falls.
   * - R31
     - serious
     - The third regulator was reverted because its held state failed the settling run's operating point at ff, a failure of the solver and not of the circuit.
     - The cell carries the third regulator's amplifier with R30's scaler. Every deck that holds the regulator starts it from the regulator solved alone (``basalt_tick/regulator_start.py``): an operating point with HOLD high, where the start-up has one solution, and HOLD dropped in a 400 ns transient, whose last point is held by ``.ic`` in the transient decks and given as a ``.nodeset`` to the operating points of the AC and noise runs (``doc/notes/regulator-operating-point.md``).
     - ``supply.vreg_rejection_db`` at every corner over 8 seeds (built); the settling and cycle decks at ff reached their transients with the third regulator in stand-alone runs (``doc/notes/loop-regulator-start.md``), and in the sign-off run of 89e7b17, with the start-up section and the regulator solved from HOLD high, every bench that holds the regulator ran at every corner, with rejection 36.5, 40.6 and 32.4 dB at tt, ss and ff at the seed of lowest AC rejection (``doc/runs/signoff-89e7b17.md``).
   * - R32
     - serious
     - The agreement rows do not test the model against transistors. The ten-cycle run's model took its DCO rate, CKR delay and TDC bin position from the run it was judged against, from a 0.1-cycle offset of 2.5 to 6.8 TDC steps, and the settling run compared the model with itself through the TDC.
     - The ten-cycle run starts from a step of at least 10.5 TDC steps or 0.3 cycle, its sign chosen from the measured retimer skew so that the lock point stays clear of the retimer's window. The model takes only block-stage runs made before the loop run: the DCO's rate and fine gain at the preset from ``dco.locate``, the TDC step and sampling delay from a TDC block run, the CKR delay from a counter run, and the fine bank's code kicks from a kick run. The settling run prints its model-against-itself floor.
     - Built (``doc/notes/loop-agreement.md``). From steps of 12.8, 10.6 and 20.0 TDC steps the ten-cycle run reads 9.9, 105.8 and 17.7% at tt, ss and ff, so ``model_agreement`` stays in ``signoff/pending`` for ss. ``dco.locate`` places the DCO 22 codes (10.4 MHz) faster at ss than it runs at the same code in the whole IP. The fine bank's kicks at a code change, now about a tenth of what they were with the plates held at VDD, are taken by the model (``dco_code_kick``). The settling run reads 4.2, 12.2 and 7.1% with floors of 5.9, 12.4 and 5.1%. At ff it no longer locks within its 200 cycles (``doc/notes/loop-settle-ff-bin-edge.md``).
   * - R33
     - moderate
     - The model's jitter at tt was 2.60 ps against 1.6 ps from the linear estimate, because an average of 16 whole-step pair spacings settled on an integer and left the loop a dead zone one step wide.
     - Corrected by R43. The period estimate averages 1,024 pairs and is never frozen in lock.
     - Built. ``model.rj_rms_ps`` is the worst of 3 seeds, with each seed's worst and ``rj_linear_ps`` printed beside it. On the cells of this run it reads 2.386 ps at tt against 1.634 ps linear, and on the same parameters the 16-pair average read 2.592 ps. The excess left lies at N = 8, where PHASE_OFFSET falls 0.03 step from the middle of a TDC bin. It does not come from the estimate, and a lock point on a bin boundary would remove it (``doc/notes/model-dead-zone-n8.md``, not built).
   * - R34
     - serious
     - The drift case added a fixed frequency where the logic's gain correction assumes a drift that scales the ring, and it covered half the supply window.
     - The model bench measures the ring's frequency and fine step at VREG ± 27 mV, the plant scales every code's period by that response, and the drift case crosses the whole window at ff.
     - Built (``doc/notes/model-drift-plant.md``). The frequency moves by -7.42 and +7.09% at tt, -6.62 and +6.37% at ss and -7.15 and +6.82% at ff, and the fine step nearly as much. The whole window at ff is 3.76 fine ranges. Crossed in 20 µs it dropped LOCK at an unlearned band boundary, and crossed in 50.1 µs, the first drift case's rate, it held LOCK through five band changes with NORM_GAIN 1.68% low after the drift.
   * - R35
     - moderate
     - A dead fine bank is not flagged. A phase difference of 1 to 2,048 in gain normalisation saturates NORM_GAIN at 0xFFFF without failing, and with no lock the sequencer recalibrates every 1,024 cycles without end.
     - Normalisation fails on a difference under the weakest measured fine gain's, where NORM_GAIN would overflow U12.4. After four failed acquisitions the sequencer stops in FAIL with ACQ_FAIL, on a pin and in STATUS bit 10. The model's calibration does the same.
     - Built. cocotb: a fine bank without gain and one with a quarter of the ring's fail after four attempts with ACQ_FAIL, and the threshold case at 58 and 66 kHz per LSB; pytest on the model (``make cocotb``, ``doc/notes/logic-dead-fine-bank.md``).
   * - R36
     - serious
     - Configuration reaches the CKR logic with no synchroniser and can be written while it runs, and STATE, BAND and NORM_GAIN cross to PCLK one bit at a time, so a read across a change can show any code.
     - Configuration writes are taken only while RST_N is low or PD is high and are refused with PSLVERR and CFG_ERR otherwise. STATE, BAND and NORM_GAIN cross as one snapshot with a request and acknowledge.
     - Built. cocotb: a write of N while locked is refused and LOCK holds, and taken with RST_N low; reads of status whose bits change 50 ps apart are never torn (24 of 222 were on the former register block) (``make cocotb``, ``doc/notes/logic-clock-crossings.md``).
   * - R37
     - moderate
     - COARSE shows the previous band for one cycle between band search and gain normalisation, because the gain block loads its band one edge late.
     - The gain block loads the search's result on the edge where the search ends, so COARSE changes once.
     - Built. cocotb: from reset and in a relock into another band, COARSE holds the result from the last edge of band search, and gain normalisation drives only the result and its neighbours (``make cocotb``, ``doc/notes/logic-band-glitch.md``).
   * - R38
     - serious
     - The sign-off's wall time came from its queue, the sweeps stepped every code at the fastest code's period, and the 2 ps and 3 ps cycle runs were compared on one preset.
     - The locked rows run longest bench first. Each run of codes in a sweep steps at a fiftieth of its own fastest period. The cycle run at 3 ps is compared with 1 ps, each trimming its own preset.
     - Built. At ff the dco bench's band sweep fell from 542 to 433 CPU s and ``dco.fmin_ghz`` moved by -52 ppm (``doc/notes/dco-sweep-step.md``). At ff the 3 ps run's output phase differs from the 1 ps run's by 1.36 TDC steps and the 2 ps run's by 0.45, so the cycle run stays at 2 ps. Times of runs alone are not measured (``cpu_budget``).
   * - R39
     - serious
     - The supply rows claimed the worst of 8 seeds while the tone transient ran at one.
     - The tone transient runs at the three seeds of lowest AC rejection and the lowest-numbered seed not among them, and the rows take the worst.
     - Built (``doc/notes/supply-mismatch.md``). At ss the added seed gave the worst jitter, 2.99 ps against 2.46 ps at the former seed.
   * - R40
     - serious
     - The logic bench read plant tables from before the last cell changes, and the model took the TDC's sampling instant and the retimer's decision from other benches.
     - The model bench measures both at its corner. ``benches/plant_tables.py`` makes the logic bench's tables from the model bench's output and stamps them, and the logic bench refuses a stale table.
     - Built (``doc/notes/model-block-instants.md``, ``doc/notes/plant-tables.md``). Sampling instant and retimer decision after FREF: 52.40 and 4.52 ps at tt, 77.11 and 6.72 ps at ss, 34.16 and 2.04 ps at ff.
   * - R41
     - moderate
     - README figures named a run whose output was not kept, the ``crossings`` reason was untrue, and three cases could not fail as they should.
     - The quoted run's figures are kept by a generator beside the README, the reason says which crossings ran on which cells, and each weak case has a known answer.
     - Built. ``doc/runs/run_table.py`` keeps each quoted run's table. The retimer-skew case takes its answers from the measured capture windows and the TDC's sampling delay, and the fall-shift case recovers 9, 18 and 36 ps within 0.5 ps, so a factor of two fails both. The reset-during-ramp case checks STATE, the codes and HOLD on every CKR edge while VREG_OK is low (R29).
   * - R42
     - blocker
     - The regulator alone cannot tell a settled supply from a slow ramp. A VREG_OK at the lockout leaves the reference 61 mV low after a 1 ms ramp at ff, and a bypass held through the ramp lets gain normalisation run on a moving DCO.
     - The logic's HOLD output keeps the bypass closed from reset until its SETTLE state has seen two mid-code rate readings, 1 µs apart, agree within 1 MHz. It then drops HOLD and starts band search. HOLD stays low until the next reset, PD or brown-out.
     - Logic built: SETTLE and HOLD in the RTL, cocotb cases with 10 µs and 1 ms ramps at ff in the plant (band equal to the settled one, NORM_GAIN within 0.33%) and a 35 mV step after lock (VREG_OK high, HOLD low). SETTLE adds 1.30 µs on a settled supply, so lock from reset in the logic bench is 2.84 to 3.02 µs, and the model, whose calibration starts at band search, does not include it (``lock_from_reset_settle`` in ``signoff/pending``). The cell's HOLD input closes the bypass and selects the rise levels (R29), and on the startup bench's ramps HOLD drops 1.4 to 2.0 µs after the ramp or VREG_OK, with VREG within 1.1% of the settled divider's target at the release and 15 µV of drift in the 10 µs after it.
   * - R43
     - serious
     - A period estimate held in lock goes stale as the TDC step moves with VDD.
     - The estimate is a running average of at least 1,024 pairs that keeps following in lock, and PHASE_OFFSET carries a fixed-seed, high-pass dither of ±½ TDC step whenever LOCK is high, counted in the jitter.
     - Built in the RTL and the model (``doc/notes/logic-period-dither.md``). The tdc bench prints the step at 0.665 and 0.735 V: it moves by 6.0, 6.8 and 7.1% across the window at tt, ss and ff. The model case (``tests/test_step_drift.py``) and the cocotb case ``drift_cases.tdc_step_drift_after_lock`` drift the step by that much after lock, and the gain read from small phase steps stays within 0.95 to 1.08. The dither moves the DCO's edge by only about 0.04 step, so it changes the estimate by at most 0.4% and costs 0.33 ps in the linear estimate.
   * - R44
     - serious
     - The largest phase difference over the first error reads a loop gain of 0.8 as 11.8%, inside the 20% limit.
     - Both agreement rows compare the per-cycle output phase increments as a share of the model's largest increment.
     - Built. pytest: the model at gain 0.8 against 1.0 reads 20%, at 0.9 10% and at 0.6 40%.
   * - R45
     - serious
     - A loop run capped at 25 CPU minutes takes about 50 under eight-way load, more than the sign-off's 45 minutes.
     - Budgets are CPU time of a run alone: 20 minutes a bench and corner, 180 minutes for the sign-off.
     - Pending (``cpu_budget``): the README gives each bench's CPU time in the sign-off and its load. Times alone are not measured.
   * - R46
     - moderate
     - A stamp on the cells alone lets a table pass after a change to a bench, the measurement code, the model or the corner header.
     - The stamp hashes every file that the model bench opens or imports, every file that its decks include, and the corner's header.
     - Built. pytest on copies of the tree: a changed bench file, a changed corner supply, a missing cell, an unstamped or edited table and a dropped input are refused, and an unchanged copy is accepted.


Cases from a second reading
---------------------------

Three further cases were found by reading the plan and the specification. Each is kept here in short form with the way the design answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Answer
     - Coverage and status
   * - C1
     - The retimer and the TDC decide separately which CKV edge follows FREF. During gain normalisation the ring runs free through every phase, so a skew between them slips one endpoint by a cycle and moves the measured KDCO by about 24% at 3 GHz, far beyond the 8% allowed.
     - The one-cycle correction must apply to every phase sample used by band search and gain normalisation, the model must carry the retimer-to-TDC skew, and the logic bench must sweep the starting phase.
     - Built. The model's plant counts PHV at the retimer's decision and reads the TDC at its sampling instant, with the skew that the model bench measures at its corner (-47.9, -70.4 and -32.1 ps at tt, ss and ff). The logic bench sweeps eight starting phases from reset to lock at tt and N = 10 with the measured skew, and the same sweep at ff and N = 8 runs as an option. The sweep was first run with skews of ±25.5 and ±51.1 ps at tt, before the retimer was measured there. The sweep found three logic faults, now mended: a jump in the meter's single training increment (+68% NORM_GAIN error), a period estimate left from a faster band at ff (-34%), and a slip kept in the phase detector's stored phase that stepped PHE by a cycle when ACQ fell (``doc/notes/logic-retimer-skew.md``). Band search and gain normalisation apply the correction to every phase sample, with cocotb cases that inject one-cycle count jumps, single and lasting.
   * - C2
     - Fixed sources on the DCO's code inputs hide the ripple that a VDD tone puts on the gates of the bank switches, which could use the whole supply-jitter margin.
     - The supply bench drives every COARSE and FINE input from inverters on the same VDD node that carries the tone.
     - ``supply`` bench (built).
   * - C3
     - The ten-cycle run started with a 0.1-cycle offset never settles, so a spur read from it mixes the settling drift with the real spur.
     - The spur is read from a ten-cycle transistor run started in lock with no phase offset, at every corner. The offset run serves the sign of the correction and the model comparison.
     - Changed in the design: the spur is read from the later cycles of the offset run, with a slope change at every CKR where the fine code moved taken out of the fit along with the drift (``doc/notes/loop-spur.md``). The bench prints the fit's residual and a 3-sigma bound beside ``cycles.spur_dbc`` (built).
