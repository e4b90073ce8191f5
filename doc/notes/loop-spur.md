# Reference spur from the cycle run

The reference spur (`cycles.spur_dbc`) is read from the CKV edges of the ten-cycle run on transistors. The run starts with a 0.1-cycle phase offset, so its later cycles still carry the loop's correction, and the spur is the periodic phase modulation left once that correction is taken out.

## Method

The bench takes the rising CKV edges from `cycles_waves.txt`, interpolated at VDD/2. The window starts on the FREF edge of the sixth kept sample and ends on the last FREF edge that the CKV edges cover, which is six reference periods in each run so far. `loop_phase.reference_spur` fits the edge count against the edge time with these terms:

| Term | Why |
|---|---|
| Polynomial of second order | the ring's slow drift and the mean frequency |
| A change of slope at each CKR where the fine code changed (from the harness log) | the loop's correction, which moves the frequency only there |
| Sine and cosine at fREF, 2 fREF and 3 fREF | the periodic modulation |

The spur is the level of the fitted modulation at fREF. The fit also gives a bound, the fundamental raised by three standard errors with the residual taken as white. When the bound lies far above the level, the level is not resolved and only the bound means anything.

## Problems met

**A polynomial alone leaves the code steps in the residual.** With a polynomial trend of order 1 to 4 and no slope changes, the residual was up to 0.7 ps rms and the level moved by up to 30 dB with the window and the order (tt -65 to -95 dBc). The fine code changes by 1 to 6 codes at a few CKR edges in the window, and each change bends the phase. A slope change at each code update brings the residual at tt to 0.03 ps rms.

**A slope change at every CKR confuses the fit.** A parabola less its straight segments between equally spaced breaks is a periodic arc at fREF, so a second-order polynomial beside a break at every reference edge can stand in for the modulation. With a break at every CKR, the bound rose to -42 dBc at ss and the level moved by 20 dB between first and second order at ff. Breaks only where the code changed give the same level at first and second order within 3 dB at every corner.

**A phase step at a code change at ss.** At ss the fine code fell from 195 to 191 at the CKR at 41.11 ns, and the next CKV edge came 0.77 ps later than the fit, a step rather than a change of slope. The fit does not take it out, so it stays in the residual (0.17 ps rms) and sets the bound at ss. It is a kick from the switched bank and counts toward the spur, so no step term is fitted.

## Results

Figures from the CKV edges of the `signoff run` of 2026-12-20 that the README quotes, re-read with `cycles.judge` (the bench's own post-processing) on copies of each corner's `cycles_log.txt` and `cycles_waves.txt`. No simulation was run for them, and the re-reading took 2 s of CPU for the three corners. The count and sign figures came out as in that run.

| Corner | Window (ns) | CKV edges | Code updates taken out | fREF, 2 fREF, 3 fREF (dBc) | Residual (ps rms) | Bound (dBc) |
|---|---|---|---|---|---|---|
| tt, N = 10 | 32.60 to 56.60 | 60 | 2 | -78.7, -88.0, -90.2 | 0.034 | -69.3 |
| ss, N = 12 | 32.50 to 56.50 | 72 | 1 | -67.4, -75.5, -80.4 | 0.165 | -55.8 |
| ff, N = 8 | 32.75 to 56.75 | 48 | 5 | -98.6, -96.3, -97.8 | 0.008 | -83.4 |

A fresh stand-alone run, `python benches/cycles.py --corner tt` on 2026-12-20 with the end-time check of the loop decks in place, printed the same count, sign, output phase and `spur_dbc = -78.709`. Its transient stopped at its done flag at 57.27 ns and passed the check, and the bench took 1,924 s of CPU, 1,756 s of it in the transient.

Every level and every bound is more than 20 dB under the specification's limit. The runs are still correcting their offset (the output phase error falls from 0.088 to 0.033 cycles at tt and from 0.113 to 0.008 at ff, and drifts from 0.077 to 0.111 at ss), so the spur of a run that has settled is not shown by them.

The figure is sensitive to the codes in its window. In two ten-cycle runs at ff whose trims came out one code apart (226 and 225), the window held six and four code updates, and the spur read -53.8 and -65.2 dBc, with bounds of -42.1 and -56.2 dBc (note on the regulator start in the loop decks).
