"""Start-up bench measurement"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

SUPPLY = 0.7
RATIO = 0.786


def waveforms(offset=-0.03, rise_at=2e-6, step_at=5e-6, step=2e-3, stop=20e-6):
    """VDD ramp to 0.7 V in 1 us, VREG a fixed share off its target, VREG_OK rising at rise_at."""
    t = np.linspace(0, stop, 20001)
    vdd = SUPPLY * np.clip(t / 1e-6, 0, 1)
    vreg = RATIO * vdd * (1 + offset) + np.where(t >= step_at, step, 0.0)
    ok = np.where(t >= rise_at, vdd, 0.0)
    return t, vdd, vreg, ok


def test_known_answer():
    print("known answer: 3 % low, VREG_OK at 2 us, 2 mV step after it")
    result = startup.evaluate(*waveforms(), SUPPLY)
    assert result.error_pct == pytest.approx(3.0, abs=0.01)
    assert result.final_error_pct == pytest.approx(3.0, abs=0.01)
    assert result.startup_s == pytest.approx(2e-6 - 0.95e-6, abs=2e-9)
    assert result.drift_v == pytest.approx(2e-3, abs=1e-5)
    assert result.rises == 1


def test_error_scales_and_takes_its_magnitude():
    print("error: twice the offset reads twice, a high VREG reads positive")
    low = startup.evaluate(*waveforms(offset=-0.02), SUPPLY).error_pct
    double = startup.evaluate(*waveforms(offset=-0.04), SUPPLY).error_pct
    high = startup.evaluate(*waveforms(offset=+0.02), SUPPLY).error_pct
    assert double == pytest.approx(2 * low, rel=1e-3)
    assert high == pytest.approx(2.0, abs=0.01)


def test_early_rise_gives_negative_startup_time():
    print("VREG_OK during the ramp: start-up time below zero")
    t, vdd, vreg, ok = waveforms(rise_at=0.6e-6)
    ok = np.where(t >= 0.6e-6, vdd, 0.0)
    result = startup.evaluate(t, vdd, vreg, ok, SUPPLY)
    assert result.startup_s == pytest.approx(0.6e-6 - 0.95e-6, abs=2e-9)
    assert result.vdd_at_rise == pytest.approx(0.42, abs=1e-3)


def test_vreg_ok_following_a_low_supply_is_not_a_rise():
    print("VREG_OK that follows VDD under half the settled supply is not a rise")
    t, vdd, vreg, ok = waveforms(rise_at=2e-6)
    ok = np.where(t < 0.3e-6, vdd, ok)
    result = startup.evaluate(t, vdd, vreg, ok, SUPPLY)
    assert result.startup_s == pytest.approx(2e-6 - 0.95e-6, abs=2e-9)


def test_final_error_uses_the_settled_supply():
    print("VREG_OK at 60 % of the ramp: error against the final target")
    t, vdd, vreg, ok = waveforms(offset=0.0)
    ok = np.where(t >= 0.6e-6, vdd, 0.0)
    result = startup.evaluate(t, vdd, vreg, ok, SUPPLY)
    assert result.error_pct == pytest.approx(0.0, abs=0.05)
    assert result.final_error_pct == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_error_in_both_orders(order):
    print(f"worst error over ramps in order {order}")
    values = {"a": 1.5, "b": 4.0}
    results = {name: startup.Startup(values[name], 0.0, 0.7, 0.0, 0.0, 1) for name in order}
    assert startup.worst_error(results) == (4.0, "b")


def test_missing_vreg_ok_edge_fails():
    print("VREG_OK that never rises must fail")
    t, vdd, vreg, ok = waveforms()
    with pytest.raises(startup.MeasurementError, match="never rises"):
        startup.evaluate(t, vdd, vreg, np.zeros_like(t), SUPPLY)


def test_short_run_fails():
    print("a run that ends inside the drift window must fail")
    with pytest.raises(startup.MeasurementError, match="drift window"):
        startup.evaluate(*waveforms(stop=8e-6), SUPPLY)


def test_garbled_input_fails():
    print("non-finite and unequal waveforms must fail")
    t, vdd, vreg, ok = waveforms()
    vreg = vreg.copy()
    vreg[100] = np.nan
    with pytest.raises(startup.MeasurementError):
        startup.evaluate(t, vdd, vreg, ok, SUPPLY)
    with pytest.raises(startup.MeasurementError):
        startup.evaluate(t, vdd[:-1], vreg, ok, SUPPLY)


def test_missing_and_garbled_tables_fail(tmp_path):
    print("missing, garbled and truncated tables must fail")
    with pytest.raises(startup.spice.SimulationError):
        startup.read_waveforms(tmp_path / "none.txt", 3, 1e-6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2 0\n1e-6 x 1e-6 0.3 1e-6\n")
    with pytest.raises((startup.MeasurementError, startup.spice.SimulationError)):
        startup.read_waveforms(garbled, 3, 1e-6)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0 0 0\n5e-7 0.1 5e-7 0.1 5e-7 0\n")
    with pytest.raises(startup.MeasurementError, match="stopped"):
        startup.read_waveforms(short, 3, 1e-6)
