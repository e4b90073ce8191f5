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


class SimulationError(RuntimeError):
    pass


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


def run(deck, folder, name, expect=(), timeout=None):
    """Run one deck in batch mode and return its printed measures.

    Every name in expect must have been printed as a number, and the log must show
    that the analysis ended, because ngspice can exit 0 after an aborted run.
    """
    folder = Path(folder)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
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
    for pattern in ("simulation(s) aborted", "Error:", "ERROR", "doAnalyses: TRAN:  Timestep too small",
                    "no such vector", "Fatal"):
        if pattern in text:
            raise SimulationError(f"{name}: '{pattern.strip()}' in {log}")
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


def read_table(path, columns=None):
    """Read a wrdata file: pairs of (time, value) columns, one pair a vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    if data.shape[1] % 2:
        raise SimulationError(f"{path} does not hold (time, value) pairs")
    time_axis = data[:, 0]
    values = data[:, 1::2]
    if columns is not None and values.shape[1] != columns:
        raise SimulationError(f"{path} has {values.shape[1]} vectors, expected {columns}")
    return time_axis, values
