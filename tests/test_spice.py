"""ngspice run checks"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from basalt_tick import spice, tdc

ROOT = Path(__file__).resolve().parent.parent

RC = """RC step
V1 in 0 pulse(0 0.7 0 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.tran 1p 5n 0 10p
.meas tran peak max v(out)
.control
run
wrdata out.txt v(out)
.endc
.end
"""

FAKE = '''#!{python}
"""Stand-in for ngspice -b: prints an end time for every probe and writes every table."""
import os
import re
import sys

deck = open(sys.argv[-1]).read()
end = os.environ.get("FAKE_END")
table_end = float(os.environ.get("FAKE_TABLE_END", "5e-9"))
for line in deck.splitlines():
    words = line.split()
    if line.strip() == "{probe}" and end:
        print("time[length(time)-1] = " + end)
    if words and words[0] == "wrdata" and os.environ.get("FAKE_WRITE", "1") == "1":
        with open(words[1], "w") as table:
            for k in range(11):
                table.write(" %.8e %.8e\\n" % (k * table_end / 10, 0.07 * k))
print(os.environ.get("FAKE_LOG", "peak = 7.000000e-01"))
'''


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A folder to run in, with a stand-in ngspice on the path and a model file where spiceinit looks."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE.format(python=sys.executable, probe=spice.END_PROBE))
    script.chmod(0o755)
    osdi = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PATH", f"{bin_folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FAKE_END", "5.000000e-09")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


# numbers
@pytest.mark.parametrize("text, value", [
    ("1.6e-9", 1.6e-9), ("0.5p", 0.5e-12), ("5n", 5e-9), ("5ns", 5e-9), ("2meg", 2e6),
    ("3m", 3e-3), ("10u", 10e-6), ("4k", 4e3), ("1G", 1e9), (".25f", 0.25e-15), ("2mil", 50.8e-6),
])
def test_spice_number_known(text, value):
    print(f"{text} is {value:g}")
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{stop}", "stop", "", "1e-9*2", "p5"])
def test_spice_number_garbled(text):
    with pytest.raises(spice.SimulationError):
        spice.spice_number(text)


# deck plan
def test_plan_card_and_run():
    print("a .tran card run from the control block")
    plan = spice.plan(RC)
    lines = plan.deck.splitlines()
    assert lines[lines.index("run") + 1] == spice.END_PROBE
    assert plan.deck.count(spice.END_PROBE) == 1
    assert plan.transients == [spice.Transient(5e-9, False)]
    assert plan.outputs == ["out.txt"]
    assert plan.tables == {"out.txt": 5e-9}


def test_plan_commands_in_order():
    print("two transients of different length, an AC run, a raw file and a redirected print")
    deck = "\n".join([
        "* Two runs", "R1 a 0 1k", ".control", "tran 1p 2n", "wrdata first.txt v(a)",
        "tran 1p 7n 1n 2p uic", "write state.raw", "wrdata second.txt v(a)", "ac dec 10 1 1e9",
        "wrdata response.txt v(a)", "print v(a) > printed.txt", "write", ".endc", ".end"])
    plan = spice.plan(deck)
    assert [transient.stop for transient in plan.transients] == pytest.approx([2e-9, 7e-9], rel=1e-12)
    assert plan.deck.count(spice.END_PROBE) == 2
    assert plan.outputs == ["first.txt", "state.raw", "second.txt", "response.txt", "printed.txt",
                            "rawspice.raw"]
    assert plan.tables == {"first.txt": pytest.approx(2e-9), "second.txt": pytest.approx(7e-9)}


def test_plan_breakpoint():
    print("a transient after a stop breakpoint, whose comparison is no output file")
    deck = ".control\nstop when v(done) > 0.5\ntran 1p 40n\nwrdata log.txt v(a)\n.endc\n.end\n"
    plan = spice.plan(deck)
    assert plan.transients == [spice.Transient(40e-9, True)]
    assert plan.outputs == ["log.txt"]
    assert plan.tables == {}


@pytest.mark.parametrize("deck", [
    "* no control block\nR1 a 0 1k\n.tran 1p 5n\n.end\n",
    "* card never run\n.tran 1p 5n\n.control\nwrdata a.txt v(a)\n.endc\n.end\n",
    "* two cards\n.tran 1p 5n\n.tran 1p 6n\n.control\nrun\n.endc\n.end\n",
    "* mixed cards\n.tran 1p 5n\n.ac dec 10 1 1e9\n.control\nrun\n.endc\n.end\n",
    "* parameter stop\n.param stop=5n\n.control\ntran 1p {stop}\n.endc\n.end\n",
    "* no stop\n.control\ntran 1p\n.endc\n.end\n",
    "* no file\n.control\ntran 1p 5n\nwrdata\n.endc\n.end\n",
])
def test_plan_refuses_a_deck_it_cannot_check(deck):
    print(deck.splitlines()[0])
    with pytest.raises(spice.SimulationError):
        spice.plan(deck)


# log check
def log_of(end, extra="peak = 7.000000e-01"):
    return f"No. of Data Rows : 539\ntime[length(time)-1] = {end}\n{extra}\n"


def test_check_full_run(tmp_path):
    print("end time printed at the stop time")
    plan = spice.plan(RC)
    (tmp_path / "out.txt").write_text("0 0\n5e-9 0.7\n")
    values = spice.check(log_of("5.000000e-09"), plan, tmp_path, "rc", expect=["peak"])
    assert values == {"peak": pytest.approx(0.7)}


@pytest.mark.parametrize("end", ["4.999000e-09", "2.500000e-09", "0.000000e+00"])
def test_check_truncated_log_fails(tmp_path, end):
    print(f"transient ended at {end} of 5 ns")
    (tmp_path / "out.txt").write_text("0 0\n5e-9 0.7\n")
    with pytest.raises(spice.SimulationError, match="before its stop time"):
        spice.check(log_of(end), spice.plan(RC), tmp_path, "rc")


@pytest.mark.parametrize("text", [
    "peak = 7.000000e-01\n",
    log_of("5.000000e-09") + log_of("5.000000e-09"),
    "time[length(time)-1] = garbled\n",
])
def test_check_missing_or_extra_end_time_fails(tmp_path, text):
    (tmp_path / "out.txt").write_text("0 0\n5e-9 0.7\n")
    with pytest.raises(spice.SimulationError, match="end time"):
        spice.check(text, spice.plan(RC), tmp_path, "rc")


def test_check_breakpoint_needs_its_condition(tmp_path):
    print("a transient that ended early, with and without its breakpoint met")
    plan = spice.plan(".control\nstop when v(done) > 0.5\ntran 1p 40n\n.endc\n.end\n")
    met = "1 : condition met: stop  when v(done) > 0.5\ntran simulation interrupted\n"
    spice.check(met + log_of("1.200000e-08"), plan, tmp_path, "settle")
    with pytest.raises(spice.SimulationError, match="before its stop time"):
        spice.check(log_of("1.200000e-08"), plan, tmp_path, "settle")


def test_check_unwritten_output_fails(tmp_path):
    print("a full run whose table is missing")
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.check(log_of("5.000000e-09"), spice.plan(RC), tmp_path, "rc")


@pytest.mark.parametrize("extra", ["Error: no such vector v(out)", "simulation(s) aborted", "peak = failed"])
def test_check_failure_strings(tmp_path, extra):
    (tmp_path / "out.txt").write_text("0 0\n5e-9 0.7\n")
    with pytest.raises(spice.SimulationError):
        spice.check(log_of("5.000000e-09", extra), spice.plan(RC), tmp_path, "rc", expect=["peak"])


# runs with a stand-in simulator
def test_run_full(fake_ngspice):
    print("stand-in run to the stop time")
    values = spice.run(RC, fake_ngspice, "rc", expect=["peak"])
    assert values["peak"] == pytest.approx(0.7)
    assert spice.END_PROBE in (fake_ngspice / "rc.sp").read_text()
    time_axis, values = spice.read_table(fake_ngspice / "out.txt", columns=1)
    assert time_axis[-1] == pytest.approx(5e-9)


def test_run_truncated_log_fails(fake_ngspice, monkeypatch):
    print("stand-in run that printed an end time of 3 ns")
    monkeypatch.setenv("FAKE_END", "3.000000e-09")
    with pytest.raises(spice.SimulationError, match="before its stop time"):
        spice.run(RC, fake_ngspice, "rc")


def test_run_truncated_table_fails(fake_ngspice, monkeypatch):
    print("full end time but a table that stops at 4 ns")
    monkeypatch.setenv("FAKE_TABLE_END", "4e-9")
    spice.run(RC, fake_ngspice, "rc")
    with pytest.raises(spice.SimulationError, match="before its stop time"):
        spice.read_table(fake_ngspice / "out.txt")


def test_run_removes_stale_outputs(fake_ngspice, monkeypatch):
    print("stale table, raw file and log from an earlier run, and a run that writes nothing")
    for stale in ("out.txt", "rc.log", "rc.raw"):
        (fake_ngspice / stale).write_text("0 0\n5e-9 0.7\n")
    (fake_ngspice / "other.txt").write_text("kept\n")
    monkeypatch.setenv("FAKE_WRITE", "0")
    with pytest.raises(spice.SimulationError, match="out.txt not written"):
        spice.run(RC, fake_ngspice, "rc")
    assert not (fake_ngspice / "out.txt").exists()
    assert not (fake_ngspice / "rc.raw").exists()
    assert "0 0" not in (fake_ngspice / "rc.log").read_text()
    assert (fake_ngspice / "other.txt").read_text() == "kept\n"


def test_clear_removes_every_named_output(tmp_path):
    plan = spice.plan(".control\ntran 1p 2n\nwrdata a.txt v(a)\nwrite b.raw\nprint v(a) > c.txt\n.endc\n.end\n")
    for stale in ("a.txt", "b.raw", "c.txt", "step.log", "keep.txt"):
        (tmp_path / stale).write_text("stale\n")
    spice.clear(plan, tmp_path, "step")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["keep.txt"]


# tables
def test_read_table_until(tmp_path):
    path = tmp_path / "table.txt"
    np.savetxt(path, np.column_stack([np.linspace(0, 5e-9, 11), np.zeros(11)]))
    assert spice.read_table(path, 1, until=5e-9)[0][-1] == pytest.approx(5e-9)
    with pytest.raises(spice.SimulationError, match="before its stop time"):
        spice.read_table(path, 1, until=6e-9)


def test_read_table_keeps_the_last_of_repeated_times(tmp_path):
    print("steps below the printed resolution repeat a time")
    path = tmp_path / "table.txt"
    rows = [(0.0, 0.0), (1e-12, 0.1), (2e-12, 0.2), (2e-12, 0.25), (2e-12, 0.3), (3e-12, 0.4)]
    path.write_text("".join(f" {t:.8e} {v:.8e} {t:.8e} {1 - v:.8e}\n" for t, v in rows))
    time_axis, values = spice.read_table(path, 2)
    assert time_axis.tolist() == pytest.approx([0.0, 1e-12, 2e-12, 3e-12])
    assert values[:, 0].tolist() == pytest.approx([0.0, 0.1, 0.3, 0.4])
    assert values[:, 1].tolist() == pytest.approx([1.0, 0.9, 0.7, 0.6])


def test_read_table_refuses_time_going_back(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0.0e+00 0.0e+00\n 2.0e-12 0.2e+00\n 1.0e-12 0.1e+00\n 3.0e-12 0.3e+00\n")
    with pytest.raises(spice.SimulationError, match="goes back in time after 2e-12"):
        spice.read_table(path, 1)


def test_read_table_refuses_mixed_time_axes(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0.0e+00 0.0e+00 0.0e+00 1.0e+00\n 1.0e-12 0.1e+00 1.5e-12 0.9e+00\n")
    with pytest.raises(spice.SimulationError, match="different time axes"):
        spice.read_table(path, 2)


def test_read_table_cut_mid_line(tmp_path):
    print("a table whose last line was cut short")
    path = tmp_path / "table.txt"
    path.write_text(" 0.0e+00 0.0e+00 0.0e+00 1.0e+00\n 1.0e-12 0.1e+00 1.0e-12 0.9e+00\n 2.0e-12 0.2e+00 2.0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, 2)


# the decks of the TDC benches
def tdc_setup(tmp_path):
    return spice.Setup("tt", "tt", 0.7, 25.0, {}, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_tdc_decks_can_be_checked(tmp_path):
    spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    step_plan = spice.plan(tdc.step_deck(tdc_setup(tmp_path), stop=1.6e-9))
    assert step_plan.transients == [spice.Transient(pytest.approx(1.6e-9), False)]
    assert step_plan.outputs == ["step.txt"]
    span_plan = spice.plan(bench.deck(tdc_setup(tmp_path), 500e-12, 1.4e-9, 5))
    stop = bench.REF_FIRST + 4 * 1.4e-9 + bench.TAIL
    print(f"span deck stops at {stop * 1e9:.3f} ns")
    assert span_plan.transients == [spice.Transient(pytest.approx(stop, rel=1e-4), False)]
    assert span_plan.outputs == ["waves.txt", "taps.txt"]
