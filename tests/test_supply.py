"""Supply bench mismatch and rejection tests"""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from basalt_tick import spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("supply_bench", ROOT / "benches" / "supply.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CELLS = "".join((ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in bench.CELLS)


class FakeSetup:
    corner = "tt"
    vdd = 0.7
    header = Path("/tmp/header.spice")
    netlist = Path("/tmp/cells.spice")


BLOCKS = {"xdco.ring1": 0.0, "xdriver.mid": 0.35}


def offsets(lines):
    return {line.split("=")[0]: float(line.split("=")[1]) for line in lines}


# tone_seeds and worst_of
@pytest.mark.parametrize("order", [1, -1])
def test_tone_seeds_take_the_three_lowest_and_the_first_other_in_either_order(order):
    print("seeds 2, 5 and 7 rank lowest, so seed 1 is the other")
    pairs = [(1, 34.2), (2, 31.7), (3, 36.0), (4, 35.1), (5, 30.9), (6, 34.8), (7, 33.0), (8, 37.2)][::order]
    assert bench.tone_seeds(dict(pairs)) == ([5, 2, 7], 1)


def test_tone_seeds_skip_a_first_seed_already_chosen():
    print("seed 1 ranks lowest, so seed 2 is the other")
    rejections = {1: 28.0, 2: 35.0, 3: 29.0, 4: 36.0, 5: 30.0}
    assert bench.tone_seeds(rejections) == ([1, 3, 5], 2)


def test_tone_seeds_reject_too_few_or_garbled_results():
    with pytest.raises(ValueError):
        bench.tone_seeds({1: 33.0, 2: 34.0, 3: 35.0})
    with pytest.raises(ValueError):
        bench.tone_seeds({1: 33.0, 2: float("nan"), 3: 35.0, 4: 36.0})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_takes_the_highest_or_lowest_in_either_order(order):
    runs = dict([(6, {"dj_pp_ps": 1.56, "vreg_rejection_db": 36.5}),
                 (3, {"dj_pp_ps": 2.41, "vreg_rejection_db": 38.0}),
                 (1, {"dj_pp_ps": 1.20, "vreg_rejection_db": 33.1})][::order])
    assert bench.worst_of(runs, "dj_pp_ps") == (3, 2.41)
    assert bench.worst_of(runs, "vreg_rejection_db", highest=False) == (1, 33.1)


def test_worst_of_rejects_no_runs_or_a_garbled_figure():
    with pytest.raises(ValueError):
        bench.worst_of({}, "dj_pp_ps")
    with pytest.raises(ValueError):
        bench.worst_of({1: {"dj_pp_ps": 1.0}, 2: {"dj_pp_ps": float("nan")}}, "dj_pp_ps")
    with pytest.raises(KeyError):
        bench.worst_of({1: {"dj_pp_ps": 1.0}}, "vreg_rejection_db")


# offset_3sigma
def test_offset_3sigma_known_spread():
    levels = 0.55 + np.array([-2, -1, 0, 1, 2, -2, -1, 0, 1, 2]) * 1e-3
    expected = 3 * np.sqrt(np.sum((levels - levels.mean()) ** 2) / (levels.size - 1))
    assert bench.offset_3sigma(levels) == pytest.approx(expected, rel=1e-12)
    assert bench.offset_3sigma(levels) == pytest.approx(4.45e-3, rel=0.01)


def test_offset_3sigma_ignores_a_common_shift_and_scales():
    levels = np.random.default_rng(4).normal(0.55, 0.01, 8)
    assert bench.offset_3sigma(levels + 0.1) == pytest.approx(bench.offset_3sigma(levels))
    assert bench.offset_3sigma(2 * levels) == pytest.approx(2 * bench.offset_3sigma(levels))


def test_offset_3sigma_rejects_too_few_or_garbled_levels():
    with pytest.raises(ValueError):
        bench.offset_3sigma([0.55, 0.56])
    with pytest.raises(ValueError):
        bench.offset_3sigma([0.55, np.nan, 0.56])


# tone_rejection_db
def test_tone_rejection_known_values():
    assert bench.tone_rejection_db(0.1e-3) == pytest.approx(40.0)
    assert bench.tone_rejection_db(0.316e-3) == pytest.approx(30.0, abs=0.01)
    assert bench.tone_rejection_db(1e-3, tone=20e-3) == pytest.approx(26.02, abs=0.01)


@pytest.mark.parametrize("ripple", [0.0, -1e-4, float("nan")])
def test_tone_rejection_rejects_a_bad_ripple(ripple):
    with pytest.raises(ValueError):
        bench.tone_rejection_db(ripple)


# seed_alters
def test_seed_alters_give_the_regulator_the_same_offsets_in_both_runs():
    sigma = 0.02
    seed_run, transient = bench.seed_alters(CELLS, sigma, 3)
    first, every = offsets(seed_run), offsets(transient)
    assert first and len(every) > len(first)
    assert all(every[name] == value for name, value in first.items())
    assert all(".xregulator." in name for name in first)
    assert any(".xdco." in name for name in every) and any(".xdriver." in name for name in every)
    spread = np.std(list(every.values()))
    assert 0.5 * sigma < spread < 1.5 * sigma


def test_seed_alters_are_fixed_by_the_seed():
    assert bench.seed_alters(CELLS, 0.02, 5) == bench.seed_alters(CELLS, 0.02, 5)
    assert bench.seed_alters(CELLS, 0.02, 5)[0] != bench.seed_alters(CELLS, 0.02, 6)[0]


def test_seed_alters_fail_without_the_regulator():
    text = re.sub(r"\.subckt regulator", ".subckt other", CELLS, flags=re.I)
    with pytest.raises(bench.spice.SimulationError):
        bench.seed_alters(text, 0.02, 1)


# seed_deck
def test_seed_deck_alters_before_the_operating_point():
    alters = ["alter @n.xregulator.nin_fb[delvtrand]=0.01"]
    text = bench.seed_deck(FakeSetup(), CELLS, alters)
    lines = text.splitlines()
    assert lines.index(alters[0]) < lines.index("op") < lines.index("ac lin 1 1e+08 1e+08")
    assert "Xregulator vdd 0 0 vreg vreg_ok 0 regulator" in lines
    assert "Iload 0 load_ref 0.15m" in lines


# regulator_nodes
def test_regulator_nodes_keeps_only_the_regulator_voltages(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("load_ma = 3.080574e+00\n"
                    "n.xregulator.nbdeg1#di = 3.179317e-02\n"
                    "xregulator.bias = 2.447079e-01\n"
                    "xregulator.tail_s = 9.5e-02\n"
                    "vreg = 5.784745e-01\n")
    assert bench.regulator_nodes(path) == {"xregulator.bias": 0.2447079, "xregulator.tail_s": 0.095}


def test_regulator_nodes_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.spice.SimulationError):
        bench.regulator_nodes(tmp_path / "nodes.txt")


@pytest.mark.parametrize("content", ["", "vreg = 0.57\n", "xregulator.bias = nan\n",
                                     "xregulator.bias 0.24\n", "xregulator.bias = abc\n"])
def test_regulator_nodes_fails_on_garbled_or_empty_input(tmp_path, content):
    path = tmp_path / "nodes.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        bench.regulator_nodes(path)


# nodeset in the tone deck
def test_seed_deck_writes_the_nodes_after_the_operating_point():
    lines = bench.seed_deck(FakeSetup(), CELLS, [], nodes_file="seed3_nodes.txt").splitlines()
    assert lines.index("op") < lines.index("print all > seed3_nodes.txt") < lines.index("ac lin 1 1e+08 1e+08")


def test_tone_deck_starts_from_the_given_nodes():
    nodes = {"xregulator.bias": 0.2447, "xregulator.tail_s": 0.095}
    lines = bench.deck(FakeSetup(), CELLS, 45e-9, BLOCKS, nodeset=nodes).splitlines()
    assert ".nodeset v(xregulator.bias)=0.2447 v(xregulator.tail_s)=0.095" in lines
    assert lines.index(".nodeset v(xregulator.bias)=0.2447 v(xregulator.tail_s)=0.095") < lines.index(".control")
    assert not any(line.startswith(".nodeset") for line in bench.deck(FakeSetup(), CELLS, 45e-9, BLOCKS).splitlines())


# tone transient from the seed's state
class FolderSetup(FakeSetup):
    def __init__(self, folder):
        self.folder = folder


def test_tone_run_holds_the_seed_state_in_one_run(tmp_path, monkeypatch):
    print("the tone transient holds the worst seed's regulator nodes by .ic, in a single run")
    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        return {"vreg_mean": 0.55, "supply_mean": 0.7}

    monkeypatch.setattr(spice, "run", fake_run)
    nodes = {"xregulator.bias": 0.2447, "xregulator.casc": 0.3599}
    assert bench.tone_run(FolderSetup(tmp_path), CELLS, 45e-9, [], nodes, BLOCKS, name="tone6")["vreg_mean"] == 0.55
    assert len(decks) == 1
    lines = decks[0].splitlines()
    assert any(line.startswith("wrdata tone6.txt ") for line in lines)
    assert ".ic v(xregulator.bias)=0.2447 v(xregulator.casc)=0.3599" in lines
    assert not any(line.startswith(".nodeset") for line in lines)


@pytest.mark.parametrize("message", ["Error: unknown subckt dco\n", "doAnalyses: TRAN:  Timestep too small\n"])
def test_tone_run_failure_ends_the_bench(tmp_path, monkeypatch, message):
    print("a tone transient that fails is not retried")
    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        (Path(folder) / f"{name}.log").write_text(message)
        raise spice.SimulationError("aborted")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        bench.tone_run(FolderSetup(tmp_path), CELLS, 45e-9, [], {"xregulator.bias": 0.2447}, BLOCKS)
    assert len(decks) == 1


def test_seed_deck_starts_from_the_given_state():
    print("the seed deck's nodeset holds the given state at full precision before the analyses")
    start = {"xregulator.bias": 0.24470123, "vreg": 0.5515, "load_ref": 0.49}
    lines = bench.seed_deck(FakeSetup(), CELLS, [], start=start).splitlines()
    card = ".nodeset v(load_ref)=0.49 v(vreg)=0.5515 v(xregulator.bias)=0.24470123"
    assert card in lines
    assert lines.index(card) < lines.index(".control")
    assert not any(line.startswith(".nodeset") for line in bench.seed_deck(FakeSetup(), CELLS, []).splitlines())


def test_run_seeds_solves_each_seed_alone_with_its_own_offsets(tmp_path, monkeypatch):
    print("each seed's AC deck starts from that seed's regulator solved alone through the mirror load")
    calls = []

    def solve(setup, folder, load_a, name, alters=(), mirror=False, vdd_shift=0.0):
        calls.append((load_a, list(alters), mirror))
        return {"vreg": 0.55 + 0.001 * len(calls), "load_ref": 0.49}

    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        nodes = Path(folder) / f"{name}_nodes.txt"
        nodes.write_text("xregulator.bias = 2.5e-01\n")
        return {"vreg_dc": 0.55, "load_ma": 3.0, "rejection_db": 40.0 - len(decks)}

    setup = FakeSetup()
    setup.folder = tmp_path
    monkeypatch.setattr(bench.regulator_start, "solve", solve)
    monkeypatch.setattr(bench.spice, "run", fake_run)
    results = bench.run_seeds(setup, CELLS, 0.02)
    assert list(results) == [0, *bench.SEEDS]
    assert calls[0] == (pytest.approx(3e-3), [], True)
    for index, seed in enumerate(bench.SEEDS, start=1):
        offsets = bench.seed_alters(CELLS, 0.02, seed)[0]
        assert calls[index][1] == offsets and calls[index][2]
        assert f"v(vreg)={0.55 + 0.001 * (index + 1):.9g}" in decks[index]
        assert all(line in decks[index].splitlines() for line in offsets)


# block state
def test_block_deck_holds_ring1_low_without_the_regulator():
    print("the block deck runs DCO, driver and loads on a VREG source with ring1 held low")
    lines = bench.block_deck(FakeSetup(), CELLS, 0.5585, ["alter @n.xdco.n1[delvtrand]=0.01"], "b8.txt").splitlines()
    assert "Vreg vreg 0 dc 0.5585" in lines and "Vring xdco.ring1 0 0" in lines
    assert not any(line.startswith("Xregulator") for line in lines)
    assert any(line.startswith("Xdco ") for line in lines) and any(line.startswith("Xdriver ") for line in lines)
    assert lines.index("alter @n.xdco.n1[delvtrand]=0.01") < lines.index("op") < lines.index("print all > b8.txt")


def test_block_state_drops_the_regulator_offsets(tmp_path, monkeypatch):
    print("the block state takes the DCO's and driver's offsets of the seed and none of the regulator's")
    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        (Path(folder) / f"{name}_nodes.txt").write_text("xdco.ring1 = 0.0\nxdriver.mid = 3.5e-01\n")
        return {}

    monkeypatch.setattr(spice, "run", fake_run)
    alters = bench.seed_alters(CELLS, 0.02, 8)[1]
    nodes = bench.block_state(FolderSetup(tmp_path), CELLS, 0.5585, alters, "blocks8")
    assert nodes == {"xdco.ring1": 0.0, "xdriver.mid": 0.35}
    lines = decks[0].splitlines()
    own = [line for line in alters if not line.startswith("alter @n.xregulator.")]
    assert own and all(line in lines for line in own)
    assert not any(line.startswith("alter @n.xregulator.") for line in lines)


def test_block_nodes_keep_the_blocks_and_drop_driven_nets(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vdd = 7.0e-01\nvreg = 5.5e-01\nvreg_ok = 7.0e-01\nxregulator.bias = 2.4e-01\n"
                    "xdco.ring1 = 0.0\nxdco.n1#dbody = 1.0e-01\nxdriver.mid = 3.5e-01\nclk_p = 1.0e-06\n"
                    "vring#branch = -2.0e-03\n")
    assert bench.block_nodes(path) == {"xdco.ring1": 0.0, "xdriver.mid": 0.35, "clk_p": 1e-06}


@pytest.mark.parametrize("content", ["xdco.ring1 = nan\nxdriver.mid = 0.3\n", "xdriver.mid = 0.3\n",
                                     "xdco.ring1 = 0.0\n", "xdco.ring1 = 0.0\nxdriver.mid 0.3\n"])
def test_block_nodes_fail_on_garbled_or_incomplete_input(tmp_path, content):
    path = tmp_path / "nodes.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        bench.block_nodes(path)


def test_block_nodes_fail_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.block_nodes(tmp_path / "absent.txt")


def test_tone_deck_needs_the_block_state():
    with pytest.raises(ValueError):
        bench.deck(FakeSetup(), CELLS, 45e-9, {})
    lines = bench.deck(FakeSetup(), CELLS, 45e-9, BLOCKS).splitlines()
    assert ".ic v(xdco.ring1)=0 v(xdriver.mid)=0.35" in lines
    assert not any("kick" in line for line in lines)


# figures
PERIOD = 0.5e-9
RAMP = 20e-12


def square(edges, low, high):
    """Samples of a clock whose rising and falling edges cross the middle at the given times."""
    time, value = [0.0], [low]
    for index, edge in enumerate(edges):
        start, end = (low, high) if index % 2 == 0 else (high, low)
        time += [edge - RAMP / 2, edge + RAMP / 2]
        value += [start, end]
    time.append(edges[-1] + PERIOD)
    value.append(value[-1])
    return np.array(time), np.array(value)


def tone_table(rise_pp, fall_pp, vdd=0.7, late=0.0):
    """A bench table whose driver crossings carry 100 MHz tones of the given peak-to-peak times.

    Every falling edge comes late seconds after the middle of its period.
    """
    index = np.arange(180)
    nominal = 1e-9 + index * PERIOD / 2 + np.where(index % 2 == 1, late, 0.0)
    swing = np.where(index % 2 == 0, rise_pp, fall_pp) / 2
    edges = nominal + swing * np.sin(2 * np.pi * bench.TONE_HZ * nominal)
    time, ckv = square(edges, 0.0, vdd)
    ring = ckv * 0.55 / vdd
    vreg = 0.55 + 1e-3 * np.sin(2 * np.pi * bench.TONE_HZ * time)
    columns = np.column_stack([ckv, vdd - ckv, ckv, vreg, ring])
    return time, columns


@pytest.mark.parametrize("rise, fall", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_figures_take_the_worse_of_the_two_driver_crossings(rise, fall):
    print(f"rising crossings {rise * 1e12:g} ps, falling {fall * 1e12:g} ps peak-to-peak")
    result = bench.figures(tone_table(rise, fall), 0.7)
    assert result["dj_rise_pp_ps"] == pytest.approx(rise * 1e12, rel=0.02)
    assert result["dj_fall_pp_ps"] == pytest.approx(fall * 1e12, rel=0.02)
    assert result["dj_pp_ps"] == pytest.approx(3.0, rel=0.02)
    assert result["dj_ckv_pp_ps"] == pytest.approx(3.0, rel=0.02)
    assert result["dj_ckv_fall_pp_ps"] == pytest.approx(fall * 1e12, rel=0.02)
    assert result["dj_ring_pp_ps"] == pytest.approx(rise * 1e12, rel=0.02)
    assert result["vreg_ripple_mv"] == pytest.approx(1.0, rel=0.02)
    assert result["f_ckv_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert result["clk_p_duty_pct"] == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("late, duty", [(25e-12, 55.0), (-40e-12, 42.0)])
def test_figures_read_the_duty_cycle_of_clk_p_and_ckv(late, duty):
    print(f"falling edges {late * 1e12:+g} ps from mid-period, so {duty:g}% high")
    result = bench.figures(tone_table(1e-12, 1e-12, late=late), 0.7)
    assert result["clk_p_duty_pct"] == pytest.approx(duty, abs=0.05)
    assert result["ckv_duty_pct"] == pytest.approx(duty, abs=0.05)


def test_figures_fail_on_a_missing_edge_or_a_flat_output():
    time, columns = tone_table(1e-12, 3e-12)
    gap = (time > 20e-9) & (time < 20.6e-9)
    broken = columns.copy()
    broken[gap, 0], broken[gap, 1] = broken[gap, 0].max(), broken[gap, 1].min()
    with pytest.raises(ValueError):
        bench.figures((time, broken), 0.7)
    flat = columns.copy()
    flat[:, 0] = flat[:, 1] = 0.0
    with pytest.raises(ValueError):
        bench.figures((time, flat), 0.7)
