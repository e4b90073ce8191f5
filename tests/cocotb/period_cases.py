"""Period estimate and fraction cases"""
import cocotb

from edge_train import PF, tdc_word, word_from_bits
from harness import drive_defaults, gain_code, run_samples, start

SCALE = 256
DEFAULT_PERIOD = 40 * SCALE
GAIN_TOP = 0xFFFF / 16


AVERAGE_BITS = 10


def averaged(average, measured):
    """Move a U8.18 average by 1/1024 of the error, rounded, as the decoder keeps it."""
    return average + (((measured << AVERAGE_BITS) - average + (1 << (AVERAGE_BITS - 1))) >> AVERAGE_BITS)


def edges_word(rise=(), fall=(), nt=80):
    """Build a word from rising and falling edge positions going up in k."""
    marks = sorted([(k, 0) for k in rise] + [(k, 1) for k in fall])
    level = 1 - marks[0][1] if marks else 1
    bits = []
    for k in range(nt):
        for position, value in marks:
            if position == k:
                level = value
        bits.append(level)
    return word_from_bits(bits)


@cocotb.test()
async def pairs_give_the_period(dut):
    """Words with two rising edges load T, then average it over 1,024 pairs, which takes 63%
    of a step from 36 to 44 steps in 1,024 samples."""
    drive_defaults(dut, preset_en=0)
    await start(dut)
    inputs = [(tdc_word(0.3 + 0.02 * k, 36), 0) for k in range(4)]
    inputs += [(tdc_word(0.3 + 0.02 * (k % 10), 44), 0) for k in range(1100)]
    results = await run_samples(dut, inputs)
    periods = [r["PERIOD"] for r in results]
    dut._log.info("unseeded estimate after the first pair: %.3f steps, expected 36", periods[0] / SCALE)
    assert periods[0] == 36 * SCALE

    average = 36 * SCALE << AVERAGE_BITS
    for k, period in enumerate(periods[4:]):
        average = averaged(average, 44 * SCALE)
        assert period == average >> AVERAGE_BITS, \
            f"sample {k + 4}: PERIOD {period / SCALE}, expected {(average >> AVERAGE_BITS) / SCALE}"
    moved = (periods[4 + 1024] - 36 * SCALE) / (8 * SCALE)
    dut._log.info("estimate after a step to 44 steps: %.3f after 1 sample, %.3f after 1,024 (%.1f%% of the "
                  "step), %.3f after 1,100", periods[4] / SCALE, periods[4 + 1024] / SCALE, 100 * moved,
                  periods[-1] / SCALE)
    assert abs(moved - (1 - 1 / 2.718281828)) < 0.01


@cocotb.test()
async def alternating_spacings_give_a_fraction(dut):
    """Pairs 41 and 42 steps apart in turn move a 40-step estimate to 41.5 steps, which an
    average of whole spacings reaches only when the spacings alternate."""
    drive_defaults(dut, preset_en=1, period=40 * SCALE)
    await start(dut)
    inputs = [(edges_word(rise=[10, 51 + k % 2], fall=[30]), 0) for k in range(6000)]
    results = await run_samples(dut, inputs)
    final = results[-1]["PERIOD"] / SCALE
    dut._log.info("estimate after 6,000 alternating pairs: %.3f steps", final)
    assert abs(final - 41.5) < 0.02


@cocotb.test()
async def single_edges_hold(dut):
    """Words with one edge of each polarity, or one edge only, hold the estimate."""
    drive_defaults(dut, preset_en=1, period=38 * SCALE)
    await start(dut)
    inputs = [(edges_word(rise=[12]), 0),
              (edges_word(fall=[30]), 0),
              (edges_word(rise=[20], fall=[50]), 0),
              (edges_word(fall=[5], rise=[25]), 0),
              (0, 0),
              ((1 << 80) - 1, 0)]
    results = await run_samples(dut, inputs)
    periods = [r["PERIOD"] for r in results]
    dut._log.info("estimate over %d words without a pair: %s steps",
                  len(periods), ", ".join(f"{p / SCALE:.2f}" for p in periods))
    assert all(p == 38 * SCALE for p in periods)


@cocotb.test()
async def short_estimate_while_held(dut):
    """While held, a word with no pair that shows the estimate too short loads twice the spacing of
    its rising and falling edges, and a word that allows the estimate keeps it. Without HOLD the
    same words keep the estimate."""
    words = [(edges_word(fall=[22], rise=[54]), 0),
             (edges_word(fall=[22], rise=[54]), 0),
             (edges_word(rise=[30], fall=[63]), 0)]
    for hold, expected in ((1, [64, 64, 64]), (0, [43, 43, 43])):
        drive_defaults(dut, preset_en=1, period=43 * SCALE)
        await start(dut)
        dut.HOLD.value = hold
        results = await run_samples(dut, words)
        periods = [r["PERIOD"] / SCALE for r in results]
        dut._log.info("HOLD %d, 43-step preset, rising edge 54 and falling edge 22 steps back: %s steps",
                      hold, ", ".join(f"{p:.2f}" for p in periods))
        assert periods == expected


@cocotb.test()
async def bubbles_and_both_polarities(dut):
    """A single bubble leaves the pair intact, and both pairs are averaged."""
    drive_defaults(dut, preset_en=0)
    await start(dut)
    clean = tdc_word(0.1, 40)
    bubbled = clean ^ (1 << 30) ^ (1 << 52)
    uneven = edges_word(rise=[4, 44], fall=[23, 62])
    results = await run_samples(dut, [(bubbled, 0)])
    dut._log.info("bubbled word: %.2f steps, expected 40", results[0]["PERIOD"] / SCALE)
    assert results[0]["PERIOD"] == 40 * SCALE

    drive_defaults(dut, preset_en=0)
    await start(dut)
    results = await run_samples(dut, [(uneven, 0)])
    dut._log.info("rising pair 40 and falling pair 39: %.2f steps, expected 39.5",
                  results[0]["PERIOD"] / SCALE)
    assert results[0]["PERIOD"] == 39.5 * SCALE


@cocotb.test()
async def fraction_from_edges(dut):
    """eps is 1 - dtr / T from the rising edge, or from a falling edge and T / 2."""
    drive_defaults(dut, preset_en=1, period=40 * SCALE)
    await start(dut)
    cases = [(edges_word(rise=[10], fall=[30]), 0.75, "rising edge at 10"),
             (edges_word(rise=[30], fall=[10]), 0.25, "rising edge at 30"),
             (edges_word(fall=[5]), 0.375, "falling edge at 5 only"),
             (edges_word(fall=[15]), 0.125, "falling edge at 15 only")]
    results = await run_samples(dut, [(word, 0) for word, _, _ in cases])
    for (word, expected, label), result in zip(cases, results):
        eps = result["EPS"] / 2 ** PF
        dut._log.info("%s with T = 40: eps %.4f, expected %.4f", label, eps, expected)
        assert abs(eps - expected) <= 2 ** -PF


@cocotb.test()
async def weights_at_high_gain(dut):
    """The decoder's filter weights G R / 2^7 and 41 G R / 2^7 (G in U12.4) hold their full
    value up to the top of U12.4 and the shortest period."""
    for gain, period in ((2600.0, 40), (GAIN_TOP, 8), (GAIN_TOP, 127), (200.0, 8)):
        drive_defaults(dut, preset_en=1, period=period * SCALE, gain=gain)
        await start(dut)
        await run_samples(dut, [(0, 0)] * 4)
        reciprocal = (2 ** 21 // period + 1) // 2
        code = gain_code(gain)
        expected = ((code * reciprocal + 64) >> 7, (code * 41 * reciprocal + 64) >> 7)
        weights = (int(dut.decoder.integral_weight.value), int(dut.decoder.code_weight.value))
        dut._log.info("G %.2f, T %d: weights %d and %d, expected %d and %d",
                      gain, period, *weights, *expected)
        assert weights == expected
