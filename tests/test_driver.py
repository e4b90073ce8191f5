"""Driver bench measurement tests"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from basalt_tick import mismatch

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver.py")
driver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver)

PS = 1e-12
VDD = 0.7
PERIOD = 333e-12


def trapezoid(rise, fall, high, periods=6, step=0.25 * PS, start=20 * PS):
    """Clock of linear edges, rise and fall from 0 to 100 %, high from the end of the rise."""
    points_t, points_v = [0.0], [0.0]
    for n in range(periods):
        begin = start + n * PERIOD
        points_t += [begin, begin + rise, begin + rise + high, begin + rise + high + fall]
        points_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0, start + periods * PERIOD, step)
    return t, np.interp(t, points_t, points_v)


# edge durations

@pytest.mark.parametrize("rise,fall", [(50 * PS, 20 * PS), (20 * PS, 50 * PS)])
def test_edges_take_sixty_percent_of_a_linear_ramp(rise, fall):
    t, v = trapezoid(rise, fall, 120 * PS)
    up = driver.edge_durations(t, v, 0.2 * VDD, 0.8 * VDD)
    down = driver.edge_durations(t, v, 0.2 * VDD, 0.8 * VDD, rising=False)
    print(f"rise {np.mean(up) / PS:.3f} ps, fall {np.mean(down) / PS:.3f} ps")
    assert up.size == 6 and down.size == 6
    assert np.allclose(up, 0.6 * rise, atol=0.05 * PS)
    assert np.allclose(down, 0.6 * fall, atol=0.05 * PS)


def test_edges_need_ordered_levels():
    t, v = trapezoid(30 * PS, 30 * PS, 120 * PS)
    with pytest.raises(ValueError):
        driver.edge_durations(t, v, 0.8 * VDD, 0.2 * VDD)


def test_edges_fail_on_a_wave_that_never_reaches_the_top():
    t, v = trapezoid(30 * PS, 30 * PS, 120 * PS)
    with pytest.raises(ValueError):
        driver.edge_durations(t, 0.5 * v, 0.2 * VDD, 0.8 * VDD)


# duty cycle

@pytest.mark.parametrize("share", [0.3, 0.7])
def test_duty_of_a_clock_with_equal_edges(share):
    edge = 20 * PS
    t, v = trapezoid(edge, edge, share * PERIOD - edge)
    duty = driver.duty_pct(t, v, VDD / 2)
    print(f"duty {duty:.3f} % for a {100 * share:.0f} % clock")
    assert duty == pytest.approx(100 * share, abs=0.05)


def test_duty_of_the_inverted_clock_is_the_complement():
    edge = 20 * PS
    t, v = trapezoid(edge, edge, 0.3 * PERIOD - edge)
    assert driver.duty_pct(t, VDD - v, VDD / 2) == pytest.approx(70, abs=0.05)


def test_duty_fails_with_a_missing_cycle():
    edge = 20 * PS
    t, v = trapezoid(edge, edge, 0.5 * PERIOD - edge)
    hold = (t > 20 * PS + 2 * PERIOD + edge) & (t < 20 * PS + 3 * PERIOD + edge)
    v = np.where(hold, VDD, v)
    with pytest.raises(ValueError):
        driver.duty_pct(t, v, VDD / 2)


def test_duty_fails_on_a_single_edge():
    t = np.arange(0, 200 * PS, PS)
    v = np.interp(t, [0, 50 * PS, 70 * PS, 200 * PS], [0, 0, VDD, VDD])
    with pytest.raises(ValueError):
        driver.duty_pct(t, v, VDD / 2)


# skew

def levels(t, changes, initial, edge=20 * PS):
    """Wave whose level changes at the given 50 % crossing times, with linear edges."""
    points_t, points_v, level = [t[0]], [initial], initial
    for time in changes:
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [level, VDD - level]
        level = VDD - level
    points_t.append(t[-1])
    points_v.append(level)
    return np.interp(t, points_t, points_v)


@pytest.mark.parametrize("against_rise,against_fall,worst", [(3 * PS, -5 * PS, -5 * PS), (5 * PS, -3 * PS, 5 * PS)])
def test_skew_picks_the_larger_offset_with_its_sign(against_rise, against_fall, worst):
    t = np.arange(0, 6 * PERIOD, 0.25 * PS)
    rises = 50 * PS + PERIOD * np.arange(5)
    falls = rises + PERIOD / 2
    p = levels(t, np.sort(np.concatenate([rises, falls])), 0.0)
    n = levels(t, np.sort(np.concatenate([rises + against_rise, falls + against_fall])), VDD)
    found = driver.skew(t, p, n, VDD / 2)
    print(f"skew {found / PS:.3f} ps, expected {worst / PS:.1f} ps")
    assert found == pytest.approx(worst, abs=0.05 * PS)


def test_skew_fails_without_a_negative_edge():
    t, p = trapezoid(20 * PS, 20 * PS, 140 * PS)
    n = np.where(t < 10 * PS, 0.0, VDD)
    with pytest.raises(ValueError):
        driver.skew(t, p, n, VDD / 2)


# power

def test_power_of_a_constant_supply_current():
    t = np.linspace(0, 2e-9, 2001)
    current = np.full(t.size, -1.5e-3)
    assert driver.average_power(t, current, VDD, 0.5e-9, 1.5e-9) == pytest.approx(1.05e-3, rel=1e-6)


def test_power_averages_a_pulse_over_its_window():
    t = np.linspace(0, 1e-9, 100001)
    current = np.where((t > 0.2e-9) & (t < 0.3e-9), -4e-3, 0.0)
    assert driver.average_power(t, current, VDD, 0.0, 1e-9) == pytest.approx(0.28e-3, rel=1e-3)
    assert driver.average_power(t, current, VDD, 0.5e-9, 1e-9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("start,stop", [(-1e-9, 1e-9), (0.5e-9, 3e-9), (1e-9, 0.5e-9)])
def test_power_fails_outside_the_run(start, stop):
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(ValueError):
        driver.average_power(t, np.full(t.size, -1e-3), VDD, start, stop)


def test_power_fails_on_a_garbled_current():
    t = np.linspace(0, 2e-9, 201)
    current = np.full(t.size, -1e-3)
    current[50] = np.nan
    with pytest.raises(ValueError):
        driver.average_power(t, current, VDD, 0.1e-9, 1.9e-9)
    with pytest.raises(ValueError):
        driver.average_power(t, current[:100], VDD, 0.1e-9, 1.9e-9)


# device names and mismatch

NETLIST = """* test
.subckt leaf A Y VDD VSS nfin=1
Nn Y A VSS VSS nmos_lvt l=20n nfin={nfin}
Np Y A VDD VDD pmos_lvt l=20n nfin={nfin}
.ends
.subckt top IN OUT
+ VDD VSS
* a comment
Nx mid IN VSS VSS nmos_lvt l=20n nfin=2
Xa mid OUT VDD VSS leaf nfin=3
C1 mid VSS 1f
.ends
"""


def test_devices_walk_the_hierarchy():
    names = mismatch.devices(NETLIST, "top", "xdut")
    print(names)
    assert names == ["n.xdut.nx", "n.xdut.xa.nn", "n.xdut.xa.np"]


def test_devices_fail_on_an_unknown_cell():
    with pytest.raises(Exception):
        mismatch.devices(NETLIST, "missing", "xdut")


def test_mismatch_is_seeded_and_scaled():
    names = [f"n.x.n{i}" for i in range(2000)]
    first = mismatch.alters(names, 0.02, 7)
    assert first == mismatch.alters(names, 0.02, 7)
    assert first != mismatch.alters(names, 0.02, 8)
    offsets = np.array([float(line.split("=")[-1]) for line in first])
    print(f"offset sigma {offsets.std() * 1e3:.2f} mV")
    assert offsets.std() == pytest.approx(0.02, rel=0.1)
    assert first[0].startswith("alter @n.x.n0[delvtrand]=")


# figures of a run

def run_table(p_rise, p_fall, n_rise, n_fall, supply_current=-2e-4):
    """Bench table of CKV and both outputs, each output 40 ps behind CKV."""
    t = np.arange(0, 8 * PERIOD, 0.25 * PS)
    rises = 30 * PS + PERIOD * np.arange(8)
    clock = []
    for r in rises:
        clock += [(r, 0.0), (r + 20 * PS, VDD), (r + PERIOD / 2, VDD), (r + PERIOD / 2 + 20 * PS, 0.0)]

    def output(rise, fall, inverted):
        points = []
        for r in rises + 40 * PS:
            first, second = (fall, rise) if inverted else (rise, fall)
            low, high = (VDD, 0.0) if inverted else (0.0, VDD)
            points += [(r, low), (r + first, high), (r + PERIOD / 2, high), (r + PERIOD / 2 + second, low)]
        return np.interp(t, *zip(*points))

    ckv = np.interp(t, *zip(*clock))
    values = np.column_stack([ckv, output(p_rise, p_fall, False), output(n_rise, n_fall, True),
                              np.full(t.size, supply_current)])
    return t, values


@pytest.mark.parametrize("slow_p", [True, False])
def test_figures_take_the_slowest_edge_of_either_output(slow_p):
    slow, fast = 40 * PS, 20 * PS
    t, values = run_table(slow if slow_p else fast, fast, fast, fast if slow_p else slow)
    result = driver.figures((t, values), VDD, 1 / PERIOD, 2 * PERIOD)
    print(result)
    assert result["edge_max_ps"] == pytest.approx(0.6 * 40, abs=0.05)
    assert result["rise_p_ps" if slow_p else "fall_n_ps"] == pytest.approx(24, abs=0.05)
    assert result["fall_p_ps"] == pytest.approx(12, abs=0.05)
    assert result["power_mw"] == pytest.approx(0.14, rel=1e-3)
    assert result["delay_ps"] == pytest.approx(40 + (slow if slow_p else fast) / 2 / PS - 10, abs=0.1)
