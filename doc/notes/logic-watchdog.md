# Watchdog start-up and detection time

The watchdog samples a Gray count of CKR edges on DIV64 and sets REF_LOSS when the sample stops changing. Two faults showed in `watchdog_cases` on 2026-12-20 (`make -C tests/cocotb`, Icarus 13) and were fixed in the RTL.

## REF_LOSS with CKR running

At CKV = 2.0 GHz the case saw REF_LOSS while CKR ran. Its sample pipeline resets to zeros, and right after release the first comparisons see two equal zeros, which counted as a stopped count. The first three samples after release are now taken as changes.

## Slow detection at 2.0 GHz

The first cut waited for three unchanged samples and set REF_LOSS 148 ns after CKR stopped at 2.0 GHz, against the 150 ns within which LOCK must fall. A live CKR always changes the sample, because every DIV64 period holds 5 to 9 CKR edges and the count wraps at 16, so one unchanged sample is enough. REF_LOSS now rises 116, 90 and 72 ns after the stop at 2.0, 2.5 and 3.0 GHz, and never while CKR runs.
