"""Loop output phase tests"""
import math

import numpy as np
import pytest

from basalt_tick import loop_phase
from model import calibration
from model import loop as model_loop
from model.parameters import Parameters

REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ


def beta_for(dbc):
    return 2 * 10 ** (dbc / 20)


def edge_train(carrier, stop, beta=0.0, harmonic=1, angle=0.3, steps=(), decay=0.0, start=0.0):
    """Rising edge times of a clock whose phase in cycles holds a known modulation.

    steps holds (time, Hz) frequency changes, as code updates make them, and decay
    adds an exponential phase correction of that many cycles with a 30 ns time constant.
    """
    def extra(t):
        phase = beta / (2 * np.pi) * np.sin(2 * np.pi * harmonic * REF_HZ * t + angle)
        phase = phase + decay * np.exp(-t / 30e-9)
        for when, hertz in steps:
            phase = phase + hertz * np.maximum(t - when, 0.0)
        return phase

    first = math.ceil(start * carrier + extra(start)) + 1
    count = np.arange(first, int(stop * carrier) + 2, dtype=float)
    times = count / carrier
    for _ in range(60):
        times = (count - extra(times)) / carrier
    return times[times <= stop]


# Code updates once a reference period, as the loop makes them during its correction
UPDATES = np.arange(1, 16) * REF_PERIOD + 0.3e-9
STEPS = list(zip(UPDATES, [-2.1e6, 0.9e6, -0.6e6, 0.4e6, -0.5e6, 0.7e6, -0.3e6, 0.2e6, 0.5e6, -0.4e6,
                           0.3e6, -0.2e6, 0.1e6, -0.1e6, 0.2e6]))


@pytest.mark.parametrize("carrier", [2.0e9, 2.5e9, 3.0e9])
@pytest.mark.parametrize("dbc", [-40.0, -60.0])
def test_spur_known_level_under_a_correction(carrier, dbc):
    edges = edge_train(carrier, 60e-9, beta_for(dbc), steps=STEPS, decay=0.02)
    fit = loop_phase.reference_spur(edges, REF_HZ, 8e-9, 56e-9, UPDATES)
    print(f"{carrier / 1e9:.1f} GHz, {dbc:.0f} dBc set, {fit.dbc:.3f} dBc read, at most {fit.bound_dbc:.3f} dBc")
    assert fit.dbc == pytest.approx(dbc, abs=1.0)
    assert fit.levels_dbc[1] < dbc - 20
    assert fit.edges == pytest.approx(48e-9 * carrier, abs=2)


def test_spur_double_modulation_reads_six_db_more():
    small = loop_phase.reference_spur(edge_train(2.5e9, 60e-9, beta_for(-50), steps=STEPS), REF_HZ, 8e-9, 56e-9,
                                      UPDATES)
    large = loop_phase.reference_spur(edge_train(2.5e9, 60e-9, 2 * beta_for(-50), steps=STEPS), REF_HZ, 8e-9,
                                      56e-9, UPDATES)
    print(f"beta and twice beta: {small.dbc:.3f} and {large.dbc:.3f} dBc")
    assert large.dbc - small.dbc == pytest.approx(20 * math.log10(2), abs=0.2)


@pytest.mark.parametrize("angle", [0.0, math.pi / 2, math.pi, 4.0])
def test_spur_reads_the_same_for_any_sign_or_phase_of_the_modulation(angle):
    fit = loop_phase.reference_spur(edge_train(2.5e9, 60e-9, beta_for(-45), angle=angle), REF_HZ, 8e-9, 56e-9)
    print(f"modulation angle {angle:.2f} rad: {fit.dbc:.3f} dBc")
    assert fit.dbc == pytest.approx(-45, abs=0.3)


def test_spur_tells_the_fundamental_from_its_harmonic():
    edges = edge_train(2.5e9, 60e-9, beta_for(-40), harmonic=2, steps=STEPS)
    fit = loop_phase.reference_spur(edges, REF_HZ, 8e-9, 56e-9, UPDATES)
    print(f"modulation at 2 fREF only: fundamental {fit.dbc:.1f} dBc, harmonics {fit.levels_dbc}")
    assert fit.levels_dbc[1] == pytest.approx(-40, abs=1.0)
    assert fit.dbc < -80


def test_spur_bound_shows_an_untaken_correction():
    edges = edge_train(2.5e9, 60e-9, beta_for(-70), steps=STEPS)
    with_updates = loop_phase.reference_spur(edges, REF_HZ, 8e-9, 56e-9, UPDATES)
    without = loop_phase.reference_spur(edges, REF_HZ, 8e-9, 56e-9)
    print(f"bound with the updates {with_updates.bound_dbc:.2f} dBc, without {without.bound_dbc:.2f} dBc")
    assert with_updates.dbc == pytest.approx(-70, abs=0.1)
    assert with_updates.bound_dbc == pytest.approx(-70, abs=0.1)
    assert without.bound_dbc > -60


CLEAN = edge_train(2.5e9, 60e-9, beta_for(-40))


@pytest.mark.parametrize("edges, start, stop, options", [
    ([], 8e-9, 56e-9, {}),
    ("edges", 8e-9, 56e-9, {}),
    (np.where(np.arange(CLEAN.size) == 50, np.nan, CLEAN), 8e-9, 56e-9, {}),
    (CLEAN[::-1], 8e-9, 56e-9, {}),
    (CLEAN, 8e-9, 12e-9, {}),
    (CLEAN, 56e-9, 8e-9, {}),
    (CLEAN[CLEAN < 30e-9], 8e-9, 56e-9, {}),
    (CLEAN[CLEAN > 20e-9], 8e-9, 56e-9, {}),
    (np.delete(CLEAN, 60), 8e-9, 56e-9, {}),
    (CLEAN, 8e-9, 56e-9, {"harmonics": 5}),
    (CLEAN, 8e-9, 56e-9, {"harmonics": 0}),
    (CLEAN, 8e-9, 56e-9, {"order": 7}),
    (CLEAN, 8e-9, 56e-9, {"updates": ["late"]}),
])
def test_spur_refuses_garbled_or_short_input(edges, start, stop, options):
    print(f"spur refuses {np.size(edges)} edges over {start} to {stop} s with {options}")
    with pytest.raises(ValueError):
        loop_phase.reference_spur(edges, REF_HZ, start, stop, **options)


# agreement_pct
DECAY = 0.1 * np.exp(-np.arange(11) / 4)
LARGEST = 0.1 * (1 - np.exp(-1 / 4))


def test_agreement_known_difference_in_either_order():
    model = DECAY.copy()
    model[3:] += 0.002
    forward = loop_phase.agreement_pct(DECAY, model)
    print(f"one increment 0.002 cycles off beside a largest model increment of {LARGEST:.4f}: {forward:.3f} %")
    assert forward == pytest.approx(100 * 0.002 / LARGEST)
    backward = loop_phase.agreement_pct(model, DECAY)
    print(f"the same with the traces swapped: {backward:.3f} %")
    assert backward == pytest.approx(100 * 0.002 / np.max(np.abs(np.diff(model))))


def test_agreement_picks_the_largest_difference_early_or_late():
    early, late = DECAY.copy(), DECAY.copy()
    early[2:] += 0.004
    early[9:] -= 0.001
    late[2:] += 0.001
    late[9:] -= 0.004
    print("a 0.004-cycle increment difference early or late, beside a 0.001-cycle one")
    assert loop_phase.agreement_pct(early, DECAY) == pytest.approx(100 * 0.004 / LARGEST)
    assert loop_phase.agreement_pct(late, DECAY) == pytest.approx(100 * 0.004 / LARGEST)


def test_agreement_ignores_the_start_and_cuts_a_longer_model():
    model = np.concatenate((DECAY, [5.0, -5.0])) + 0.3
    value = loop_phase.agreement_pct(DECAY, model)
    print(f"model shifted by 0.3 cycles and two cycles longer: {value:.6f} %")
    assert value == pytest.approx(0.0, abs=1e-9)


def test_agreement_reads_a_scaled_response_one_to_one():
    for scale in (0.8, 1.25, 0.5):
        run = DECAY[0] + scale * (DECAY - DECAY[0])
        value = loop_phase.agreement_pct(run, DECAY)
        print(f"run's increments {scale} times the model's: {value:.2f} %")
        assert value == pytest.approx(100 * abs(scale - 1))


def test_agreement_sign_of_the_response_matters():
    mirrored = 2 * DECAY[0] - DECAY
    value = loop_phase.agreement_pct(mirrored, DECAY)
    print(f"run correcting the wrong way: {value:.1f} %")
    assert value == pytest.approx(200.0)


def loop_parameters():
    """Ring whose period is linear in the switched capacitance, band 20 at 2.5 GHz at mid code."""
    fine_period, step = 0.04e-12, 9.7e-12
    start = 400e-12 - 20 * 290 * fine_period - 256 * fine_period

    def period(coarse, fine):
        return start + (coarse * 290 + fine) * fine_period

    return Parameters(corner="tt", band_mid_hz=[1 / period(c, 256) for c in range(64)],
                      band_tables={c: [[f, 1 / period(c, f)] for f in (0, 128, 256, 384, 511)] for c in range(64)},
                      tdc_step_s=step, vreg_v=0.55, vreg_dc_gain=0.786, rejection_100mhz_db=45.0,
                      kvreg_hz_per_v=6.5e9, dco_white_s2_per_s=2.6e-17, dco_flicker_s2=1.8e-13,
                      isf_frequency_hz=2.5e9, regulator_noise_hz=[1e3, 1e9], regulator_noise_v=[1e-7, 3e-9])


@pytest.mark.parametrize("first", [0.3, -0.3])
def test_agreement_of_a_loop_at_0_8_of_its_gain_reads_20_percent(first):
    parameters = loop_parameters()
    gain = model_loop.gain_code(parameters.fine_gain(20, 256))
    model = calibration.respond(parameters, 10, 20, 256, gain, first, 11)
    values = {}
    for scale in (0.8, 0.9, 0.6):
        run = calibration.respond(parameters, 10, 20, 256, round(scale * gain), first, 11)
        values[scale] = loop_phase.agreement_pct(run.output_phase, model.output_phase)
        print(f"step {first} cycles, loop at {scale} of the model's gain: {values[scale]:.2f} %")
    assert values[0.8] == pytest.approx(20.0, abs=2.0)
    assert values[0.9] == pytest.approx(10.0, abs=2.0)
    assert values[0.6] == pytest.approx(40.0, abs=2.0)


@pytest.mark.parametrize("measured, modelled", [
    (DECAY, DECAY[:5]),
    (DECAY[:1], DECAY),
    ("phase", DECAY),
    (np.where(np.arange(11) == 4, np.nan, DECAY), DECAY),
    (DECAY, np.where(np.arange(11) == 4, np.inf, DECAY)),
    (DECAY, np.full(11, 0.1)),
    (DECAY, None),
])
def test_agreement_refuses_garbled_or_short_input(measured, modelled):
    print(f"agreement refuses {measured!r:.30} against {modelled!r:.30}")
    with pytest.raises(ValueError):
        loop_phase.agreement_pct(measured, modelled)


# tdc_position
def quantised(phase, position, step):
    return phase[0] - step * np.floor(position + (phase[0] - phase) / step)


@pytest.mark.parametrize("position", [0.1, 0.45, 0.9])
def test_tdc_position_found_from_a_falling_error(position):
    step = 0.0242
    phase = 0.0881 * np.exp(-np.arange(11) / 4) + 0.01
    phe = quantised(phase, position, step)
    found, share = loop_phase.tdc_position(phase, phe, step)
    print(f"position {position} found at {found:.3f}, explaining {share:.0%} of the samples")
    assert share == 1.0
    assert np.array_equal(quantised(phase, found, step), phe)
    assert abs(found - position) < 0.2


def test_tdc_position_follows_a_rising_error():
    step = 0.0384
    phase = 0.0774 + 0.004 * np.arange(11)
    for position in (0.2, 0.8):
        found, share = loop_phase.tdc_position(phase, quantised(phase, position, step), step)
        print(f"rising error, position {position} found at {found:.3f}")
        assert share == 1.0
        assert abs(found - position) < 0.1


@pytest.mark.parametrize("phase, phe, step", [
    (DECAY, DECAY[:5], 0.0242),
    (DECAY, DECAY + 0.3 * 0.0242 * (np.arange(11) == 3), 0.0242),
    (DECAY, DECAY, 0.0),
    (DECAY, DECAY, "step"),
    ([np.nan, 0.1], [0.1, 0.1], 0.0242),
])
def test_tdc_position_refuses_garbled_input(phase, phe, step):
    print("TDC position refuses a short, off-step, garbled or stepless input")
    with pytest.raises(ValueError):
        loop_phase.tdc_position(phase, phe, step)
