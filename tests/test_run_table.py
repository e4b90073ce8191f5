# Run table tests
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_table", ROOT / "doc" / "runs" / "run_table.py")
run_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_table)


def make_run(folder, logs, report=None):
    report = report or {"verdict": "OPEN", "checks": {
        "spec": {"seconds": 12.0, "items": [
            {"name": "rate_low", "status": "pass", "text": "1.9 GHz (at most 2) at ff; 3 values from 0.8 to 1.9"},
            {"name": "power", "status": "fail", "text": "no bench [open: not built]"}]},
        "faults": {"seconds": 3.0, "items": [{"name": "slip", "status": "pass", "text": "caught"}]}}}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    for (bench, corner), text in logs.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return folder


def test_figures_by_corner_in_corner_order(tmp_path):
    print("figures land under their own corner, tt before ss before ff")
    folder = make_run(tmp_path / "run", {("dco", "ff"): "dco bench at ff\nfmin_ghz = 1.8355\n",
                                         ("dco", "tt"): "fmin_ghz = 1.1757\nfmax_ghz = 4.9318\n",
                                         ("dco", "ss"): "fmin_ghz = 0.81132\n"})
    text = run_table.table(folder, "abc1234")
    assert "| fmin_ghz | 1.176 | 0.8113 | 1.835 |" in text
    assert "| fmax_ghz | 4.932 |  |  |" in text
    assert "| rate_low | pass | 1.9 GHz (at most 2) at ff; 3 values from 0.8 to 1.9 |" in text
    assert "| power | fail | no bench |" in text
    assert "SIGNOFF OPEN" in text and "faults 3 s" in text


def test_bench_with_no_figures_is_said(tmp_path):
    print("a run that printed no figure is named, never left out")
    folder = make_run(tmp_path / "run", {("startup", "tt"): "startup: failed, VREG_OK never rises\n"})
    assert "No figures: tt printed none" in run_table.table(folder, "x")


def test_garbled_figure_fails(tmp_path):
    print("a figure that is not a number stops the table")
    folder = make_run(tmp_path / "run", {("tdc", "tt"): "span_ps = 7x7\n"})
    with pytest.raises(run_table.RunError, match="not a number"):
        run_table.table(folder, "x")


def test_missing_or_garbled_report_fails(tmp_path):
    print("no report, or a report without its spec check, stops the table")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(run_table.RunError, match="no report"):
        run_table.table(folder, "x")
    (folder / "report.json").write_text("{\"verdict\": \"OPEN\", \"checks\": {}}")
    with pytest.raises(run_table.RunError, match="unreadable"):
        run_table.table(folder, "x")
    (folder / "report.json").write_text("{not json")
    with pytest.raises(run_table.RunError, match="unreadable"):
        run_table.table(folder, "x")


def test_run_with_no_logs_fails(tmp_path):
    print("a report with no command logs beside it stops the table")
    folder = make_run(tmp_path / "run", {})
    with pytest.raises(run_table.RunError):
        run_table.table(folder, "x")


def test_stand_alone_runs_keep_each_corner_in_the_order_given(tmp_path):
    print("stand-alone logs give one column a corner, in the order of the entries")
    cold = tmp_path / "cold.log"
    hot = tmp_path / "hot.log"
    cold.write_text("supply bench at ss_cold\ndj_pp_ps = 2.464\nvreg_rejection_db = 34.82\n")
    hot.write_text("dj_pp_ps = 4.334\n")
    text = run_table.stand_alone_table("supply", [f"ss_cold={cold}", f"ff_hot_low={hot}"], "of today")
    assert "| Figure | ss_cold | ff_hot_low |" in text
    assert "| dj_pp_ps | 2.464 | 4.334 |" in text
    assert "| vreg_rejection_db | 34.82 |  |" in text


def test_stand_alone_entry_without_a_corner_or_figures_fails(tmp_path):
    print("an entry that is not CORNER=LOG, or a log with no figures, is refused")
    empty = tmp_path / "empty.log"
    empty.write_text("no figures here\n")
    with pytest.raises(run_table.RunError, match="not CORNER=LOG"):
        run_table.stand_alone_table("supply", [str(empty)], "x")
    with pytest.raises(run_table.RunError, match="printed no figures"):
        run_table.stand_alone_table("supply", [f"tt={empty}"], "x")


def test_cpu_sentences_of_the_dco_and_startup_benches_are_kept(tmp_path):
    print("'CPU time N s in all' and 'ngspice CPU time N s' become cpu_total_s")
    dco = tmp_path / "dco.log"
    dco.write_text("dco_vdd: 1 codes, CPU 10 s\nCPU time 1070 s in all\nfmin_ghz = 1.2447\n")
    startup = tmp_path / "startup.log"
    startup.write_text("1ms: ngspice CPU 140 s\nstartup: worst error in the 100ns ramp, ngspice CPU time 793 s\n")
    assert run_table.read_figures(dco) == {"cpu_total_s": 1070.0, "fmin_ghz": 1.2447}
    assert run_table.read_figures(startup) == {"cpu_total_s": 793.0}
