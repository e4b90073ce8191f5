"""Gain normalisation cases"""
import math

import cocotb

from ring_model import F_REF, LinearRing, Ring, Trials, band_sum, reset

N = 10
EDGE_LIMIT = 2 * 39 + 2 * 23 + 40
STEP_S = 10e-12
JUMPS = {12: 1, 40: -1, 41: 1, 76: -1, 90: 1}


def period_code(ring, codes):
    """Period estimate in 1/256 TDC step that the decoder would hold at these codes."""
    return round(256 / (ring.frequency(*codes) * STEP_S))


async def normalise(dut, ring, band, nominal, jumps=None, step=None):
    """Run one normalisation and return its outputs."""
    trials = Trials(dut, ring, step=step, jumps=jumps)
    codes = lambda: (int(dut.coarse.value), int(dut.fine.value))
    dut.period.value = period_code(ring, (band, 256))
    dut.load.value = 0
    await reset(dut)
    dut.n.value = N
    dut.band.value = band
    dut.band_sum.value = band_sum(ring, band)
    dut.nominal_gain.value = round(nominal * 16)
    await trials.edge(codes)
    dut.start.value = 1
    await trials.edge(codes)
    dut.start.value = 0
    for edges in range(EDGE_LIMIT):
        await trials.edge(codes)
        dut.period.value = period_code(ring, codes())
        if int(dut.done.value):
            return {
                "edges": edges + 1,
                "fail": int(dut.fail.value),
                "gain": int(dut.gain.value) / 16,
                "preset": int(dut.preset.value),
                "first": int(dut.first_q.value),
                "valid": int(dut.step_valid.value),
                "below": int(dut.step_below.value),
                "above": int(dut.step_above.value),
                "codes": codes(),
                "period": int(dut.period_preset.value) / 256,
            }
    raise AssertionError(f"gain normalisation gave no done in {EDGE_LIMIT} edges")


@cocotb.test()
async def linear_gain(dut):
    """Fine gains of 0.097, 0.25 and 0.5 MHz per LSB with count errors inside and at the ends
    of the trials: NORM_GAIN within 0.5%, the preset within one LSB and both steps within
    one LSB of the band spacing."""
    for gain_hz, nominal, offset in ((0.097e6, 1000, 0.3), (0.25e6, 3000, -0.4), (0.5e6, 500, 0.1)):
        top = N * F_REF + gain_hz * (20 * 0.6 * 512 + offset * 0.6 * 512)
        ring = LinearRing(f_mid_top=top, gain_hz=gain_hz)
        band = ring.nearest_band(N * F_REF)
        result = await normalise(dut, ring, band, nominal, jumps=JUMPS)
        expected = F_REF / gain_hz
        code = ring.code_at(band, N * F_REF)
        error = result["gain"] / expected - 1
        dut._log.info("K %.3f MHz/LSB, band %d: NORM_GAIN %.2f, expected %.2f (%+.3f%%), preset %d "
                      "for %.2f, steps %d and %d for %.1f, %d edges", gain_hz / 1e6, band,
                      result["gain"], expected, 100 * error, result["preset"], code, result["below"],
                      result["above"], ring.band_step, result["edges"])
        assert not result["fail"]
        assert abs(error) < 0.005
        assert abs(result["preset"] - code) <= 1
        assert result["valid"] == 3
        assert abs(result["below"] - ring.band_step) <= 1 and abs(result["above"] - ring.band_step) <= 1
        assert result["codes"] == (band, result["preset"]), "codes not left at the band and preset"


@cocotb.test()
async def period_at_the_target(dut):
    """The period preset is the trials' mean period scaled to the target within 0.25%, with
    first codes on both sides of the target and more than 1% from it."""
    target_period = 1 / (N * F_REF * STEP_S)
    offsets = []
    for gain_hz, nominal, offset in ((0.5e6, 2000, 0.3), (0.5e6, 2000, -0.3), (0.25e6, 3000, -0.4)):
        top = N * F_REF + gain_hz * (20 * 0.6 * 512 + offset * 0.6 * 512)
        ring = LinearRing(f_mid_top=top, gain_hz=gain_hz)
        band = ring.nearest_band(N * F_REF)
        result = await normalise(dut, ring, band, nominal)
        first = 1 / (ring.frequency(band, result["first"]) * STEP_S)
        error = result["period"] / target_period - 1
        offsets.append(first / target_period - 1)
        dut._log.info("K %.3f MHz/LSB: first code %d runs at %.3f steps, period preset %.3f for %.3f (%+.3f%%)",
                      gain_hz / 1e6, result["first"], first, result["period"], target_period, 100 * error)
        assert abs(error) < 0.0025
    assert min(offsets) < -0.01 and max(offsets) > 0.01, "first codes do not test the scaling in both signs"


@cocotb.test()
async def quantised_gain(dut):
    """With a 1/37-cycle TDC, NORM_GAIN stays within 1.5% of the fine gain, and within 0.75%
    rms, at 0.097, 0.25 and 0.5 MHz per LSB and five positions of the target within a fine
    step."""
    errors = []
    for gain_hz, nominal in ((0.097e6, 2577), (0.25e6, 1000), (0.5e6, 500)):
        for position in (0.0, 0.2, 0.4, 0.6, 0.8):
            top = N * F_REF + gain_hz * (20 * 0.6 * 512 + position)
            ring = LinearRing(f_mid_top=top, gain_hz=gain_hz)
            band = ring.nearest_band(N * F_REF)
            result = await normalise(dut, ring, band, nominal, step=1 / 37)
            error = result["gain"] / (F_REF / gain_hz) - 1
            errors.append(error)
            dut._log.info("K %.3f MHz/LSB, position %.1f: NORM_GAIN %.2f (%+.2f%%)", gain_hz / 1e6, position,
                          result["gain"], 100 * error)
    worst = max(abs(error) for error in errors)
    rms = math.sqrt(sum(error * error for error in errors) / len(errors))
    dut._log.info("NORM_GAIN error with the quantised TDC: %.2f%% largest, %.2f%% rms", 100 * worst, 100 * rms)
    assert worst < 0.015
    assert rms < 0.0075


@cocotb.test()
async def gain_at_the_preset(dut):
    """On a ring whose gain varies with its load, the gain is the local one at the first
    preset within 0.5%, and the preset is within two LSBs of the target's code."""
    for n_target, nominal in ((N * F_REF, 1000), (N * F_REF * 1.004, 4000)):
        shifted = Ring(f_top=3.15e9 * N * F_REF / n_target, f_bottom=1.9e9 * N * F_REF / n_target)
        band = shifted.nearest_band(N * F_REF)
        result = await normalise(dut, shifted, band, nominal, jumps=JUMPS)
        local = F_REF / shifted.slope(band, result["first"])
        at_preset = F_REF / shifted.slope(band, result["preset"])
        code = shifted.code_at(band, N * F_REF)
        dut._log.info("band %d: first code %d, NORM_GAIN %.2f, local %.2f (%+.3f%%), at the preset %.2f "
                      "(%+.3f%%), preset %d for %.2f", band, result["first"], result["gain"], local,
                      100 * (result["gain"] / local - 1), at_preset, 100 * (result["gain"] / at_preset - 1),
                      result["preset"], code)
        assert not result["fail"]
        assert abs(result["gain"] / local - 1) < 0.005
        assert abs(result["preset"] - code) <= 2


@cocotb.test()
async def lasting_count_jumps(dut):
    """A count one cycle off for 12 samples, starting anywhere across the slow trial's training
    and the fast trial's start, as when FREF sits between the retimer's decision and the TDC's
    sampling instant, leaves NORM_GAIN within 0.5% of the fine gain."""
    gain_hz = 0.25e6
    top = N * F_REF + gain_hz * (20 * 0.6 * 512 - 0.4 * 0.6 * 512)
    ring = LinearRing(f_mid_top=top, gain_hz=gain_hz)
    band = ring.nearest_band(N * F_REF)
    expected = F_REF / gain_hz
    for sign in (1, -1):
        for start in list(range(2, 16)) + list(range(40, 52, 2)):
            jumps = {index: sign for index in range(start, start + 12)}
            result = await normalise(dut, ring, band, 3000, jumps=jumps)
            error = result["gain"] / expected - 1
            dut._log.info("count %+d from FREF %d to %d: NORM_GAIN %.2f (%+.3f%%)", sign, start, start + 11,
                          result["gain"], 100 * error)
            assert not result["fail"]
            assert abs(error) < 0.005


@cocotb.test()
async def gain_threshold(dut):
    """Fine gains of 58 and 66 kHz per LSB, in both orders, give phase differences of about 1,946
    and 2,215 over the two 32-cycle trials. The first is under the 2,049 that U12.4 can normalise
    and fails, and the second passes with NORM_GAIN within 0.5% of the fine gain."""
    for gain_hz in (0.058e6, 0.066e6, 0.058e6):
        ring = LinearRing(f_mid_top=N * F_REF + gain_hz * 20 * 0.6 * 512, gain_hz=gain_hz)
        band = ring.nearest_band(N * F_REF)
        result = await normalise(dut, ring, band, 3800, jumps=JUMPS)
        difference = 2 ** 23 * gain_hz / F_REF
        dut._log.info("K %.3f MHz/LSB, D about %.0f: fail %d, NORM_GAIN %.2f", gain_hz / 1e6, difference,
                      result["fail"], result["gain"])
        if difference < 2049:
            assert result["fail"] == 1, "a gain under the threshold passed"
        else:
            assert result["fail"] == 0, "a gain over the threshold failed"
            assert abs(result["gain"] / (F_REF / gain_hz) - 1) < 0.005


@cocotb.test()
async def no_gain_fails(dut):
    """A fine bank that does not move the frequency raises fail."""
    ring = LinearRing(f_mid_top=N * F_REF, gain_hz=0.0)
    result = await normalise(dut, ring, 0, 1000)
    dut._log.info("fine gain 0: fail %d after %d edges", result["fail"], result["edges"])
    assert result["fail"] == 1
