"""Loop model: equations, calibration, noise and parameter files"""
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

# Put the root ahead of benches/, which other tests add to the path and which holds a model.py too
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, loop, noise  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402
from model.plant import TDC_SAMPLE_S, Plant, VregRamp, retimer_skew, skew_sweep, tdc_word  # noqa: E402

FINE_PERIOD = 0.04e-12
STEP = 9.7e-12


def synthetic(**changes):
    """Ring whose period is linear in the switched capacitance, band 20 at 2.5 GHz at mid code."""
    start = 400e-12 - 20 * 290 * FINE_PERIOD - 256 * FINE_PERIOD

    def period(coarse, fine):
        return start + (coarse * 290 + fine) * FINE_PERIOD

    values = dict(corner="tt", band_mid_hz=[1 / period(c, 256) for c in range(64)],
                  band_tables={c: [[f, 1 / period(c, f)] for f in (0, 128, 256, 384, 511)] for c in range(64)},
                  tdc_step_s=STEP, vreg_v=0.55, vreg_dc_gain=0.786, rejection_100mhz_db=45.0,
                  kvreg_hz_per_v=6.5e9, dco_white_s2_per_s=2.6e-17, dco_flicker_s2=1.8e-13,
                  isf_frequency_hz=2.5e9, regulator_noise_hz=[1e3, 1e9], regulator_noise_v=[1e-7, 3e-9])
    values.update(changes)
    return Parameters(**values)


# Linear loop

def test_proportional_loop_matches_its_closed_form():
    print("proportional loop against its closed form")
    alpha, ref = 0.2, 250e6
    crossover = 2 * math.asin(alpha / 2)
    found, margin = loop.margin(8, alpha=alpha, rho=0.0, delay=0.0)
    assert found == pytest.approx(crossover / (2 * math.pi) * ref, rel=1e-4)
    assert margin == pytest.approx(90 - 1.5 * math.degrees(crossover), abs=1e-3)

    # Closed loop alpha / (z^2 - z + alpha)
    def excess(omega):
        z = np.exp(1j * omega)
        return abs(alpha / (z * z - z + alpha)) ** 2 - 0.5

    omega = optimize.brentq(excess, 0.3, 1.0)
    assert loop.bandwidth(8, alpha=alpha, rho=0.0, delay=0.0) == pytest.approx(omega / (2 * math.pi) * ref, rel=1e-4)


def test_nominal_loop_at_n8():
    print("nominal loop at N = 8")
    assert loop.bandwidth(8) / 1e6 == pytest.approx(10.3, abs=0.05)
    assert loop.bandwidth(8, delay=0.0) / 1e6 == pytest.approx(9.8, abs=0.05)
    assert loop.margin(8)[1] == pytest.approx(66, abs=0.5)
    assert loop.peaking_db(8) == pytest.approx(1.0, abs=0.05)
    for gain, low, high in ((0.92, 9.05, 9.25), (1.08, 11.15, 11.45)):
        for n in (8, 12):
            assert low < loop.bandwidth(n, gain=gain) / 1e6 < high


def test_gain_error_of_two_moves_the_bandwidth_out_of_its_row():
    print("a factor of 2 in loop gain")
    nominal = loop.bandwidth(8)
    doubled = loop.bandwidth(8, gain=2.0)
    halved = loop.bandwidth(8, gain=0.5)
    assert doubled > 1.6 * nominal
    assert halved < 0.6 * nominal
    assert loop.margin(8, gain=2.0)[0] > 1.6 * loop.margin(8)[0]


def test_ckr_delay_lowers_the_margin():
    assert loop.margin(8)[1] < loop.margin(8, delay=0.0)[1]
    assert loop.margin(8)[1] > loop.margin(12, delay=1.5 / 8 * 2)[1]


def test_nearest_bound_in_both_orders():
    print("worst-of picking in both orders")
    for values in ([9.0, 11.5], [11.5, 9.0]):
        assert loop.nearest_bound(values, 8, 12) == (11.5, 9.0, 11.5)
    for values in ([8.2, 10.0, 11.0], [11.0, 10.0, 8.2]):
        assert loop.nearest_bound(values, 8, 12) == (8.2, 8.2, 11.0)
    for values in ([7.5, 11.9], [11.9, 7.5]):
        assert loop.nearest_bound(values, 8, 12)[0] == 7.5
    for values in ([60.0, 52.0], [52.0, 60.0]):
        assert loop.worst_low(values) == 52.0
        assert loop.worst_high(values) == 60.0


def test_worst_of_refuses_missing_values():
    with pytest.raises(loop.LoopError):
        loop.nearest_bound([], 8, 12)
    with pytest.raises(loop.LoopError):
        loop.worst_low([1.0, float("nan")])


# Logic blocks

def test_gain_code_is_fref_over_kdco_in_sixteenths():
    assert loop.gain_code(-250e3) == 16000
    assert loop.gain_code(125e3) == 32000
    assert loop.gain_code(1e3) == loop.GAIN_MAX
    with pytest.raises(loop.LoopError):
        loop.gain_code(0.0)


def test_filter_lowers_the_code_for_a_lagging_dco():
    pi = loop.Filter(16 * 1000, 256)
    assert pi.update(0.1) == round(256 - (5 / 32 + 1 / 256) * 1000 * 0.1)
    assert pi.integral == pytest.approx(256 - 1000 * 0.1 / 256)
    assert loop.Filter(16 * 1000, 256).update(-0.1) > 256


def test_tdc_reads_half_a_cycle_to_half_a_step():
    period = 40 * STEP
    tdc = loop.Tdc(STEP, period)
    assert tdc.read(0.5 * period, period) == pytest.approx(0.5, abs=0.5 / 40 + 1e-9)
    assert tdc.read(0.25 * period, period) < tdc.read(0.75 * period, period)
    exact = loop.Tdc(STEP, period, quantise=False)
    assert exact.read(0.3 * period, period) == pytest.approx(0.3)


def test_tdc_estimate_follows_the_period():
    print("40-step estimate against a 45-step period, 200 and then 8,000 pairs")
    tdc = loop.Tdc(STEP, 40 * STEP)
    for k in range(200):
        tdc.read((0.1 + 0.37 * k % 0.3) * 45 * STEP, 45 * STEP)
    assert tdc.estimate == pytest.approx(45 - 5 * (1 - 1 / 1024) ** 200, abs=1e-6)
    for k in range(7800):
        tdc.read((0.1 + 0.37 * k % 0.3) * 45 * STEP, 45 * STEP)
    assert tdc.estimate == pytest.approx(45, abs=0.01)


def test_tdc_estimate_loads_each_pair_while_held():
    reading = (0.1 * 45 * STEP, 45 * STEP)
    held = loop.Tdc(STEP, 40 * STEP, hold=True)
    held.read(*reading)
    assert held.estimate == 45
    running = loop.Tdc(STEP, 40 * STEP)
    running.read(*reading)
    assert running.estimate == pytest.approx(40 + 5 / 1024)


# Plant

def test_plant_word_and_count():
    print("plant word and count")
    period = 400e-12
    word = tdc_word(105e-12, period, 10e-12)
    bits = [(word >> k) & 1 for k in range(80)]
    assert bits[:12] == [1] * 11 + [0] and bits[30:32] == [0, 1]
    parameters = synthetic()
    plant = Plant(parameters, 10, 20, 256, phase=0.25)
    first = plant.sample()
    second = plant.step(20, 256)
    assert second.phase - first.phase == pytest.approx(10.0, rel=1e-9)
    assert second.phv == (first.phv + 10) % 64


@pytest.mark.parametrize("fraction, skew_cycles, counted, edge_cycles", [
    (0.9, 0.2, 1, 1.1),
    (0.9, 0.05, 0, 0.1),
    (0.05, -0.1, -1, -0.05),
    (0.05, 0.0, 0, 0.95),
    (0.5, -0.3, 0, 0.5),
])
def test_plant_counts_at_the_retimer_and_reads_at_the_tdc(fraction, skew_cycles, counted, edge_cycles):
    print(f"phase {fraction} of a cycle at the TDC, retimer {skew_cycles:+} cycles from it")
    parameters = synthetic()
    period = 1 / parameters.frequency(20, 256)
    plant = Plant(parameters, 10, 20, 256, phase=3 + fraction, skew_s=skew_cycles * period)
    sample = plant.sample()
    assert sample.count == 3
    assert sample.counted == 3 + counted
    assert sample.phv == 4 + counted
    assert sample.since_rise_s == pytest.approx(fraction * period, rel=1e-9)
    assert sample.tdc_q == tdc_word(fraction * period, period, STEP)
    assert (sample.edge_s - sample.fref_s) / period == pytest.approx(edge_cycles, abs=1e-9)


def test_plant_ckr_follows_the_retimer():
    print("an edge between the two instants moves CKR by one period")
    parameters = synthetic()
    period = 1 / parameters.frequency(20, 256)
    early = Plant(parameters, 10, 20, 256, phase=0.9, skew_s=0.05 * period).sample()
    late = Plant(parameters, 10, 20, 256, phase=0.9, skew_s=0.2 * period).sample()
    assert (late.edge_s - early.edge_s) / period == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("skew", [math.nan, 2e-9, -2e-9])
def test_plant_refuses_a_skew_beyond_half_a_reference_period(skew):
    with pytest.raises(ValueError):
        Plant(synthetic(), 10, 20, 256, skew_s=skew)


@pytest.mark.parametrize("sign", [1, -1])
def test_jump_reference_is_the_mean_of_four(sign):
    print(f"a {sign:+} cycle window entered on the first training increment and left on the fifth")
    offsets = [0] + [sign] * 4 + [0] * 9
    phases = [8.96 * k + offset for k, offset in enumerate(offsets)]
    jumps = calibration.Jumps(4)
    corrected = [jumps(phase) for phase in phases]
    assert np.diff(corrected[4:]) == pytest.approx(8.96, abs=1e-9)

    # A reference from the first increment alone is a cycle off and drags later increments with it
    single = calibration.Jumps(1)
    taken = [single(phase) for phase in phases]
    assert np.max(np.abs(np.diff(taken[1:]) - 8.96)) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_jumps_inside_the_window_are_corrected(order):
    print(f"jumps of {order[0]:+} then {order[1]:+} cycle after training")
    offsets = [0] * 6 + [order[0]] * 3 + [order[0] + order[1]] * 4
    phases = [7.8 * k + offset for k, offset in enumerate(offsets)]
    jumps = calibration.Jumps(3)
    corrected = [jumps(phase) for phase in phases]
    assert np.diff(corrected[3:]) == pytest.approx(7.8, abs=1e-9)
    assert jumps.count == 3


# Largest FREF lead on a CKV edge that the retimer missed and smallest that it took, from the
# capture bench's carry part, and the tdc bench's sample_delay_ps, all in ps
CARRY_WINDOW_PS = {"ss": (6.0, 12.0), "ff": (0.05, 3.0), "ss_cold": (3.0, 6.0)}
SAMPLE_DELAY_PS = {"tt": 51.09, "ss": 76.98, "ff": 33.13}


@pytest.mark.parametrize("corner, process", [("ss", "ss"), ("ff", "ff"), ("ss_cold", "ss")])
def test_retimer_skew_from_the_measured_windows(corner, process):
    missed, taken = CARRY_WINDOW_PS[corner]
    expected = (missed + taken) / 2 - SAMPLE_DELAY_PS[process]
    print(f"{corner}: retimer midway between {missed} and {taken} ps, TDC at {SAMPLE_DELAY_PS[process]} ps, "
          f"skew {expected:.2f} ps")
    skew, source = retimer_skew(corner)
    assert skew * 1e12 == pytest.approx(expected, abs=0.1)
    assert source.startswith("measured")
    assert skew_sweep(corner) == [(skew, source)]


def test_retimer_skew_at_tt_is_swept_about_the_tdc_delay():
    print("tt: retimer taken at FREF, so the skew is -51.09 ps and the sweep runs -51.09 to +51.09 ps")
    skew, source = retimer_skew("tt")
    assert source == "retimer at FREF" and skew * 1e12 == pytest.approx(-51.09, abs=0.05)
    sweep = [value * 1e12 for value, _ in skew_sweep("tt")]
    assert sweep == pytest.approx([-51.09, -25.545, 25.545, 51.09], abs=0.05)
    with pytest.raises(ValueError):
        retimer_skew("nokit")


def test_retimer_skew_measured_in_the_parameters():
    print("a parameter file with both instants gives their difference, at any corner")
    parameters = synthetic(corner="tt", tdc_sample_delay_s=51e-12, retimer_decision_s=4e-12)
    skew, source = retimer_skew("tt", parameters)
    assert skew == pytest.approx(-47e-12) and source.startswith("measured")
    assert skew_sweep("tt", parameters) == [(skew, source)]
    early = synthetic(corner="tt", tdc_sample_delay_s=4e-12, retimer_decision_s=51e-12)
    assert retimer_skew("tt", early)[0] == pytest.approx(47e-12)
    assert retimer_skew("tt", synthetic(tdc_sample_delay_s=51e-12))[1] == "retimer at FREF"


def response(scale_frequency=0.07, scale_step=0.07, offset=0.027):
    """VREG response of the synthetic ring: +-offset moves the frequency and the fine step by the given shares."""
    parameters = synthetic()
    middle = parameters.frequency(20, 256)
    step = parameters.fine_gain(20, 256)
    return {"code": [20, 256], "span": 64, "offsets_v": [-offset, 0.0, offset],
            "frequency_hz": [middle * (1 - scale_frequency), middle, middle * (1 + scale_frequency)],
            "fine_step_hz": [step * (1 - scale_step), step, step * (1 + scale_step)]}


def test_vreg_response_scales_the_ring():
    print("frequency and fine step moving alike scale every code's period by one factor")
    parameters = synthetic(vreg_response=response(0.07, 0.07))
    for code in ((5, 0), (20, 256), (50, 511)):
        period = 1 / parameters.frequency(*code)
        assert parameters.vreg_period(period, 0.027) == pytest.approx(period / 1.07, rel=1e-9)
        assert parameters.vreg_period(period, -0.027) == pytest.approx(period / 0.93, rel=1e-9)
        assert parameters.nominal_period(parameters.vreg_period(period, 0.02), 0.02) == pytest.approx(period)


def test_vreg_response_of_a_fixed_part():
    print("a period per LSB that does not move leaves every code's distance in period from the measured one")
    table = response()
    table["fine_step_hz"] = [table["fine_step_hz"][1] * factor ** 2 for factor in (0.93, 1.0, 1.07)]
    parameters = synthetic(vreg_response=table)
    measured = 1 / parameters.frequency(20, 256)
    other = 1 / parameters.frequency(30, 100)
    assert parameters.vreg_period(measured, 0.027) == pytest.approx(measured / 1.07, rel=1e-6)
    shift = parameters.vreg_period(measured, 0.027) - measured
    assert parameters.vreg_period(other, 0.027) - other == pytest.approx(shift, rel=1e-6)


def test_vreg_response_refuses_a_bad_table_or_offset():
    print("missing response, offsets without 0, a rising fine step and an offset beyond the run fail")
    with pytest.raises(ParameterError):
        synthetic().vreg_period(400e-12, 0.01)
    for key, value in (("offsets_v", [-0.027, 0.01, 0.027]), ("fine_step_hz", [1e5, 1e5, 1e5]),
                       ("frequency_hz", [2.4e9, 2.5e9])):
        with pytest.raises(ParameterError):
            synthetic(vreg_response=dict(response(), **{key: value}))
    with pytest.raises(ParameterError):
        synthetic(vreg_response=dict(response(), extra=1))
    with pytest.raises(ParameterError):
        synthetic(vreg_response=response()).vreg_period(400e-12, 0.03)
    with pytest.raises(ParameterError):
        Plant(synthetic(), 10, 20, 256, vreg=lambda t: 0.0)


def test_vreg_response_survives_the_file(tmp_path):
    parameters = synthetic(vreg_response=response(), tdc_sample_delay_s=51e-12, retimer_decision_s=4e-12)
    parameters.to_json(tmp_path / "parameters.json")
    again = Parameters.from_json(tmp_path / "parameters.json")
    assert again.vreg_response == parameters.vreg_response
    assert again.retimer_decision_s == pytest.approx(4e-12)
    assert Parameters.from_json(synthetic().to_json()).vreg_response is None


def test_plant_vreg_ramp_scales_the_rate():
    print("a VREG ramp moves the plant's rate through the response, from its start on")
    parameters = synthetic(vreg_response=response(0.07, 0.07))
    ramp = VregRamp(-0.027, 0.027, 1e-6)
    plant = Plant(parameters, 10, 20, 256, vreg=ramp, words=False)
    nominal = parameters.frequency(20, 256)
    assert plant.frequency((20, 256), 0.0) == pytest.approx(nominal * 0.93, rel=1e-9)
    ramp.start_s = 1e-6
    assert plant.frequency((20, 256), 1.5e-6) == pytest.approx(nominal, rel=1e-9)
    assert plant.frequency((20, 256), 5e-6) == pytest.approx(nominal * 1.07, rel=1e-9)
    with pytest.raises(ValueError):
        VregRamp(0.0, 0.027, 0.0)


def test_calibration_through_a_skew_of_either_sign():
    print("calibration with the retimer 60 ps either side of the TDC, from eight starting phases")
    for skew in (-60e-12, 60e-12):
        parameters = synthetic(retimer_skew_s=skew)
        for index in range(8):
            result = calibration.calibrate(parameters, 10, phase=index / 8)
            local = abs(parameters.fine_gain(result.band, result.preset)) * result.gain_code / 16 / 250e6
            assert result.band == 20 and abs(local - 1) < 0.08 and result.lock_cycle is not None


def test_plant_applies_a_code_from_ckr():
    parameters = synthetic()
    plant = Plant(parameters, 10, 20, 256, phase=0.5, words=False)
    before = plant.sample()
    after = plant.step(20, 300)
    slow = parameters.frequency(20, 300)
    ckr = 1.5 / parameters.frequency(20, 256)
    expected = 1.5 + (250e6 ** -1 - ckr) * slow
    assert after.phase - before.phase == pytest.approx(expected, rel=1e-9)


def test_plant_drift_moves_the_phase():
    parameters = synthetic()
    plant = Plant(parameters, 10, 20, 256, drift=lambda t: 1e6, words=False)
    plant.step(20, 256)
    assert plant.sample().phase == pytest.approx(10 + 1e6 / 250e6, rel=1e-9)


def test_time_domain_loop_follows_the_z_domain_error():
    print("time-domain loop against the z-domain transfer")
    parameters = synthetic()
    gain = parameters.fine_gain(20, 256)
    plant = Plant(parameters, 10, 20, 256, phase=0.3, words=False)
    tdc = loop.Tdc(STEP, 400e-12, quantise=False)
    driver = calibration.Driver(plant, tdc)
    code = loop.gain_code(gain) * abs(gain) / loop.GAIN_ONE / 250e6
    phe, _ = calibration.track(driver, 10, 20, 256.0, loop.gain_code(gain), 60, quantise=False)

    # Form the error transfer of the same loop
    delay = 1.5 / 10
    numerator = np.convolve([loop.ALPHA + loop.RHO, -loop.ALPHA], [0, 0, 1 - delay, delay]) * code
    denominator = np.convolve([1, -1], [1, -1])
    width = max(len(numerator), len(denominator))
    numerator = np.pad(numerator, (0, width - len(numerator)))
    denominator = np.pad(denominator, (0, width - len(denominator)))
    expected = signal.lfilter(denominator, denominator + numerator, phe[0] * np.ones(60))
    assert np.max(np.abs(phe - expected)) < 0.01 * abs(phe[0])
    assert abs(phe[0]) > 0.1


# Calibration

def test_calibration_locks_within_the_limit():
    print("calibration of the synthetic ring")
    parameters = synthetic()
    for n, band in ((8, 29), (10, 20), (12, 14)):
        result = calibration.calibrate(parameters, n, 0.4)
        assert not result.cal_fail
        assert result.band == band
        assert 0.9 < result.gain_error < 1.1
        assert result.lock_us < 2.0
        assert abs(result.eps_error_steps) < 2


def test_band_search_takes_the_nearer_middle():
    parameters = synthetic()
    result = calibration.calibrate(parameters, 10)
    assert result.band == 20 and result.preset == 256
    # Band 20 sits on the target, reads at or under it and is not kept, so the search ends on 19
    assert set(result.trials) == {32, 16, 24, 20, 18, 19}


def test_meter_reads_the_advance_of_a_steady_ring():
    print("phase meter on an exact TDC")
    parameters = synthetic()
    for cycles in (16, 32):
        plant = Plant(parameters, 10, 20, 300, phase=0.3, words=False)
        driver = calibration.Driver(plant, loop.Tdc(STEP, 400e-12, quantise=False))
        advance = driver.measure((20, 300), calibration.TRIAL_WAIT, cycles)
        expected = cycles * parameters.frequency(20, 300) / 250e6 * calibration.PHASE_ONE
        assert advance == pytest.approx(expected, abs=1)


def test_meter_averages_the_tdc_steps():
    print("phase meter on a 9.7 ps TDC against the end points")
    parameters = synthetic()
    worst_meter, worst_ends = 0.0, 0.0
    for fine in (200, 230, 260, 290, 320):
        plant = Plant(parameters, 10, 20, fine, phase=0.3, words=False)
        driver = calibration.Driver(plant, loop.Tdc(STEP, 1 / parameters.frequency(20, fine)))
        expected = 32 * parameters.frequency(20, fine) / 250e6
        start = driver.phase(driver.cycle((20, fine)))
        for _ in range(32):
            driver.cycle((20, fine))
        worst_ends = max(worst_ends, abs(driver.phase() - start - expected))
        advance = driver.measure((20, fine), calibration.TRIAL_WAIT, 32) / calibration.PHASE_ONE
        worst_meter = max(worst_meter, abs(advance - expected))
    step = STEP * 2.5e9
    print(f"worst error {worst_meter / step:.3f} steps, end points {worst_ends / step:.3f} steps")
    assert worst_meter < 0.25 * step
    assert worst_ends > 0.5 * step


@pytest.mark.parametrize("error, expected", [(10 * 2 ** 17 // 50, 40.8), (-(10 * 2 ** 17) // 50, 39.2)])
def test_period_scales_to_the_target(error, expected):
    assert calibration.scale_period(40 * 256, error, 10) / 256 == pytest.approx(expected, abs=2 / 256)


def test_period_scale_is_limited():
    assert calibration.scale_period(8 * 256, -2 ** 20, 8) == calibration.PERIOD_LOW
    assert calibration.scale_period(127 * 256, 2 ** 20, 8) == calibration.PERIOD_HIGH


def test_period_preset_at_a_long_period():
    print("period preset with 65 TDC steps a period at N = 8")
    parameters = synthetic(tdc_step_s=7.73e-12)
    for position in (0.0, 0.4, 0.8):
        result = calibration.calibrate(parameters, 8, position)
        print(f"position {position}: period preset {result.period_preset / 256:.2f} steps, "
              f"error {100 * result.period_estimate_error:+.2f}%, eps at lock {result.eps_error_steps:+.2f} steps")
        assert abs(result.period_estimate_error) < 0.01
        assert abs(result.eps_error_steps) < 2
        assert 0.92 < result.gain_error < 1.08


def test_period_preset_on_the_ff_band_tables():
    print("calibration at N = 8 on the ff band tables, 64.7 TDC steps a period")
    parameters = Parameters.from_json(ROOT / "tests" / "cases" / "model_parameters_ff.json")
    for position in (0.0, 0.2, 0.4, 0.6, 0.8):
        result = calibration.calibrate(parameters, 8, position)
        print(f"position {position}: band {result.band}, period error {100 * result.period_estimate_error:+.2f}%, "
              f"eps at lock {result.eps_error_steps:+.2f} steps, gain {result.gain_error:.3f}")
        assert abs(result.period_estimate_error) < 0.01
        assert abs(result.eps_error_steps) < 2
        assert 0.92 < result.gain_error < 1.08


def weakened(scale):
    """The synthetic ring with its fine gain scaled about the mid code of every band."""
    ring = synthetic()
    tables = {c: [[f, ring.band_mid_hz[c] + scale * (hz - ring.band_mid_hz[c])] for f, hz in ring.band_tables[c]]
              for c in range(64)}
    return synthetic(band_tables=tables)


def counted_searches(monkeypatch):
    calls = []
    search = calibration.band_search

    def counting(*args, **kwargs):
        calls.append(args[1])
        return search(*args, **kwargs)

    monkeypatch.setattr(calibration, "band_search", counting)
    return calls


@pytest.mark.parametrize("scale", [1e-9, 0.22])
def test_weak_fine_bank_fails_after_four_acquisitions(monkeypatch, scale):
    # 250 kHz per LSB at 2.5 GHz gives D = 8,389, so 0.22 of it is 1,846, under the 2,049 that U12.4 needs
    print(f"fine gain {scale} of the synthetic ring's")
    searches = counted_searches(monkeypatch)
    result = calibration.calibrate(weakened(scale), 10)
    assert result.cal_fail and result.acq_fail
    assert len(searches) == calibration.ACQUIRE_ATTEMPTS == 4


def test_fine_bank_just_over_the_threshold_locks(monkeypatch):
    # 0.27 of 8,389 is 2,265, whose NORM_GAIN of about 59,000 still fits U12.4
    searches = counted_searches(monkeypatch)
    result = calibration.calibrate(weakened(0.27), 10)
    print(f"NORM_GAIN {result.gain_code}, gain {result.gain_error:.3f}, lock {result.lock_us:.2f} us")
    assert not result.cal_fail and not result.acq_fail and len(searches) == 1
    assert 55000 < result.gain_code < 0xFFFF
    assert result.lock_us is not None


def test_target_outside_every_band_fails_calibration():
    slow = 1 / (1 / 250e6 * 1.2)
    parameters = synthetic(band_mid_hz=[slow * (1 - 0.01 * c) for c in range(64)],
                           band_tables={c: [[0, slow * (1.05 - 0.01 * c)], [511, slow * (0.95 - 0.01 * c)]]
                                        for c in range(64)})
    result = calibration.calibrate(parameters, 12)
    assert result.cal_fail and not result.acq_fail


# Noise

def test_dco_coefficients_of_a_flat_isf():
    white, flicker = noise.dco_coefficients(np.linspace(0, 1, 16, endpoint=False), [200.0] * 16,
                                            [1e-22] * 8, [4e-16] * 8)
    assert white == pytest.approx(3 * 200.0 ** 2 * 1e-22 / 2)
    assert flicker == pytest.approx(3 * (200.0 * 2e-8) ** 2)
    odd = noise.dco_coefficients(np.linspace(0, 1, 16, endpoint=False),
                                 200 * np.sin(2 * np.pi * np.linspace(0, 1, 16, endpoint=False)), [1e-22] * 8,
                                 [4e-16] * 8)
    assert odd[1] == pytest.approx(0.0, abs=1e-25)


def test_dco_coefficients_refuse_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.dco_coefficients([0.1, 0.2], [1.0, 2.0], [1e-22] * 8, [0.0] * 8)
    with pytest.raises(noise.NoiseError):
        noise.dco_coefficients(np.arange(16) / 16, [1.0] * 15 + [float("nan")], [1e-22] * 8, [0.0] * 8)


def test_synthesized_sequence_has_its_density():
    rng = np.random.default_rng(3)
    sequence = noise.synthesize(lambda f: 1e-12 * np.ones_like(f), 2 ** 16, 250e6, rng)
    assert np.var(sequence) == pytest.approx(1e-12 * 125e6, rel=0.05)
    freq, density = noise.spectrum(sequence, 250e6)
    assert np.median(density) == pytest.approx(1e-12, rel=0.1)


def test_integration_refuses_short_data():
    with pytest.raises(noise.NoiseError):
        noise.integrate([1e5, 1e9], [1.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate([1e3, 1e9], [1.0, float("nan")])


def test_integrated_tone_and_flat_density():
    assert noise.integrate([1e3, 1e9], [4e-20, 4e-20]) == pytest.approx(math.sqrt(4e-20 * (1e8 - 1e4)), rel=1e-3)
    time_axis = np.arange(2 ** 16) / 250e6
    freq, density = noise.spectrum(1e-3 * np.sin(2 * np.pi * 10e6 * time_axis), 250e6)
    assert noise.integrate(freq, density) == pytest.approx(1e-3 / math.sqrt(2), rel=0.03)


def test_linear_estimate_splits_by_source():
    parameters = synthetic()
    estimate = noise.linear(parameters, 10)
    assert set(estimate.parts) == {"DCO", "regulator", "reference", "TDC quantisation", "dither"}
    assert set(noise.linear(parameters, 10, dither=False).parts) == {"DCO", "regulator", "reference",
                                                                     "TDC quantisation"}
    louder = noise.linear(dataclasses.replace(parameters, dco_white_s2_per_s=4 * 2.6e-17), 10)
    assert louder.rms_s > estimate.rms_s
    assert estimate.rms_s < 5e-12


def test_dither_spectrum_integrates_to_its_variance():
    print("first difference of random signs at a quarter step: variance of two eighths of a step squared")
    parameters = synthetic()
    carrier = 2.5e9
    freq = np.linspace(0, parameters.ref_hz / 2, 20001)
    density = noise.dither_spectrum(parameters, freq, carrier)
    variance = np.trapezoid(density, freq)
    assert variance == pytest.approx(2 * (0.25 * STEP * carrier) ** 2, rel=1e-3)
    assert density[0] == 0.0 and density[-1] == pytest.approx(density.max())


def test_dither_is_the_first_difference_of_the_lfsr():
    print("16-bit LFSR from 0xACE1: values in -1/2, 0, +1/2 step, period 65,535, no dc")
    dither = loop.Dither()
    values = np.array([dither() for _ in range(2 * 65535)])
    assert set(np.unique(values)) == {-0.5, 0.0, 0.5}
    assert values[0] == 0.0
    assert np.array_equal(values[1:65535], values[65536:131070])
    assert abs(values.sum()) <= 0.5
    assert np.count_nonzero(values) == pytest.approx(65535, rel=0.01)
    with pytest.raises(loop.LoopError):
        loop.Dither(seed=0)


def test_dither_lfsr_steps_as_the_logic():
    print("first LFSR states from 0xACE1, shifted right with taps 16, 14, 13 and 11")
    dither = loop.Dither()
    states = []
    for _ in range(3):
        states.append(dither.state)
        dither()
    assert states == [0xACE1, 0x5670, 0xAB38]


def test_lock_detector_rises_after_32_and_drops_after_4():
    print("32 samples under 2 steps, then 3 and 4 over 8")
    lock = loop.LockDetector()
    assert not any(lock(1.9) for _ in range(31))
    assert lock(-1.5)
    assert all(lock(9.0) for _ in range(3)) and lock(1.0)
    assert all(lock(-8.5) for _ in range(3)) and not lock(8.5)


@pytest.mark.parametrize("gain", [0.8, 1.2])
def test_step_response_matches_the_z_domain(gain):
    print(f"step response against 1 / (1 + L) at gain {gain}")
    response = loop.step_response(10, gain, 4000)
    assert response[0] == response[1] == 1.0
    assert response[2] == pytest.approx(1 - (1 - 0.15) * (loop.ALPHA + loop.RHO) * gain)
    increments = np.diff(np.concatenate(([0.0], response)))
    for freq in (1e6, 10e6, 60e6):
        z = np.exp(2j * np.pi * freq / 250e6)
        measured = np.sum(increments * z ** -np.arange(increments.size))
        assert measured == pytest.approx(1 / (1 + loop.open_loop(freq, 10, gain=gain)), rel=1e-6)


@pytest.mark.parametrize("gains", [(0.8, 1.2), (1.2, 0.8)])
def test_fit_gain_reads_a_known_gain_in_both_orders(gains):
    print(f"gain fitted to step responses at {gains}")
    rng = np.random.default_rng(3)
    for gain in gains:
        rows = [loop.step_response(10, gain, 64) + 0.02 * rng.standard_normal(64) for _ in range(8)]
        assert loop.fit_gain(rows, 10) == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("rows", [[], [np.ones(4)], [np.full(64, np.nan)], [np.zeros(64) + 1.0]])
def test_fit_gain_garbled(rows):
    print("step responses that are empty, short, not finite, or never fall")
    with pytest.raises(loop.LoopError):
        loop.fit_gain(rows, 10)


# Parameter files

def test_parameters_round_trip(tmp_path):
    parameters = synthetic()
    path = tmp_path / "parameters.json"
    parameters.to_json(path)
    again = Parameters.from_json(path)
    assert again.band_tables == parameters.band_tables
    assert again.frequency(20, 300) == parameters.frequency(20, 300)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [
    lambda data: "{ not json",
    lambda data: json.dumps({key: value for key, value in data.items() if key != "tdc_step_s"}),
    lambda data: json.dumps(data | {"tdc_step_s": -1.0}),
    lambda data: json.dumps(data | {"band_mid_hz": data["band_mid_hz"][:10]}),
    lambda data: json.dumps(data | {"band_tables": {"20": [[0, 2.4e9], [511, 2.6e9]]}}),
    lambda data: json.dumps(data | {"tdc_step_s": "ten"}),
    lambda data: json.dumps(data | {"surplus": 1}),
    lambda data: json.dumps(data | {"retimer_skew_s": "late"}),
    lambda data: json.dumps(data | {"retimer_skew_s": math.nan}),
    lambda data: json.dumps([1, 2, 3]),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    print("garbled parameter file")
    data = json.loads(synthetic().to_json())
    path = tmp_path / "parameters.json"
    path.write_text(change(data))
    with pytest.raises(ParameterError):
        Parameters.from_json(path)


def test_nan_in_parameters_fails():
    with pytest.raises(ParameterError):
        synthetic(tdc_step_s=float("nan"))


def test_response_from_a_phase_error_settles_on_both_metrics():
    print("response to a 0.25-cycle error")
    parameters = synthetic()
    gain = loop.gain_code(parameters.fine_gain(20, 256))
    trace = calibration.respond(parameters, 10, 20, 256, gain, 0.25, 200)
    assert trace.phe[0] == pytest.approx(0.25)
    assert abs(trace.phe[-1]) < STEP * 2.5e9
    assert abs(trace.output_phase[-1] - trace.output_phase[0] - 0.25) < 0.02
    exact = calibration.respond(parameters, 10, 20, 256, gain, 0.25, 200, quantise=False)
    assert np.max(np.abs(exact.output_phase - trace.output_phase)) < 0.05


def test_tdc_replaces_an_estimate_that_the_word_shows_too_short():
    print("43-step estimate, 64.7-step period, rising edge 54 steps before FREF, no pair")
    period = 64.7 * STEP
    held = loop.Tdc(STEP, 43 * STEP, hold=True)
    held.read(54.2 * STEP, period)
    assert held.estimate == 66
    running = loop.Tdc(STEP, 43 * STEP)
    running.read(54.2 * STEP, period)
    assert running.estimate == 43


@pytest.mark.parametrize("estimate", [62.0, 70.0])
def test_tdc_keeps_an_estimate_that_the_word_allows(estimate):
    print(f"{estimate}-step estimate against a 64.7-step period with the rising edge 30 steps back")
    held = loop.Tdc(STEP, estimate * STEP, hold=True)
    held.read(30.2 * STEP, 64.7 * STEP)
    assert held.estimate == estimate
