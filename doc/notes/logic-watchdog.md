# Watchdog

The watchdog (`rtl/watchdog.sv`) tells whether CKR is running. It is clocked by DIV64, CKV/64 from the counter's running count, which keeps toggling while FREF is stopped. A request bit toggles on every DIV64 edge, one CKR flop copies it, and DIV64 samples the copy through two flops. A live CKR copies each toggle within one CKR period, so at any CKR rate above DIV64's every sample differs from the one before, however many CKR edges fall in a DIV64 period. One sample without a change sets REF_LOSS, two to four DIV64 periods after the last CKR edge, and a CKR slower than DIV64 reads as lost. The copy on CKR can go metastable only at a DIV64 edge, and DIV64 next samples it a whole period later, so one flop is enough on the CKR side. The flow must constrain the request and the copy as paths between unrelated clocks.

In `watchdog_cases` (`make cocotb`, Icarus 13, 2026-12-22) REF_LOSS rose 116, 90 and 72 ns after CKR stopped with CKV at 2.0, 2.5 and 3.0 GHz and CKR at 250 MHz, and fell 128, 102 and 86 ns after CKR returned. With 16 CKR edges a DIV64 period (250 MHz at CKV 1.0 GHz, 500 MHz at 2.0 GHz) and about 16.2 (500 MHz at 1.97 GHz) it stayed low while CKR ran and rose 216, 120 and 102 ns after CKR stopped.

## REF_LOSS with CKR running after release

At CKV = 2.0 GHz the first cut saw REF_LOSS while CKR ran. Its sample pipeline resets to zeros, and right after release the first comparisons saw two equal zeros, which counted as a stopped clock. The first three samples after release are taken as changes.

## Slow detection at 2.0 GHz

The first cut waited for three unchanged samples and set REF_LOSS 148 ns after CKR stopped at 2.0 GHz, against the 150 ns within which LOCK must fall. One unchanged sample is now enough, which gives the times above.

## False loss at 16 CKR edges a DIV64 period

**What was seen.** With the reference above every band (500 MHz at N = 12 on the tt tables), band search failed and the sequencer went to FAIL with CAL_FAIL and the codes parked at mid, where the DCO runs at about 1.97 GHz. REF_LOSS then rose while the reference ran, the restart after the loss left FAIL, cleared CAL_FAIL and started a new band search, and the cycle repeated. In `python benches/logic.py --case reference_outside_every_band` of 2026-12-22, STATE read BAND 6 µs after reset, with 2,146 CKR edges out of FAIL and 554 with REF_LOSS after the first FAIL.

**Cause.** The watchdog counted CKR edges in a 4-bit Gray code and sampled the count on DIV64. A DIV64 period of the parked DCO holds 64 × 0.5 / 1.97, about 16.2, CKR edges, and the count wraps at 16, so most samples saw no change. The test for a running CKR held only while a DIV64 period held fewer than 16 edges, which the design's 250 MHz reference and its bands kept but a faster reference, or a slower ring, did not. The same false losses had kept SETTLE from ending on a mid-code ring under about 1.07 GHz (note on SETTLE and false reference losses).

**Fix.** The CKR side now copies a request that DIV64 toggles, so a live CKR changes every sample whatever the ratio of the two rates, and more CKR edges can never hide a change. Detection keeps its time, because the sample pipeline is the same. The whole logic bench, `python benches/logic.py` of 2026-12-22, then gave `failures = 0` and `cal_fail_flag = 1`, and lock from reset stayed at 2.84 to 3.02 µs. `watchdog_cases` holds the 16-edge ratios as a case, which failed on the Gray count with REF_LOSS while CKR ran at 250 MHz and CKV 1.0 GHz.
