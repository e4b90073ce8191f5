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
     - Band search is not built yet (pending).
   * - R6
     - serious
     - KDCO measured at mid code differs by up to 13% from the local KDCO at a preset near the end of the fine range.
     - Gain normalisation at the preset code plus and minus 32.
     - ``model.bw_mhz`` (pending with gain normalisation and the model).
   * - R7
     - serious
     - A closed loop of about two thousand devices needs hours a corner, and 40 cycles from a 0.25-cycle error leave no locked part.
     - The two-run form at every corner: a settling run with a behavioural oscillator and counter, and ten cycles of the whole IP on transistors started in lock.
     - Benches ``settle`` and ``cycles`` (built, in CI at every corner). In the sign-off run that the README quotes, the settling run locked at tt, ss and ff, and the ten-cycle runs counted right at every corner and corrected with the right sign at tt and ff. At ss the sign is pending (``doc/notes/loop-cycles-ss-sign.md``). Each run is over its budget of 25 CPU minutes a corner, with the reasons in ``doc/notes/loop-cpu-time.md``.
   * - R8
     - moderate
     - Agreement taken on quantised PHE has a floor of one TDC step.
     - Agreement on the output phase from FREF and CKV edge times.
     - Pending with the model comparison.
   * - R9
     - serious
     - Quantisation is not white in an integer-N loop, so a linear budget underestimates random jitter.
     - Fine step of at most 0.5 MHz at the top of the range, and random jitter from a time-domain model run with both quantisers.
     - ``model.rj_rms_ps`` (pending with the model). Fine step reported by the ``dco`` bench (built).
   * - R10
     - serious
     - With CKR as the only clock, a stopped reference freezes the logic with LOCK high, and reset released during the VREG ramp picks a wrong band.
     - Reset while RST_N is low, PD is high or VREG_OK is low, a VREG_OK comparator, and a watchdog on PHV[5].
     - VREG_OK is built in the regulator. Watchdog, sequencer and their cocotb cases are pending.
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
     - Level shifter at the driver's input, VDD share budgeted at 2.0 ps and the DCO share at 3.5 ps.
     - ``supply`` bench prints the DCO-output and ring shares beside the driver-output figure (built).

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
     - Gain normalisation and band search are not built yet. The rule is written into their pending rows.
   * - C2
     - Fixed sources on the DCO's code inputs hide the ripple that a VDD tone puts on the gates of the bank switches, which could use the whole supply-jitter margin.
     - The supply bench drives every COARSE and FINE input from inverters on the same VDD node that carries the tone.
     - ``supply`` bench (built).
   * - C3
     - The ten-cycle run started with a 0.1-cycle offset never settles, so a spur read from it mixes the settling drift with the real spur.
     - The spur is read from a ten-cycle transistor run started in lock with no phase offset, at every corner. The offset run serves the sign of the correction and the model comparison.
     - Not built yet (pending on ``reference_spur``).
