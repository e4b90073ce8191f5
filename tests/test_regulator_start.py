"""Regulator start tests"""
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import corners, regulator_start, spice  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")

# Resistor stand-in with the regulator's ports: VDD, 100, mid, 100, VREG, 200, VSS
DIVIDER = """.subckt regulator VDD PD
+ HOLD VREG VREG_OK VSS
R1 VDD mid 100
R2 mid VREG 100
R3 VREG VSS 200
R4 VDD VREG_OK {ok_ohms}
R5 VREG_OK VSS {ok_low_ohms}
.ends
"""


def stand_in(tmp_path, ok_ohms="1k", ok_low_ohms="1meg", ports=None):
    """The stand-in under the kit's tt header, because the solve's first step loads it through NMOS devices."""
    text = DIVIDER.format(ok_ohms=ok_ohms, ok_low_ohms=ok_low_ohms)
    if ports is not None:
        text = text.replace("VDD PD\n+ HOLD VREG VREG_OK VSS", ports)
    (tmp_path / "header.spice").write_text(corners.get("tt").header())
    (tmp_path / "cells.spice").write_text(text)
    return spice.Setup("tt", "tt", 0.7, 25, {}, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_ports_read_across_continuation_lines():
    print("regulator ports from a subcircuit line with a continuation")
    text = ".subckt dco A B\n.ends\n" + DIVIDER.format(ok_ohms="1k", ok_low_ohms="1meg")
    assert regulator_start.ports(text) == regulator_start.PORTS


def test_ports_refuse_a_netlist_without_the_regulator():
    print("a netlist with no regulator fails")
    with pytest.raises(regulator_start.StartError):
        regulator_start.ports(".subckt dco A B\n.ends\n")


def test_deck_refuses_the_old_port_list_and_a_bad_load(tmp_path):
    print("the deck refuses a regulator without HOLD, a negative load, a NaN load and a NaN supply shift")
    with pytest.raises(regulator_start.StartError):
        regulator_start.deck(stand_in(tmp_path, ports="VDD PD VREG VREG_OK VSS"), 1e-3, "state.raw")
    setup = stand_in(tmp_path)
    for load in (-1e-3, math.nan):
        with pytest.raises(regulator_start.StartError):
            regulator_start.deck(setup, load, "state.raw")
    with pytest.raises(regulator_start.StartError):
        regulator_start.deck(setup, 1e-3, "state.raw", vdd_shift=math.nan)


def test_deck_releases_hold_in_a_short_transient(tmp_path):
    print("the deck starts with HOLD at VDD and drops it at 10 ns in a 400 ns run, under an ideal or a mirror load")
    setup = stand_in(tmp_path)
    text = regulator_start.deck(setup, 2.5e-3, "state.raw")
    assert "Xregulator vdd 0 hold vreg vreg_ok 0 regulator" in text
    assert "Vhold hold 0 PWL(0 0.7 1e-08 0.7 1.002e-08 0)\n" in text
    assert "Iload vreg 0 DC 0.0025\n" in text
    assert "tran 4e-07 4e-07 0 1e-09\n" in text and "rshunt=1e+12 interp" in text
    assert "write state.raw" in text
    mirror = regulator_start.deck(setup, 3e-3, "state.raw", mirror=True)
    assert "Iload 0 load_ref DC 0.00015\n" in mirror and "Nload vreg load_ref 0 0" in mirror
    shifted = regulator_start.deck(setup, 1e-3, "state.raw", vdd_shift=-0.035)
    assert "Vdd vdd 0 0.665\n" in shifted and "PWL(0 0.665 1e-08 0.665 " in shifted


def test_deck_from_a_start_is_one_operating_point_with_hold_low(tmp_path):
    print("with a start the deck holds HOLD low and runs one operating point from its nodeset")
    text = regulator_start.deck(stand_in(tmp_path), 1e-3, "state.raw", start={"vreg": 0.25, "xregulator.mid": 0.475})
    assert "Vhold hold 0 0\n" in text
    assert ".nodeset v(vreg)=0.25 v(xregulator.mid)=0.475\n" in text
    assert "\nop\n" in text and "dc Vhold" not in text


RAW = """Title: * sweep
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ti(i-sweep)\tcurrent
\t1\tv(vreg)\tvoltage
\t2\tv(n.xregulator.n1#di)\tvoltage
\t3\tv(xregulator.mid)\tvoltage
Values:
 0\t0.000000e+00
\t3.500000e-01
\t1.000000e-01
\t5.250000e-01
 1\t1.000000e-04
\t2.500000e-01
\t1.100000e-01
\t4.750000e-01
"""


def test_last_point_reads_the_end_of_a_sweep(tmp_path):
    print("last point of a two-point sweep, with the sweep value apart")
    (tmp_path / "sweep.raw").write_text(RAW)
    reached, values = regulator_start.last_point(tmp_path / "sweep.raw")
    assert reached == 1e-4
    assert values == {"vreg": 0.25, "n.xregulator.n1#di": 0.11, "xregulator.mid": 0.475}


def test_last_point_keeps_every_vector_of_an_operating_point(tmp_path):
    print("last point of an operating point has no swept value and keeps its first vector")
    (tmp_path / "op.raw").write_text(RAW.replace("DC transfer characteristic", "Operating Point"))
    swept, values = regulator_start.last_point(tmp_path / "op.raw")
    assert swept is None
    assert values["i(i-sweep)"] == 1e-4 and values["vreg"] == 0.25


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("4.750000e-01", "x"),
                                  RAW.partition("Values:")[0], ""])
def test_last_point_refuses_a_garbled_file(tmp_path, text):
    print("last point refuses a short, garbled or empty raw file")
    (tmp_path / "sweep.raw").write_text(text)
    with pytest.raises(regulator_start.StartError):
        regulator_start.last_point(tmp_path / "sweep.raw")
    with pytest.raises(regulator_start.StartError):
        regulator_start.last_point(tmp_path / "missing.raw")


def test_state_keeps_the_regulator_nodes_only():
    print("state keeps the instance's nodes, VREG, VREG_OK and the load's gate, and leaves device and other nodes out")
    values = {"xregulator.mid": 0.475, "vreg": 0.25, "vreg_ok": 0.7, "vdd": 0.7, "hold": 0.0, "xrefbuf.mid": 0.1,
              "n.xregulator.n1#di": 0.3, "xregulator.n1#t": 0.2, "load_ref": 0.43}
    state = regulator_start.regulator_state(values, 0.7)
    assert state == {"xregulator.mid": 0.475, "vreg": 0.25, "vreg_ok": 0.7, "load_ref": 0.43}


@pytest.mark.parametrize("values", [
    {"xregulator.mid": math.nan, "vreg": 0.25, "vreg_ok": 0.7},
    {"xregulator.mid": 0.475, "vreg_ok": 0.7},
    {"vreg": 0.25, "vreg_ok": 0.7},
    {"xregulator.mid": 0.475, "vreg": 0.25, "vreg_ok": 0.2},
    {"xregulator.mid": 0.475, "vreg": 0.25, "vreg_ok": math.inf},
    {"xregulator.mid": 4.25e10, "vreg": 0.25, "vreg_ok": 0.7},
    {"xregulator.mid": -0.11, "vreg": 0.25, "vreg_ok": 0.7},
])
def test_state_refuses_a_garbled_or_unreleased_solution(values):
    print(f"state refuses {values}")
    with pytest.raises(regulator_start.StartError):
        regulator_start.regulator_state(values, 0.7)


def test_placed_moves_the_instance_and_renames_nets():
    print("placed moves the nodes under the top instance and renames VREG alone")
    state = {"xregulator.mid": 0.475, "xregulator.vreg_sense": 0.26, "vreg": 0.25, "vreg_ok": 0.7}
    moved = regulator_start.placed(state, "xtop.xregulator", {"vreg": "xtop.vreg"})
    assert moved == {"xtop.xregulator.mid": 0.475, "xtop.xregulator.vreg_sense": 0.26, "xtop.vreg": 0.25,
                     "vreg_ok": 0.7}
    assert regulator_start.placed(state) == state


def test_placed_refuses_two_nodes_on_one_name():
    print("placed refuses a renaming that merges two nodes")
    with pytest.raises(regulator_start.StartError):
        regulator_start.placed({"vreg": 0.25, "vreg_ok": 0.7}, nets={"vreg": "vreg_ok"})


def test_lines_write_every_node_eight_to_a_card():
    print("condition lines hold every node once, eight to a card")
    state = {f"xregulator.n{k}": 0.01 * k for k in range(10)} | {"vreg": 0.579369, "vreg_ok": 0.735}
    text = regulator_start.lines(state)
    cards = text.splitlines()
    assert len(cards) == 2 and all(card.startswith(".ic ") for card in cards)
    assert len(cards[0].split()) == 9 and len(cards[1].split()) == 5
    assert "v(vreg)=0.579369" in text and "v(xregulator.n3)=0.03" in text
    assert regulator_start.lines(state, ".nodeset").startswith(".nodeset v(")


@pytest.mark.parametrize("state, card", [({}, ".ic"), ({"vreg": math.nan}, ".ic"), ({"v reg": 0.5}, ".ic"),
                                         ({"vreg": 0.5}, ".tran")])
def test_lines_refuse_garbled_input(state, card):
    print(f"condition lines refuse {state} with {card}")
    with pytest.raises(regulator_start.StartError):
        regulator_start.lines(state, card)


@needs_ngspice
def test_solve_gives_the_loaded_divider(tmp_path):
    print("solve on a divider stand-in: 0.25 V at VREG with 1 mA drawn, 0.35 V with none")
    setup = stand_in(tmp_path)
    state = regulator_start.solve(setup, tmp_path, 1e-3, "divider_loaded")
    assert state["vreg"] == pytest.approx(0.25, abs=1e-4)
    assert state["xregulator.mid"] == pytest.approx(0.475, abs=1e-4)
    assert state["vreg_ok"] == pytest.approx(0.7, abs=1e-3)
    assert set(state) == {"vreg", "vreg_ok", "xregulator.mid"}
    assert regulator_start.solve(setup, tmp_path, 0.0, "divider_open")["vreg"] == pytest.approx(0.35, abs=1e-4)
    for load in (1.20000000384e-3, 0.75604e-3):
        print(f"solve reaches the whole ideal load of {load * 1e3:g} mA")
        expected = (0.7 - 200 * load) / 2
        assert regulator_start.solve(setup, tmp_path, load, "divider_odd")["vreg"] == pytest.approx(expected, abs=1e-6)


@needs_ngspice
def test_solve_through_the_mirror_keeps_the_load_gate(tmp_path):
    print("solve through the mirror load: VREG under about 1 mA, and the mirror's gate in the state")
    state = regulator_start.solve(stand_in(tmp_path), tmp_path, 1e-3, "divider_mirror", mirror=True)
    assert 0.2 < state["vreg"] < 0.3
    assert 0.05 < state["load_ref"] < 0.7
    assert set(state) == {"vreg", "vreg_ok", "xregulator.mid", "load_ref"}


@needs_ngspice
def test_solve_refuses_a_regulator_with_vreg_ok_low(tmp_path):
    print("solve refuses a stand-in whose VREG_OK sits low")
    with pytest.raises(regulator_start.StartError):
        regulator_start.solve(stand_in(tmp_path, ok_ohms="1meg", ok_low_ohms="1k"), tmp_path, 1e-3, "divider_low")


def test_run_deck_tries_the_next_shunt_on_a_failed_operating_point(tmp_path, monkeypatch):
    print("a start deck whose operating point fails runs again with the next shunt, and other errors end it")
    setup = stand_in(tmp_path)
    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        if len(decks) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            raise spice.SimulationError("aborted")
        (tmp_path / f"{name}.raw").write_text(RAW)

    monkeypatch.setattr(spice, "run", fake_run)
    swept, values = regulator_start.run_deck(setup, tmp_path, "retry", 1e-3, [], True, 0.0)
    assert len(decks) == 2
    assert "rshunt=1e+12 " in decks[0] and "rshunt=5e+11 " in decks[1]
    assert values["vreg"] == 0.25

    def broken(text, folder, name, expect=(), timeout=None):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise spice.SimulationError("bad deck")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SimulationError):
        regulator_start.run_deck(setup, tmp_path, "broken", 1e-3, [], True, 0.0)
