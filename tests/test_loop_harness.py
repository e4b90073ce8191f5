"""Loop harness tests"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
# Put the repository first, so that the package model is found before benches/model.py
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from basalt_tick import loop_phase, measure, spice  # noqa: E402
from loop import harness  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOOLS = all(shutil.which(tool) for tool in ("iverilog", "vvp", "ngspice"))
needs_tools = pytest.mark.skipif(not TOOLS, reason="iverilog, vvp or ngspice missing")

# Linear DCO of 2.5 GHz at mid code and -0.5 MHz a code
LINEAR_TABLE = 2.5e9 - 0.5e6 * (np.arange(512) - 256)


def test_control_word_by_corner_and_override():
    print("control word per corner")
    assert harness.control_word("tt") == 10
    assert harness.control_word("ss") == 12
    assert harness.control_word("ff") == 8
    assert harness.control_word("tt", 12) == 12


@pytest.mark.parametrize("corner, override", [("xx", None), ("tt", 7), ("tt", 13)])
def test_control_word_refuses_bad_input(corner, override):
    print(f"control word refuses {corner} {override}")
    with pytest.raises(harness.HarnessError):
        harness.control_word(corner, override)


def period_line(codes, offset=400e-12, slope=0.08e-12):
    return [(code, 1 / (offset + slope * code)) for code in codes]


def test_fitted_table_follows_a_linear_period():
    print("fitted table through points whose period is linear in the code, in either order")
    points = period_line([320, 352, 384])
    table = harness.fitted_table(points, 352, 64)
    assert table.shape == (512,)
    assert table[352] == pytest.approx(points[1][1], rel=1e-9)
    assert table[0] == pytest.approx(1 / 400e-12, rel=1e-9)
    assert table[511] == pytest.approx(1 / (400e-12 + 0.08e-12 * 511), rel=1e-9)
    assert np.all(np.diff(table) < 0)
    assert np.array_equal(table, harness.fitted_table(points[::-1], 352, 64))


def test_fitted_table_leaves_out_far_points():
    print("fitted table ignores points far from the code, and uses all when too few are near")
    near = period_line([320, 352, 384])
    far = [(code, hz * 1.01) for code, hz in period_line([0, 128, 511])]
    table = harness.fitted_table(near + far, 352, 64)
    assert table[352] == pytest.approx(near[1][1], rel=1e-9)
    table = harness.fitted_table(far, 352, 64)
    assert table[128] == pytest.approx(far[1][1], rel=1e-9)


@pytest.mark.parametrize("points", [
    [(0, 2.5e9)],
    [(0, 2.5e9), (0, 2.4e9)],
    [(0, 2.4e9), (511, 2.5e9)],
    [(0, 2.5e9), (511, float("nan"))],
    [(0, "fast"), (511, 2.4e9)],
    "table",
    [(0, -1e9), (10, 2e9)],
])
def test_fitted_table_refuses_bad_points(points):
    print(f"fitted table refuses {points!r}")
    with pytest.raises(harness.HarnessError):
        harness.fitted_table(points, 0, 64)


def test_write_table_needs_every_code(tmp_path):
    print("oscillator table needs 512 entries")
    harness.write_table(tmp_path / "table.txt", LINEAR_TABLE)
    assert len((tmp_path / "table.txt").read_text().split()) == 512
    with pytest.raises(harness.HarnessError):
        harness.write_table(tmp_path / "short.txt", np.ones(511))


def test_norm_gain_and_period_codes():
    print("NORM_GAIN and PRESET_PERIOD codes")
    assert harness.norm_gain(-0.5e6) == 8000
    assert harness.norm_gain(0.25e6) == 16000
    assert harness.norm_gain(-0.0971e6) == 41195
    assert harness.period_code(400e-12, 7e-12) == round(400 / 7 * 256)
    assert harness.period_code(500e-12, 5e-12) == 25600


def test_norm_gain_saturates_only_when_asked():
    print("NORM_GAIN saturates at 16 bits only with clamp")
    assert harness.norm_gain(-0.05e6, clamp=True) == 0xFFFF
    assert harness.norm_gain(0.5e6, clamp=True) == 8000
    with pytest.raises(harness.HarnessError):
        harness.norm_gain(-0.05e6)


@pytest.mark.parametrize("gain", [0.0, 0.03e6, float("inf")])
def test_norm_gain_refuses_unusable_gain(gain):
    print(f"NORM_GAIN refuses {gain}")
    with pytest.raises(harness.HarnessError):
        harness.norm_gain(gain)


@pytest.mark.parametrize("period, step", [(400e-12, 60e-12), (400e-12, 2e-12), (-1.0, 7e-12), (400e-12, 0.0)])
def test_period_code_refuses_out_of_range(period, step):
    print(f"PRESET_PERIOD refuses {period} s over {step} s")
    with pytest.raises(harness.HarnessError):
        harness.period_code(period, step)


def write_log(path, rows):
    lines = [" ".join(harness.LOG_COLUMNS)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


LOG_ROWS = [
    (1, 900.0, 0, 1, 0, 0.0, 0.0, 256, 57.1, 0, 16.5),
    (2, 4900.0, 1, 0, 1, 0.20, 0.70, 240, 57.1, 31, 46.2),
    (3, 8900.0, 1, 1, 0, 0.0, 0.0, 256, 57.1, 0, 56.2),
    (4, 12900.0, 2, 2, 1, 0.25, 0.75, 236, 57.1, 7, 86.2),
    (5, 16900.0, 2, 2, 1, 0.22, 0.72, 237, 57.1, 17, 96.2),
]


def test_read_log_and_tracking(tmp_path):
    print("harness log and the rows that were kept")
    write_log(tmp_path / "log.txt", LOG_ROWS)
    log = harness.read_log(tmp_path / "log.txt")
    assert log["phe"].tolist() == [0.0, 0.20, 0.0, 0.25, 0.22]
    kept = harness.tracking(log)
    assert kept["phe"].tolist() == [0.25, 0.22]
    assert kept["phv"].tolist() == [7, 17]


def test_read_log_refuses_garbled_files(tmp_path):
    print("harness log refuses a missing, headless, short or non-numeric file")
    with pytest.raises(harness.HarnessError):
        harness.read_log(tmp_path / "missing.txt")
    (tmp_path / "headless.txt").write_text("1 2 3\n")
    with pytest.raises(harness.HarnessError):
        harness.read_log(tmp_path / "headless.txt")
    write_log(tmp_path / "short.txt", [LOG_ROWS[0][:-1]])
    with pytest.raises(harness.HarnessError):
        harness.read_log(tmp_path / "short.txt")
    write_log(tmp_path / "word.txt", [LOG_ROWS[0][:5] + ("x",) + LOG_ROWS[0][6:]])
    with pytest.raises(harness.HarnessError):
        harness.read_log(tmp_path / "word.txt")
    write_log(tmp_path / "empty.txt", [])
    with pytest.raises(harness.HarnessError):
        harness.read_log(tmp_path / "empty.txt")


def test_tracking_refuses_no_run_and_a_split_run(tmp_path):
    print("tracking refuses a log with no kept run or a broken one")
    write_log(tmp_path / "none.txt", LOG_ROWS[:3])
    with pytest.raises(harness.HarnessError):
        harness.tracking(harness.read_log(tmp_path / "none.txt"))
    write_log(tmp_path / "split.txt", LOG_ROWS[3:4] + LOG_ROWS[2:3] + LOG_ROWS[4:])
    with pytest.raises(harness.HarnessError):
        harness.tracking(harness.read_log(tmp_path / "split.txt"))


def echo_deck(*notes):
    lines = ["* log check", "Vone one 0 1", "Rone one 0 1k", ".control", "op"]
    lines += [f"echo \"{note}\"" for note in notes]
    lines += ["let level = v(one)", "print level", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@needs_tools
def test_run_cosim_passes_small_time_reversals(tmp_path):
    print("run_cosim takes out the shim's time-reversal notes under the limit")
    deck = echo_deck("Error: time reversal (2.0e-09->1.995e-09) in Icarus Shim VPI!",
                     "Error: time reversal (3.0e-09->2.990e-09) in Icarus Shim VPI!")
    values = harness.run_cosim(deck, tmp_path, "small", expect=["level"])
    assert values["level"] == pytest.approx(1.0)


@needs_tools
@pytest.mark.parametrize("note", ["Error: time reversal (2.0e-09->1.9e-09) in Icarus Shim VPI!",
                                  "Error: some other failure"])
def test_run_cosim_fails_on_a_large_reversal_or_another_error(tmp_path, note):
    print(f"run_cosim fails on: {note}")
    with pytest.raises(spice.SimulationError):
        harness.run_cosim(echo_deck(note), tmp_path, "large", expect=["level"])


RAW = """Title: state
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xtdc.x)\tvoltage
\t2\tmid\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.0e-9
\t0.1
\t0.2
\t-1e-6
 1\t2.0e-9
\t0.7
\t0.35
\t-2e-6
"""


def test_last_point_reads_the_last_voltages(tmp_path):
    print("last point of a raw file: voltages only, by name")
    (tmp_path / "state.raw").write_text(RAW)
    assert harness.last_point(tmp_path / "state.raw") == {"xtdc.x": 0.7, "mid": 0.35}
    assert harness.last_point(tmp_path / "state.raw", until=2e-9) == {"xtdc.x": 0.7, "mid": 0.35}


def test_last_point_refuses_a_run_that_stopped_early(tmp_path):
    print("last point of a run that ended at 2 ns refuses a stop time of 3 ns")
    (tmp_path / "state.raw").write_text(RAW)
    with pytest.raises(harness.HarnessError):
        harness.last_point(tmp_path / "state.raw", until=3e-9)


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Nothing:"), RAW[:RAW.index(" 1\t2.0e-9") + 8] + "\tnan?",
                                  RAW[:RAW.index("\t-2e-6")]])
def test_last_point_refuses_a_garbled_file(tmp_path, text):
    print("last point refuses a raw file with no whole point")
    (tmp_path / "state.raw").write_text(text)
    with pytest.raises(harness.HarnessError):
        harness.last_point(tmp_path / "state.raw")
    with pytest.raises(harness.HarnessError):
        harness.last_point(tmp_path / "missing.raw")


def divider_setup(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(".subckt divider TOP MID\nR1 TOP inner 1k\nR2 inner MID 1k\n"
                                          "R3 MID 0 2k\n.ends\n")
    return spice.Setup("tt", "tt", 0.7, 25, {}, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


@needs_tools
def test_held_state_keeps_and_renames_the_solved_nodes(tmp_path):
    print("held state of a divider, kept under its prefix and renamed")
    setup = divider_setup(tmp_path)
    body = ["Vtop top 0 {vdd}", "Xdiv top mid divider"]
    text = harness.held_state(setup, tmp_path, body, ["xdiv.", "mid"], "divider", rename={"xdiv.": "xtop.xdiv."})
    assert text.startswith(".ic ")
    assert "v(xtop.xdiv.inner)=0.525" in text
    assert "v(mid)=0.35" in text
    assert "top)" not in text
    with pytest.raises(harness.HarnessError):
        harness.held_state(setup, tmp_path, body, ["nothing."], "divider_none")


@needs_tools
def test_held_state_renames_whole_names_and_leaves_out_skipped_ones(tmp_path):
    print("held state renames mid alone, not mid2, and leaves a skipped node out")
    setup = divider_setup(tmp_path)
    body = ["Vtop top 0 {vdd}", "Xdiv top mid divider", "Xdiv2 top mid2 divider"]
    text = harness.held_state(setup, tmp_path, body, ["xdiv", "mid"], "divider_pair",
                              rename={"mid": "xtop.mid", "xdiv2.": "xtop.xdiv2."}, skip={"xdiv.inner"})
    assert "v(xtop.mid)=0.35" in text
    assert "v(mid2)=0.35" in text
    assert "v(xtop.xdiv2.inner)=0.525" in text
    assert "xdiv.inner" not in text


def square(t, edges_rising, period, vdd=0.7, edge=15e-12):
    """Clock waveform with linear edges, high for the first half period after each rising edge."""
    v = np.zeros_like(t)
    for start in edges_rising:
        rise = np.clip((t - start + edge / 2) / edge, 0, 1)
        fall = np.clip((t - start - period / 2 + edge / 2) / edge, 0, 1)
        v += vdd * (rise - fall)
    return v


@pytest.mark.parametrize("ahead", [0.0, 0.01, -0.02])
def test_output_phase_follows_the_dco(ahead):
    print(f"output phase with the DCO gaining {ahead} cycles a reference period")
    n, first = 10, 0.1
    reference = 4e-9
    ckv_period = reference / (n + ahead)
    t = np.arange(0, 30e-9, 1e-12)
    fref = square(t, np.arange(1e-9, 30e-9, reference), reference)
    ckv = square(t, np.arange(0.13e-9, 30e-9, ckv_period), ckv_period)
    ckr = np.arange(1e-9, 25e-9, reference) + 0.7e-9
    phase = harness.output_phase(t, fref, ckv, 0.7, ckr, first, n)
    assert phase.size == ckr.size
    assert phase == pytest.approx(first - ahead * np.arange(ckr.size), abs=2e-3)


def test_output_phase_refuses_uncovered_edges():
    print("output phase refuses FREF edges outside the CKV edges")
    t = np.arange(0, 20e-9, 1e-12)
    fref = square(t, np.arange(1e-9, 20e-9, 4e-9), 4e-9)
    ckv = square(t, np.arange(3e-9, 10e-9, 0.4e-9), 0.4e-9)
    with pytest.raises(harness.HarnessError):
        harness.output_phase(t, fref, ckv, 0.7, [1.5e-9, 5.5e-9], 0.1, 10)
    with pytest.raises(harness.HarnessError):
        harness.output_phase(t, fref, ckv, 0.7, [0.5e-9], 0.1, 10)


def expected_edges(table, steps, start, stop, first_phase):
    """Rising-edge times of a phase integrator whose code changes at the given times.

    A whole first phase puts an edge at the start, as the oscillator starts high.
    """
    edges = [start] if first_phase == np.floor(first_phase) else []
    phase = first_phase
    bounds = [time for time, _ in steps[1:]] + [stop]
    for (begin, code), end in zip(steps, bounds):
        rate = table[code]
        k = np.floor(phase) + 1
        while begin + (k - phase) / rate < end:
            edges.append(begin + (k - phase) / rate)
            k += 1
        phase += rate * (end - begin)
    return np.array(edges)


@needs_tools
def test_oscillator_edges_match_the_table(tmp_path):
    print("behavioural oscillator in d_cosim against its table, within 1e-5 of a period")
    table = LINEAR_TABLE
    harness.write_table(tmp_path / "oscillator.txt", table)
    harness.compile_harness(tmp_path, "oscillator_steps", {}, "steps.vvp", extra=[CASES / "oscillator_steps.sv"])
    ramp = 25e-12
    deck = "\n".join([
        "* oscillator check",
        harness.bridge_models(0.7, ramp).rstrip(),
        harness.cosim_model("steps.vvp").rstrip(),
        "Vnone none 0 0",
        "Ain [none] [d_none] to_logic",
        "Aosc [d_none] [d_ckv] harness",
        "Ackv [d_ckv] [ckv] to_ckv",
        "Rload ckv 0 1meg",
        ".control",
        "tran 1p 20n 0 1p",
        "wrdata osc.txt v(ckv)",
        "let stop_time = time[length(time) - 1]",
        "print stop_time",
        ".endc",
        ".end",
    ])
    harness.run_cosim(deck + "\n", tmp_path, "oscillator", expect=["stop_time"])
    t, v = spice.read_table(tmp_path / "osc.txt", columns=1)
    measured = measure.crossings(t, v[:, 0], 0.35)

    # Compare with the integral of the table, after the bridge's fixed delay
    steps = [(0.0, 200), (3e-9, 255), (7e-9, 256), (12e-9, 100), (16e-9, 511)]
    expected = expected_edges(table, steps, 0.0, 20e-9, 16.0) + 1e-12 + ramp / 2
    assert measured.size == expected.size
    error = measured - expected
    periods = 1 / table[[code for _, code in steps]]
    print(f"largest edge error {np.max(np.abs(error)) * 1e15:.2f} fs")
    assert np.max(np.abs(error)) < 1e-5 * periods.min()


@needs_tools
def test_settle_harness_locks_an_ideal_loop(tmp_path):
    print("settle harness with an ideal TDC: measured delay, first PHE at 0.25 without a retry, then lock")
    harness.write_table(tmp_path / "oscillator.txt", LINEAR_TABLE)
    harness.compile_harness(tmp_path, "settle_ideal_tdc", {}, "settle.vvp", extra=[CASES / "settle_ideal_tdc.sv"])
    result = subprocess.run(["vvp", "settle.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "no done flag" not in result.stdout
    assert "sampling delay" in result.stdout
    log = harness.read_log(tmp_path / "settle_log.txt")
    kept = harness.tracking(log)
    assert log["attempt"][log["state"] == harness.TRACKING][0] == 1
    assert kept["phe"][0] == pytest.approx(0.25, abs=0.02)
    assert kept["fine"][0] < 256
    assert measure.settled(kept["phe"], 0.0175) is not None


@needs_tools
@pytest.mark.parametrize("offset_hz, preset", [(0.0, 256), (6e6, 268), (-3e6, 250)])
def test_cycles_harness_offsets_an_ideal_loop(tmp_path, offset_hz, preset):
    print(f"cycle harness around an ideal IP {offset_hz / 1e6:+.0f} MHz off: trim, first PHE at -0.3 from the given "
          "sampling delay without a retry, count N, sign")
    table = LINEAR_TABLE + offset_hz
    harness.write_table(tmp_path / "oscillator.txt", table)
    harness.compile_harness(tmp_path, "cycles_ideal_loop", {}, "cycles.vvp", extra=[CASES / "cycles_ideal_loop.sv"])
    result = subprocess.run(["vvp", "cycles.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "no done flag" not in result.stdout
    log = harness.read_log(tmp_path / "cycles_log.txt")
    kept = harness.tracking(log)
    first = int(np.flatnonzero(log["state"] == harness.TRACKING)[0])
    assert log["attempt"][first] == 1
    assert int(log["fine"][first - 1]) == preset
    assert kept["phe"].size == 11
    assert kept["phe"][0] == pytest.approx(-0.3, abs=0.03)
    assert log["phase"][first - 1] == pytest.approx((0.8 - 0.095 * 2.5) % 1.0, abs=0.03)
    assert measure.count_errors(kept["phv"], 10) == 0
    assert measure.sign_ok(kept["phe"], np.concatenate(([preset], kept["fine"][:10]))) == 1


# run_cosim with a stand-in simulator
LOOP_DECK = """* Loop deck check
Vdd vdd 0 0.7
Rdone done 0 1meg
.control
stop when v(done) > 0.5
tran 1p 100n 0 2p
wrdata waves.txt v(fref) v(ckv)
.endc
.end
"""

STAND_IN = '''#!{python}
"""Stand-in for ngspice -b on a loop deck: optional notes, an end time and the tables."""
import os
import sys

deck = open(sys.argv[-1]).read()
end = os.environ["STAND_IN_END"]
for note in filter(None, os.environ.get("STAND_IN_NOTES", "").split("|")):
    print(note)
for line in deck.splitlines():
    words = line.split()
    if line.strip() == "{probe}":
        print("time[length(time)-1] = " + end)
    if words and words[0] == "wrdata" and os.environ.get("STAND_IN_WRITE", "1") == "1":
        with open(words[1], "w") as table:
            for k in range(11):
                table.write(" %.8e %.8e %.8e %.8e\\n" % (k * float(end) / 10, 0.0, k * float(end) / 10, 0.7))
sys.exit(int(os.environ.get("STAND_IN_EXIT", "0")))
'''

MET = "Reference value :  5.72730e-081 : condition met: stop  when v(done) > 0.5"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A run folder with a stand-in ngspice on the path and a model file where spiceinit looks."""
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(STAND_IN.format(python=sys.executable, probe=spice.END_PROBE))
    script.chmod(0o755)
    osdi = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.mark.parametrize("end, notes", [
    ("1.000000e-07", ""),
    ("5.727347e-08", MET),
    ("5.727347e-08", MET + "|Error: time reversal (2.0e-09->1.995e-09) in Icarus Shim VPI!"),
])
def test_run_cosim_passes_a_whole_run(stand_in, monkeypatch, end, notes):
    print(f"loop run that ended at {end} s, notes: {notes or 'none'}")
    monkeypatch.setenv("STAND_IN_END", end)
    monkeypatch.setenv("STAND_IN_NOTES", notes)
    harness.run_cosim(LOOP_DECK, stand_in, "loop")
    assert spice.END_PROBE in (stand_in / "loop.sp").read_text()
    t, waves = spice.read_table(stand_in / "waves.txt", columns=2)
    assert t[-1] == pytest.approx(float(end))


@pytest.mark.parametrize("end, notes, exit_code, message", [
    ("5.727347e-08", "", 0, "before its stop time"),
    ("5.727347e-08", "stop when v(done) > 0.5", 0, "before its stop time"),
    ("1.000000e-07", "Error: time reversal (2.0e-09->1.9e-09) in Icarus Shim VPI!", 0, "ahead of a rejected step"),
    ("1.000000e-07", "doAnalyses: TRAN:  Timestep too small", 0, "Timestep too small"),
    ("1.000000e-07", "", 1, "exited with 1"),
])
def test_run_cosim_fails_a_truncated_or_failed_run(stand_in, monkeypatch, end, notes, exit_code, message):
    print(f"loop run that ended at {end} s with exit code {exit_code}, notes: {notes or 'none'}")
    monkeypatch.setenv("STAND_IN_END", end)
    monkeypatch.setenv("STAND_IN_NOTES", notes)
    monkeypatch.setenv("STAND_IN_EXIT", str(exit_code))
    with pytest.raises(spice.SimulationError, match=message):
        harness.run_cosim(LOOP_DECK, stand_in, "loop")


def test_run_cosim_removes_stale_waves(stand_in, monkeypatch):
    print("stale waves and log from an earlier run, and a run that writes no table")
    (stand_in / "waves.txt").write_text("0 0 0 0\n1e-7 0.7 1e-7 0.7\n")
    (stand_in / "loop.log").write_text("stale\n")
    monkeypatch.setenv("STAND_IN_END", "1.000000e-07")
    monkeypatch.setenv("STAND_IN_WRITE", "0")
    with pytest.raises(spice.SimulationError, match="waves.txt not written"):
        harness.run_cosim(LOOP_DECK, stand_in, "loop")
    assert not (stand_in / "waves.txt").exists()
    assert "stale" not in (stand_in / "loop.log").read_text()


# Spur window, code updates and the settling run's logged phase
LOCK_LOG = {
    "time_ps": np.array([1300.0, 5300.0, 9300.0, 13300.0, 17300.0, 21300.0]),
    "state": np.array([1, 1, 2, 2, 2, 2]),
    "fine": np.array([351, 369, 354, 354, 353, 356]),
    "phase": np.array([0.0, 10.0, 20.0, 29.99, 39.97, 49.96]),
}


def test_code_updates_are_the_rows_whose_code_changed():
    print("code updates at the CKR rows where the fine code moved")
    assert harness.code_updates(LOCK_LOG) == pytest.approx([5.3e-9, 9.3e-9, 17.3e-9, 21.3e-9])


def test_logged_phase_starts_on_the_row_ahead_of_the_first_sample():
    print("logged phase of four kept samples at N = 10")
    phase = harness.logged_phase(LOCK_LOG, 0.25, 10)
    assert phase == pytest.approx([0.25, 0.25, 0.26, 0.28])
    with pytest.raises(harness.HarnessError):
        harness.logged_phase({**LOCK_LOG, "state": np.array([2, 2, 2, 2, 2, 2])}, 0.25, 10)
    with pytest.raises(harness.HarnessError):
        harness.logged_phase({**LOCK_LOG, "state": np.zeros(6)}, 0.25, 10)


def test_locked_window_skips_the_first_cycles_and_ends_on_covered_edges():
    print("window from the fifth kept FREF edge to the last one the CKV edges cover")
    reference = 0.6e-9 + 4e-9 * np.arange(15)
    clock = np.arange(0.2e-9, 57.3e-9, 0.4e-9)
    start, stop = harness.locked_window(reference, clock, 13.3e-9, 5)
    assert start == pytest.approx(reference[8])
    assert stop == pytest.approx(reference[14])
    start, stop = harness.locked_window(reference, clock[clock < 50e-9], 13.3e-9, 5)
    assert stop == pytest.approx(reference[12])


@pytest.mark.parametrize("first_ckr, skip, clock_stop", [(0.5e-9, 5, 57.3e-9), (13.3e-9, 10, 57.3e-9),
                                                         (13.3e-9, 5, 40e-9)])
def test_locked_window_refuses_too_few_cycles(first_ckr, skip, clock_stop):
    print(f"window refuses first CKR {first_ckr} s, {skip} skipped, CKV to {clock_stop} s")
    reference = 0.6e-9 + 4e-9 * np.arange(15)
    clock = np.arange(0.2e-9, clock_stop, 0.4e-9)
    with pytest.raises(harness.HarnessError):
        harness.locked_window(reference, clock, first_ckr, skip)


def test_loop_decks_can_be_checked(tmp_path):
    print("both loop decks: one transient that may stop at its done flag, and the waves the cycle run reads")
    import cycles
    import settle
    setup = divider_setup(tmp_path)
    settle_plan = spice.plan(settle.deck(setup, tmp_path / "settle.vvp", 1e-3, "", 330e-9, 100e-12))
    assert settle_plan.transients == [spice.Transient(pytest.approx(330e-9), True)]
    assert settle_plan.outputs == []
    cycles_plan = spice.plan(cycles.deck(setup, tmp_path / "cycles.vvp", None, "", 100e-9, 2e-12, "waves.txt"))
    assert cycles_plan.transients == [spice.Transient(pytest.approx(100e-9), True)]
    assert cycles_plan.outputs == ["waves.txt"]


def flag_deck(stop):
    return "\n".join([
        "* Done flag check",
        harness.bridge_models(0.7).rstrip(),
        harness.cosim_model("done.vvp").rstrip(),
        "Vnone none 0 0",
        "Ain [none] [d_none] to_logic",
        "Aflag [d_none] [d_done] harness",
        "Adone [d_done] [done] to_flag",
        "Rdone done 0 1meg",
        ".control",
        "stop when v(done) > 0.5",
        f"tran 1p {stop:g} 0 10p",
        "wrdata waves.txt v(done)",
        ".endc",
        ".end",
    ]) + "\n"


@needs_tools
def test_run_cosim_takes_a_run_stopped_by_its_done_flag(tmp_path):
    print("d_cosim run stopped by its done flag at 5 ns of a 20 ns transient")
    harness.compile_harness(tmp_path, "done_flag", {}, "done.vvp", extra=[CASES / "done_flag.sv"])
    harness.run_cosim(flag_deck(20e-9), tmp_path, "flag")
    assert "condition met" in (tmp_path / "flag.log").read_text()
    t, values = spice.read_table(tmp_path / "waves.txt", columns=1)
    assert 5e-9 < t[-1] < 5.2e-9


@needs_tools
def test_run_cosim_takes_a_run_to_its_stop_time(tmp_path):
    print("d_cosim run to its 4 ns stop time, before the done flag")
    harness.compile_harness(tmp_path, "done_flag", {}, "done.vvp", extra=[CASES / "done_flag.sv"])
    harness.run_cosim(flag_deck(4e-9), tmp_path, "flag")
    t, values = spice.read_table(tmp_path / "waves.txt", columns=1)
    assert t[-1] == pytest.approx(4e-9)


# Model runs from a loop run's start
def linear_dco(code):
    return 2.5e9 - 0.25e6 * (code - 256)


def test_delayed_plant_takes_the_code_its_ckr_delay_after_the_second_edge():
    print("one cycle with the code moved 10 codes 36 ps after the second CKV edge after a retimer 40 ps early")
    parameters = harness.BenchLoop(linear_dco, 9.7e-12)
    plant = harness.DelayedPlant(parameters, 10, 19, 256, 36e-12, phase=0.25, skew_s=-40e-12)
    start = plant.clean_phase
    plant.step(19, 246)
    period = 1 / linear_dco(256)
    ckr = 1.75 * period + 36e-12
    assert plant.ckr_times[0] == pytest.approx(ckr)
    expected = linear_dco(256) * ckr + linear_dco(246) * (harness.REF_PERIOD - ckr)
    assert plant.clean_phase - start == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("fraction", [0.8, 0.2])
def test_model_phase_starts_from_its_own_tdc_and_corrects_the_error(fraction):
    print(f"model from a CKV edge {fraction} of a period before the sample at N = 10")
    gain = harness.norm_gain(-0.25e6)
    phase, phe = harness.model_phase(linear_dco, 9.7e-12, 10, gain, 19, 256, 30, fraction, 0.0, 36e-12)
    step_cycles = 9.7e-12 * 2.5e9
    assert phase.size == phe.size == 30
    assert phase[0] == pytest.approx(phe[0])
    assert phe[0] == pytest.approx(0.5 - fraction, abs=step_cycles)
    assert np.sign(phase[2:5] - phase[0]).tolist() == [-np.sign(phe[0])] * 3
    assert abs(phase[-1]) < 0.3 * abs(phe[0])


def test_model_phase_offset_moves_the_first_phe_by_whole_steps():
    print("model from one phase with its TDC bins moved by 0, 0.5 and 0.8 of a step")
    gain = harness.norm_gain(-0.25e6)
    step_cycles = 9.7e-12 * 2.5e9
    runs = [harness.model_phase(linear_dco, 9.7e-12, 10, gain, 19, 256, 11, 0.8 + 0.3 * step_cycles, offset)
            for offset in (0.0, 0.5, 0.8)]
    moves = [(runs[0][1][0] - run[1][0]) / step_cycles for run in runs]
    print(f"first PHE moved by {moves} steps")
    assert moves == pytest.approx([0.0, 0.0, 1.0], abs=0.05)
    assert loop_phase.agreement_pct(runs[2][0], runs[0][0]) > 0


@pytest.mark.parametrize("delay", [0.0, -1e-10, 2.1e-9])
def test_model_phase_refuses_a_ckr_delay_outside_half_the_period(delay):
    print(f"model refuses a CKR delay of {delay} s")
    with pytest.raises(harness.HarnessError):
        harness.model_phase(linear_dco, 9.7e-12, 10, 16000, 19, 256, 11, 0.3, 0.0, delay)


@pytest.mark.parametrize("period, step, skew, sign, steps", [
    (400e-12, 9.44e-12, -51.1e-12, -1, 12.7),
    (333.3e-12, 12.4e-12, -68.0e-12, -1, 10.5),
    (500e-12, 7.35e-12, -31.6e-12, -1, 20.4),
    (400e-12, 9.44e-12, 51.1e-12, 1, 12.7),
])
def test_step_target_takes_the_skew_sign_and_at_least_ten_steps(period, step, skew, sign, steps):
    target = harness.step_target(period, step, skew, 2)
    print(f"period {period * 1e12:.0f} ps, step {step * 1e12:.2f} ps, skew {skew * 1e12:+.1f} ps: "
          f"{target:+.4f} cycle, {target * period / step:+.1f} steps")
    assert np.sign(target) == sign
    assert abs(target) * period / step == pytest.approx(steps, abs=0.1)
    assert abs(target) + 2 * step / period <= 0.47 + 1e-9


@pytest.mark.parametrize("period, step, skew", [
    (333.3e-12, 16e-12, -68e-12),
    (400e-12, 9.44e-12, -190e-12),
    (400e-12, float("nan"), -51e-12),
    (-400e-12, 9.44e-12, -51e-12),
])
def test_step_target_refuses_a_step_that_cannot_fit(period, step, skew):
    print(f"no step for period {period} s, step {step} s, skew {skew} s")
    with pytest.raises(harness.HarnessError):
        harness.step_target(period, step, skew, 2)


# Code kicks
KICKS = harness.CodeKicks({"f3": 0.8e-12, "f4": 1.7e-12, "f5": 3.5e-12, "f6": 6.8e-12, "u": 12.6e-12},
                          {"f3": 0.05e-12, "f4": 0.1e-12, "f5": 0.2e-12, "f6": 0.5e-12, "u": 2.5e-12})


@pytest.mark.parametrize("old, new, expected", [
    (220, 224, 3.5e-12 + (0.05 * 4 / 8 + 0.05 + 0.1) * 1e-12),
    (224, 220, (0.8 * 4 / 8 + 0.8 + 1.7) * 1e-12 + 0.2e-12),
    (255, 256, 12.6e-12 + (0.05 * 7 / 8 + 0.05 + 0.1 + 0.2 + 0.5) * 1e-12),
    (226, 227, 0.8e-12 / 8),
    (300, 300, 0.0),
])
def test_code_kicks_add_each_element_that_closes_or_opens(old, new, expected):
    value = KICKS(old, new)
    print(f"{old} to {new}: {value * 1e12:.4f} ps, {expected * 1e12:.4f} ps expected")
    assert value == pytest.approx(expected, abs=1e-18)


def test_kick_codes_close_and_open_one_element_each():
    for preset in (237, 400):
        codes, plates, upward = harness.kick_codes(preset)
        print(f"kick codes from {preset}: {codes}")
        for index, plate in enumerate(plates):
            closed = harness.fine_elements(codes[2 * index + 1]) - harness.fine_elements(codes[2 * index])
            opened = harness.fine_elements(codes[2 * index]) - harness.fine_elements(codes[2 * index + 1])
            moved = closed | opened
            assert len(moved) == 1 and next(iter(moved)).startswith(plate)
            assert bool(closed) == (upward or plate != "u")


def test_delayed_plant_lags_by_the_kick_of_a_code_change():
    print("one cycle with a 12 ps kick at the code change, one without a change")
    parameters = harness.BenchLoop(linear_dco, 9.7e-12)
    plain = harness.DelayedPlant(parameters, 10, 19, 256, 36e-12, phase=0.25)
    kicked = harness.DelayedPlant(parameters, 10, 19, 256, 36e-12, phase=0.25, kick=lambda old, new: 12e-12)
    plain.step(19, 246)
    kicked.step(19, 246)
    assert plain.clean_phase - kicked.clean_phase == pytest.approx(12e-12 * linear_dco(246))
    before = kicked.clean_phase
    kicked.step(19, 246)
    plain_before = plain.clean_phase
    plain.step(19, 246)
    assert kicked.clean_phase - before == pytest.approx(plain.clean_phase - plain_before)


def test_edge_kick_reads_a_known_stretch_and_refuses_few_edges():
    period, new = 400e-12, 399e-12
    change = 10.05e-9
    edges = np.arange(1, 60) * period
    later = edges > change
    edges[later] = change + (edges[later] - change) * new / period + 3e-12
    kick, old_period, new_period = harness.edge_kick(edges, change, 2e-9, 0.6e-9, 2.8e-9)
    print(f"3 ps stretch read as {kick * 1e12:.3f} ps, periods {old_period * 1e12:.2f} and {new_period * 1e12:.2f} ps")
    assert kick == pytest.approx(3e-12, abs=1e-15)
    assert new_period == pytest.approx(new)
    with pytest.raises(harness.HarnessError):
        harness.edge_kick(edges, change, 0.5e-9, 0.6e-9, 2.8e-9)
