"""Regulator AC bench measurement tests"""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("regulator_ac_bench", ROOT / "benches" / "regulator_ac.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQ = np.logspace(2, 10, 161)
NS = 1e-9


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    grid = np.logspace(2, 11, 2_000_001)
    magnitude = np.abs(two_pole(grid, gain, first, second))
    unity = grid[np.argmin(np.abs(magnitude - 1))]
    phase = -np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return unity, 180 + phase


# rejection_db
def test_rejection_known_values():
    assert bench.rejection_db(0.1) == pytest.approx(20.0)
    assert bench.rejection_db(0.01j) == pytest.approx(40.0)
    assert bench.rejection_db(0.05) == pytest.approx(26.02, abs=0.01)


def test_rejection_rejects_zero_and_nan():
    with pytest.raises(ValueError):
        bench.rejection_db(0.0)
    with pytest.raises(ValueError):
        bench.rejection_db([0.1, np.nan])


# at_frequency
def test_single_pole_at_its_corner():
    data = 1 / (1 + 1j * FREQ / 1e6)
    value = bench.at_frequency(FREQ, data, 1e6)
    assert abs(value) == pytest.approx(2 ** -0.5, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-45, abs=0.2)


def test_at_frequency_outside_range_and_lengths():
    data = 1 / (1 + 1j * FREQ / 1e6)
    with pytest.raises(ValueError):
        bench.at_frequency(FREQ, data, 1e11)
    with pytest.raises(ValueError):
        bench.at_frequency(FREQ, data[:-1], 1e6)
    with pytest.raises(ValueError):
        bench.at_frequency(FREQ[::-1], data, 1e6)


# worst_rejection
@pytest.mark.parametrize("dip", [3e3, 3e8])
def test_worst_rejection_finds_the_dip_wherever_it_is(dip):
    transfer = np.full(FREQ.size, 0.01 + 0j)
    index = np.argmin(np.abs(FREQ - dip))
    transfer[index] = 0.1
    worst, where = bench.worst_rejection(FREQ, transfer, 1e3, 1e9)
    assert worst == pytest.approx(20.0)
    assert where == pytest.approx(FREQ[index])


def test_worst_rejection_ignores_points_outside_the_band():
    transfer = np.full(FREQ.size, 0.01 + 0j)
    transfer[FREQ > 2e9] = 1.0
    worst, _ = bench.worst_rejection(FREQ, transfer, 1e3, 1e9)
    assert worst == pytest.approx(40.0)


def test_worst_rejection_needs_points_in_band():
    with pytest.raises(ValueError):
        bench.worst_rejection(FREQ, np.full(FREQ.size, 0.01), 1.5e3, 1.6e3)


# phase_margin
@pytest.mark.parametrize("second", [1e8, 1e6, 3e6])
def test_phase_margin_of_two_poles(second):
    gain = two_pole(FREQ, 1000, 1e3, second)
    unity, margin = bench.phase_margin(FREQ, gain)
    expected_unity, expected_margin = exact_margin(1000, 1e3, second)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=1.0)


def test_phase_margin_takes_the_last_crossing():
    gain = two_pole(FREQ, 1000, 1e3, 1e8)
    bump = FREQ > 1e8
    gain[bump] = gain[bump] * 0 + 2.0 * np.exp(-1j * np.pi * 0.9)
    gain[FREQ > 3e9] = 0.5 * np.exp(-1j * np.pi * 0.95)
    unity, margin = bench.phase_margin(FREQ, gain)
    assert 1.8e9 < unity < 3.2e9
    assert margin == pytest.approx(180 - 0.925 * 180, abs=6)


def test_phase_margin_rejects_inverted_or_flat_gain():
    gain = two_pole(FREQ, 1000, 1e3, 1e8)
    with pytest.raises(ValueError):
        bench.phase_margin(FREQ, -gain)
    with pytest.raises(ValueError):
        bench.phase_margin(FREQ, np.full(FREQ.size, 10.0 + 0j))


# settle_time and rise_time
def test_settle_time_of_an_exponential():
    t = np.linspace(0, 2000 * NS, 200_001)
    start = 100 * NS
    v = np.where(t < start, 0.0, 0.55 * (1 - np.exp(-(t - start) / (80 * NS))))
    settle = bench.settle_time(t, v, 0.55, 0.0055, start)
    assert settle == pytest.approx(80 * NS * np.log(100), rel=0.002)


def test_settle_time_ignores_the_time_before_start_and_fails_when_unsettled():
    t = np.linspace(0, 1000 * NS, 10_001)
    v = np.where(t < 500 * NS, 0.2, 0.55)
    assert bench.settle_time(t, v, 0.55, 0.005, 500 * NS) == pytest.approx(0.0, abs=0.2 * NS)
    ramp = 0.5 * t / t[-1]
    with pytest.raises(ValueError):
        bench.settle_time(t, ramp, 0.55, 0.001, 0.0)


def test_rise_time_takes_the_first_rising_edge_after_start():
    t = np.linspace(0, 1000 * NS, 100_001)
    v = np.zeros_like(t)
    v[(t > 100 * NS) & (t < 200 * NS)] = 0.7
    v[t > 600 * NS] = 0.7
    assert bench.rise_time(t, v, 0.35, 300 * NS) == pytest.approx(300 * NS, abs=0.02 * NS)
    assert bench.rise_time(t, v, 0.35, 0.0) == pytest.approx(100 * NS, abs=0.02 * NS)
    with pytest.raises(ValueError):
        bench.rise_time(t, 0.7 - v, 0.8, 0.0)


# tone_phasor
def test_tone_phasor_amplitude_and_phase_with_drift():
    t = np.sort(np.random.default_rng(7).uniform(0, 50 * NS, 20_000))
    v = 0.52 + 4e-3 * t / t[-1] + 2e-3 * np.cos(2 * np.pi * 100e6 * t + 0.7)
    value = bench.tone_phasor(t, v, 100e6)
    assert abs(value) == pytest.approx(2e-3, rel=0.01)
    assert np.angle(value) == pytest.approx(0.7, abs=0.01)
    delayed = 0.52 + 2e-3 * np.sin(2 * np.pi * 100e6 * t + 0.7)
    assert np.angle(bench.tone_phasor(t, delayed, 100e6)) == pytest.approx(0.7 - np.pi / 2, abs=0.01)


def test_tone_phasor_rejects_short_or_unordered_input():
    t = np.linspace(0, 15 * NS, 1000)
    with pytest.raises(ValueError):
        bench.tone_phasor(t, np.sin(2 * np.pi * 100e6 * t), 100e6)
    t = np.linspace(0, 50 * NS, 1000)
    with pytest.raises(ValueError):
        bench.tone_phasor(t[::-1], np.sin(2 * np.pi * 100e6 * t), 100e6)


# files and netlists
def test_read_complex(tmp_path):
    freq = np.array([1e3, 1e4])
    rows = np.column_stack([freq, [1, 2], [0, -1], freq, [3, 4], [5, 6]])
    np.savetxt(tmp_path / "ok.txt", rows)
    got, (first, second) = bench.read_complex(tmp_path / "ok.txt", 2)
    assert np.allclose(got, freq)
    assert np.allclose(first, [1, 2 - 1j])
    assert np.allclose(second, [3 + 5j, 4 + 6j])
    with pytest.raises(bench.spice.SimulationError):
        bench.read_complex(tmp_path / "ok.txt", 3)
    with pytest.raises(bench.spice.SimulationError):
        bench.read_complex(tmp_path / "missing.txt", 1)


def test_probe_netlist_replaces_the_sense_line_once():
    text = (ROOT / "cells" / "regulator.sp").read_text()
    probed = bench.probe_netlist(text)
    assert "Vprobe sense VREG dc 0 ac 1" in probed
    assert "Rsense" not in probed
    with pytest.raises(bench.spice.SimulationError):
        bench.probe_netlist(text.replace("Rsense", "Rother"))
    with pytest.raises(bench.spice.SimulationError):
        bench.probe_netlist(text + "\nRsense VREG sense 10\n")


def test_without_c0_takes_out_the_scaler_capacitor_once():
    text = (ROOT / "cells" / "regulator.sp").read_text()
    bare = bench.without_c0(text)
    assert not bench.C0_LINE.search(bare)
    assert len(bare.splitlines()) == len(text.splitlines())
    with pytest.raises(bench.spice.SimulationError):
        bench.without_c0(bare)
    with pytest.raises(bench.spice.SimulationError):
        bench.without_c0(text + "\nCscale sense scale 1p\n")


# impedance_figures and c0_cost
def test_impedance_of_a_capacitor_and_resistor():
    def exact(freq):
        return 1 / np.hypot(1 / 50, 2 * np.pi * freq * 100e-12)

    impedance = 1 / (1 / 50 + 2j * np.pi * FREQ * 100e-12)
    figures = bench.impedance_figures(FREQ, impedance)
    assert figures["zout_1m_ohm"] == pytest.approx(exact(1e6), rel=1e-3)
    assert figures["zout_100m_ohm"] == pytest.approx(exact(1e8), rel=1e-3)
    assert figures["zout_100m_ohm"] == pytest.approx(15.17, abs=0.01)
    assert figures["zout_1g_ohm"] == pytest.approx(exact(1e9), rel=1e-3)
    assert figures["zout_max_ohm"] == pytest.approx(exact(1e6), rel=1e-3)
    assert figures["zout_max_mhz"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("peak", [3e6, 3e8])
def test_impedance_maximum_wherever_it_is(peak):
    impedance = np.full(FREQ.size, 1.0 + 0j)
    index = np.argmin(np.abs(FREQ - peak))
    impedance[index] = 4.0
    impedance[FREQ > 2e9] = 9.0
    figures = bench.impedance_figures(FREQ, impedance, "_no_c0")
    assert figures["zout_max_no_c0_ohm"] == pytest.approx(4.0)
    assert figures["zout_max_no_c0_mhz"] == pytest.approx(FREQ[index] / 1e6)


def test_impedance_rejects_garbled_input():
    with pytest.raises(ValueError):
        bench.impedance_figures(FREQ, np.ones(FREQ.size - 1))
    with pytest.raises(ValueError):
        bench.impedance_figures(FREQ, np.full(FREQ.size, np.nan))


@pytest.mark.parametrize("with_c0, without_c0", [(60.0, 40.0), (40.0, 60.0)])
def test_c0_cost_sign(with_c0, without_c0):
    cost = bench.c0_cost({"pm_deg": with_c0, "pm_no_c0_deg": without_c0,
                          "rej_100m_db": 33.0, "rej_100m_no_c0_db": 29.5})
    assert cost["pm_cost_deg"] == pytest.approx(with_c0 - without_c0)
    assert cost["rej_cost_db"] == pytest.approx(3.5)


# pass device operating point
def test_pass_sum_covers_every_instance_in_the_cell():
    cell = (ROOT / "cells" / "regulator.sp").read_text()
    instances = sorted(int(index) for index in re.findall(r"^Npass(\d+)\s", cell, re.M))
    assert instances == list(range(1, bench.PASS_INSTANCES + 1))
    terms = bench.pass_sum("gds").split("+")
    assert terms == [f"@n.xreg.npass{index}[gds]" for index in instances]


# retry of the AC set with a lower shunt
class ShuntSetup:
    corner = "ss_cold"
    header = Path("/tmp/header.spice")


def ac_attempts(tmp_path, monkeypatch, failures):
    shunts = []

    def fake_runs(setup, folder, load_ma, netlist, noise, shunt, state=None):
        shunts.append(shunt)
        if len(shunts) <= len(failures):
            (Path(folder) / "psrr.log").write_text(failures[len(shunts) - 1])
            raise bench.spice.SimulationError("aborted")
        return "figures"

    monkeypatch.setattr(bench, "ac_runs", fake_runs)
    return shunts, lambda: bench.run_ac(ShuntSetup(), tmp_path, 0.5)


def test_run_ac_retries_with_a_lower_shunt(tmp_path, monkeypatch):
    print("an AC set whose operating point fails runs again with the 0.5 Tohm shunt")
    shunts, run = ac_attempts(tmp_path, monkeypatch, ["Error: The operating point could not be simulated successfully.\n"])
    assert run() == "figures"
    assert shunts == [1e12, 5e11]
    assert ".options method=trap rshunt=5e+11" in bench.header_lines(ShuntSetup(), Path("/tmp/cells.spice"), 5e11)
    assert ".options method=trap rshunt=1e+12" in bench.header_lines(ShuntSetup(), Path("/tmp/cells.spice"))


@pytest.mark.parametrize("failures", [["Error: unknown subckt regulator\n"],
                                      ["doAnalyses: AC:  Timestep too small\n"] * 2])
def test_run_ac_gives_up(tmp_path, monkeypatch, failures):
    print("another failure, or a failure at the last shunt, ends the bench")
    shunts, run = ac_attempts(tmp_path, monkeypatch, failures)
    with pytest.raises(bench.spice.SimulationError):
        run()
    assert len(shunts) == len(failures)


# designed and measured N*C0
CELL_TEXT = """.subckt regulator VDD PD HOLD VREG VREG_OK VSS
Cscale sense scale {0.25p*cfac}
Nsdiode1 scale scale VSS VSS nmos_lvt l=20n nfin=30
Nsdiode2 scale scale VSS VSS nmos_lvt l=20n nfin=30
Nsmirror1 drive scale VSS VSS nmos_lvt l=20n nfin=240
Ndiode1 drive drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror1 gate drive VSS VSS nmos_lvt l=40n nfin=24
Nmirror2 gate drive VSS VSS nmos_lvt l=40n nfin=24
Ngdiode1 gate gate VDD VDD pmos_lvt l=20n nfin=100
Npass1 VREG gate VDD VDD pmos_lvt l=20n nfin=500
.ends
"""


def test_designed_nc0_from_the_fin_ratios():
    ratio, nc0 = bench.designed_nc0(CELL_TEXT, 1.1)
    assert ratio == pytest.approx(4 * 4 * 5)
    assert nc0 == pytest.approx(80 * 0.25e-12 * 1.1)


def test_designed_nc0_of_the_cell():
    ratio, nc0 = bench.designed_nc0((ROOT / "cells" / "regulator.sp").read_text(), 1.0)
    assert ratio == pytest.approx(160)
    assert nc0 == pytest.approx(40e-12)


@pytest.mark.parametrize("broken", [
    CELL_TEXT.replace("Cscale sense scale {0.25p*cfac}\n", ""),
    CELL_TEXT + "Cscale sense scale {1p*cfac}\n",
    CELL_TEXT.replace("Npass1 VREG gate VDD VDD pmos_lvt l=20n nfin=500\n", ""),
])
def test_designed_nc0_fails_on_a_missing_or_repeated_part(broken):
    with pytest.raises(bench.spice.SimulationError):
        bench.designed_nc0(broken, 1.0)


def scaler_sets(nc0, ratio, corner_hz=2e9):
    freq = np.logspace(5, 10, 101)
    s = 2j * np.pi * freq
    c0 = nc0 / ratio
    c0_current = s * c0 / (1 + s / (2 * np.pi * corner_hz))
    amplifier = 0.3 / (1 + s / (2 * np.pi * 1e8))
    drawn = 1e-6 * s * 1e-15
    with_c0 = (freq, amplifier + ratio * c0_current, drawn + c0_current)
    without_c0 = (freq, amplifier + drawn, drawn)
    return with_c0, without_c0


@pytest.mark.parametrize("nc0, ratio", [(40e-12, 160), (20e-12, 80)])
def test_scaler_figures_known_answer(nc0, ratio):
    with_c0, without_c0 = scaler_sets(nc0, ratio)
    figures = bench.scaler_figures(with_c0, without_c0)
    assert figures["nc0_10m_pf"] == pytest.approx(1e12 * nc0, rel=2e-3)
    assert figures["n_10m"] == pytest.approx(ratio, rel=1e-6)
    assert figures["nc0_100m_pf"] < figures["nc0_10m_pf"]


def test_scaler_figures_swapped_sets_keep_the_magnitude():
    with_c0, without_c0 = scaler_sets(40e-12, 160)
    assert bench.scaler_figures(without_c0, with_c0)["nc0_10m_pf"] == pytest.approx(
        bench.scaler_figures(with_c0, without_c0)["nc0_10m_pf"])


def test_scaler_figures_fail_on_garbled_sets():
    with_c0, without_c0 = scaler_sets(40e-12, 160)
    short = tuple(part[:-1] for part in without_c0)
    with pytest.raises(ValueError):
        bench.scaler_figures(with_c0, short)
    nan = (with_c0[0], np.full(with_c0[0].size, np.nan + 0j), with_c0[2])
    with pytest.raises(ValueError):
        bench.scaler_figures(nan, without_c0)


def test_plot_load_prefers_the_transient_load():
    assert bench.plot_load([0.5, 2.5, 4.0, 5.0]) == 4.0
    assert bench.plot_load([0.5, 5.0]) == 0.5


@pytest.mark.parametrize("corner_hz", [3e8, 2e9])
def test_c0_corner_of_a_capacitor_behind_a_diode(corner_hz):
    freq = np.logspace(5, 10, 401)
    s = 2j * np.pi * freq
    current = s * 0.25e-12 / (1 + s / (2 * np.pi * corner_hz))
    assert bench.c0_corner(freq, current) == pytest.approx(corner_hz, rel=0.01)
    with_c0, without_c0 = scaler_sets(40e-12, 160, corner_hz)
    assert bench.scaler_figures(with_c0, without_c0)["c0_corner_mhz"] == pytest.approx(corner_hz / 1e6, rel=0.02)


def test_c0_corner_fails_without_a_corner_or_with_bad_input():
    freq = np.logspace(5, 9, 101)
    with pytest.raises(ValueError):
        bench.c0_corner(freq, 2j * np.pi * freq * 1e-12)
    with pytest.raises(ValueError):
        bench.c0_corner(freq, np.full(freq.size, np.nan + 0j))
    with pytest.raises(ValueError):
        bench.c0_corner(freq[:-1], 2j * np.pi * freq * 1e-12)


# solved start of the AC runs
def test_start_nodes_keeps_the_bench_nodes():
    values = {"vreg": 0.5501, "xreg.sense": 0.5501, "ok": 0.7, "ldref": 0.3, "vdd": 0.7,
              "n.xreg.npass1#dbody": 0.1, "vdd#branch": -3e-3}
    assert bench.start_nodes(values) == {"vreg": 0.5501, "xreg.sense": 0.5501, "ok": 0.7, "ldref": 0.3}


@pytest.mark.parametrize("values", [{"xreg.sense": 0.55}, {"vreg": float("nan"), "xreg.sense": 0.55}])
def test_start_nodes_fails_without_a_finite_vreg(values):
    with pytest.raises(bench.spice.SimulationError):
        bench.start_nodes(values)


def test_header_lines_set_the_solved_state():
    state = {f"xreg.n{index}": 0.1 * index for index in range(10)}
    lines = bench.header_lines(ShuntSetup(), Path("/tmp/cells.spice"), 1e12, state)
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert len(nodesets) == 2
    assert nodesets[0].split()[1] == "v(xreg.n0)=0" and nodesets[1].split()[-1] == "v(xreg.n9)=0.9"
    assert not any(line.startswith(".nodeset") for line in bench.header_lines(ShuntSetup(), Path("/tmp/c.spice")))


def test_run_ac_hands_the_given_state_to_every_attempt(tmp_path, monkeypatch):
    print("a set started from a given state keeps it through the shunt retry")
    seen = []

    def fake_runs(setup, folder, load_ma, netlist, noise, shunt, state=None):
        seen.append((shunt, state))
        if len(seen) == 1:
            (Path(folder) / "state.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise bench.spice.SimulationError("aborted")
        return "figures"

    monkeypatch.setattr(bench, "ac_runs", fake_runs)
    state = {"vreg": 0.52, "xreg.sense": 0.52}
    assert bench.run_ac(ShuntSetup(), tmp_path, 4.0, state=state) == "figures"
    assert seen == [(1e12, state), (5e11, state)]


def test_device_sum_reads_the_instances_from_the_netlist():
    assert bench.device_sum(CELL_TEXT, "Nmirror", "ids") == "@n.xreg.nmirror1[ids]+@n.xreg.nmirror2[ids]"
    with pytest.raises(bench.spice.SimulationError):
        bench.device_sum(CELL_TEXT, "Ndsrc", "ids")
    lines, names = bench.operating_lines((ROOT / "cells" / "regulator.sp").read_text())
    assert {"scale_diode", "drive_source", "transconductor"} <= set(names)
    assert "let drive_source = abs(" + bench.device_sum((ROOT / "cells" / "regulator.sp").read_text(), "Ndsrc",
                                                         "ids") + ")" in lines
