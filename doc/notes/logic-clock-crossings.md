# Clock crossings of the registers

The register block runs on PCLK, and the logic it configures and reports on runs on CKR. The two clocks have no relation.

## Cause

N, CONTROL and the preset registers reached the CKR logic with no synchroniser, and nothing enforced the rule to write them only in reset. A write of N = 12 while locked at 10 dropped LOCK and relocked, and a write during band search could be sampled torn. STATE, BAND and NORM_GAIN crossed to PCLK one bit at a time through two flops, so a read across a change could show a code that neither side ever held. The design review raises this as R36 (Review of logic, model and corners).

The torn read was shown on a scratch copy of the RTL with the register block of b529c8e, given the new ports and otherwise unchanged, by the case `register_cases.status_read_while_state_changes` through cocotb's runner on 2026-12-22 (0.6 s of CPU). Of 222 reads of each register, 24 were torn, among them STATE 2 between 3 and 4, BAND 20 between 21 and 42, and NORM_GAIN 0x52AA and 0xAAB5 between 0x5555 and 0xAAAA.

## Fix

Configuration writes are taken only while RST_N is low or PD is high, as seen on PCLK, and are refused with PSLVERR and CFG_ERR at any other time. A handshake that restarts at band search was not chosen, because it can finish only while CKR runs. STATE, BAND and NORM_GAIN cross as one snapshot, taken on CKR at a request from PCLK and taken over by PCLK after the acknowledge has passed two flops. While the CKR logic is in reset the three read WAIT, 32 and 0. The single-bit flags keep their two flops. The register table in the note on the logic top gives the timing of both.

The snapshot and its request and acknowledge are paths between unrelated clocks, which the flow must constrain as such when it is built.

## Cases

| Case | What it checks |
|---|---|
| `register_cases.status_read_while_state_changes` | STATE 3 and 4, BAND 21 and 42, NORM_GAIN 0x5555 and 0xAAAA, changed every three CKR cycles of 3.7 ns with the bits 50 ps apart, read 222 times each: every read is the old or the new value, both are seen, and the reads after the changes end show the final values |
| `register_cases.status_through_synchronisers` | the flags two PCLK edges after a change, the snapshot after the CKR side leaves reset, WAIT and 32 in reset with CKR stopped |
| `register_cases.configuration_refused_while_running` | with RST_N high and PD low the six configuration registers refuse writes with PSLVERR and CFG_ERR and keep their values, while START_LIMIT and STATUS take theirs; two PCLK cycles after PD rises or RST_N falls the writes are taken |
| `logic_cases.control_word_write_while_locked` | a write of N = 12 while locked at 10 is refused, N reads 10 and LOCK holds in TRACK for 64 cycles; written with RST_N low it is taken and the loop locks at 3 GHz after the release |
