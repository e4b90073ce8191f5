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
SETTLED = 0.95

# SETTLE state of the logic: a rate reading over 64 reference cycles every 1 us,
# and HOLD dropped one reference cycle after two readings agree within 1 MHz
READING_PERIOD = 1e-6
READING_WINDOW = 64 / 250e6
AGREEMENT = 1e6
ACTION_DELAY = 4e-9

# VREG after HOLD's release
DRIFT_WINDOW = 10e-6
SENSITIVITY_STEP = 0.027


@dataclass
class Ramp:
    name: str
    rise: float
    ring: bool
    search: float
    max_step: float
    options: str


# trtol=1 takes the truncation error estimate at face value. The defaults stopped
# every ramp with a time step too small, as the bias reference started (83 ns into
# the ring ramp at tt) or as the start-up gates switched under 0.55 V of supply. On
# the ring ramp Gear and reltol=1e-4 pass these points. On the slow ramps
# chgtol=1e-18 lets the step control see nodes that carry only their wire load,
# which the default of 10 fC hides; on the ring it costs twice the steps. search is
# how long the first run goes on after the ramp, to find HOLD's release.
RAMPS = [
    Ramp("100ns", 100e-9, True, 4e-6, 2e-9, "method=gear trtol=1 reltol=1e-4"),
    Ramp("10us", 10e-6, False, 8e-6, 5e-9, "method=trap trtol=1 chgtol=1e-18"),
    Ramp("1ms", 1e-3, False, 8e-6, 100e-9, "method=trap trtol=1 chgtol=1e-18"),
]


class MeasurementError(RuntimeError):
    pass


@dataclass
class Startup:
    error_pct: float
    vdd_at_rise: float
    rise_s: float
    startup_s: float
    rises: int


@dataclass
class Release:
    time_s: float
    error_pct: float
    drift_v: float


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


def checked(t, *waves):
    """Equal, finite series on a time axis that never runs backwards."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(x, dtype=float) for x in waves]
    if t.ndim != 1 or t.size < 3 or any(a.shape != t.shape for a in arrays):
        raise MeasurementError("time and waveforms must be equal one-dimensional series")
    if not all(np.all(np.isfinite(a)) for a in [t, *arrays]) or np.any(np.diff(t) < 0):
        raise MeasurementError("the waveforms hold a non-finite value or time runs backwards")
    return t, arrays


def evaluate(t, vdd, vreg, ok, supply, ratio=dco.VREG_RATIO):
    """Error at the first VREG_OK rise against the divider's target then, and the
    start-up time from VDD at 95 %."""
    t, (vdd, vreg, ok) = checked(t, vdd, vreg, ok)

    # Find the VREG_OK rise against half the settled supply, because a logic input
    # cannot read a level that only follows a supply of a few millivolts
    rise = crossing(t, ok, supply / 2)
    if rise is None:
        raise MeasurementError("VREG_OK never rises")
    settled = crossing(t, vdd, SETTLED * supply)
    if settled is None:
        raise MeasurementError(f"VDD never reaches {SETTLED:.0%} of {supply:g} V")

    # Compare VREG with the divider's target at the rise
    vdd_at_rise = float(np.interp(rise, t, vdd))
    target = ratio * vdd_at_rise
    error = 100 * abs(float(np.interp(rise, t, vreg)) - target) / target
    return Startup(error, vdd_at_rise, rise, rise - settled, rises(t, ok, supply / 2))


def readings(t, vreg, start, gain, stop=None, period=READING_PERIOD, window=READING_WINDOW):
    """Times and rates (Hz, less a constant) of the SETTLE readings from start on.

    Each reading is the mean VREG over the window before its time, scaled by the
    DCO's rate sensitivity to VREG (gain, Hz per V).
    """
    t, (vreg,) = checked(t, vreg)
    if not (np.isfinite(gain) and gain != 0):
        raise MeasurementError(f"rate sensitivity {gain!r} Hz/V is not a finite non-zero number")
    stop = t[-1] if stop is None else stop
    times = start + period * np.arange(1, int(np.floor((stop - start) / period + 1e-9)) + 1)
    rates = []
    for end in times:
        grid = np.linspace(end - window, end, 65)
        rates.append(gain * float(np.mean(np.interp(grid, t, vreg))))
    return times, np.array(rates)


def release_time(times, rates, tolerance=AGREEMENT):
    """Time of the first reading that agrees with the one before within tolerance."""
    times = np.asarray(times, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if times.shape != rates.shape or times.ndim != 1 or not np.all(np.isfinite(rates)):
        raise MeasurementError("readings must be equal one-dimensional finite series")
    agree = np.flatnonzero(np.abs(np.diff(rates)) < tolerance)
    if agree.size == 0:
        return None
    return float(times[agree[0] + 1])


def after_release(t, vreg, release, supply, ratio=dco.VREG_RATIO, window=DRIFT_WINDOW):
    """VREG's error against the settled divider's target at the release, and its largest
    move in the window after it."""
    t, (vreg,) = checked(t, vreg)
    if not t[0] <= release <= t[-1]:
        raise MeasurementError(f"the release at {release:.4g} s lies outside the run")
    if t[-1] < release + window * (1 - 1e-6):
        raise MeasurementError(f"the run ends {(release + window - t[-1]) * 1e6:.3g} us before the drift window does")
    level = float(np.interp(release, t, vreg))
    target = ratio * supply
    inside = (t >= release) & (t <= release + window)
    drift = float(np.max(np.abs(vreg[inside] - level))) if inside.any() else 0.0
    return Release(release, 100 * abs(level - target) / target, drift)


def worst_error(results):
    """Worst error over the ramps, and the ramp that gave it."""
    if not results:
        raise MeasurementError("no ramp was measured")
    name = max(results, key=lambda key: results[key].error_pct)
    return results[name].error_pct, name


def ring_current(setup):
    """VREG current of the running DCO at mid codes, from a short run at the corner."""
    sweep = dco.sweep(setup, setup.folder, [CODE], "startup_ring")
    current = float(sweep.current[0])
    if not current > 0:
        raise MeasurementError(f"the ring draws {current:.4g} A from VREG")
    return current, sweep.cpu_s


def ring_sensitivity(setup):
    """Rate change of the DCO at mid codes per volt of VREG, from VREG at +-27 mV."""
    rates = []
    for shift in (-SENSITIVITY_STEP, SENSITIVITY_STEP):
        options = dco.RunOptions(vreg_shift=shift)
        sweep = dco.sweep(setup, setup.folder, [CODE], f"startup_gain_{'up' if shift > 0 else 'down'}",
                          vreg_source=True, options=options)
        rates.append(float(sweep.frequency[0]))
    gain = (rates[1] - rates[0]) / (2 * SENSITIVITY_STEP)
    if not gain > 0:
        raise MeasurementError(f"the DCO's rate falls with VREG ({gain:.4g} Hz/V)")
    return gain


def deck(setup, ramp, current, table, stop, release=None):
    vnom = dco.VREG_RATIO * setup.vdd
    load = f"{current:.6g} * pow(max(v(vreg), 0) / {vnom:.6g}, 2)"
    hold = "DC 1" if release is None else f"PWL(0 1 {release:.9g} 1 {release + 20e-12:.9g} 0)"
    lines = [
        f"* Start-up with a {ramp.name} VDD ramp",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".options {ramp.options} rshunt=1e12",
        "",
        *dco.CODE_DRIVER,
        "",
        "* Supply ramp, and HOLD from a logic-type driver, high until the release",
        f"Vdd vdd 0 PWL(0 0 {ramp.rise:g} {{vdd}})",
        f"Vsettle settle 0 {hold}",
        "Bhold hold_in 0 V = v(vdd) * v(settle)",
        "Xhold hold_in hold vdd 0 code_driver",
        "",
        "* Regulator",
        "Xregulator vdd 0 hold vreg vreg_ok 0 regulator",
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
    lines += [
        "",
        ".control",
        f"tran {ramp.max_step / 10:g} {stop:.9g} 0 {ramp.max_step:g}",
        f"wrdata {table} v(vdd) v(vreg) v(vreg_ok) v(hold)" + (" v(ckv)" if ramp.ring else ""),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def simulate(setup, ramp, current, name, stop, release=None):
    table = f"{name}.txt"
    (setup.folder / table).unlink(missing_ok=True)
    spice.run(deck(setup, ramp, current, table, stop, release), setup.folder, name)
    t, values = read_waveforms(setup.folder / table, 5 if ramp.ring else 4, stop)
    print(f"{name}: {t.size} time points to {stop * 1e6:.4g} us", flush=True)
    return t, values


def run_ramp(setup, ramp, current, gain):
    """Start-up, HOLD's release and the drift after it, for one ramp."""
    # Run with HOLD high to find VREG_OK and the release
    t, values = simulate(setup, ramp, current, f"startup_{ramp.name}_hold", ramp.rise + ramp.search)
    if ramp.ring:
        edges = measure.crossings(t, values[:, 4], setup.vdd / 2)
        if edges.size < 20:
            raise MeasurementError(f"{ramp.name}: the ring gave only {edges.size} CKV edges")
        print(f"{ramp.name}: ring started, {edges.size} CKV edges before the swap", flush=True)
    first = evaluate(t, values[:, 0], values[:, 1], values[:, 2], setup.vdd)
    times, rates = readings(t, values[:, 1], first.rise_s, gain)
    found = release_time(times, rates)
    if found is None:
        raise MeasurementError(f"{ramp.name}: no two readings agreed within {AGREEMENT / 1e6:g} MHz "
                               f"in the {len(times)} after VREG_OK")
    release = found + ACTION_DELAY
    steps = " ".join(f"{(b - a) / 1e6:+.3f}" for a, b in zip(rates[:-1], rates[1:]))
    print(f"{ramp.name}: VREG_OK at {first.rise_s * 1e6:.4g} us, rate steps between readings {steps} MHz, "
          f"HOLD released at {release * 1e6:.4g} us", flush=True)

    # Run again with HOLD dropped at the release
    t, values = simulate(setup, ramp, current, f"startup_{ramp.name}", release + DRIFT_WINDOW + 0.5e-6, release)
    result = evaluate(t, values[:, 0], values[:, 1], values[:, 2], setup.vdd)
    if result.rises != 1 or np.any(values[t > result.rise_s + 50e-9, 2] < setup.vdd / 2):
        raise MeasurementError(f"{ramp.name}: VREG_OK fell after its rise ({result.rises} rises)")
    after = after_release(t, values[:, 1], release, setup.vdd)
    return result, after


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

        # Measure the ring's running current and its rate sensitivity to VREG
        current, _ = ring_current(setup)
        print(f"startup: ring current {current * 1e3:.4f} mA at code {CODE[0]}/{CODE[1]}", flush=True)
        gain = ring_sensitivity(setup)
        print(f"startup: DCO rate sensitivity {gain / 1e9:.4g} GHz/V at code {CODE[0]}/{CODE[1]}, from "
              f"VREG at +-{SENSITIVITY_STEP * 1e3:g} mV; each SETTLE reading is this times VREG's mean "
              f"over {READING_WINDOW * 1e9:g} ns, every {READING_PERIOD * 1e6:g} us after VREG_OK, and HOLD "
              f"drops once two agree within {AGREEMENT / 1e6:g} MHz", flush=True)

        # Ramp the supply
        results = {}
        releases = {}
        for ramp in RAMPS:
            if args.ramp and ramp.name not in args.ramp:
                continue
            if ramp.ring:
                print(f"{ramp.name}: ring on transistors until VREG_OK, then its measured current", flush=True)
            else:
                print(f"{ramp.name}: ring replaced by its measured current {current * 1e3:.4f} mA", flush=True)
            results[ramp.name], releases[ramp.name] = run_ramp(setup, ramp, current, gain)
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
        after = releases[ramp_name]
        print(f"startup_us_{ramp_name} = {result.startup_s * 1e6:.4g}", flush=True)
        print(f"vdd_at_ok_{ramp_name} = {result.vdd_at_rise:.4g}", flush=True)
        print(f"error_pct_{ramp_name} = {result.error_pct:.4g}", flush=True)
        print(f"release_us_{ramp_name} = {after.time_s * 1e6:.4g}", flush=True)
        print(f"release_error_pct_{ramp_name} = {after.error_pct:.4g}", flush=True)
        print(f"drift_mv_{ramp_name} = {after.drift_v * 1e3:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
