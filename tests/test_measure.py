"""Measurement library tests"""
from pathlib import Path

import numpy as np
import pytest

from basalt_tick import measure

CASES = Path(__file__).resolve().parent / "cases"

PS = 1e-12
CARRIER = 2.5e9
TONE = 100e6


def clock(count, frequency=CARRIER, start=37e-12):
    return start + np.arange(count) / frequency


def modulated(count, peak_to_peak, tone=TONE, phase=0.4, frequency=CARRIER):
    times = clock(count, frequency)
    return times + 0.5 * peak_to_peak * np.sin(2 * np.pi * tone * (times - times[0]) + phase)


def decay(times, amplitude, tau):
    return amplitude * np.exp(-(times - times[0]) / tau)


# crossings

def sine_wave(frequency=CARRIER, step=1e-12, stop=4e-9, swing=0.7):
    t = np.arange(0, stop, step)
    return t, 0.5 * swing * (1 + np.sin(2 * np.pi * frequency * t))


def test_crossings_rising_sine():
    t, v = sine_wave()
    edges = measure.crossings(t, v, 0.35)
    expected = np.arange(1, 10) / CARRIER
    print(f"rising edges {edges.size}, first {edges[0] / PS:.4f} ps")
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 0.01 * PS


def test_crossings_falling_sine():
    t, v = sine_wave()
    edges = measure.crossings(t, v, 0.35, rising=False)
    expected = (np.arange(10) + 0.5) / CARRIER
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 0.01 * PS


def test_crossings_level_away_from_middle():
    # Trapezoid 0 to 0.7 V with 100 ps ramps, rising from 200 ps
    t = np.arange(0, 1e-9, 1e-12)
    v = np.interp(t, [0, 200e-12, 300e-12, 600e-12, 700e-12, 1e-9], [0, 0, 0.7, 0.7, 0, 0])
    rising = measure.crossings(t, v, 0.21)
    falling = measure.crossings(t, v, 0.21, rising=False)
    print(f"trapezoid rising {rising / PS} ps, falling {falling / PS} ps")
    assert rising == pytest.approx([230e-12], abs=0.01 * PS)
    assert falling == pytest.approx([670e-12], abs=0.01 * PS)


def test_crossings_take_last_pass_of_ringing_edge():
    # Edge rises past the level, dips back inside the band, then rises on
    t = np.arange(0, 400e-12, 0.5e-12)
    v = np.interp(t, [0, 100e-12, 110e-12, 150e-12, 400e-12], [0, 0.40, 0.30, 0.70, 0.70])
    edges = measure.crossings(t, v, 0.35)
    assert edges == pytest.approx([115e-12], abs=0.01 * PS)


def test_crossings_ignore_ripple_near_level():
    # Square wave with a 40 mV glitch across the level in every high and low phase
    t = np.arange(0, 4e-9, 1e-12)
    phase = np.mod(t * CARRIER, 1.0)
    v = np.where(phase < 0.5, 0.7, 0.0)
    v = np.convolve(v, np.ones(15) / 15, mode="same")
    glitch = (np.abs(phase - 0.25) < 0.01) | (np.abs(phase - 0.75) < 0.01)
    v = np.where(glitch, 0.35 + np.where(phase < 0.5, -0.02, 0.02), v)
    edges = measure.crossings(t, v, 0.35)
    assert edges.size == 9
    assert np.allclose(np.diff(edges), 1 / CARRIER, atol=1.5 * PS)
    assert measure.crossings(t, v, 0.35, hysteresis=0.01).size > 9


@pytest.mark.parametrize("t, v, level", [
    ([], [], 0.35),
    ([0, 1e-12, 2e-12], [0, 0.7], 0.35),
    ([0, 2e-12, 1e-12], [0, 0.7, 0], 0.35),
    ([0, 1e-12, 1e-12], [0, 0.7, 0], 0.35),
    ([0, 1e-12, 2e-12], [0, np.nan, 0], 0.35),
    ([0, 1e-12, 2e-12], [0.3, 0.3, 0.3], 0.35),
    ([0, 1e-12, 2e-12], [0, 0.7, 0], np.nan),
    ([0, 1e-12, 2e-12], ["low", "high", "low"], 0.35),
    ([[0, 1e-12], [2e-12, 3e-12]], [[0, 0.7], [0, 0.7]], 0.35),
])
def test_crossings_garbled(t, v, level):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level)


# frequency

def test_frequency_known():
    value = measure.frequency(clock(200))
    print(f"frequency {value / 1e9:.9f} GHz")
    assert value == pytest.approx(CARRIER, rel=1e-9)


def test_frequency_with_jitter():
    rng = np.random.default_rng(7)
    edges = clock(500, 2.0e9) + rng.normal(0, 0.5 * PS, 500)
    assert measure.frequency(edges) == pytest.approx(2.0e9, rel=1e-5)


@pytest.mark.parametrize("edges", [
    [],
    [1e-9],
    [1e-9, 1.4e-9, 1.2e-9, 1.6e-9],
    [1e-9, 1.4e-9, 1.4e-9, 1.8e-9],
    [1e-9, np.inf, 1.8e-9],
    [0.0, 0.4e-9, 0.8e-9, 1.6e-9, 2.0e-9],
    [0.0, 0.4e-9, 0.5e-9, 0.8e-9, 1.2e-9],
    None,
])
def test_frequency_garbled(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


# tie

def test_tie_returns_known_error():
    rng = np.random.default_rng(3)
    error = rng.normal(0, 1 * PS, 100)
    index = np.arange(100)
    error -= np.polyval(np.polyfit(index, error, 1), index)
    result = measure.tie(clock(100) + error)
    assert np.max(np.abs(result - error)) < 1e-4 * PS


def test_tie_late_edge_is_positive():
    edges = clock(10)
    edges[4] += 2 * PS
    result = measure.tie(edges, frequency=CARRIER)
    print(f"late edge tie {result[4] / PS:.3f} ps, others {result[0] / PS:.3f} ps")
    assert result[4] == pytest.approx(1.8 * PS, abs=1e-6 * PS)
    assert result[0] == pytest.approx(-0.2 * PS, abs=1e-6 * PS)


def test_tie_at_given_frequency_shows_offset():
    result = measure.tie(clock(101), frequency=CARRIER * (1 + 1e-3))
    expected = np.arange(101) * 0.4e-9 * 1e-3 / (1 + 1e-3)
    expected -= expected.mean()
    assert np.max(np.abs(result - expected)) < 1e-4 * PS


@pytest.mark.parametrize("frequency", [0, -2.5e9, np.nan, "fast"])
def test_tie_garbled_frequency(frequency):
    with pytest.raises(ValueError):
        measure.tie(clock(20), frequency=frequency)


def test_tie_missing_edge():
    edges = np.delete(clock(20), 7)
    with pytest.raises(ValueError):
        measure.tie(edges)


# tone_jitter_pp

def test_tone_pp_with_exponential_drift():
    edges = modulated(100, 3.00 * PS)
    edges += decay(edges, 2.0 * PS, 15e-9)
    value = measure.tone_jitter_pp(edges, TONE)
    print(f"tone 3.00 ps with 2 ps drift: {value / PS:.4f} ps")
    assert value == pytest.approx(3.00 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("amplitude, tau", [(5 * PS, 1e-9), (2 * PS, 4e-9), (-3 * PS, 60e-9), (4 * PS, 1e-6)])
def test_tone_pp_drift_shapes(amplitude, tau):
    edges = modulated(100, 3.00 * PS, phase=-1.1)
    edges += decay(edges, amplitude, tau) + 1e-4 * (edges - edges[0])
    value = measure.tone_jitter_pp(edges, TONE)
    print(f"drift {amplitude / PS:+.0f} ps, tau {tau * 1e9:g} ns: {value / PS:.4f} ps")
    assert value == pytest.approx(3.00 * PS, abs=0.05 * PS)


def test_tone_pp_slow_and_fast_drift_together():
    # Slow settling of the reference filter and fast settling of the code lines
    edges = modulated(100, 3.00 * PS, phase=2.0)
    elapsed = (edges - edges[0]) / (edges[-1] - edges[0])
    edges += 6.0 * PS * elapsed ** 2 + decay(edges, -3.0 * PS, 3e-9)
    value = measure.tone_jitter_pp(edges, TONE)
    print(f"slow and fast drift: {value / PS:.4f} ps")
    assert value == pytest.approx(3.00 * PS, abs=0.05 * PS)


def test_tone_pp_scales_with_tone():
    edges = modulated(100, 6.00 * PS)
    edges += decay(edges, 2.0 * PS, 15e-9)
    assert measure.tone_jitter_pp(edges, TONE) == pytest.approx(6.00 * PS, abs=0.05 * PS)


def test_tone_pp_drift_alone_is_zero():
    edges = clock(100)
    edges += decay(edges, 4.0 * PS, 10e-9)
    assert measure.tone_jitter_pp(edges, TONE) < 0.05 * PS


def test_tone_pp_keeps_harmonics_and_their_sign():
    # Tone plus second harmonic: the peak above and below differ
    times = clock(100)
    elapsed = times - times[0]
    shape = 1.0 * PS * np.sin(2 * np.pi * TONE * elapsed) + 0.5 * PS * np.cos(4 * np.pi * TONE * elapsed)
    grid = np.linspace(0, 1 / TONE, 10001)
    wave = 1.0 * PS * np.sin(2 * np.pi * TONE * grid) + 0.5 * PS * np.cos(4 * np.pi * TONE * grid)
    expected = wave.max() - wave.min()
    for sign in (1, -1):
        edges = times + sign * shape + decay(times, 2 * PS, 20e-9)
        value = measure.tone_jitter_pp(edges, TONE)
        print(f"harmonic shape, sign {sign:+d}: {value / PS:.4f} ps, expected {expected / PS:.4f} ps")
        assert value == pytest.approx(expected, abs=0.05 * PS)
    with pytest.raises(ValueError, match="over the bar"):
        measure.tone_jitter_pp(times + shape, TONE, harmonics=1)
    fundamental = measure.tone_jitter_pp(times + shape, TONE, harmonics=1, residual_bar=1 * PS)
    assert fundamental == pytest.approx(2.0 * PS, abs=0.05 * PS)


def test_tone_fit_residual():
    rng = np.random.default_rng(11)
    edges = modulated(100, 3.00 * PS)
    edges += decay(edges, 2.0 * PS, 15e-9)
    clean = measure.tone_fit(edges, TONE)
    noisy = measure.tone_fit(edges + rng.normal(0, 0.2 * PS, edges.size), TONE, residual_bar=0.5 * PS)
    print(f"residual clean {clean.residual_rms / PS:.5f} ps, noisy {noisy.residual_rms / PS:.4f} ps")
    assert clean.residual_rms < 0.01 * PS
    assert clean.unlocked_hz is None
    assert noisy.residual_rms == pytest.approx(0.2 * PS, rel=0.15)
    assert noisy.pp == pytest.approx(3.00 * PS, abs=0.1 * PS)
    assert np.allclose(clean.drift + clean.tone + clean.unlocked + clean.residual, clean.tie)


def test_tone_fit_residual_over_the_bar_fails():
    rng = np.random.default_rng(11)
    edges = modulated(100, 3.00 * PS) + rng.normal(0, 0.2 * PS, 100)
    print("0.2 ps of random error against the 0.1 ps bar")
    with pytest.raises(ValueError, match="over the bar"):
        measure.tone_fit(edges, TONE)
    with pytest.raises(ValueError, match="over the bar"):
        measure.tone_jitter_pp(edges, TONE)


def unlocked(edges, peak_to_peak, frequency, phase=1.3):
    return 0.5 * peak_to_peak * np.sin(2 * np.pi * frequency * (edges - edges[0]) + phase)


@pytest.mark.parametrize("phase", [0.0, 1.3, 2.9, 4.4])
def test_tone_pp_ignores_an_unlocked_neighbour(phase):
    # A 3 ps tone at 137 MHz with no locked part read 0.88 ps before the unlocked term
    edges = clock(100)
    edges += unlocked(edges, 3.00 * PS, 137e6, phase) + decay(edges, 2.0 * PS, 15e-9)
    fit = measure.tone_fit(edges, TONE)
    print(f"unlocked 137 MHz tone alone, phase {phase}: {fit.pp / PS:.4f} ps, "
          f"found at {fit.unlocked_hz / 1e6:.3f} MHz")
    assert fit.pp < 0.1 * PS
    assert fit.unlocked_hz == pytest.approx(137e6, rel=1e-3)


@pytest.mark.parametrize("locked, other", [(3.00, 1.00), (1.00, 3.00)])
def test_tone_pp_with_a_neighbour_in_both_orders(locked, other):
    edges = modulated(100, locked * PS)
    edges += unlocked(edges, other * PS, 137e6) + decay(edges, 2.0 * PS, 15e-9)
    value = measure.tone_jitter_pp(edges, TONE)
    print(f"locked {locked:.2f} ps with unlocked {other:.2f} ps: {value / PS:.4f} ps")
    assert value == pytest.approx(locked * PS, abs=0.05 * PS)


@pytest.mark.parametrize("frequency", [63e6, 163e6, 337e6])
def test_tone_pp_neighbour_on_either_side(frequency):
    edges = modulated(100, 2.00 * PS)
    edges += unlocked(edges, 3.00 * PS, frequency)
    value = measure.tone_jitter_pp(edges, TONE)
    print(f"unlocked tone at {frequency / 1e6:g} MHz: {value / PS:.4f} ps")
    assert value == pytest.approx(2.00 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("frequency", [110e6, 400e6])
def test_tone_fit_fails_on_a_tone_it_cannot_place(frequency):
    # 110 MHz lies within a bin of the tone, and 400 MHz is a harmonic above the fitted three
    edges = modulated(100, 2.00 * PS)
    edges += unlocked(edges, 3.00 * PS, frequency)
    print(f"tone at {frequency / 1e6:g} MHz")
    with pytest.raises(ValueError, match="over the bar"):
        measure.tone_fit(edges, TONE)


@pytest.mark.parametrize("bar", [0, -0.1 * PS, np.nan, "tight"])
def test_tone_fit_garbled_bar(bar):
    with pytest.raises(ValueError):
        measure.tone_fit(modulated(100, 3 * PS), TONE, residual_bar=bar)


@pytest.mark.parametrize("count, tone, harmonics", [
    (40, TONE, 3),
    (100, 0, 3),
    (100, -TONE, 3),
    (100, TONE, 0),
    (100, TONE, 1.5),
    (100, 700e6, 3),
    (12, 1e9, 1),
])
def test_tone_pp_garbled(count, tone, harmonics):
    with pytest.raises(ValueError):
        measure.tone_jitter_pp(modulated(count, 3 * PS), tone, harmonics)


def test_tone_pp_missing_edge():
    edges = np.delete(modulated(100, 3 * PS), 50)
    with pytest.raises(ValueError):
        measure.tone_jitter_pp(edges, TONE)


# spur_dbc

def spur_train(beta, count=100, carrier=CARRIER, f_ref=250e6):
    amplitude = beta / (2 * np.pi * carrier)
    return modulated(count, 2 * amplitude, tone=f_ref, phase=0.9, frequency=carrier)


def test_spur_textbook_level():
    # beta = 0.02 rad gives sidebands of beta/2, -40 dBc
    value = measure.spur_dbc(spur_train(0.02), 250e6)
    print(f"spur for beta 0.02: {value:.3f} dBc")
    assert value == pytest.approx(-40.0, abs=0.05)


def test_spur_doubles_by_six_db():
    assert measure.spur_dbc(spur_train(0.04), 250e6) == pytest.approx(-33.98, abs=0.05)


def test_spur_at_other_carrier_with_drift():
    # 2.0 GHz carrier, 1 ps peak: beta = 2 pi 2e9 1e-12
    edges = spur_train(2 * np.pi * 2.0e9 * 1e-12, count=80, carrier=2.0e9)
    edges += decay(edges, 5 * PS, 30e-9) + 0.02 * PS * np.arange(80)
    value = measure.spur_dbc(edges, 250e6)
    expected = 20 * np.log10(np.pi * 2.0e9 * 1e-12)
    print(f"spur at 2 GHz: {value:.3f} dBc, expected {expected:.3f} dBc")
    assert value == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("f_ref, count", [(0, 100), (-250e6, 100), (1.5e9, 100), (250e6, 15), (np.nan, 100)])
def test_spur_garbled(f_ref, count):
    with pytest.raises(ValueError):
        measure.spur_dbc(spur_train(0.02, count=count), f_ref)


# count_errors

def counts(start, n, cycles):
    return [(start + n * k) % 64 for k in range(cycles)]


def test_count_errors_none_across_wrap():
    assert measure.count_errors(counts(57, 10, 11), 10) == 0
    assert measure.count_errors(counts(60, 12, 11), 12) == 0


def test_count_errors_one_bad_count():
    phv = counts(57, 10, 11)
    phv[5] = (phv[5] + 1) % 64
    assert measure.count_errors(phv, 10) == 2
    phv = counts(57, 10, 11)
    phv[-1] = (phv[-1] - 1) % 64
    assert measure.count_errors(phv, 10) == 1


def test_count_errors_wrong_n():
    assert measure.count_errors(counts(0, 8, 11), 10) == 10
    assert measure.count_errors(counts(0, 10, 11), 8) == 10


@pytest.mark.parametrize("phv, n", [
    ([3], 10),
    ([], 10),
    ([3, 13, 64], 10),
    ([3, 13, -1], 10),
    ([3, 13.5, 23], 10),
    ([3, np.nan, 23], 10),
    ([3, 13, 23], 0),
    ([3, 13, 23], 64),
    ([3, 13, 23], 9.5),
])
def test_count_errors_garbled(phv, n):
    with pytest.raises(ValueError):
        measure.count_errors(phv, n)


# sign_ok

def test_sign_ok_positive_offset():
    phe = [0.10, 0.08, 0.05, 0.03]
    assert measure.sign_ok(phe, [256, 250, 247, 246]) == 1
    assert measure.sign_ok(phe, [256, 262, 265, 266]) == 0


def test_sign_ok_negative_offset():
    phe = [-0.10, -0.08, -0.05, -0.03]
    assert measure.sign_ok(phe, [256, 262, 265, 266]) == 1
    assert measure.sign_ok(phe, [256, 250, 247, 246]) == 0


def test_sign_ok_output_phase():
    phe = [0.10, 0.08, 0.05, 0.03]
    fine = [256, 250, 247, 246]
    assert measure.sign_ok(phe, fine, phase=[0.10, 0.07, 0.04, 0.02]) == 1
    assert measure.sign_ok(phe, fine, phase=[-0.10, -0.07, -0.04, -0.02]) == 1
    assert measure.sign_ok(phe, fine, phase=[0.02, 0.05, 0.08, 0.10]) == 0
    assert measure.sign_ok(phe, fine, phase=[0.10, 0.05, 0.02, -0.12]) == 0


def test_sign_ok_needs_first_and_average_move():
    phe = [0.10, 0.08, 0.05, 0.03]
    assert measure.sign_ok(phe, [256, 256, 256, 256]) == 0
    assert measure.sign_ok(phe, [256, 257, 240, 240]) == 0
    assert measure.sign_ok(phe, [256, 250, 270, 270]) == 0


@pytest.mark.parametrize("phe, fine, phase", [
    ([0.0, 0.05, 0.02], [256, 250, 248], None),
    ([0.1, 0.05], [256, 250, 248], None),
    ([0.1, np.nan, 0.02], [256, 250, 248], None),
    ([0.1], [256], None),
    ([0.1, 0.05, 0.02], [256, 250, 248], [0.1, np.inf]),
    ([0.1, 0.05, 0.02], [256, 250, 248], [0.1]),
])
def test_sign_ok_garbled(phe, fine, phase):
    with pytest.raises(ValueError):
        measure.sign_ok(phe, fine, phase)


# agreement_pct

def test_agreement_known():
    reference = [0.10, 0.08, 0.05, 0.03]
    measured = [0.20, 0.17, 0.145, 0.12]
    print("increments -0.02 -0.03 -0.02 against -0.03 -0.025 -0.025")
    assert measure.agreement_pct(reference, measured) == pytest.approx(100 * 0.01 / 0.03)
    assert measure.agreement_pct(measured, reference) == pytest.approx(100 * 0.01 / 0.03)


def test_agreement_picks_largest_in_either_place():
    early = measure.agreement_pct([0.1, 0.0, 0.0, 0.0], [0.1, 0.02, 0.02, 0.025])
    late = measure.agreement_pct([0.1, 0.0, 0.0, 0.0], [0.1, 0.005, 0.005, 0.025])
    print(f"0.02 early, 0.02 late beside 0.005: {early:.2f} % and {late:.2f} %")
    assert early == pytest.approx(20.0)
    assert late == pytest.approx(20.0)


@pytest.mark.parametrize("reference, measured", [
    ([0.1, 0.05], [0.1]),
    ([], []),
    ([0.1], [0.1]),
    ([0.1, 0.1], [0.1, 0.04]),
    ([0.1, np.nan], [0.1, 0.04]),
    ([0.1, 0.05], None),
    ([0.1, 0.05], "phase"),
])
def test_agreement_garbled(reference, measured):
    with pytest.raises(ValueError):
        measure.agreement_pct(reference, measured)


# settled

def test_settled_known_index():
    phe = [5, 3, 0.5, 0.2, 2, 0.1, -0.1, 0.3, -0.9, 0.2]
    assert measure.settled(phe, 1, hold=3) == 5
    assert measure.settled(phe, 1, hold=2) == 2
    assert measure.settled([-x for x in phe], 1, hold=3) == 5


def test_settled_step_is_strict():
    assert measure.settled([1.0, 1.0, 0.5, 0.5], 1.0, hold=2) == 2
    assert measure.settled([1.0, 1.0, 0.5, 0.5], 2.0, hold=2) == 0


def test_settled_never():
    assert measure.settled([0.5] * 31, 1) is None
    assert measure.settled([0.5] * 32, 1) == 0
    assert measure.settled([2.0] * 100, 1) is None


@pytest.mark.parametrize("phe, step, hold", [
    ([], 1, 3),
    ([0.1, np.nan], 1, 1),
    ([0.1, 0.2], 0, 1),
    ([0.1, 0.2], -1, 1),
    ([0.1, 0.2], 1, 0),
    ([0.1, 0.2], 1, 2.5),
])
def test_settled_garbled(phe, step, hold):
    with pytest.raises(ValueError):
        measure.settled(phe, step, hold)


# tone_amplitude

def supply_wave(peak=0.010, stop=40e-9, seed=5):
    # Uneven time steps, a slow drift and a 2.5 GHz ripple around a 100 MHz tone
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.2e-12, 3e-12, int(stop / 1.6e-12)))
    v = 0.55 + peak * np.sin(2 * np.pi * TONE * t + 0.7)
    v += 0.004 * np.exp(-t / 8e-9) + 0.003 * np.sin(2 * np.pi * CARRIER * t)
    return t, v


def test_tone_amplitude_known():
    t, v = supply_wave()
    value = measure.tone_amplitude(t, v, TONE)
    print(f"tone amplitude {value * 1e3:.4f} mV")
    assert value == pytest.approx(0.010, abs=0.0002)


def test_tone_amplitude_scales_and_ignores_sign():
    t, v = supply_wave(peak=0.0005)
    assert measure.tone_amplitude(t, v, TONE) == pytest.approx(0.0005, abs=0.0001)
    t, v = supply_wave(peak=-0.002)
    assert measure.tone_amplitude(t, v, TONE) == pytest.approx(0.002, abs=0.0001)


@pytest.mark.parametrize("t, v, tone", [
    (np.arange(0, 40e-9, 1e-12), np.zeros(10), TONE),
    (np.arange(0, 10e-9, 1e-12), np.zeros(10000), TONE),
    (np.arange(0, 40e-9, 1e-12)[::-1], np.zeros(40000), TONE),
    (np.arange(0, 40e-9, 1e-12), np.full(40000, np.nan), TONE),
    (np.arange(0, 40e-9, 1e-12), np.zeros(40000), 0),
    ([], [], TONE),
])
def test_tone_amplitude_garbled(t, v, tone):
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, tone)


@pytest.mark.parametrize("step", [0, -1e-12, np.nan, 1e-18])
def test_tone_amplitude_garbled_step(step):
    t, v = supply_wave()
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, TONE, step=step)


# crossings on a simulated driver output

def test_crossings_match_ngspice_on_driver_output():
    # A 2 ns slice of CLK_P and CLK_N from the supply bench at tt, with the
    # simulator's uneven steps. The expected times are ngspice's own
    # "meas when" on the same samples replayed as PWL sources.
    data = np.loadtxt(CASES / "driver_clock_tt.csv", delimiter=",", skiprows=1)
    t, clk_p, clk_n = data.T
    rising = measure.crossings(t, clk_p - clk_n, 0.0)
    falling = measure.crossings(t, clk_p - clk_n, 0.0, rising=False)
    single = measure.crossings(t, clk_p, 0.35)
    print(f"driver slice: rising {rising / PS} ps")
    assert rising == pytest.approx([178.571e-12, 696.847e-12, 1215.11e-12, 1733.36e-12], abs=0.005 * PS)
    assert falling == pytest.approx([415.456e-12, 932.993e-12, 1450.67e-12, 1968.51e-12], abs=0.005 * PS)
    assert single == pytest.approx([178.673e-12, 696.907e-12, 1215.14e-12, 1733.36e-12], abs=0.005 * PS)
