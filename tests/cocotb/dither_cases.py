"""PHASE_OFFSET dither cases"""
import sys
from pathlib import Path

import cocotb

from edge_train import PHASE_LSB, counter_value, signed_cycles, tdc_word
from harness import drive_defaults, gain_code, run_samples, start

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from model.loop import Dither  # noqa: E402

N = 10
PERIOD_STEPS = 40
SAMPLES = 96
GAIN = 4000.0
START_PHASE = 17.51

# Half a step of a 40-step period in 2^-12 cycle: (2^20 / 40 rounded, plus 256) >> 9
HALF_STEP = 51


def held_phase_inputs(count=SAMPLES):
    """Samples whose phase advances by exactly N, so PHE stays at one value without dither."""
    inputs = []
    for k in range(count):
        phase = START_PHASE + k * N
        inputs.append((tdc_word(phase, PERIOD_STEPS), counter_value(phase)))
    return inputs


async def run(dut, dither):
    drive_defaults(dut, n=N, period=PERIOD_STEPS * 256, gain=GAIN, fine=256, dither=dither)
    await start(dut)
    return await run_samples(dut, held_phase_inputs())


def expected_dither(count):
    """The model's dither in 2^-12 cycle at each sample, one sample behind the LFSR."""
    dither = Dither()
    values = [0] + [round(dither() * 2 * HALF_STEP) for _ in range(count - 1)]
    return values


@cocotb.test()
async def dither_follows_the_lfsr(dut):
    """With DITHER high, PHE differs from the undithered run by -1/2, 0 or +1/2 TDC step, in the
    order of the model's LFSR, and never otherwise."""
    plain = [signed_cycles(r["PHE"]) for r in await run(dut, 0)]
    dithered = [signed_cycles(r["PHE"]) for r in await run(dut, 1)]
    difference = [round((d - p) / PHASE_LSB) for d, p in zip(dithered, plain)]
    expected = expected_dither(len(difference))
    dut._log.info("PHE without dither %.4f to %.4f cycles", min(plain), max(plain))
    dut._log.info("first differences %s, expected %s", difference[:12], expected[:12])
    assert len(set(plain)) == 1, "PHE moved without dither"
    assert set(difference) == {-HALF_STEP, 0, HALF_STEP}
    assert difference == expected


@cocotb.test()
async def filter_takes_the_dither_with_phe(dut):
    """FINE moves with the dither as the PI filter of the dithered PHE would move it, which fails
    by 8 to 16 LSB when the filter's offset takes the dither one sample early or late."""
    plain = await run(dut, 0)
    dithered = await run(dut, 1)
    gain = gain_code(GAIN)
    integral = 0
    worst = 0.0
    for k, (p, d) in enumerate(zip(plain, dithered)):
        change = signed_cycles(d["PHE"]) - signed_cycles(p["PHE"])
        step = round(change / PHASE_LSB)
        expected = -(integral + 41 * 4 * gain * step) / 2 ** 26
        integral += 4 * gain * step
        error = d["FINE"] - p["FINE"] - expected
        worst = max(worst, abs(error))
    fines = [d["FINE"] for d in dithered]
    dut._log.info("FINE with dither %d to %d, largest difference from the filter of the dither: %.2f LSB",
                  min(fines), max(fines), worst)
    assert 0 < min(fines) and max(fines) < 511, "FINE reached a rail"
    assert worst <= 1.5
