"""cocotb cases on Icarus"""
import os
import sys
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = Path(os.environ.get("LOGIC_BUILD", ROOT / "build" / "logic"))
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = {"filter_bench": [HERE / "filter_bench.sv"]}

# Put the case modules on the path, which the runner hands to the simulator's Python
sys.path.insert(0, str(HERE))

CASES = [
    ("basalt_tick_core", "phase_cases", 5),
    ("filter_bench", "filter_cases", 6),
    ("basalt_tick_core", "period_cases", 7),
    ("basalt_tick_core", "dither_cases", 2),
    ("basalt_tick_core", "reset_cases", 3),
    ("basalt_tick_core", "loop_cases", 1),
    ("band_search", "band_cases", 4),
    ("gain_norm", "gain_cases", 7),
    ("lock_detect", "lock_cases", 3),
    ("watchdog", "watchdog_cases", 3),
    ("registers", "register_cases", 6),
    ("loop_filter", "tracking_cases", 3),
    ("basalt_tick_logic", "logic_cases", 7),
    ("basalt_tick_logic", "supply_cases", 4),
    ("basalt_tick_logic", "drift_cases", 1),
]


@pytest.mark.parametrize("toplevel, module, count", CASES, ids=[case[1] for case in CASES])
def test_cases(toplevel, module, count):
    print(f"\nbuilding {toplevel} for {module}", flush=True)
    runner = get_runner("icarus")
    build_dir = BUILD / toplevel
    runner.build(sources=SOURCES + BENCHES.get(toplevel, []), hdl_toplevel=toplevel, build_dir=build_dir, always=True)
    results = runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build_dir,
                          test_dir=build_dir, results_xml=str(BUILD / f"{module}.xml"))
    total, failed = get_results(Path(results))
    print(f"{module}: {total} cases, {failed} failed", flush=True)
    assert total == count, f"{module} ran {total} cases, expected {count}"
    assert failed == 0
