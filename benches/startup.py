"""Regulator start-up bench"""
import argparse
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, measure, spice  # noqa: E402

CELLS = ["regulator", "dco"]
CODE = (32, 256)
DRIFT_WINDOW = 10e-6
SETTLED = 0.95


@dataclass
class Ramp:
    name: str
    rise: float
    ring: bool
    tail: float
    max_step: float
    method: str


# Gear on the ring ramp, where trap stopped with a time step too small at 83 ns at tt
# as the bias reference starts
RAMPS = [
    Ramp("100ns", 100e-9, True, 12e-6, 2e-9, "gear"),
    Ramp("10us", 10e-6, False, 30e-6, 5e-9, "trap"),
    Ramp("1ms", 1e-3, False, 100e-6, 100e-9, "trap"),
]


class MeasurementError(RuntimeError):
    pass


@dataclass
class Startup:
    error_pct: float
    final_error_pct: float
    vdd_at_rise: float
    startup_s: float
    drift_v: float
    rises: int


def crossing(t, v, level, start=0.0):
    """Time of the first rise of v through level (an array or a number) at or after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - np.broadcast_to(np.asarray(level, dtype=float), np.shape(t))
    after = t >= start
    below = v < 0
    edges = np.flatnonzero(below[:-1] & ~below[1:] & after[1:])
    if edges.size == 0:
        return None
    i = edges[0]
    return float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def rises(t, v, level):
    """Number of rises of v through level."""
    v = np.asarray(v, dtype=float) - np.broadcast_to(np.asarray(level, dtype=float), np.shape(t))
    below = v < 0
    return int(np.count_nonzero(below[:-1] & ~below[1:]))


def evaluate(t, vdd, vreg, ok, supply, ratio=dco.VREG_RATIO, window=DRIFT_WINDOW):
    """Error at the first VREG_OK rise against the divider's target then and at the end,
    start-up time from VDD at 95 % and the drift after the rise."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(x, dtype=float) for x in (vdd, vreg, ok)]
    if t.ndim != 1 or t.size < 3 or any(a.shape != t.shape for a in arrays):
        raise MeasurementError("time, VDD, VREG and VREG_OK must be equal one-dimensional series")
    if not all(np.all(np.isfinite(a)) for a in [t, *arrays]) or np.any(np.diff(t) < 0):
        raise MeasurementError("the waveforms hold a non-finite value or time runs backwards")
    vdd, vreg, ok = arrays

    # Find the VREG_OK rise against half the settled supply, because a logic input
    # cannot read a level that only follows a supply of a few millivolts
    rise = crossing(t, ok, supply / 2)
    if rise is None:
        raise MeasurementError("VREG_OK never rises")
    settled = crossing(t, vdd, SETTLED * supply)
    if settled is None:
        raise MeasurementError(f"VDD never reaches {SETTLED:.0%} of {supply:g} V")

    # Compare VREG with the divider's target at the rise and at the end
    vdd_at_rise = float(np.interp(rise, t, vdd))
    target = ratio * vdd_at_rise
    level = float(np.interp(rise, t, vreg))
    error = 100 * abs(level - target) / target
    final = ratio * vdd[-1]
    final_error = 100 * abs(level - final) / final

    # Take the drift over the window after the rise
    if t[-1] < rise + window:
        raise MeasurementError(f"the run ends {(rise + window - t[-1]) * 1e6:.3g} us before the drift window does")
    inside = (t >= rise) & (t <= rise + window)
    drift = float(np.max(np.abs(vreg[inside] - level))) if inside.any() else 0.0
    return Startup(error, final_error, vdd_at_rise, rise - settled, drift, rises(t, ok, supply / 2))


def ring_current(setup):
    """VREG current of the running DCO at mid codes, from a short run at the corner."""
    sweep = dco.sweep(setup, setup.folder, [CODE], "startup_ring")
    current = float(sweep.current[0])
    if not current > 0:
        raise MeasurementError(f"the ring draws {current:.4g} A from VREG")
    return current, sweep.cpu_s


def deck(setup, ramp, current, table):
    vnom = dco.VREG_RATIO * setup.vdd
    load = f"{current:.6g} * pow(max(v(vreg), 0) / {vnom:.6g}, 2)"
    lines = [
        f"* Start-up with a {ramp.name} VDD ramp",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "* trtol=1 takes the truncation error estimate at face value. With the default of",
        "* 7 the regulator stopped with a time step too small as its bias reference",
        "* started and again at the VREG_OK edge.",
        f".options method={ramp.method} trtol=1 rshunt=1e12",
        "",
        "* Supply ramp and regulator",
        f"Vdd vdd 0 PWL(0 0 {ramp.rise:g} {{vdd}})",
        "Xregulator vdd 0 0 vreg vreg_ok 0 regulator",
        "Cok vreg_ok 0 {2*cwire}",
    ]
    if ramp.ring:
        levels = dco.bit_levels([CODE])
        nets = {"VREG": "vreg_dco", "VDD": "vdd", "VSS": "0", "CKV": "ckv"}
        nets |= {port: "vdd" if level[0] else "0" for port, level in levels.items()}
        half = setup.vdd / 2
        lines += [
            "",
            "* The ring runs until VREG_OK rises, then the measured current replaces it, so",
            "* that the 10 us after VREG_OK do not cost ring steps. A 0.05 ohm conductance",
            "* in the bench makes the swap, faded over 20 ns of a filtered VREG_OK, because",
            "* a hard switch stalls the time step.",
            "Rfade vreg_ok fade 200k",
            "Cfade fade 0 0.1p",
            f"Bring vreg vreg_dco I = (v(vreg) - v(vreg_dco)) * 20 / (1 + exp((v(fade) - {half:g}) / 0.02))",
            f"Bload vreg 0 I = {load} / (1 + exp(({half:g} - v(fade)) / 0.02))",
            "Xdco " + " ".join(nets[port] for port in dco.PORTS) + " dco",
            "Cload ckv 0 {10f*cfac}",
            "",
            "* Kick the ring once, while VREG rises through 50 to 60 % of its target",
            "Nkick xdco.ring1 kick 0 0 nmos_lvt l=20n nfin=4",
            f"Bkick kick 0 V = {setup.vdd:g} / (1 + exp(({0.5 * vnom:.6g} - v(vreg)) / 0.005))"
            f" / (1 + exp((v(vreg) - {0.6 * vnom:.6g}) / 0.005))",
        ]
    else:
        lines += ["", "* The ring is replaced by its measured current, quadratic in VREG",
                  f"Bload vreg 0 I = {load}"]
    stop = ramp.rise + ramp.tail
    lines += [
        "",
        ".control",
        f"tran {ramp.max_step / 10:g} {stop:g} 0 {ramp.max_step:g}",
        f"wrdata {table} v(vdd) v(vreg) v(vreg_ok)" + (" v(ckv)" if ramp.ring else ""),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def read_waveforms(path, columns, stop):
    """Time and waveforms of one ramp's table, which must reach the stop time."""
    try:
        t, values = spice.read_table(path, columns=columns)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a table of numbers: {error}") from None
    t, values = dco.unique_times(t, values)
    if t[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: run stopped at {t[-1]:.4g} s of {stop:.4g} s")
    return t, values


def run_ramp(setup, ramp, current):
    table = f"startup_{ramp.name}.txt"
    (setup.folder / table).unlink(missing_ok=True)
    text, stop = deck(setup, ramp, current, table)
    spice.run(text, setup.folder, f"startup_{ramp.name}")
    t, values = read_waveforms(setup.folder / table, 4 if ramp.ring else 3, stop)
    if ramp.ring:
        edges = measure.crossings(t, values[:, 3], setup.vdd / 2)
        if edges.size < 20:
            raise MeasurementError(f"{ramp.name}: the ring gave only {edges.size} CKV edges")
        print(f"{ramp.name}: ring started, {edges.size} CKV edges before the swap", flush=True)
    return evaluate(t, values[:, 0], values[:, 1], values[:, 2], setup.vdd)


def worst_error(results):
    """Worst error over the ramps, and the ramp that gave it."""
    if not results:
        raise MeasurementError("no ramp was measured")
    name = max(results, key=lambda key: results[key].error_pct)
    return results[name].error_pct, name


def main():
    parser = argparse.ArgumentParser(description="Regulator start-up from VDD ramps with PD low")
    parser.add_argument("--corner", help="corner when run stand-alone (tt, ss, ff or a crossing)")
    parser.add_argument("--ramp", action="append", choices=[ramp.name for ramp in RAMPS],
                        help="stand-alone only: run this ramp alone, without the figure")
    args = parser.parse_args()
    try:
        if args.ramp and os.environ.get("SIGNOFF_HEADER"):
            raise MeasurementError("--ramp is for stand-alone runs only")
        folder = None if args.corner is None else ROOT / "build" / "startup" / args.corner
        setup = spice.setup(CELLS, args.corner, folder)
        print(f"startup: corner {setup.corner}, VDD {setup.vdd:g} V, PD low, in {setup.folder}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

        # Measure the ring's running current
        current, _ = ring_current(setup)
        print(f"startup: ring current {current * 1e3:.4f} mA at code {CODE[0]}/{CODE[1]}", flush=True)

        # Ramp the supply
        results = {}
        for ramp in RAMPS:
            if args.ramp and ramp.name not in args.ramp:
                continue
            if ramp.ring:
                print(f"{ramp.name}: ring on transistors until VREG_OK, then its measured current", flush=True)
            else:
                print(f"{ramp.name}: ring replaced by its measured current {current * 1e3:.4f} mA", flush=True)
            results[ramp.name] = run_ramp(setup, ramp, current)
            result = results[ramp.name]
            print(f"{ramp.name}: VREG_OK rose {result.rises} time(s)", flush=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        error, name = worst_error(results)
        print(f"startup: worst error in the {name} ramp, ngspice CPU time {cpu:.0f} s", flush=True)
    except (spice.SimulationError, dco.MeasurementError, MeasurementError, ValueError, OSError) as failure:
        print(f"startup: failed, {failure}", flush=True)
        return 1

    # Print the worst only when every ramp ran
    if not args.ramp:
        print(f"vreg_error_pct = {error:.4g}", flush=True)
    for ramp_name, result in results.items():
        print(f"startup_us_{ramp_name} = {result.startup_s * 1e6:.4g}", flush=True)
        print(f"drift_mv_{ramp_name} = {result.drift_v * 1e3:.4g}", flush=True)
        print(f"error_pct_{ramp_name} = {result.error_pct:.4g}", flush=True)
        print(f"final_error_pct_{ramp_name} = {result.final_error_pct:.4g}", flush=True)
        if result.startup_s < 0:
            print(f"vdd_at_ok_{ramp_name} = {result.vdd_at_rise:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
