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
