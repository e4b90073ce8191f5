"""ngspice runs for the command benches

A bench either runs under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR, or stand-alone at a named corner, where the header comes from the
locked corner table and the netlist is the cells themselves.
"""
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners

ROOT = corners.ROOT
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\b", re.M)
FAILURES = ("simulation(s) aborted", "Error:", "ERROR", "doAnalyses: TRAN:  Timestep too small",
            "no such vector", "Fatal")
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
          ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))
REDIRECTING = {"print", "echo", "listing", "show", "display"}
ANALYSES = {"ac", "dc", "op", "noise", "tf", "pz", "sens", "disto", "pss", "sp", "tran"}

# ngspice prints the expression itself as the name, which no measure name can match
END_PROBE = "print time[length(time)-1]"
END_LINE = re.compile(rf"^time\[length\(time\)-1\]\s*=\s*({NUMBER})\s*$", re.M)
END_TOLERANCE = 2e-6

# stop times of the tables written after a finished transient, for read_table
_table_stops = {}


class SimulationError(RuntimeError):
    pass


@dataclass
class Transient:
    stop: float
    breakable: bool


@dataclass
class Plan:
    """A deck with its end-time probes, its transients and the files it writes."""
    deck: str
    transients: list
    outputs: list
    tables: dict


@dataclass
class Setup:
    corner: str
    process: str
    vdd: float
    temp: float
    params: dict
    header: Path
    netlist: Path
    folder: Path

    def param(self, name):
        return self.params[name]


def setup(cells, corner=None, folder=None, bench=None):
    """The bench's corner, header and netlist, from signoff or stand-alone."""
    if os.environ.get("SIGNOFF_HEADER"):
        params = {}
        for key in ("rfac", "cfac", "cwire", "sigvt"):
            value = os.environ.get(f"SIGNOFF_{key.upper()}")
            if value is None:
                raise SimulationError(f"SIGNOFF_{key.upper()} is not set")
            params[key] = float(value)
        return Setup(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                     float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), params,
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]))
    if corner is None:
        raise SimulationError("no corner given and not run by signoff")
    spec = corners.get(corner)
    folder = Path(folder or ROOT / "build" / "bench" / (bench or "_".join(cells)) / corner)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spec.header())
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    return Setup(spec.name, spec.process, spec.vdd, spec.temp, spec.params, header, netlist, folder)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"BSIM-CMG model not found at {osdi}")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def spice_number(text):
    """Value of a SPICE number such as 1.6e-9, 0.5p or 2meg."""
    match = re.fullmatch(rf"({NUMBER})([a-z]*)", text.strip().lower())
    if not match:
        raise SimulationError(f"'{text}' is not a plain number, so the stop time can't be checked")
    value, suffix = float(match.group(1)), match.group(2)
    for prefix, scale in SCALES:
        if suffix.startswith(prefix):
            return value * scale
    return value


def _stop_of(words, line):
    if len(words) < 3:
        raise SimulationError(f"'{line.strip()}' gives no stop time")
    return spice_number(words[2])


def _redirect(words):
    if words[0].lower() not in REDIRECTING:
        return None
    for index, word in enumerate(words):
        if word in (">", ">>") and index + 1 < len(words):
            return words[index + 1]
        if word.startswith(">") and len(word.lstrip(">")) > 0:
            return word.lstrip(">")
    return None


def plan(deck):
    """Add an end-time probe after every transient of a deck and list the files it writes.

    Only decks that run their transients from a control block can be checked. A
    transient that follows a stop breakpoint may end early, but only at that breakpoint.
    """
    lines = deck.splitlines()
    cards = []
    control = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control and keyword.startswith(".") and keyword[1:] in ANALYSES:
            cards.append((keyword[1:], line))

    tran_cards = [line for kind, line in cards if kind == "tran"]
    if len(tran_cards) > 1:
        raise SimulationError("the deck has more than one .tran card")
    if tran_cards and len(cards) > 1:
        raise SimulationError("the deck mixes a .tran card with other analyses, so run's last plot is unknown")
    card_stop = _stop_of(tran_cards[0].split(), tran_cards[0]) if tran_cards else None

    # Walk the control block
    out, transients, outputs, tables = [], [], [], {}
    control = armed = False
    current = None
    for line in lines:
        out.append(line)
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
            continue
        if keyword == ".endc":
            control = False
            continue
        if not control:
            continue
        target = _redirect(words)
        if target:
            outputs.append(target)
        if keyword == "stop":
            armed = True
        elif keyword == "tran" or keyword == "run" and card_stop is not None:
            stop = _stop_of(words, line) if keyword == "tran" else card_stop
            transients.append(Transient(stop, armed))
            current = None if armed else stop
            out.append(END_PROBE)
        elif keyword in ANALYSES or keyword == "run" or keyword == "setplot":
            current = None
        elif keyword == "wrdata":
            if len(words) < 2:
                raise SimulationError(f"'{line.strip()}' names no file")
            outputs.append(words[1])
            if current is not None:
                tables[words[1]] = current
        elif keyword == "write":
            outputs.append(words[1] if len(words) > 1 else "rawspice.raw")

    if tran_cards and not transients:
        raise SimulationError("the deck's .tran card is not run from a control block, so its stop time "
                              "can't be checked")
    return Plan("\n".join(out) + "\n", transients, outputs, tables)


def clear(plan, folder, name):
    """Remove the log and every file the deck writes, so that no stale file can pass."""
    folder = Path(folder)
    for target in [f"{name}.log", f"{name}.raw", *plan.outputs]:
        path = folder / target
        if path.is_file() or path.is_symlink():
            path.unlink()


def check(text, plan, folder, name, expect=()):
    """Printed measures of a finished run, after its log and outputs are checked."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    for pattern in FAILURES:
        if pattern in text:
            raise SimulationError(f"{name}: '{pattern.strip()}' in {log}")

    # Check that every transient reached its stop time
    ends = [float(value) for value in END_LINE.findall(text)]
    if len(ends) != len(plan.transients):
        raise SimulationError(f"{name}: {len(ends)} end time(s) printed for {len(plan.transients)} "
                              f"transient(s) in {log}")
    for index, (transient, end) in enumerate(zip(plan.transients, ends), 1):
        if end >= transient.stop * (1 - END_TOLERANCE):
            continue
        if transient.breakable and "condition met" in text:
            print(f"{name}: transient {index} stopped at its breakpoint, {end:.6g} s", flush=True)
            continue
        raise SimulationError(f"{name}: transient {index} ended at {end:.6g} s, before its stop time "
                              f"{transient.stop:.6g} s, in {log}")

    # Check that every output was written
    missing = [target for target in plan.outputs if not (folder / target).is_file()]
    if missing:
        raise SimulationError(f"{name}: {', '.join(missing)} not written, see {log}")
    for target, stop in plan.tables.items():
        _table_stops[(folder / target).resolve()] = stop

    values = {}
    for key, value in MEASURE.findall(text):
        values[key.lower()] = float(value)
    for line in text.splitlines():
        if re.match(r"^\s*\w+\s*=\s*failed", line, re.I) or "meas" in line.lower() and "failed" in line.lower():
            key = line.split("=")[0].strip().lower()
            values.pop(key, None)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: measure(s) {', '.join(missing)} missing or failed in {log}")
    return values


def run(deck, folder, name, expect=(), timeout=None):
    """Run one deck in batch mode and return its printed measures.

    Every name in expect must have been printed as a number, every transient must have
    reached its stop time and every file the deck names must have been written, because
    ngspice can exit 0 after an aborted run.
    """
    folder = Path(folder)
    steps = plan(deck)
    for target in steps.tables:
        _table_stops.pop((folder / target).resolve(), None)
    clear(steps, folder, name)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(steps.deck)
    log = folder / f"{name}.log"
    began = time.time()
    with open(log, "w") as stream:
        try:
            process = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from None
    text = log.read_text(errors="replace")
    print(f"{name}: ngspice finished in {time.time() - began:.0f} s", flush=True)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}, see {log}")
    return check(text, steps, folder, name, expect)


def read_table(path, columns=None, until=None):
    """Read a wrdata file: pairs of (time, value) columns, one pair a vector.

    A table that run wrote after a transient must reach that transient's stop time,
    and so must any table when until is given. Steps shorter than the table's printed
    resolution repeat a time, and only the last row of each repeat is kept.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    if data.shape[1] % 2:
        raise SimulationError(f"{path} does not hold (time, value) pairs")
    if np.any(data[:, 2::2] != data[:, :1]):
        raise SimulationError(f"{path} holds vectors on different time axes")

    # Keep the last row of each repeated time
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path} goes back in time after {data[np.flatnonzero(step < 0)[0], 0]:.9g} s")
    data = data[np.append(step > 0, True)]
    time_axis = data[:, 0]
    values = data[:, 1::2]
    if columns is not None and values.shape[1] != columns:
        raise SimulationError(f"{path} has {values.shape[1]} vectors, expected {columns}")
    stop = until if until is not None else _table_stops.get(path.resolve())
    if stop is not None and time_axis[-1] < stop * (1 - END_TOLERANCE):
        raise SimulationError(f"{path} ends at {time_axis[-1]:.6g} s, before its stop time {stop:.6g} s")
    return time_axis, values
