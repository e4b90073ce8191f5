"""Logic bench parsing and loop helpers"""
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from model.plant import tdc_word

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import plant_loop  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def entries_for(unknowns=0, flag=1, failed=()):
    """A full set of results with chosen unknown counts, flag and failed checks."""
    entries = []
    for case in logic.RESET_CASES:
        entries.append({"case": case, "check": "reaches TRACK with LOCK", "passed": case not in failed})
        entries.append({"case": case, "figure": "lock_us", "value": 1.5})
        entries.append({"case": case, "unknowns": unknowns if case == "reset_ss_n10" else 0})
    for case in logic.OUTSIDE_CASES:
        entries.append({"case": case, "check": "CAL_FAIL raised", "passed": bool(flag)})
        entries.append({"case": case, "unknowns": 0})
    entries.append({"case": "outside", "figure": "cal_fail_flag", "value": flag})
    entries.append({"case": "drift", "figure": "peak_phe_steps", "value": 3.25})
    return entries


def passing_outcomes():
    return {name: True for name in logic.TESTS}


def write_xml(path, outcomes):
    cases = "".join(f'<testcase name="{name}" classname="model_cases">{"" if ok else "<failure/>"}</testcase>'
                    for name, ok in outcomes.items())
    path.write_text(f'<testsuites><testsuite name="all" tests="{len(outcomes)}">{cases}</testsuite></testsuites>')


def test_summary_of_a_clean_run():
    print("summary of a clean run", flush=True)
    figures, failed, lost = logic.summarise(entries_for(), passing_outcomes())
    assert figures["failures"] == 0 and figures["cal_fail_flag"] == 1 and figures["reset_unknowns"] == 0
    assert figures["reset_tt_n8_lock_us"] == 1.5
    assert figures["drift_peak_phe_steps"] == 3.25
    assert failed == [] and lost == []


def test_failed_checks_and_flag_are_counted():
    print("failed checks, flag and unknowns", flush=True)
    outcomes = passing_outcomes()
    outcomes["reset_to_lock"] = False
    outcomes["reference_outside_every_band"] = False
    figures, failed, _ = logic.summarise(entries_for(unknowns=3, flag=0, failed=("reset_ff_n12", "reset_tt_n8")),
                                         outcomes)
    print("two reset checks and the three out-of-range cases' CAL_FAIL checks failed", flush=True)
    assert figures["failures"] == 5
    assert figures["cal_fail_flag"] == 0
    assert figures["reset_unknowns"] == 3
    assert [entry["case"] for entry in failed[:2]] == ["reset_tt_n8", "reset_ff_n12"]


def test_crash_without_a_check_and_a_missing_test_count():
    print("a test that crashed and one that did not run", flush=True)
    outcomes = passing_outcomes()
    outcomes["drift_across_the_carry"] = False
    del outcomes["control_word_refused"]
    figures, _, lost = logic.summarise(entries_for(), outcomes)
    assert figures["failures"] == 2
    assert sorted(lost) == ["control_word_refused", "drift_across_the_carry"]


def test_missing_flag_or_unknown_count_is_an_error():
    print("no zero for a check that did not run", flush=True)
    entries = [entry for entry in entries_for() if entry.get("figure") != "cal_fail_flag"]
    with pytest.raises(logic.BenchError, match="CAL_FAIL"):
        logic.summarise(entries, passing_outcomes())
    entries = [entry for entry in entries_for() if not (entry["case"] == "reset_ff_n8" and "unknowns" in entry)]
    with pytest.raises(logic.BenchError, match="reset_ff_n8"):
        logic.summarise(entries, passing_outcomes())


def test_results_file_round_trip_and_garbled(tmp_path):
    print("results file: valid, missing and garbled", flush=True)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(entries_for()))
    assert len(logic.read_results(path)) == len(entries_for())
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_results(tmp_path / "none.json")
    for text in ("[{\"case\": \"x\", \"check\": \"y\"}", "{}", "[{\"case\": \"x\", \"check\": \"y\"}]",
                 "[{\"case\": \"x\", \"figure\": \"y\", \"value\": \"NaN\"}]",
                 "[{\"case\": \"x\", \"unknowns\": -1}]", "[{\"case\": \"x\"}]"):
        path.write_text(text)
        with pytest.raises(logic.BenchError):
            logic.read_results(path)


def test_outcomes_from_xml(tmp_path):
    print("cocotb results XML: pass, fail, missing and garbled", flush=True)
    path = tmp_path / "results.xml"
    write_xml(path, {"reset_to_lock": True, "drift_across_the_carry": False})
    assert logic.read_outcomes(path) == {"reset_to_lock": True, "drift_across_the_carry": False}
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.read_outcomes(tmp_path / "none.xml")
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError, match="cannot be read"):
        logic.read_outcomes(path)


def test_thermometer_matches_the_plant():
    print("TDC word against the model's plant", flush=True)
    generator = np.random.default_rng(7)
    for _ in range(200):
        since, period, step = generator.uniform(0, 5e-10), generator.uniform(3e-10, 5e-10), generator.uniform(7e-12, 13e-12)
        assert plant_loop.thermometer(since, period, step) == tdc_word(since, period, step)
    # Edge 20 steps before FREF: bits 0 to 19 high (first half of the cycle), then low
    assert plant_loop.thermometer(20.5e-12, 400e-12, 1e-12) & ((1 << 25) - 1) == (1 << 21) - 1


def test_phase_error_word():
    print("PHE word in cycles", flush=True)
    assert plant_loop.signed_cycles(0x00800) == 0.5
    assert plant_loop.signed_cycles((1 << 18) - 0x00400) == -0.25
    assert plant_loop.signed_cycles(0x1F000) == 31.0


def test_nearest_band_both_orders():
    print("nearest band, unequal distances in both orders", flush=True)
    parameters = plant_loop.corner_parameters("tt")
    mids = parameters.band_mid_hz
    below = mids[20] + 0.3 * (mids[19] - mids[20])
    above = mids[20] + 0.7 * (mids[19] - mids[20])
    assert plant_loop.nearest_band(parameters, below)[0] == 20
    assert plant_loop.nearest_band(parameters, above)[0] == 19
    band, margin = plant_loop.nearest_band(parameters, below)
    assert margin == pytest.approx(0.4 * (mids[19] - mids[20]), rel=1e-9)


def test_spaced_bands_overlap_and_position():
    print("spaced bands: overlap, target position and carry", flush=True)
    parameters = plant_loop.corner_parameters("tt")
    target = 2.5e9
    for overlap, position in ((0.4, 0.2), (0.25, 0.8)):
        spaced = plant_loop.spaced_bands(parameters, target, 18, position, overlap)
        mids = np.array(spaced.band_mid_hz)

        # Overlap from the fine range in period, where the bands are even
        periods = 1 / mids
        span = 1 / spaced.frequency(18, 511) - 1 / spaced.frequency(18, 0)
        assert (periods[19] - periods[18]) / span == pytest.approx((1 - overlap) * 512 / 511, rel=1e-6)
        assert (1 / target - periods[18]) / (periods[19] - periods[18]) == pytest.approx(position, rel=1e-6)
        assert mids[18] > target > mids[19]
    carried = plant_loop.spaced_bands(plant_loop.corner_parameters("ff"), 3e9, 31, 0.3, 0.25, carry=0.071)
    periods = 1 / np.array(carried.band_mid_hz)
    assert (periods[32] - periods[31]) / (periods[31] - periods[30]) == pytest.approx(1.071, rel=1e-6)


def test_spaced_home_is_the_highest_band_with_positive_periods():
    print("spaced home: the highest band up to the nearest whose spaced set keeps every period positive", flush=True)
    parameters = plant_loop.corner_parameters("tt")
    positions = (0.2, 0.5, 0.8)
    for overlap, target in ((0.25, 2.0e9), (0.40, 3.0e9)):
        nearest = plant_loop.nearest_band(parameters, target)[0]
        home = plant_loop.spaced_home(parameters, target, nearest, overlap, positions)
        assert 0 <= home <= nearest
        for position in positions:
            spaced = plant_loop.spaced_bands(parameters, target, home, position, overlap)
            assert min(spaced.band_mid_hz) > 0
        if home < nearest:
            with pytest.raises(ValueError):
                for position in positions:
                    plant_loop.spaced_bands(parameters, target, home + 1, position, overlap)
    with pytest.raises(ValueError, match="no band"):
        plant_loop.spaced_home(parameters, 1e12, 10, 0.25, positions)


def test_scaled_bands_move_every_band():
    print("scaled bands", flush=True)
    parameters = plant_loop.corner_parameters("tt")
    scaled = plant_loop.scaled_bands(parameters, 1.9)
    assert scaled.frequency(63, 511) == pytest.approx(1.9 * parameters.frequency(63, 511), rel=1e-9)
    assert min(scaled.band_mid_hz) > 2.0e9
    assert max(plant_loop.scaled_bands(parameters, 0.55).frequency(0, 0), 0) < 3.0e9


def test_sweep_corner_without_parameters_fails():
    print("a sweep corner without its parameter file", flush=True)
    with pytest.raises(logic.BenchError, match="nokit"):
        logic.run(argparse.Namespace(case=["target_across_a_band"], sweep_corners="tt,nokit"))


def phase_entries(errors, skews=(-51.09, 25.5)):
    entries = []
    for index, (error, skew) in enumerate(zip(errors, skews)):
        case = f"phase_tt_n10_{index}"
        entries += [{"case": case, "figure": "start_phase", "value": index / 8},
                    {"case": case, "figure": "skew_ps", "value": skew}]
        if error is not None:
            entries += [{"case": case, "figure": "norm_gain_error_pct", "value": error},
                        {"case": case, "figure": "lock_us", "value": 1.5}]
    return entries


def test_phase_runs_parse_and_refuse():
    print("phase runs tt:10,ff:8, then garbled ones")
    assert logic.phase_runs("tt:10,ff:8") == [("tt", 10), ("ff", 8)]
    for text in ("tt", "tt:13", "tt:x", ":10", "nokit:10"):
        with pytest.raises(logic.BenchError):
            logic.phase_runs(text)


def test_phase_rows_keep_phase_skew_and_gain():
    print("two phase cases, the second not locked")
    rows = logic.phase_rows(phase_entries([-1.5, None]))
    assert rows == [("phase_tt_n10_0", 0.0, -51.09, -1.5, 1.5), ("phase_tt_n10_1", 0.125, 25.5, None, None)]


def test_lock_rows_pair_lock_and_settle():
    print("lock and SETTLE times of two cases, one without a lock")
    entries = [{"case": "reset_tt_n8", "figure": "settle_us", "value": 1.3},
               {"case": "reset_tt_n8", "figure": "lock_us", "value": 2.9},
               {"case": "vreg_ramp", "figure": "lock_us", "value": 3.8},
               {"case": "vreg_ramp", "figure": "settle_us", "value": 2.3},
               {"case": "outside_low", "figure": "settle_us", "value": 1.3}]
    assert logic.lock_rows(entries) == [("reset_tt_n8", 2.9, 1.3), ("vreg_ramp", 3.8, 2.3)]


def test_lock_without_settle_is_an_error():
    with pytest.raises(logic.BenchError, match="SETTLE"):
        logic.lock_rows([{"case": "reset_tt_n8", "figure": "lock_us", "value": 2.9}])


def test_phase_row_without_its_skew_is_an_error():
    entries = [entry for entry in phase_entries([-1.5, 2.0]) if entry.get("figure") != "skew_ps"]
    with pytest.raises(logic.BenchError):
        logic.phase_rows(entries)


@pytest.mark.parametrize("errors, worst", [((-1.5, 68.5), 68.5), ((68.5, -1.5), 68.5), ((-9.0, 2.0), -9.0),
                                           ((2.0, -9.0), -9.0), ((None, 3.0), 3.0)])
def test_worst_gain_error_in_both_orders(errors, worst):
    rows = logic.phase_rows(phase_entries(errors))
    assert logic.worst_gain_error(rows) == worst


def test_worst_gain_error_of_no_lock_is_none():
    assert logic.worst_gain_error(logic.phase_rows(phase_entries([None, None]))) is None


def test_phase_case_figures_leave_out_phase_and_skew():
    entries = entries_for() + phase_entries([-1.5, 2.0])
    figures, _, _ = logic.summarise(entries, passing_outcomes())
    assert figures["phase_tt_n10_1_norm_gain_error_pct"] == 2.0
    assert "phase_tt_n10_1_skew_ps" not in figures and "phase_tt_n10_0_start_phase" not in figures


def ramp_regulator(ramp_s=10e-6):
    import supply_model
    parameters = plant_loop.corner_parameters("ff")
    supply = supply_model.Supply(0.735, ramp_s)
    return supply_model, parameters, supply, supply_model.Regulator(parameters, supply, 0.735)


def test_supply_ramp_and_steps():
    print("a 1 ms ramp to 0.735 V, then a step of -35 mV")
    import supply_model
    supply = supply_model.Supply(0.735, 1e-3)
    assert supply.vdd(-1e-6) == 0.0 and supply.vdd(0.5e-3) == pytest.approx(0.3675)
    assert supply.time_at(0.65) == pytest.approx(884.35e-6, rel=1e-4)
    supply.step(2e-3, -0.035)
    assert supply.vdd(1.9e-3) == pytest.approx(0.735) and supply.vdd(2.1e-3) == pytest.approx(0.700)


def test_vreg_ok_waits_for_the_lockout_and_qualification():
    print("VREG_OK on a 10 us ramp, 50 and 160 ns after the lockout")
    supply_model, parameters, supply, regulator = ramp_regulator()
    lockout_s = supply.time_at(supply_model.LOCKOUT_V)
    for time_s in (lockout_s - 1e-6, lockout_s - 4e-9, lockout_s + 50e-9):
        assert not regulator.update(time_s, 1), f"VREG_OK at {time_s * 1e6:.3f} us"
    assert regulator.update(lockout_s + 160e-9, 1)
    assert regulator.vreg(9.5e-6) == pytest.approx(regulator.ratio * supply.vdd(9.5e-6))
    assert regulator.ratio == pytest.approx(parameters.vreg_v / 0.735)


def test_release_latches_the_divider():
    print("HOLD falls at 9.5 us of a 10 us ramp")
    supply_model, parameters, supply, regulator = ramp_regulator()
    regulator.update(9.0e-6, 1)
    regulator.update(9.2e-6, 1)
    assert regulator.ok and not regulator.released
    regulator.update(9.5e-6, 0)
    latched = regulator.ratio * supply.vdd(9.5e-6)
    assert regulator.released and regulator.vreg(12e-6) == pytest.approx(latched)
    assert regulator.vreg(12e-6) < regulator.target(12e-6) - 5e-3
    regulator.update(10.0e-6, 1)
    assert regulator.released, "HOLD high again reopened the latch"


def test_step_after_release_passes_the_filter():
    print("release on a steady 0.735 V, then VDD steps by -35 mV for 10 us")
    supply_model, parameters, supply, regulator = ramp_regulator(0.0)
    regulator.update(0.0, 1)
    regulator.update(200e-9, 1)
    regulator.update(300e-9, 0)
    assert regulator.released and regulator.vreg(1e-6) == pytest.approx(parameters.vreg_v)
    supply.step(1e-6, -0.035)
    regulator.update(1e-6, 0)
    before = regulator.vreg(1e-6)
    assert regulator.update(11e-6, 0), "VREG_OK fell on the step"
    target = regulator.ratio * 0.700
    expected = before + (target - before) * (1 - np.exp(-10e-6 / supply_model.FILTER_TAU_S))
    assert regulator.vreg(11e-6) == pytest.approx(expected, rel=1e-9)
    assert -0.2e-3 < regulator.vreg(11e-6) - before < -0.05e-3


def test_brown_out_drops_vreg_ok_and_the_latch():
    print("VDD steps below the lockout after start-up")
    supply_model, parameters, supply, regulator = ramp_regulator()
    regulator.update(9.0e-6, 1)
    regulator.update(9.2e-6, 0)
    assert regulator.released
    supply.step(15e-6, -0.1)
    assert not regulator.update(15e-6, 0) and not regulator.released


def test_supply_plant_slows_with_vreg():
    print("the ring at the corner's VREG, and 10 mV under it")
    supply_model, parameters, supply, regulator = ramp_regulator(0.0)
    plant = supply_model.SupplyPlant(parameters, 10, regulator=regulator, origin_s=0.0)
    base = parameters.frequency(32, 256)
    assert plant.frequency((32, 256), 0.0) == pytest.approx(base)
    supply.step(0.0, -0.010 / regulator.ratio)
    sensitivity = parameters.kvreg_hz_per_v / parameters.isf_frequency_hz
    assert plant.frequency((32, 256), 1e-6) == pytest.approx(base * (1 - 0.010 * sensitivity))
    assert 0.97 < plant.frequency((32, 256), 1e-6) / base < 0.98
