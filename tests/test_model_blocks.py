"""Block runs of the loop model: analysis of their results"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the root ahead of benches/, which other tests add to the path and which holds a model.py too
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import spice  # noqa: E402
from model import blocks  # noqa: E402

PERIOD = 400e-12


def edge_train(kicks, shifts, cycles=60, start=1e-9):
    rising, falling = [], []
    for k in range(cycles):
        for edges, offset in ((rising, 0.0), (falling, PERIOD / 2)):
            when = start + k * PERIOD + offset
            when += sum(shift for kick, shift in zip(kicks, shifts) if kick < when)
            edges.append(when)
    return np.array(rising), np.array(falling)


def test_kick_shifts_recover_each_step():
    print("kick fit on a known edge train")
    kicks = [2.1e-9, 4.05e-9, 6.33e-9, 9.2e-9]
    shifts = [1.5e-12, -2.0e-12, 0.4e-12, -0.7e-12]
    rising, falling = edge_train(kicks, shifts)
    found, period, residual = blocks.kick_shifts(rising, falling, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-16


def test_kick_shifts_keep_the_sign_and_order():
    kicks = [2.1e-9, 4.05e-9]
    for shifts in ([1e-12, -3e-12], [-3e-12, 1e-12]):
        rising, falling = edge_train(kicks, shifts)
        found, _, _ = blocks.kick_shifts(rising, falling, kicks, PERIOD)
        assert found == pytest.approx(shifts, abs=1e-16)


def test_kick_without_a_later_edge_fails():
    rising, falling = edge_train([2.1e-9], [1e-12], cycles=10)
    with pytest.raises(blocks.BlockError):
        blocks.kick_shifts(rising, falling, [2.1e-9, 50e-9], PERIOD)
    with pytest.raises(blocks.BlockError):
        blocks.kick_shifts(rising[:2], falling[:2], [2.1e-9], PERIOD)


def test_kick_times_spread_over_the_cycle():
    times = blocks.kick_times(0.0, PERIOD, kicks=40, spacing=4)
    phases = np.sort(np.array(times) / PERIOD % 1.0)
    assert np.max(np.diff(phases)) < 0.06
    assert np.min(np.diff(times)) > 2.9 * PERIOD


def test_nearest_bands_take_each_neighbour():
    mids = 5e9 - 50e6 * np.arange(64)
    assert blocks.nearest_bands(mids, [2.5e9]) == [49, 50, 51]
    assert blocks.nearest_bands(mids, [5.2e9, 2.5e9]) == [0, 1, 49, 50, 51]


def test_stage_devices_from_the_dco():
    text = """* ring
.subckt dco VREG VDD VSS CKV
Npa ring2 ring1 VREG VREG pmos_slvt l=20n nfin=100
Npc ring1 ring3 VREG VREG pmos_slvt l=20n nfin=100
Nnc ring1 ring3 VSS VSS nmos_slvt l=20n nfin=100
.ends dco
"""
    lines = blocks.stage_devices(text)
    assert lines == ["N_stage_pc stage_out stage_in vreg vreg pmos_slvt l=20n nfin=100",
                     "N_stage_nc stage_out stage_in 0 0 nmos_slvt l=20n nfin=100"]


def test_stage_devices_refuse_a_garbled_dco():
    with pytest.raises(blocks.BlockError):
        blocks.stage_devices("* nothing here\n")
    with pytest.raises(blocks.BlockError):
        blocks.stage_devices(".subckt dco A\nNpc ring1 ring3 VREG VREG pmos_slvt nfin=1\n.ends\n")


def test_complex_at_interpolates_on_log_frequency():
    freq = np.array([1e6, 1e8, 1e10])
    values = np.array([1.0, 0.01j, 1e-4])
    assert abs(blocks.complex_at(freq, values, 1e8)) == pytest.approx(0.01)
    assert abs(blocks.complex_at(freq, values, 1e7)) == pytest.approx(0.1)
    with pytest.raises(blocks.BlockError):
        blocks.complex_at(freq, values, 1e11)


def test_regulator_deck_starts_from_the_given_state(tmp_path):
    print("regulator deck carries the start lines ahead of its analyses, and the mirror's bias")
    setup = spice.Setup("ff", "ff", 0.735, -40, {}, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    start = ".nodeset v(load_ref)=0.428981 v(vreg)=0.579369\n"
    text = blocks.regulator_deck(setup, 2.564e-3, "ac", "psrr.txt", start)
    assert text.index(".nodeset v(load_ref)=0.428981") < text.index(".control") < text.index("\nop\n")
    assert "Iload_ref 0 load_ref 0.0001282" in text
    assert blocks.load_lines(2.564e-3)[:2] == blocks.load_bias(2.564e-3)
    assert ".nodeset" not in blocks.regulator_deck(setup, 2.564e-3, "noise", "noise.txt")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")
def test_load_gate_of_a_resistor_stand_in(tmp_path, monkeypatch):
    print("mirror gate from its reference branch alone: 20 uA into 10 kohm gives 0.2 V, a missing device fails")
    (tmp_path / "header.spice").write_text(".subckt stand_in d g s b\nR1 d s 10k\n.ends\n")
    setup = spice.Setup("tt", "tt", 0.7, 25, {}, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(blocks, "load_bias", lambda current_a: [
        f"Iload_ref 0 load_ref {current_a / blocks.LOAD_MIRROR:.6g}", "Xload_ref load_ref load_ref 0 0 stand_in"])
    assert blocks.load_gate(setup, tmp_path, 0.4e-3) == pytest.approx(0.2, rel=1e-6)
    monkeypatch.setattr(blocks, "load_bias", lambda current_a: [
        f"Iload_ref 0 load_ref {current_a / blocks.LOAD_MIRROR:.6g}", "Xload_ref load_ref load_ref 0 0 missing"])
    with pytest.raises(spice.SimulationError):
        blocks.load_gate(setup, tmp_path, 0.4e-3)


def test_retimer_decision_lies_midway_in_the_bracket():
    print("decision midway between the largest missed lead and the smallest taken one")
    points = [(18e-12, True), (-6e-12, False), (6e-12, True), (0.0, False), (3e-12, True), (1.5e-12, False)]
    middle, missed, taken = blocks.decision(points)
    assert middle == pytest.approx(2.25e-12)
    assert (missed, taken) == pytest.approx((1.5e-12, 3e-12))
    assert blocks.decision(points[::-1])[0] == pytest.approx(2.25e-12)


def test_retimer_decision_fails_without_a_bracket_or_out_of_order():
    print("points all of one outcome, or a missed edge beyond a taken one, fail")
    with pytest.raises(blocks.BlockError):
        blocks.decision([(18e-12, True), (10e-12, True)])
    with pytest.raises(blocks.BlockError):
        blocks.decision([(-6e-12, False)])
    with pytest.raises(blocks.BlockError):
        blocks.decision([(5e-12, False), (3e-12, True)])
    with pytest.raises(blocks.BlockError):
        blocks.decision([(float("nan"), False), (3e-12, True)])


def test_next_lead_widens_then_halves():
    print("bracket widens away from the seen outcome, then halves to 2 ps")
    assert blocks.next_lead([(18e-12, False)]) == pytest.approx(42e-12)
    assert blocks.next_lead([(-6e-12, True)]) == pytest.approx(-30e-12)
    assert blocks.next_lead([(18e-12, True), (-6e-12, False)]) == pytest.approx(6e-12)
    assert blocks.next_lead([(3e-12, True), (1.5e-12, False)]) is None


def test_retimer_bracket_on_a_known_decision(monkeypatch, tmp_path):
    print("runs on a retimer that decides 7.3 ps after FREF end within 2 ps of it")
    period = 1 / 3.15e9

    class Found:
        def __init__(self, fref, edge):
            self.fref = fref
            self.counted_edge = edge if edge - fref > 7.3e-12 else edge + period

    class Bench:
        CARRY_FREQUENCY = 3.15e9
        CKV_DELAY = 150e-12
        CARRY_EDGE = 3
        REF_EDGE = 100e-12

        @staticmethod
        def carry_point(setup, netlist, start, n, middle):
            edges = Bench.CKV_DELAY + 10e-12 + period * np.arange(8)
            return Found(middle + 19e-12, edges[Bench.CARRY_EDGE]), edges

    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(blocks, "bench_module", lambda name: Bench)
    setup = type("Setup", (), {"netlist": netlist})()
    found = blocks.retimer_decision(setup, tmp_path)
    assert found.decision_s == pytest.approx(7.3e-12, abs=1e-12)
    assert found.taken_s - found.missed_s <= 2e-12
    assert len(found.points) <= blocks.RETIMER_POINTS


def test_sampling_figures_take_the_tdc_bench_names():
    print("sampling delay and step come from the tdc bench's figures in ps")
    found = blocks.sampling_figures({"sample_delay_ps": 51.1, "step_ps": 9.45, "fit_rms_steps": 0.2}, 12.0)
    assert found.delay_s == pytest.approx(51.1e-12)
    assert found.step_s == pytest.approx(9.45e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sampling_figures({"step_ps": 9.45, "fit_rms_steps": 0.2}, 1.0)
    with pytest.raises(blocks.BlockError):
        blocks.sampling_figures({"sample_delay_ps": float("nan"), "step_ps": 9.45, "fit_rms_steps": 0.2}, 1.0)


def test_response_point_from_two_codes():
    print("middle frequency from the mean period, fine step from the two ends")
    middle, step = blocks.response_point(2.52e9, 2.48e9, 64)
    assert middle == pytest.approx(2 / (1 / 2.52e9 + 1 / 2.48e9))
    assert step == pytest.approx(-0.04e9 / 128)
    with pytest.raises(blocks.BlockError):
        blocks.response_point(2.48e9, 2.52e9, 64)
    with pytest.raises(blocks.BlockError):
        blocks.response_point(0.0, 2.52e9, 64)


def test_tdc_sampling_runs_the_tdc_bench_deck(monkeypatch, tmp_path):
    print("three FREF edges 1.4 ns apart at 2 GHz, read by the tdc bench's own analysis")
    calls = {}

    class Bench:
        @staticmethod
        def deck(setup, ckv_period, period, samples):
            calls["deck"] = (ckv_period, period, samples)
            return "* deck\n"

        @staticmethod
        def analyse(folder, vdd, ckv_period, period, samples, fine):
            calls["fine"] = fine
            return {"sample_delay_ps": 52.4, "step_ps": 9.48, "fit_rms_steps": 0.29}

    monkeypatch.setattr(blocks, "bench_module", lambda name: Bench)
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name, *args, **kwargs: {})
    setup = type("Setup", (), {"vdd": 0.7})()
    found = blocks.tdc_sampling(setup, tmp_path)
    assert calls["deck"] == pytest.approx((500e-12, 1.4e-9, 3))
    assert calls["fine"] is False
    assert found.delay_s == pytest.approx(52.4e-12)


def test_tdc_sampling_fails_on_a_garbled_run(monkeypatch, tmp_path):
    class Bench:
        @staticmethod
        def deck(*args):
            return "* deck\n"

        @staticmethod
        def analyse(*args):
            raise ValueError("found 2 FREF edges, expected 3")

    monkeypatch.setattr(blocks, "bench_module", lambda name: Bench)
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name, *args, **kwargs: {})
    with pytest.raises(blocks.BlockError):
        blocks.tdc_sampling(type("Setup", (), {"vdd": 0.7})(), tmp_path)


def test_vreg_response_runs_three_levels_about_the_regulator(monkeypatch, tmp_path):
    print("VREG source at the measured level and 27 mV either side, codes 128 either side of the code")
    runs = []

    def sweep(setup, folder, codes, name, periods, timing=None, vreg_source=False, options=None):
        runs.append((codes, options.vreg_shift, vreg_source, timing.window))
        scale = 1 + 2.5 * (options.vreg_shift + 0.7 * blocks.dco.VREG_RATIO - 0.55)
        return type("Sweep", (), {"frequency": [2.52e9 * scale, 2.48e9 * scale], "cpu_s": 2.0})()

    monkeypatch.setattr(blocks.dco, "sweep", sweep)
    setup = type("Setup", (), {"vdd": 0.7})()
    found = blocks.vreg_response(setup, tmp_path, (22, 20), 0.55, 400e-12)
    assert [codes for codes, _, _, _ in runs] == [[(22, 0), (22, 256)]] * 3
    assert [shift + 0.7 * blocks.dco.VREG_RATIO for _, shift, _, _ in runs] == pytest.approx([0.523, 0.55, 0.577])
    assert all(source and window == 4e-9 for _, _, source, window in runs)
    assert found.offsets_v == pytest.approx([-0.027, 0.0, 0.027])
    assert found.frequency_hz[2] / found.frequency_hz[1] == pytest.approx(1 + 2.5 * 0.027)
    assert found.fine_step_hz[1] == pytest.approx(-0.04e9 / 256, rel=1e-3)
    assert found.cpu_s == pytest.approx(6.0)
