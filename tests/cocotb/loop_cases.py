"""Closed loop around a z-domain oscillator"""
import cocotb

from edge_train import PF, Dco, counter_value, ideal_loop, signed_cycles, tdc_word
from harness import cycle, drive_defaults, start

F_REF = 250e6
CYCLES = 200
HOLD = 32
ACQUIRE = 40

# N, oscillator at mid code (Hz), gain (Hz per LSB), TDC step (s), starting CKV phase (cycles)
CASES = [
    (10, 2.504e9, -0.5e6, 10e-12, 3.25),
    (8, 1.9975e9, -0.4e6, 12e-12, 5.75),
    (12, 3.0025e9, -0.6e6, 7e-12, 0.25),
    (8, 2.003e9, -0.097e6, 10e-12, 4.75),
]


def sample(dco, tdc_step):
    steps = 1 / (dco.frequency(dco.code) * tdc_step)
    return tdc_word(dco.phase, steps), counter_value(dco.phase)


async def settle(dut, n, f_mid, gain_hz, tdc_step, start_phase):
    gain = F_REF / abs(gain_hz)
    step = 1 / (f_mid * tdc_step)
    drive_defaults(dut, preset_en=1, coarse=32, fine=256, period=round(256 * step), n=n,
                   gain=gain, acq=1)
    dco = Dco(F_REF, f_mid, gain_hz, phase=start_phase)
    lock_code = 256 + (n * F_REF - f_mid) / gain_hz
    expected_first = 0.5 - start_phase % 1
    dut._log.info("N %d, K %.2f MHz per LSB, NORM_GAIN %.1f, lock code %.1f, TDC step %.0f ps, "
                  "first error %+.2f", n, gain_hz / 1e6, gain, lock_code, tdc_step * 1e12, expected_first)

    await start(dut)
    outputs = await cycle(dut, *sample(dco, tdc_step))
    dco.advance(outputs["FINE"])

    trace = []
    for k in range(CYCLES):
        dut.ACQ.value = 1 if k < ACQUIRE else 0
        outputs = await cycle(dut, *sample(dco, tdc_step))
        assert outputs["SAMPLE_VALID"] == 1
        trace.append((signed_cycles(outputs["PHE"]), outputs["FINE"], outputs["EPS"] / 2 ** PF))
        if k % 16 == 0:
            dut._log.info("cycle %3d: PHE %+.4f, FINE %d, eps %.4f", k, *trace[-1])
        dco.advance(outputs["FINE"])

    first_phe, first_fine, _ = trace[0]
    assert abs(first_phe - expected_first) <= 1 / step + 2 ** -PF, f"first PHE {first_phe:.4f}"
    assert (first_fine < 256) == (first_phe > 0), "the first code moved the wrong way"

    settled = None
    run = 0
    for k, (phe, _, _) in enumerate(trace):
        run = run + 1 if abs(phe) < 1 / step else 0
        if run == HOLD:
            settled = k - HOLD + 1
            break
    dut._log.info("|PHE| under one TDC step for %d cycles from cycle %s", HOLD, settled)
    assert settled is not None, f"PHE did not settle in {CYCLES} cycles"

    ideal = ideal_loop(Dco(F_REF, f_mid, gain_hz, phase=start_phase), n, gain, first_phe, 256, CYCLES)
    worst = max(abs(t[0] - e) for t, e in zip(trace, ideal))
    dut._log.info("largest PHE difference from the unquantised loop: %.4f cycles, %.2f TDC steps",
                  worst, worst * step)
    assert worst <= 2 / step, "the logic departs from the linear loop by more than two TDC steps"

    tail = trace[-HOLD:]
    mean_fine = sum(t[1] for t in tail) / len(tail)
    mean_eps = sum(t[2] for t in tail) / len(tail)
    dut._log.info("last %d cycles: mean FINE %.2f (lock code %.2f), mean eps %.4f",
                  HOLD, mean_fine, lock_code, mean_eps)
    assert abs(mean_fine - lock_code) <= 2
    assert abs(mean_eps - 0.5) <= 2 / step
    assert all(abs(t[0]) < 1 / step for t in tail)


@cocotb.test()
async def settles_from_quarter_cycle(dut):
    """A 0.25-cycle initial error of either sign settles under one TDC step at N = 8, 10 and 12,
    and at N = 8 with the smallest fine gain, 0.097 MHz per LSB (NORM_GAIN 2577)."""
    for case in CASES:
        await settle(dut, *case)
