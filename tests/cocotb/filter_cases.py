"""Loop filter cases"""
import math

import cocotb
from cocotb.triggers import Timer

from harness import gain_code

ALPHA = 5 / 32
RHO = 1 / 256
OFFSET = 0.5
PERIOD = 40
GAIN_TOP = 0xFFFF / 16


def reciprocal(period):
    """Return the decoder's 2^20 / T at a whole step."""
    return (2 ** 21 // period + 1) // 2


class Error:
    """A phase error taken apart as the filter takes it, with the decoder's weights.

    The gain enters as NORM_GAIN in U12.4. Pass parts=(base, since_rise) to set the parts
    directly, for errors past the usual range.
    """

    def __init__(self, phe, gain, slip=0, period=PERIOD, parts=None):
        self.gain = gain_code(gain)
        self.slip = slip
        self.reciprocal = reciprocal(period)
        if parts is None:
            self.base = math.floor(phe + slip + OFFSET)
            fraction = self.base + OFFSET - slip - phe
            self.since_rise = round(fraction * 2 * period)
            assert abs(self.since_rise - fraction * 2 * period) < 1e-6, "error off the half-step grid"
        else:
            self.base, self.since_rise = parts
            assert -32 <= self.base < 32 and 0 <= self.since_rise < 512
        self.value = self.base + OFFSET - slip - self.since_rise * self.reciprocal / 2 ** 21
        self.integral_weight = (self.gain * self.reciprocal + 64) >> 7
        self.code_weight = (self.gain * 41 * self.reciprocal + 64) >> 7
        assert self.integral_weight < 1 << 27 and self.code_weight < 1 << 32

    def drive(self, dut):
        dut.base_cycles.value = self.base % 64
        dut.slip.value = self.slip % 4
        dut.since_rise.value = self.since_rise
        dut.integral_weight.value = self.integral_weight
        dut.code_weight.value = self.code_weight
        dut.gain.value = self.gain


async def clock(dut):
    dut.clk.value = 0
    await Timer(2, unit="ns")
    dut.clk.value = 1
    await Timer(2, unit="ns")
    assert dut.fine.value.is_resolvable, "FINE is unknown"
    return int(str(dut.fine.value), 2)


async def preset(dut, code, error):
    """Reset, then load the integrator with a preset code."""
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.load.value = 0
    dut.enable.value = 0
    dut.preset_code.value = code
    error.drive(dut)
    await Timer(1, unit="ns")
    assert int(str(dut.fine.value), 2) == 256, "reset code is not mid"
    dut.rst_n.value = 1
    dut.load.value = 1
    assert await clock(dut) == code, "preset code not loaded"
    dut.load.value = 0
    dut.enable.value = 1


async def run(dut, error, cycles):
    error.drive(dut)
    return [await clock(dut) for _ in range(cycles)]


async def check_steps(dut, gain, phe, start=300, cycles=40):
    """Hold a constant error and compare every code with the linear filter."""
    error = Error(phe, gain)
    await preset(dut, start, error)
    codes = await run(dut, error, cycles)
    for k, code in enumerate(codes):
        exact = start - gain * error.value * (ALPHA + (k + 1) * RHO)
        assert abs(code - exact) <= 0.5 + 1e-3, f"cycle {k}: FINE {code}, expected {exact:.3f}"
    first = codes[0] - start
    later = (codes[-1] - codes[0]) / (len(codes) - 1)
    dut._log.info("G %.2f, PHE %+.4f: first step %+d (expected %+.2f), then %+.3f a cycle "
                  "(expected %+.3f)", gain, error.value, first, -gain * error.value * (ALPHA + RHO),
                  later, -gain * error.value * RHO)
    assert abs(later + gain * error.value * RHO) <= 1.0 / (len(codes) - 1) + 1e-3


async def hold_rail(dut, error, rail, cycles):
    """Drive an error that saturates FINE and check that it stays on the rail."""
    await preset(dut, 256, error)
    codes = await run(dut, error, cycles)
    assert all(code == rail for code in codes), f"FINE left the rail at {rail} or wrapped: {codes[:8]}"
    return codes


async def release(dut, back, held, slip):
    """Reverse the error and check that FINE leaves the rail from the clamped integrator.

    The slip of the last sample on the rail reaches the integrator with this sample.
    """
    gain = back.gain / 16
    code = (await run(dut, back, 1))[0]
    exact = held + slip * gain * RHO - gain * back.value * (ALPHA + RHO)
    dut._log.info("PHE reversed to %+.4f: FINE %d, expected %.2f from the integrator at %.0f",
                  back.value, code, exact, held)
    assert abs(code - exact) <= 0.5 + 1e-3, "integrator wound up beyond the rail"


@cocotb.test()
async def sign_and_gain(dut):
    """A constant error moves FINE by G(alpha + rho)PHE, then by G rho PHE a cycle."""
    for gain, phe in ((300.0, 0.5), (600.0, 0.5), (300.0, -0.5), (750.0, 0.125)):
        await check_steps(dut, gain, phe)


@cocotb.test()
async def gain_2600(dut):
    """At G = 2600, the least the slowest fine gain needs, both signs step as the linear filter."""
    for phe in (0.125, -0.125, 0.0125):
        await check_steps(dut, 2600.0, phe)


@cocotb.test()
async def top_gain(dut):
    """Near and at the top of U12.4, the codes step without wrap and the extremes saturate.

    At G = 4095.94 and T = 8 steps the weights are the largest the decoder forms, and
    the parts of the error are pushed to the ends of their ranges.
    """
    for phe in (0.0625, -0.0625):
        await check_steps(dut, 4000.0, phe)
    for phe in (0.025, -0.025):
        await check_steps(dut, GAIN_TOP, phe)

    # Take the code sum to its largest in each direction
    extremes = (
        (Error(None, GAIN_TOP, slip=-1, period=8, parts=(31, 0)), 0, 0.0),
        (Error(None, GAIN_TOP, slip=1, period=8, parts=(-32, 511)), 511, 512 - 2 ** -26),
    )
    for error, rail, held in extremes:
        await hold_rail(dut, error, rail, 20)
        dut._log.info("base %+d, slip %+d, %.1f steps since the edge at T = 8: PHE %+.3f held "
                      "FINE at %d for 20 cycles", error.base, error.slip, error.since_rise / 2,
                      error.value, rail)
        back = Error(0.25 if rail == 511 else -0.25, GAIN_TOP, period=8)
        await release(dut, back, held, error.slip)


@cocotb.test()
async def saturation(dut):
    """FINE saturates at 0 and 511 without wrapping and leaves the rail at once.

    The integrator is held within [0, 512), so on the way back the code starts from
    0 or from just under 512.
    """
    gain = 1000.0
    for phe, rail, held in ((4.0, 0, 0.0), (-4.0, 511, 512 - 2 ** -26)):
        error = Error(phe, gain)
        await preset(dut, 256, error)
        codes = await run(dut, error, 60)
        assert codes[0] == rail, f"first code {codes[0]}, expected the rail at {rail}"
        assert all(code == rail for code in codes), "FINE left the rail or wrapped"
        dut._log.info("PHE %+.1f held FINE at %d for %d cycles", phe, rail, len(codes))

        back = Error(-phe / 16, gain)
        release = await run(dut, back, 1)
        exact = held - gain * back.value * (ALPHA + RHO)
        dut._log.info("PHE reversed to %+.2f: FINE %d, expected %.2f from the integrator at %.0f",
                      back.value, release[0], exact, held)
        assert abs(release[0] - exact) <= 0.5 + 1e-3, "integrator wound up beyond the rail"


@cocotb.test()
async def small_error_integrates(dut):
    """One TDC step of error at the lowest gain is not lost in the integrator."""
    gain = 200.0
    error = Error(1 / PERIOD, gain)
    await preset(dut, 256, error)
    codes = await run(dut, error, 400)
    exact = 256 - gain * error.value * (ALPHA + len(codes) * RHO)
    dut._log.info("PHE %.4f at G %.0f for %d cycles: FINE %d, expected %.2f",
                  error.value, gain, len(codes), codes[-1], exact)
    assert abs(codes[-1] - exact) <= 0.5 + 1e-3


@cocotb.test()
async def split_error(dut):
    """The same error with the slip, the base and the TDC fraction in other proportions."""
    gain = 400.0
    cases = [(0.0, 1), (2.0, -1), (-0.9125, 0), (-0.25, 0), (-0.0875, -1), (-0.0875, 1), (-0.0875, 0)]
    for phe, slip in cases:
        error = Error(phe, gain, slip)
        await preset(dut, 256, error)
        codes = await run(dut, error, 3)
        for k, code in enumerate(codes):
            exact = 256 - gain * error.value * (ALPHA + (k + 1) * RHO)
            assert abs(code - exact) <= 0.5 + 1e-3, f"cycle {k}: FINE {code}, expected {exact:.3f}"
        dut._log.info("base %+d, slip %+d, %.1f steps since the edge: PHE %+.4f, FINE %s, "
                      "expected %.2f after 3 cycles", error.base, slip, error.since_rise / 2,
                      error.value, codes, exact)
