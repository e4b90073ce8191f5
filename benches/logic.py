"""Logic bench around the model"""
import argparse
import json
import math
import os
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import plant_tables  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402
from model.plant import skew_sweep  # noqa: E402

COCOTB = ROOT / "tests" / "cocotb"
CASES = ROOT / "tests" / "cases"
TOP = "basalt_tick_logic"
MODULE = "model_cases"
TESTS = ("reset_to_lock", "starting_phase", "target_across_a_band", "reference_outside_every_band", "reference_stopped",
         "power_down_pulse", "reset_during_vreg_ramp", "drift_across_the_carry", "control_word_refused")
RESET_CASES = tuple(f"reset_{corner}_n{n}" for corner in ("tt", "ss", "ff") for n in (8, 10, 12))
OUTSIDE_CASES = ("outside_low", "outside_high", "outside_fast_reference")
RESULTS_FILE = "logic_results.json"
REF_MHZ = 250


class BenchError(RuntimeError):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="cocotb bench of the logic top around the model's plant")
    parser.add_argument("--case", action="append", choices=TESTS,
                        help="run only this case (repeatable); the figures then cover what ran")
    parser.add_argument("--sweep-corners", default="tt",
                        help="corners of the band sweep, comma-separated; sign-off runs tt alone")
    parser.add_argument("--phase-runs", default="tt:10",
                        help="corner:N pairs of the starting-phase sweep, comma-separated; sign-off runs tt:10")
    parser.add_argument("--check-tables", action="store_true",
                        help="check the stamps of the plant tables in tests/cases and stop")
    return parser.parse_args()


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_tables(root=ROOT, corners=plant_tables.CORNERS):
    """Refuse a plant table whose inputs have changed since it was generated."""
    for corner in corners:
        path = Path(root) / "tests" / "cases" / f"logic_parameters_{corner}.json"
        if not path.is_file():
            raise BenchError(f"plant table {path.relative_to(root)} is missing, run make plant-tables")
        reasons = plant_tables.stale(path, root)
        if reasons:
            raise BenchError(f"plant table {path.relative_to(root)} is stale: {', '.join(reasons)}. "
                             f"Run make plant-tables.")
        print(f"logic: plant table {path.relative_to(root)} matches its stamp", flush=True)


def read_results(path):
    """Entries of the cases' results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"results file {path} is missing")
    try:
        entries = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"results file {path} is not valid JSON: {error}") from None
    if not isinstance(entries, list):
        raise BenchError(f"results file {path} does not hold a list")
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("case"), str):
            raise BenchError(f"results entry {entry!r} has no case")
        kinds = [key for key in ("check", "figure", "unknowns") if key in entry]
        if len(kinds) != 1:
            raise BenchError(f"results entry {entry!r} is not one check, figure or count")
        if "check" in entry and not isinstance(entry.get("passed"), bool):
            raise BenchError(f"check {entry!r} has no pass or fail")
        if "figure" in entry:
            value = entry.get("value")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"figure {entry!r} has no finite value")
        if "unknowns" in entry:
            count = entry["unknowns"]
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise BenchError(f"unknown count {entry!r} is not a count")
    return entries


def read_outcomes(path):
    """Pass or fail of each cocotb test in a results XML file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"cocotb results {path} are missing, so the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"cocotb results {path} cannot be read: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"cocotb results {path} hold a test without a name")
        outcomes[name] = case.find("failure") is None and case.find("error") is None
    return outcomes


def summarise(entries, outcomes, wanted=TESTS):
    """Figures of a run: failed checks, the calibration flag, unknown outputs and the case figures.

    A test that failed without a failed check (a crash or an assertion in the bench)
    counts as one failure, and so does a test that did not run.
    """
    figures = {}
    failed_checks = [entry for entry in entries if "check" in entry and not entry["passed"]]
    missing = [name for name in wanted if name not in outcomes]
    silent = [name for name in wanted if outcomes.get(name) is False
              and not any(entry["case"].startswith(prefix) for entry in failed_checks
                          for prefix in test_prefixes(name))]
    figures["failures"] = len(failed_checks) + len(missing) + len(silent)
    cases = {entry["case"] for entry in entries}

    # Calibration flag with the reference outside every band
    if "reference_outside_every_band" in wanted:
        flags = [entry["value"] for entry in entries if entry.get("figure") == "cal_fail_flag"]
        if len(flags) != 1 or not all(case in cases for case in OUTSIDE_CASES):
            raise BenchError("the out-of-range cases did not record the CAL_FAIL flag")
        figures["cal_fail_flag"] = int(flags[0])

    # Unknown outputs from the first CKR after reset
    if "reset_to_lock" in wanted:
        counted = {entry["case"] for entry in entries if "unknowns" in entry}
        absent = [case for case in RESET_CASES if case not in counted]
        if absent:
            raise BenchError(f"no unknown-output count from {', '.join(absent)}")
        figures["reset_unknowns"] = sum(entry["unknowns"] for entry in entries if "unknowns" in entry)

    for entry in entries:
        if "figure" in entry and entry["figure"] not in ("cal_fail_flag", "start_phase", "skew_ps"):
            figures[f"{entry['case']}_{entry['figure']}"] = entry["value"]
    return figures, failed_checks, missing + silent


def phase_runs(text):
    """Corner and control word pairs of the starting-phase sweep from "tt:10,ff:8"."""
    pairs = []
    for item in text.split(","):
        corner, _, word = item.partition(":")
        if not corner or not word.isdigit() or not 8 <= int(word) <= 12:
            raise BenchError(f"phase run {item!r} is not corner:N with N from 8 to 12")
        if not (CASES / f"logic_parameters_{corner}.json").is_file():
            raise BenchError(f"no parameter file for phase run corner {corner}")
        pairs.append((corner, int(word)))
    return pairs


def phase_rows(entries):
    """Phase, skew, NORM_GAIN error and lock time of each starting-phase case, in case order.

    A case without a gain error or lock time did not lock, and keeps None there.
    """
    rows = {}
    for entry in entries:
        if not entry["case"].startswith("phase_") or "figure" not in entry:
            continue
        rows.setdefault(entry["case"], {})[entry["figure"]] = entry["value"]
    for case, row in rows.items():
        if "start_phase" not in row or "skew_ps" not in row:
            raise BenchError(f"starting-phase case {case} recorded no phase or skew")
    return [(case, row["start_phase"], row["skew_ps"], row.get("norm_gain_error_pct"), row.get("lock_us"))
            for case, row in rows.items()]


def lock_rows(entries):
    """Lock time from reset and SETTLE's part of it for each case that locked, in case order.

    A case that records a lock time without SETTLE's beside it is an error.
    """
    rows = {}
    for entry in entries:
        if entry.get("figure") in ("lock_us", "settle_us"):
            rows.setdefault(entry["case"], {})[entry["figure"]] = entry["value"]
    for case, row in rows.items():
        if "lock_us" in row and "settle_us" not in row:
            raise BenchError(f"case {case} recorded a lock time without SETTLE's")
    return [(case, row["lock_us"], row["settle_us"]) for case, row in rows.items() if "lock_us" in row]


def worst_gain_error(rows):
    """The NORM_GAIN error of largest magnitude over the rows, with its sign, or None when none locked."""
    errors = [row[3] for row in rows if row[3] is not None]
    return max(errors, key=abs) if errors else None


def test_prefixes(name):
    """Case names that a cocotb test records under."""
    return {"reset_to_lock": ("reset_",), "starting_phase": ("phase_",), "target_across_a_band": ("sweep_",),
            "reference_outside_every_band": ("outside",), "reference_stopped": ("fref_stop",),
            "power_down_pulse": ("pd_pulse",), "reset_during_vreg_ramp": ("vreg_ramp",),
            "drift_across_the_carry": ("drift",), "control_word_refused": ("registers",)}.get(name, (name,))


def simulate(folder, tests, sweep_corners="tt", phase_runs="tt:10"):
    """Build the logic top in Icarus and run the cases; return the results and XML paths."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb cannot be imported: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / RESULTS_FILE
    xml = folder / "results.xml"
    for path in (results, xml):
        path.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    runner = get_runner("icarus")
    print(f"logic: building {TOP} from {len(sources)} files", flush=True)
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim", always=True)
    # Put the cases on the path, which the runner hands to the simulator's Python
    if str(COCOTB) not in sys.path:
        sys.path.insert(0, str(COCOTB))
    print(f"logic: running {', '.join(tests)}", flush=True)
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                results_xml=str(xml), testcase=list(tests),
                extra_env={"LOGIC_RESULTS": str(results), "LOGIC_SWEEP_CORNERS": sweep_corners,
                           "LOGIC_PHASE_RUNS": phase_runs},
                log_file=folder / "cocotb.log")
    return results, xml


def run(args):
    began = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench"
    tests = tuple(args.case) if args.case else TESTS
    print(f"logic bench in {folder}; the logic simulates no corner, so every figure holds at each", flush=True)
    corners = args.sweep_corners.split(",")
    unknown = [corner for corner in corners if not (CASES / f"logic_parameters_{corner}.json").is_file()]
    if unknown:
        raise BenchError(f"no parameter file for sweep corner {', '.join(unknown)}")
    runs = phase_runs(args.phase_runs)
    check_tables()
    results, xml = simulate(folder, tests, ",".join(corners), ",".join(f"{c}:{n}" for c, n in runs))
    entries = read_results(results)
    outcomes = read_outcomes(xml)
    figures, failed, lost = summarise(entries, outcomes, tests)

    # Print the starting-phase rows
    if "starting_phase" in tests:
        rows = phase_rows(entries)
        if len(rows) != 8 * len(runs):
            raise BenchError(f"the starting-phase sweep recorded {len(rows)} cases, not {8 * len(runs)}")
        sources = {}
        for corner, n in runs:
            parameters = Parameters.from_json(CASES / f"logic_parameters_{corner}.json")
            sources[f"phase_{corner}_n{n}_"] = skew_sweep(corner, parameters)[0][1]
        for case, phase, skew, error, lock in rows:
            source = next((label for prefix, label in sources.items() if case.startswith(prefix)), "unknown")
            source = "measured" if source.startswith("measured") else "swept"
            gain = f"{error:+.2f}%" if error is not None else "none"
            cycle = f"{round(lock * REF_MHZ)}" if lock is not None else "none"
            print(f"logic: {case} phase {phase:.3f}, skew {skew:+.1f} ps ({source}), NORM_GAIN error {gain}, "
                  f"lock cycle {cycle}", flush=True)
        worst = worst_gain_error(rows)
        if worst is not None:
            figures["phase_norm_gain_error_worst_pct"] = worst
    # Print the lock times beside SETTLE
    for case, lock, settle in lock_rows(entries):
        print(f"logic: {case} lock {lock:.2f} us from reset, SETTLE {settle:.2f} us of it, "
              f"{lock - settle:.2f} us after it", flush=True)
    for entry in failed:
        print(f"logic: listed miss {entry['case']}: {entry['check']} {entry.get('detail', '')}", flush=True)
    for name in lost:
        print(f"logic: {name} failed without a recorded check, or did not run", flush=True)
    figures["cpu_s"] = child_cpu() + time.process_time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)


def main():
    args = arguments()
    try:
        if args.check_tables:
            check_tables()
            return 0
        run(args)
    except (BenchError, ParameterError, plant_tables.TableError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
