# Ten-cycle run at ss drifts against its correction

## What was seen

In the `signoff run` of 2026-12-20 that the README quotes, the ten-cycle run at ss (N = 12) counted every cycle right, but `cycles.sign_ok` was 0. The harness trimmed the preset from fine code 186 to 202, 16 codes or 7.6 MHz, from the CKV period fitted 1 to 4.5 ns after the start. The first PHE was 0.077 and the fine code fell by 7 codes to 195 as it should, but the output phase error then grew to 0.116 and ended at 0.111 cycles. The DCO ran about 1 MHz slow at codes 191 to 195, so the trim had overshot.

At tt and ff the same trim left the DCO fast or slow by a smaller amount, and the error shrank (0.088 to 0.033 at tt, 0.113 to 0.008 at ff).

## Cause

Not proven. The ring starts from a held state with its open bank plates set to fixed shares of VREG/2, and those plates float (design review R20). In a run of the DCO and regulator alone at tt from the same held state, the frequency at a fixed code fell from 2.5033 GHz at 4 ns to 2.5025 GHz at 36 ns, so a trim fitted in the first 4.5 ns reads the DCO fast. The plates' leakage is largest at 125 °C, so the creep is expected to be largest at ss. The creep at ss itself was not measured.

## Fix

Open, listed in `signoff/pending` on `lock_corners_sign`. Holding every open plate with a weak device (R20) removes the creep at its source. A trim fitted later, after the creep has settled, would also serve, but it lengthens a run that is already over its CPU budget.

## Later check

Every open plate is now held by its own device and the cycle deck solves the plates at
their hold level (note on the DCO plate hold). With the plates held, the dco bench at ss
reads a creep of +0.91 fine steps (+96 kHz) from 5 to 30 ns after a coarse step, 0.83 of
them the plates', and none after a fine step (`python benches/dco.py --corner ss`,
2026-12-20). The floating plates' fall of 0.8 MHz at tt was of the size of the miss,
about 1 MHz, while what the held plates leave at ss is a tenth of it. The cycles bench
has not been run at ss with the held plates, so whether the miss is gone is not known.

## Run with the held plates

The sign-off run of 2026-12-20 that the README quotes ran the cycle bench at ss with the held plates, the sampling-latch TDC and the once-a-cycle count register. The count was right, but `cycles.sign_ok` was again 0. The output phase error went from 0.093 cycles through zero to -0.099 cycles, and the fine code rose from 291 to 307, so the loop was slowing a DCO that ran fast. locate put 3.0 GHz at band 3, fine 303, and the trim moved the preset to 299. The model's fit to the run's first period reads 3.00476 GHz at fine 299, about 4.8 MHz or ten fine steps fast, which gives 0.19 cycles of phase in the ten cycles. The model, started from that rate, follows the run within 10% of the offset (-0.107 cycles at the end). The miss therefore comes from the preset trim at ss, not from the loop's sign, and the trim's error is now in the other direction from the first run's. It stays open on `lock_corners_sign`.

## Cause and fix

The CKV edges of that run show the cause. Fitted over 2 ns windows, the DCO ran at 2.945 GHz in the first 2 ns, 3.0005 GHz from 2 to 4 ns and 3.0048 GHz from 6 ns on, where it stayed until the loop moved the code. The ring starts from its held state while the regulator takes up the running ring's current, and at ss that start takes about 5 ns. The trim fitted the CKV period from 1 to 4.5 ns, so it read the DCO slow and moved the preset the wrong way. At tt and ff the same trim left the DCO 0.66 and 0.68 MHz from N times the reference in that run, and the sign came out right.

The cycle harness now fits the trim from 4.5 ns, after the start, and trims on the reference edge at 8.5 ns, one reference period later than before. With that fit the trim moved the preset at ss by one code (288 to 289), the first PHE was 0.093, and the output phase error fell from 0.093 to -0.0005 cycles with `cycles.sign_ok` = 1, count errors 0 and a spur of -67.2 dBc (`python benches/cycles.py --corner ss`, 2026-12-21, with the regulator's second attempt and the reference timed from the TDC word). At tt and ff the same runs gave `sign_ok` = 1, from 0.0986 to 0.0130 cycles and from 0.1025 to 0.0115 cycles. Fitted over 2.5 ns windows after the trim, the DCO ran 0.17 MHz slow at tt, 0.27 MHz fast at ss and 0.04 MHz slow at ff. In these runs the DCO at ss reached 3.000 GHz by 2.5 ns, faster than before, with the regulator's second attempt.
