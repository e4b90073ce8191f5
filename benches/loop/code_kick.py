"""DCO code-change kick"""
import argparse
import datetime
import hashlib
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, measure, spice  # noqa: E402
from loop import harness  # noqa: E402

CELLS = ["regulator", "dco"]
PLATES = ["f0", "f2", "f4", "f5", "u2"]
BEFORE = 2.0e-9
AFTER_START = 0.8e-9
AFTER_STOP = 2.85e-9


def arguments():
    parser = argparse.ArgumentParser(description="DCO on its code buffers stepped through fine codes, with the "
                                     "phase kick of each code change against its static law")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=22)
    parser.add_argument("--codes", default="237,221,220,224,223,227,226,230,200,232,200,255,256,255",
                        help="fine codes in order, the first held longest")
    parser.add_argument("--slot", type=float, default=2.9e-9, help="time each later code is held, in s")
    parser.add_argument("--max-step", type=float, default=1e-12)
    parser.add_argument("--reuse", action="store_true", help="read the waves of the last run again")
    parser.add_argument("--table", type=Path, help="also write the kicks as a Markdown table to this file")
    return parser.parse_args()


def cell_hash(cell):
    return hashlib.sha256((ROOT / "cells" / f"{cell}.sp").read_bytes()).hexdigest()[:12]


def closed_weight(before, after):
    """Fine LSBs whose switches close and open at a code change."""
    old, new = harness.fine_elements(before), harness.fine_elements(after)
    return (sum(harness.element_weight(plate) for plate in new - old),
            sum(harness.element_weight(plate) for plate in old - new))


def main():
    args = arguments()
    if args.table and args.reuse:
        print("a table is written only from a run, not from waves read again", file=sys.stderr)
        return 2
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup = spice.setup(CELLS, args.corner, ROOT / "build" / "code_kick" / args.corner)
    fine = [int(code) for code in args.codes.split(",")]
    codes = [(args.band, code) for code in fine]
    timing = dco.Timing(start=1.5e-9, settle=0.3e-9, window=args.slot - 0.3e-9, max_step=args.max_step, edge=20e-12)
    schedule = dco.Schedule(timing, codes, [400e-12] * len(codes))
    schedule.step = args.max_step
    print(f"code kick at {setup.corner}: band {args.band}, codes {' '.join(map(str, fine))}, "
          f"{schedule.stop * 1e9:.1f} ns", flush=True)

    # Run the DCO on its regulator and code buffers
    if not args.reuse:
        nodeset = dco.regulator_nodeset(setup, setup.folder, "code_kick")
        text = dco.deck(setup, codes, schedule, "code_kick.txt", nodeset=nodeset, hold=True)
        probes = " ".join(f"v(xdco.{plate})" for plate in PLATES) + " v(xdco.ring3) v(fine5) v(fine4)"
        text = text.replace("wrdata code_kick.txt v(ckv) i(vmeter) v(vreg_dco)",
                            f"wrdata code_kick.txt v(ckv) i(vmeter) v(vreg_dco) {probes}")
        spice.run(text, setup.folder, "code_kick")
    t, values = spice.read_table(setup.folder / "code_kick.txt", columns=3 + len(PLATES) + 3)
    t, values = dco.unique_times(t, values)
    if t[-1] < schedule.stop * (1 - 1e-6):
        raise spice.SimulationError(f"the run stopped at {t[-1]:.4g} s of {schedule.stop:.4g} s")
    edges = measure.crossings(t, values[:, 0], setup.vdd / 2)

    # Read the kick of every change
    rows = []
    print("change      closes opens  kick ps  cycles   period before/after ps   VREG mV", flush=True)
    for slot in range(1, len(codes)):
        change = schedule.changes[slot]
        delay, old, new = harness.edge_kick(edges, change, BEFORE, AFTER_START, AFTER_STOP)
        closing, opening = closed_weight(fine[slot - 1], fine[slot])
        vreg = np.interp(change + 0.3e-9, t, values[:, 2]) - np.interp(change - 0.05e-9, t, values[:, 2])
        print(f"{fine[slot - 1]:3d} -> {fine[slot]:3d}  {closing:5d} {opening:5d}  {delay * 1e12:7.2f}  "
              f"{delay / new:7.4f}   {old * 1e12:7.2f} {new * 1e12:7.2f}   {vreg * 1e3:+6.2f}", flush=True)
        low_plates = [np.interp(change - 0.05e-9, t, values[:, 3 + PLATES.index(plate)]) for plate in ("f0", "f2")]
        rows.append(f"| {fine[slot - 1]} to {fine[slot]} | {closing} | {opening} | {delay * 1e12:+.2f} ps | "
                    f"{old * 1e12:.2f} ps | {new * 1e12:.2f} ps | {low_plates[0]:.2f} V, {low_plates[1]:.2f} V |")
        for column, name in enumerate(PLATES + ["ring3", "fine5", "fine4"], start=3):
            window = (t > change - 0.1e-9) & (t < change + 1.5e-9)
            low, high = values[window, column].min(), values[window, column].max()
            if name not in ("ring3",):
                settled = np.interp(change + 1.5e-9, t, values[:, column])
                start = np.interp(change - 0.05e-9, t, values[:, column])
                print(f"    {name}: {start:.3f} V before, {settled:.3f} V at 1.5 ns, range {low:.3f} to {high:.3f}",
                      flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime - began.ru_utime - began.ru_stime
    print(f"cpu_s = {cpu_s:.0f}", flush=True)

    # Keep the kicks as a table
    if args.table:
        header = [f"# Code kick at {setup.corner}", "",
                  f"Generated by `benches/loop/code_kick.py --corner {setup.corner} --band {args.band}` on "
                  f"{datetime.date.today().isoformat()}, {cpu_s:.0f} s of ngspice CPU, with cells/dco.sp of "
                  f"sha256 {cell_hash('dco')} and cells/regulator.sp of sha256 {cell_hash('regulator')}. "
                  f"The DCO runs on its regulator and code buffers with 20 ps edges, each code held "
                  f"{args.slot * 1e9:.1f} ns. A positive kick is a stretched period. The plates of bits 0 and 2 "
                  f"are read just before the change.", "",
                  "| Change | LSB closed | LSB opened | Kick | Period before | Period after | Plates f0, f2 |",
                  "|---|---|---|---|---|---|---|"]
        args.table.write_text("\n".join(header + rows) + "\n")
        print(f"wrote {args.table}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
