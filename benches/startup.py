"""Regulator start-up bench"""
import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, measure, regulator_start, spice  # noqa: E402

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


# A segment ends at a share of the ramp's rise, once VREG_OK has risen (end None), or
# at the stop (end inf). Each segment after the first starts from the node voltages at
# the end of the one before, held as initial conditions at its operating point. The
# run with HOLD released starts from the end of the segment in which VREG_OK rose.
@dataclass
class Segment:
    end: float | None
    max_step: float
    ring: bool = False


@dataclass
class Ramp:
    name: str
    rise: float
    search: float
    options: str
    segments: tuple


# The ring runs at most this long after the ramp, waiting for VREG_OK
RING_LIMIT = 1e-6

# ngspice restarts a rejected step from the iterate that failed, because the OSDI
# devices have no predictor of their own, so one Newton failure at a logic edge stops
# the run however far the step is cut. The step must therefore be short where the
# start-up gates switch. chgtol=1e-18 lets the step control see nodes that carry only
# their wire load (0.08 fC), which the default of 10 fC hides, and trtol=1 takes the
# truncation error estimate at face value. On the 1 ms ramp the gates cross their
# thresholds at 0.7 mV a microsecond, and 100 ns steps ran into every edge, so 5 ns
# steps are kept from 65 % of the ramp until VREG_OK has risen. search is how long the
# run with HOLD high goes on after the ramp, to find HOLD's release.
RAMPS = [
    Ramp("100ns", 100e-9, 4e-6, "method=trap trtol=1 chgtol=1e-18",
         (Segment(None, 2e-9, ring=True), Segment(float("inf"), 2e-9))),
    Ramp("10us", 10e-6, 8e-6, "method=trap trtol=1 chgtol=1e-18",
         (Segment(None, 5e-9), Segment(float("inf"), 5e-9))),
    Ramp("1ms", 1e-3, 8e-6, "method=trap trtol=1 chgtol=1e-18",
         (Segment(0.65, 100e-9), Segment(None, 5e-9), Segment(float("inf"), 100e-9))),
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


def cpu_since(mark):
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - mark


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


def state_nodes(netlist):
    """Nodes that hold the regulator's state, named as in the bench."""
    text = Path(netlist).read_text()
    match = re.search(r"^\s*\.subckt\s+regulator\s+(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not match:
        raise MeasurementError(f"no regulator subcircuit in {netlist}")
    lines = match.group(1).splitlines()
    ports = [word.lower() for word in lines[0].split()]
    nets = set()
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        count = 4 if words[0][0] in "Nn" else 2 if words[0][0] in "RrCc" else 0
        nets.update(word.lower() for word in words[1:1 + count])
    if not nets:
        raise MeasurementError(f"the regulator in {netlist} has no devices")
    inside = sorted(f"xregulator.{net}" for net in nets - set(ports) - {"0"})
    return ["hold", "xhold.mid", "vreg", "vreg_ok", "watch", *inside]


def state_of(values, nodes):
    """Node voltages and time printed at a segment's end, as state_0 ... and state_time."""
    names = [f"state_{index}" for index in range(len(nodes))] + ["state_time"]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the segment printed no {', '.join(missing[:3])} of its end state")
    state = {node: values[f"state_{index}"] for index, node in enumerate(nodes)}
    if not all(np.isfinite(list(state.values()))) or not np.isfinite(values["state_time"]):
        raise MeasurementError("the end state holds a non-finite value")
    return values["state_time"], state


def joined(parts):
    """One time axis from segment tables, each (start, t, values) with t from its start."""
    if not parts:
        raise MeasurementError("no segment to join")
    times, rows = [], []
    end = None
    for start, t, values in parts:
        t = np.asarray(t, dtype=float) + start
        values = np.asarray(values, dtype=float)
        if t.ndim != 1 or values.shape[0] != t.size:
            raise MeasurementError("a segment's time and values differ in length")
        if end is not None and abs(t[0] - end) > 1e-12 + 1e-9 * abs(end):
            raise MeasurementError(f"a segment starts at {t[0]:.9g} s, not where the one before ended ({end:.9g} s)")
        end = t[-1]
        times.append(t)
        rows.append(values)
    return dco.unique_times(np.concatenate(times), np.concatenate(rows))


def deck(setup, ramp, current, table, start, stop, segment, release=None, state=None, nodes=()):
    """One segment of a ramp from start (s), its time axis counted from start."""
    vnom = dco.VREG_RATIO * setup.vdd
    load = f"{current:.6g} * pow(max(v(vreg), 0) / {vnom:.6g}, 2)"
    if start < ramp.rise:
        supply = f"PWL(0 {{vdd*{start / ramp.rise:.12g}}} {ramp.rise - start:.12g} {{vdd}})"
    else:
        supply = "DC {vdd}"
    hold = "DC 1" if release is None else f"PWL(0 1 {release - start:.12g} 1 {release - start + 20e-12:.12g} 0)"
    lines = [
        f"* Start-up with a {ramp.name} VDD ramp",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".options {ramp.options} rshunt=1e12",
        "",
        *dco.CODE_DRIVER,
        "",
        "* Supply ramp, and HOLD from a logic-type driver, high until the release",
        f"Vdd vdd 0 {supply}",
        f"Vsettle settle 0 {hold}",
        "Bhold hold_in 0 V = v(vdd) * v(settle)",
        "Xhold hold_in hold vdd 0 code_driver",
        "",
        "* Regulator",
        "Xregulator vdd 0 hold vreg vreg_ok 0 regulator",
        "Cok vreg_ok 0 {2*cwire}",
        "",
        "* VREG_OK seen through 20 ns, so that a segment that ends on it ends after its edge",
        "Rwatch vreg_ok watch 200k",
        "Cwatch watch 0 0.1p",
    ]
    if segment.ring:
        levels = dco.bit_levels([CODE])
        nets = {"VREG": "vreg", "VDD": "vdd", "VSS": "0", "CKV": "ckv"}
        nets |= {port: "vdd" if level[0] else "0" for port, level in levels.items()}
        lines += [
            "",
            "* Ring on transistors",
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
    if state:
        lines += ["", "* State at the end of the segment before", regulator_start.lines(state)]

    # Stop the segment once VREG_OK has risen, or at its stop time
    lines += ["", ".control"]
    if segment.end is None:
        lines.append(f"stop when v(watch) > {setup.vdd / 2:.6g}")
    lines.append(f"tran {segment.max_step / 10:g} {stop - start:.12g} 0 {segment.max_step:g}")
    columns = " v(ckv)" if segment.ring else ""
    lines += [f"wrdata {table} v(vdd) v(vreg) v(vreg_ok) v(hold){columns}",
              "let state_time = time[length(time)-1]",
              "print state_time"]
    for index, node in enumerate(nodes):
        lines += [f"let state_{index} = v({node})[length(time)-1]", f"print state_{index}"]
    lines += [".endc", ".end"]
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


def simulate(setup, ramp, current, name, start, stop, segment, release=None, state=None):
    """One segment, its table from start and the state at its end."""
    table = f"{name}.txt"
    (setup.folder / table).unlink(missing_ok=True)
    nodes = state_nodes(setup.netlist)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    values = spice.run(deck(setup, ramp, current, table, start, stop, segment, release, state, nodes),
                       setup.folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    end, final = state_of(values, nodes)
    if segment.end is None and start + end >= stop * (1 - 1e-9):
        raise MeasurementError(f"{name}: VREG_OK did not rise by {stop * 1e6:.4g} us")
    t, table_values = read_waveforms(setup.folder / table, 5 if segment.ring else 4, end * (1 - 1e-6))

    # Take the segment's end from the table, because ngspice prints the state's time to
    # 7 digits only
    if abs(t[-1] - end) > 1e-15 + 1e-6 * end:
        raise MeasurementError(f"{name}: the table ends at {t[-1]:.9g} s, the state at {end:.9g} s")
    end = float(t[-1])
    print(f"{name}: {t.size} time points from {start * 1e6:.4g} to {(start + end) * 1e6:.4g} us, "
          f"{segment.max_step * 1e9:g} ns largest step, ngspice CPU {cpu:.0f} s", flush=True)
    return (start, t, table_values), start + end, final


def segment_stop(ramp, segment, stop):
    if segment.end is None:
        return ramp.rise + RING_LIMIT if segment.ring else stop
    return min(segment.end * ramp.rise, stop)


def run_ramp(setup, ramp, current, gain):
    """Start-up, HOLD's release and the drift after it, for one ramp."""
    # Run with HOLD high to find VREG_OK and the release
    stop = ramp.rise + ramp.search
    parts, start, state, handover = [], 0.0, None, None
    for index, segment in enumerate(ramp.segments):
        part, start, state = simulate(setup, ramp, current, f"startup_{ramp.name}_hold{index}", start,
                                      segment_stop(ramp, segment, stop), segment, state=state)
        parts.append(part)
        if segment.ring:
            edges = measure.crossings(part[1], part[2][:, 4], setup.vdd / 2)
            if edges.size < 20:
                raise MeasurementError(f"{ramp.name}: the ring gave only {edges.size} CKV edges")
            print(f"{ramp.name}: ring started, {edges.size} CKV edges before the handover", flush=True)
        if segment.end is None:
            handover = (len(parts), start, state)
    if handover is None:
        raise MeasurementError(f"{ramp.name}: no segment ends at VREG_OK")
    t, values = joined([(s, x, v[:, :4]) for s, x, v in parts])
    first = evaluate(t, values[:, 0], values[:, 1], values[:, 2], setup.vdd)
    times, rates = readings(t, values[:, 1], first.rise_s, gain)
    found = release_time(times, rates)
    if found is None:
        raise MeasurementError(f"{ramp.name}: no two readings agreed within {AGREEMENT / 1e6:g} MHz "
                               f"in the {len(times)} after VREG_OK")
    release = found + ACTION_DELAY
    count = int(np.searchsorted(times, found)) + 1
    steps = " ".join(f"{step / 1e6:+.3f}" for step in np.diff(rates[:count])[-4:])
    print(f"{ramp.name}: VREG_OK at {first.rise_s * 1e6:.4g} us, agreement at reading {count}, rate steps "
          f"before it {steps} MHz, HOLD released at {release * 1e6:.4g} us", flush=True)

    # Run again from the handover with HOLD dropped at the release
    count, start, state = handover
    if release <= start:
        raise MeasurementError(f"{ramp.name}: the release at {release * 1e6:.4g} us comes before the handover")
    part, _, _ = simulate(setup, ramp, current, f"startup_{ramp.name}", start, release + DRIFT_WINDOW + 0.5e-6,
                          ramp.segments[-1], release, state)
    t, values = joined([(s, x, v[:, :4]) for s, x, v in parts[:count]] + [part])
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
        print(f"startup: ring current {current * 1e3:.4f} mA at code {CODE[0]}/{CODE[1]}, ngspice CPU "
              f"{cpu_since(before):.0f} s", flush=True)
        mark = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        gain = ring_sensitivity(setup)
        print(f"startup: sensitivity runs, ngspice CPU {cpu_since(mark):.0f} s", flush=True)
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
            if any(segment.ring for segment in ramp.segments):
                print(f"{ramp.name}: ring on transistors until VREG_OK, then its measured current", flush=True)
            else:
                print(f"{ramp.name}: ring replaced by its measured current {current * 1e3:.4f} mA", flush=True)
            mark = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            results[ramp.name], releases[ramp.name] = run_ramp(setup, ramp, current, gain)
            print(f"{ramp.name}: ngspice CPU {cpu_since(mark):.0f} s", flush=True)
        cpu = cpu_since(before)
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
