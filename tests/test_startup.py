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
    print("known answer: 3 % low, VREG_OK at 2 us")
    result = startup.evaluate(*waveforms(), SUPPLY)
    assert result.error_pct == pytest.approx(3.0, abs=0.01)
    assert result.rise_s == pytest.approx(2e-6, abs=2e-9)
    assert result.startup_s == pytest.approx(2e-6 - 0.95e-6, abs=2e-9)
    assert result.vdd_at_rise == pytest.approx(SUPPLY, abs=1e-6)
    assert result.rises == 1


def test_error_scales_and_takes_its_magnitude():
    print("error: twice the offset reads twice, a high VREG reads positive")
    low = startup.evaluate(*waveforms(offset=-0.02), SUPPLY).error_pct
    double = startup.evaluate(*waveforms(offset=-0.04), SUPPLY).error_pct
    high = startup.evaluate(*waveforms(offset=+0.02), SUPPLY).error_pct
    assert double == pytest.approx(2 * low, rel=1e-3)
    assert high == pytest.approx(2.0, abs=0.01)


def test_early_rise_gives_negative_startup_time_and_its_supply():
    print("VREG_OK during the ramp: start-up time below zero, VDD at the rise")
    t, vdd, vreg, ok = waveforms(rise_at=0.8e-6)
    ok = np.where(t >= 0.8e-6, vdd, 0.0)
    result = startup.evaluate(t, vdd, vreg, ok, SUPPLY)
    assert result.startup_s == pytest.approx(0.8e-6 - 0.95e-6, abs=2e-9)
    assert result.vdd_at_rise == pytest.approx(0.56, abs=1e-3)


def test_vreg_ok_following_a_low_supply_is_not_a_rise():
    print("VREG_OK that follows VDD under half the settled supply is not a rise")
    t, vdd, vreg, ok = waveforms(rise_at=2e-6)
    ok = np.where(t < 0.3e-6, vdd, ok)
    result = startup.evaluate(t, vdd, vreg, ok, SUPPLY)
    assert result.startup_s == pytest.approx(2e-6 - 0.95e-6, abs=2e-9)


def test_readings_follow_a_vreg_ramp():
    print("readings: VREG rising 1 mV/us at 5 GHz/V gives 5 MHz between readings")
    t = np.linspace(0, 10e-6, 10001)
    vreg = 0.5 + 1e3 * t
    times, rates = startup.readings(t, vreg, 2e-6, 5e9)
    assert times[0] == pytest.approx(3e-6)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 1e-6))
    assert np.diff(rates) == pytest.approx(np.full(times.size - 1, 5e6), rel=1e-6)
    falling = startup.readings(t, 1.0 - vreg, 2e-6, 5e9)[1]
    assert np.diff(falling) == pytest.approx(np.full(times.size - 1, -5e6), rel=1e-6)


def test_reading_averages_its_window():
    print("readings: a 1 mV step halfway through the 256 ns window reads half")
    t = np.linspace(0, 3e-6, 300001)
    vreg = np.where(t >= 2e-6 - 128e-9, 1e-3, 0.0)
    times, rates = startup.readings(t, vreg, 0.0, 1e9)
    assert rates[1] == pytest.approx(0.5e6, rel=0.03)
    assert rates[0] == pytest.approx(0.0, abs=1.0)


def test_release_at_the_first_agreement():
    print("release: steps of 5, 0.5 and 0.1 MHz release at the third reading")
    times = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    assert startup.release_time(times, np.array([0.0, 5e6, 5.5e6, 5.6e6])) == pytest.approx(3e-6)
    assert startup.release_time(times, np.array([0.0, -5e6, -5.5e6, -5.6e6])) == pytest.approx(3e-6)
    assert startup.release_time(times, np.array([0.0, 2e6, 4e6, 6e6])) is None


def test_after_release_known_answer():
    print("after the release: 3 % under the settled target, 2 mV step in the window")
    t, vdd, vreg, ok = waveforms()
    result = startup.after_release(t, vreg, 4e-6, SUPPLY)
    assert result.error_pct == pytest.approx(3.0, abs=0.01)
    assert result.drift_v == pytest.approx(2e-3, abs=1e-5)
    assert result.time_s == 4e-6


def test_after_release_uses_the_settled_supply():
    print("after the release: the target is the settled divider's, not the one at the release")
    t, vdd, vreg, ok = waveforms(offset=0.0)
    result = startup.after_release(t, vreg, 0.5e-6, SUPPLY)
    assert result.error_pct == pytest.approx(50.0, abs=0.1)


def test_short_run_and_a_release_outside_fail():
    print("a run that ends inside the drift window, or a release outside the run, must fail")
    t, vdd, vreg, ok = waveforms(stop=8e-6)
    with pytest.raises(startup.MeasurementError, match="drift window"):
        startup.after_release(t, vreg, 2e-6, SUPPLY)
    with pytest.raises(startup.MeasurementError, match="outside"):
        startup.after_release(t, vreg, 9e-6, SUPPLY)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_error_in_both_orders(order):
    print(f"worst error over ramps in order {order}")
    values = {"a": 1.5, "b": 4.0}
    results = {name: startup.Startup(values[name], 0.7, 1e-6, 0.0, 1) for name in order}
    assert startup.worst_error(results) == (4.0, "b")


def test_missing_vreg_ok_edge_fails():
    print("VREG_OK that never rises must fail")
    t, vdd, vreg, ok = waveforms()
    with pytest.raises(startup.MeasurementError, match="never rises"):
        startup.evaluate(t, vdd, vreg, np.zeros_like(t), SUPPLY)


def test_garbled_input_fails():
    print("non-finite and unequal waveforms, and a bad sensitivity, must fail")
    t, vdd, vreg, ok = waveforms()
    bad = vreg.copy()
    bad[100] = np.nan
    with pytest.raises(startup.MeasurementError):
        startup.evaluate(t, vdd, bad, ok, SUPPLY)
    with pytest.raises(startup.MeasurementError):
        startup.evaluate(t, vdd[:-1], vreg, ok, SUPPLY)
    with pytest.raises(startup.MeasurementError):
        startup.readings(t, bad, 1e-6, 5e9)
    with pytest.raises(startup.MeasurementError):
        startup.readings(t, vreg, 1e-6, 0.0)
    with pytest.raises(startup.MeasurementError):
        startup.release_time(np.array([1e-6, 2e-6]), np.array([0.0, np.nan]))
    with pytest.raises(startup.MeasurementError):
        startup.after_release(t, bad, 4e-6, SUPPLY)


def test_missing_and_garbled_tables_fail(tmp_path):
    print("missing, garbled and truncated tables must fail")
    with pytest.raises(startup.spice.SimulationError):
        startup.read_waveforms(tmp_path / "none.txt", 4, 1e-6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2 0 0 0 0\n1e-6 x 1e-6 0.3 1e-6 0 1e-6 0\n")
    with pytest.raises((startup.MeasurementError, startup.spice.SimulationError)):
        startup.read_waveforms(garbled, 4, 1e-6)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0 0 0 0 0\n5e-7 0.1 5e-7 0.1 5e-7 0 5e-7 0\n")
    with pytest.raises(startup.MeasurementError, match="stopped"):
        startup.read_waveforms(short, 4, 1e-6)


def test_segments_join_on_one_axis():
    print("join: two segments from 0 and 1 us give one axis, the shared point once")
    first = (0.0, np.array([0.0, 0.5e-6, 1e-6]), np.array([[0.0], [1.0], [2.0]]))
    second = (1e-6, np.array([0.0, 0.5e-6, 1e-6]), np.array([[2.5], [3.0], [4.0]]))
    t, values = startup.joined([first, second])
    assert t == pytest.approx([0.0, 0.5e-6, 1e-6, 1.5e-6, 2e-6])
    assert values[:, 0] == pytest.approx([0.0, 1.0, 2.5, 3.0, 4.0])


def test_segments_with_a_gap_or_an_overlap_fail():
    print("join: a segment that starts after or before the end of the one before must fail")
    first = (0.0, np.array([0.0, 1e-6]), np.array([[0.0], [1.0]]))
    for start in (1.5e-6, 0.5e-6):
        later = (start, np.array([0.0, 1e-6]), np.array([[1.0], [2.0]]))
        with pytest.raises(startup.MeasurementError, match="not where"):
            startup.joined([first, later])
    with pytest.raises(startup.MeasurementError):
        startup.joined([])
    with pytest.raises(startup.MeasurementError):
        startup.joined([(0.0, np.array([0.0, 1e-6]), np.array([[0.0]]))])


REGULATOR = """* test regulator
.subckt regulator VDD PD HOLD VREG VREG_OK VSS
* comment line
Ntop top PD VDD VDD pmos_lvt l=20n nfin=64
Rtop top tap {4.18k*rfac}
Cw3 tap VSS {cwire}
Nout VREG_OK tap VSS VSS nmos_lvt l=20n nfin=2
.ends regulator
.subckt other A B
Rx A inner 1k
.ends
"""


def test_state_nodes_are_the_regulators_own(tmp_path):
    print("state nodes: the regulator's inside nets and the bench's nets, no ports, no other cell")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(REGULATOR)
    nodes = startup.state_nodes(netlist)
    assert nodes == ["hold", "xhold.mid", "vreg", "vreg_ok", "watch", "xregulator.tap", "xregulator.top"]
    netlist.write_text(".subckt dco A B\n.ends\n")
    with pytest.raises(startup.MeasurementError, match="no regulator"):
        startup.state_nodes(netlist)


def test_state_of_a_segment():
    print("end state: printed values map to their nodes, a missing or non-finite one fails")
    nodes = ["vreg", "xregulator.ref"]
    values = {"state_0": 0.55, "state_1": 0.53, "state_time": 2e-6}
    assert startup.state_of(values, nodes) == (2e-6, {"vreg": 0.55, "xregulator.ref": 0.53})
    with pytest.raises(startup.MeasurementError, match="state_1"):
        startup.state_of({"state_0": 0.55, "state_time": 2e-6}, nodes)
    with pytest.raises(startup.MeasurementError, match="state_time"):
        startup.state_of({"state_0": 0.55, "state_1": 0.53}, nodes)
    with pytest.raises(startup.MeasurementError, match="non-finite"):
        startup.state_of(values | {"state_1": float("nan")}, nodes)
