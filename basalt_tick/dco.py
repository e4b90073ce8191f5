"""DCO frequency runs"""
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, mismatch, regulator_start, spice

COARSE_BITS = 6
FINE_BITS = 9
COARSE_MAX = 2 ** COARSE_BITS - 1
FINE_MAX = 2 ** FINE_BITS - 1
FINE_MID = 256
PORTS = (["VREG", "VDD", "VSS"] + [f"COARSE{i}" for i in range(COARSE_BITS)]
         + [f"FINE{i}" for i in range(FINE_BITS)] + ["CKV"])
VREG_RATIO = 0.786


# Coarse LSB in fine LSBs, as designed. Used only to predict periods for the windows.
COARSE_WEIGHT = 290

# Output fins of each code line's driver. The heavy coarse lines get the drive that
# a synthesised buffer would have, so that a code step settles well inside the settle time.
DRIVER_FINS = {f"COARSE{i}": 3 * 2 ** max(i - 1, 0) for i in range(COARSE_BITS)}
DRIVER_FINS |= {f"FINE{i}": 3 for i in range(FINE_BITS)}


# Logic-type inverter pair that drives one code line in the loop and supply decks
# 3 input fins: a kit INVx1. The output has the DCO's code-line drive (DRIVER_FINS).
CODE_DRIVER = [
    ".subckt code_driver IN OUT VDD VSS nout=3",
    "Nn1 mid IN VSS VSS nmos_rvt l=20n nfin=3",
    "Np1 mid IN VDD VDD pmos_rvt l=20n nfin=3",
    "Nn2 OUT mid VSS VSS nmos_rvt l=20n nfin={nout}",
    "Np2 OUT mid VDD VDD pmos_rvt l=20n nfin={nout}",
    "C1 mid VSS {cwire}",
    "C2 OUT VSS {cwire}",
    ".ends",
]


class MeasurementError(RuntimeError):
    pass


@dataclass
class RunOptions:
    """VDD shift (V), shift of the source's VREG (V), mismatch alter lines of one run, and
    the regulator's (node, voltage) pairs solved at those alters, held in its operating point."""
    vdd_shift: float = 0.0
    vreg_shift: float = 0.0
    alters: tuple = ()
    nodeset: tuple = ()


@dataclass
class Timing:
    start: float = 1.0e-9
    settle: float = 0.6e-9
    window: float = 0.6e-9
    blind_window: float = 4e-9
    cycles: float = 2.5
    edge: float = 20e-12
    max_step: float = 3.5e-12
    points: int = 50

    def step(self, periods=None):
        """Largest time step: points a cycle at the fastest predicted code, 2 ps without a prediction."""
        if periods is None:
            return min(self.max_step, 2e-12)
        return min(self.max_step, round(min(periods) / self.points, 13))


# The operating point of regulator and DCO at the fast corner, and now and then a
# step in its transient, converge or not on changes as small as the fourth digit of
# the preload. A failed run is retried with a lower shunt resistance, then with a
# smaller time step, then also without the preload, and last, where the deck holds the
# regulator, with the first shunt again and no preload. Every attempt of a deck with
# the regulator holds its solved state in the operating point: the state solved alone,
# or a seeded run's own, because with mismatch the operating point of regulator and
# DCO at ff failed from the default start and from a nodeset, and each failed attempt
# costs a full gmin and source stepping. Each attempt is (shunt resistance, preload
# scale, time step scale, whether it needs the regulator in the deck).
FAILURES = ("operating point could not be simulated", "Timestep too small")
ATTEMPTS = ((1e12, 1.0, 1.0, False), (5e11, 1.0, 1.0, False), (5e11, 1.0, 0.9, False), (5e11, 0.0, 0.9, False),
            (1e12, 0.0, 0.9, True))

# Load of the regulator solved alone for a nodeset, about the ring's running current
NODESET_LOAD = 2e-3

# Extra settle time after opening half the coarse bank
PLATE_SETTLE = 4e-9

# Times are kept on a 10 ps grid. A stop time off the grid has ended runs with
# "timestep too small" on the very last step.
GRID = 10e-12

# Codes share a transient while their own steps lie within this ratio
STEP_SHARE = 1.1


class Schedule:
    """Code change times and measurement windows of one transient.

    Each slot holds its code for the settle time and then for a window of at least
    timing.window, stretched to timing.cycles of the slot's predicted period. Without
    a prediction every window is timing.blind_window, long enough for two periods of
    the slowest code at the slow corner. A slot that opens coarse switches settles
    longer, in proportion to the capacitance opened.
    """

    def __init__(self, timing, codes, periods=None):
        codes = [check_code(code) for code in codes]
        if not codes:
            raise ValueError("a schedule needs at least one code")
        if periods is not None and len(periods) != len(codes):
            raise ValueError(f"{len(periods)} predicted periods for {len(codes)} codes")
        self.timing = timing
        self.step = timing.step(periods)
        self.changes = []
        self.windows = []
        now = 0.0
        for slot, code in enumerate(codes):
            self.changes.append(now)
            settle = timing.start if slot == 0 else plate_settle(codes[slot - 1], code)
            begin = now + GRID * np.ceil((timing.settle + settle) / GRID - 1e-6)
            if periods is None:
                length = timing.blind_window
            else:
                length = max(timing.window, timing.cycles * float(periods[slot]))
            length = GRID * np.ceil(length / GRID - 1e-6)
            self.windows.append((begin, begin + length))
            now = begin + length
        self.stop = now


def plate_settle(before, after):
    """Extra settle time after a code change that opens coarse switches.

    An opened plate starts at 0 V and its hold device charges it to VDD with a time
    constant of about 0.5 ns, so 4 ns for half the bank leaves a wide margin.
    """
    opened = before[0] & ~after[0]
    return PLATE_SETTLE * opened / (2 ** (COARSE_BITS - 1) - 1)


@dataclass
class Sweep:
    codes: list
    frequency: np.ndarray
    current: np.ndarray
    cpu_s: float
    start_current: float = 0.0


@dataclass
class Location:
    coarse: int
    fine: int
    gain_hz: float
    frequency: float
    table: list = field(default_factory=list)
    cpu_s: float = 0.0
    current: float = 0.0


def series(values, name, minimum):
    """A one-dimensional array of finite numbers with at least minimum entries."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def check_code(code):
    try:
        coarse, fine = code
    except (TypeError, ValueError):
        raise ValueError(f"code {code!r} is not a (coarse, fine) pair") from None
    for value, top, name in ((coarse, COARSE_MAX, "coarse"), (fine, FINE_MAX, "fine")):
        try:
            whole = float(value).is_integer()
        except (TypeError, ValueError):
            whole = False
        if isinstance(value, bool) or not whole or not 0 <= value <= top:
            raise ValueError(f"{name} code {value!r} is not an integer in 0 to {top}")
    return int(coarse), int(fine)


def bit_levels(codes):
    """Logic level of each code port in each slot."""
    codes = [check_code(code) for code in codes]
    levels = {}
    for i in range(COARSE_BITS):
        levels[f"COARSE{i}"] = [(coarse >> i) & 1 for coarse, _ in codes]
    for i in range(FINE_BITS):
        levels[f"FINE{i}"] = [(fine >> i) & 1 for _, fine in codes]
    return levels


def pwl(levels, schedule, vdd):
    """PWL points of one code line, with an edge centred on each slot change."""
    edge = schedule.timing.edge
    points = [(0.0, levels[0] * vdd)]
    for slot in range(1, len(levels)):
        if levels[slot] != levels[slot - 1]:
            middle = schedule.changes[slot]
            points.append((middle - edge / 2, levels[slot - 1] * vdd))
            points.append((middle + edge / 2, levels[slot] * vdd))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def has_subckt(netlist_text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\b", netlist_text, re.I | re.M) is not None


def deck(setup, codes, schedule, table_name, vreg_source=False, preload=0.0, shunt=1e12, options=None,
         nodeset=None, hold=False):
    """Transient deck that steps the DCO through codes, one slot each.

    preload (A) is fed into VREG at the operating point, or drawn from it when
    negative, and removed as the ring starts. It makes up the difference between the
    DCO's current at its metastable operating point and its running current, so that
    the regulator starts at its running load. options (a RunOptions) moves VDD or the
    source's VREG and adds mismatch.
    """
    options = options or RunOptions()
    netlist_text = Path(setup.netlist).read_text()
    if not has_subckt(netlist_text, "dco"):
        raise spice.SimulationError(f"no dco subcircuit in {setup.netlist}")
    if not vreg_source and not has_subckt(netlist_text, "regulator"):
        raise spice.SimulationError(f"no regulator subcircuit in {setup.netlist}")
    levels = bit_levels(codes)
    step = schedule.step

    lines = [
        "* DCO code sweep",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "",
        "* The operating point of regulator and DCO together fails at the fast corner",
        "* without a shunt conductance on every node (1 pA at 1 V). Breakpoints closer",
        "* than 1 fs count as reached, because a step cut to the last bit short of a",
        "* PWL corner has ended runs with \"timestep too small\".",
        f".options method=trap rshunt={shunt:g} minbreak=1e-15",
        "",
        "* Logic-type inverter pair",
        ".subckt code_driver IN OUT VDD VSS nout=3",
        "Nn1 mid IN VSS VSS nmos_rvt l=20n nfin=3",
        "Np1 mid IN VDD VDD pmos_rvt l=20n nfin=3",
        "Nn2 OUT mid VSS VSS nmos_rvt l=20n nfin={nout}",
        "Np2 OUT mid VDD VDD pmos_rvt l=20n nfin={nout}",
        "C1 mid VSS {cwire}",
        ".ends",
        "",
        "* Supplies",
        f"Vdd vdd 0 {{vdd+{options.vdd_shift:g}}}",
    ]
    if vreg_source:
        lines += [f"Vreg vreg_source 0 {{{VREG_RATIO}*vdd+{options.vreg_shift:g}}}", "Rreg vreg_source vreg 2"]
    else:
        lines += ["Xregulator vdd 0 0 vreg vreg_ok 0 regulator", "Cok vreg_ok 0 {2*cwire}"]
        if nodeset:
            lines += [(".ic " if hold else ".nodeset ")
                      + " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items())]
    lines += ["Vmeter vreg vreg_dco 0"]
    if preload:
        lines += [f"Ipreload vdd vreg PWL(0 {preload:.6g} 20p {preload:.6g} 100p 0)"]
    lines += ["", "* Code lines"]
    for port, values in levels.items():
        net = port.lower()
        lines.append(f"Vs_{net} s_{net} 0 PWL({pwl(values, schedule, setup.vdd)})")
        lines.append(f"Xd_{net} s_{net} {net} vdd 0 code_driver nout={DRIVER_FINS[port]}")
        lines.append(f"Cw_{net} {net} 0 {{cwire}}")
    nets = {"VREG": "vreg_dco", "VDD": "vdd", "VSS": "0", "CKV": "ckv"} | {port: port.lower() for port in levels}
    lines += [
        "",
        "* DCO",
        "Xdco " + " ".join(nets[port] for port in PORTS) + " dco",
        "",
        "* CKV load of about 12 fF: TDC buffer, counter and driver inputs",
        "Nload_n ckv_load ckv 0 0 nmos_lvt l=20n nfin=4",
        "Nload_p ckv_load ckv vdd vdd pmos_lvt l=20n nfin=4",
        "Cload ckv 0 {10f*cfac}",
        "Cw_load ckv_load 0 {cwire}",
        "",
        "* Start the ring from a kicked node",
        start_conditions("xdco", codes[0], VREG_RATIO * setup.vdd),
        f".tran {step:g} {schedule.stop:.9g} 0 {step:g}",
        ".control",
        *options.alters,
        "run",
        f"wrdata {table_name} v(ckv) i(vmeter) v(vreg_dco)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_conditions(instance, code, vreg, kick=True):
    """Lines that kick the ring from its metastable operating point.

    The operating point leaves the ring near VREG/2, and a small NMOS pulls ring1
    low for 40 ps to start it. Holding a ring node with .ic instead made the
    operating point of regulator and DCO fail at the fast corner. Without the kick,
    the caller holds every node of the ring at a state solved with ring1 forced low,
    and the ring starts from it at once. The open bank plates need no condition,
    because their hold devices set them in the operating point.
    """
    check_code(code)
    tag = re.sub(r"\W", "_", instance)
    if not kick:
        return ""
    return "\n".join([f"N{tag}_kick {instance}.ring1 {tag}_kick 0 0 nmos_lvt l=20n nfin=4",
                      f"V{tag}_kick {tag}_kick 0 PWL(0 0 10p 0 20p {{vdd}} 50p {{vdd}} 60p 0)"])


def fine_plates(fine):
    """Plate node of each fine element and whether its switch is closed."""
    segments = fine >> 7
    plates = [(f"f{bit}", bool((fine >> bit) & 1)) for bit in range(7)]
    plates += [(f"u{segment}", segments >= segment) for segment in (1, 2, 3)]
    return plates


def window_frequency(t, v, level, begin, end):
    """Mean frequency of the rising crossings of v inside [begin, end], and those crossings."""
    edges = measure.crossings(t, v, level)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} rising edge(s) between {begin:.4g} s and {end:.4g} s, "
                               "at least 2 needed")
    return (inside.size - 1) / (inside[-1] - inside[0]), inside


def window_mean(t, v, begin, end):
    """Time average of v over [begin, end], trapezoidal on the simulator's own steps."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not end > begin or t[0] > begin or t[-1] < end:
        raise MeasurementError(f"window {begin:.4g} to {end:.4g} s lies outside the run")
    inside = (t > begin) & (t < end)
    grid = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (end - begin))


def slot_figures(t, ckv, current, level, schedule):
    """Frequency and mean VREG current in each slot's window, current over whole periods."""
    slots = len(schedule.windows)
    frequency = np.empty(slots)
    supply = np.empty(slots)
    for slot, (begin, end) in enumerate(schedule.windows):
        frequency[slot], edges = window_frequency(t, ckv, level, begin, end)
        supply[slot] = window_mean(t, current, edges[0], edges[-1])
    return frequency, supply


def unique_times(t, values):
    """Drop repeated time points, which ngspice writes at breakpoints, keeping the last."""
    t = np.asarray(t, dtype=float)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards in the table")
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], np.asarray(values)[keep]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_groups(timing, periods, count):
    """Consecutive runs of codes, as (first, end) index pairs, that share one time step.

    Each code's own step is its predicted period over timing.points, and a run keeps
    every member's own step within STEP_SHARE of the run's step, which is the
    smallest of them. Without predicted periods every code shares one run.
    """
    if count < 1:
        raise ValueError("no codes to group")
    if periods is None:
        return [(0, count)]
    if len(periods) != count:
        raise ValueError(f"{len(periods)} predicted periods for {count} codes")
    steps = [timing.step([period]) for period in periods]
    groups, first = [], 0
    for index in range(1, count):
        members = steps[first:index + 1]
        if max(members) > STEP_SHARE * min(members):
            groups.append((first, index))
            first = index
    groups.append((first, count))
    return groups


def sweep(setup, folder, codes, name="dco_sweep", periods=None, timing=None, vreg_source=False, preload=0.0,
          options=None):
    """Run codes and return the frequency and VREG current of each.

    Codes run in order, in one transient for each run of codes whose own time
    steps agree (step_groups), so a slow code does not take the fastest code's step.
    """
    timing = timing or Timing()
    codes = [check_code(code) for code in codes]
    if not codes:
        raise ValueError("no codes to run")
    groups = step_groups(timing, periods, len(codes))
    frequency, current, cpu, start_current = [], [], 0.0, None
    for index, (first, end) in enumerate(groups):
        part = name if len(groups) == 1 else f"{name}_{index + 1}"
        schedule = Schedule(timing, codes[first:end], None if periods is None else periods[first:end])
        t, values, seconds = simulate(setup, folder, codes[first:end], schedule, part, vreg_source, preload,
                                      options)

        # The meter carries the VREG current into the DCO, so it reads positive
        slot_frequency, slot_current = slot_figures(t, values[:, 0], values[:, 1], setup.vdd / 2, schedule)
        frequency.append(slot_frequency)
        current.append(slot_current)
        cpu += seconds
        if start_current is None:
            start_current = float(values[0, 1])
        print(f"{part}: {end - first} codes in {schedule.stop * 1e9:.0f} ns at {schedule.step * 1e12:.2f} ps "
              f"steps, {slot_frequency.min() / 1e9:.3f} to {slot_frequency.max() / 1e9:.3f} GHz, CPU {seconds:.0f} s",
              flush=True)
    return Sweep(codes, np.concatenate(frequency), np.concatenate(current), cpu, start_current)


def simulate(setup, folder, codes, schedule, name, vreg_source=False, preload=0.0, options=None):
    """Run one schedule, with retries on the known convergence failures, and return its table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = f"{name}.txt"
    (folder / table).unlink(missing_ok=True)
    before = child_cpu()
    step = schedule.step
    seeded = dict(options.nodeset) if options and options.nodeset else None

    # Hold the regulator at its state solved alone from the first attempt, because its
    # operating point with HOLD low failed in the search through the reference node
    if seeded is None and not vreg_source:
        seeded = regulator_nodeset(setup, folder, name)
    attempts = [entry for entry in ATTEMPTS if not (entry[3] and vreg_source)]
    for attempt, (shunt, preload_scale, step_scale, _) in enumerate(attempts):
        schedule.step = round(step * step_scale, 13)
        try:
            spice.run(deck(setup, codes, schedule, table, vreg_source, preload * preload_scale, shunt, options,
                           seeded, hold=seeded is not None), folder, name)
            break
        except spice.SimulationError:
            log = (folder / f"{name}.log").read_text(errors="replace")
            if not any(failure in log for failure in FAILURES) or attempt == len(attempts) - 1:
                raise
            shunt, preload_scale, step_scale, _ = attempts[attempt + 1]
            print(f"{name}: run failed to converge, retrying with a {shunt:g} ohm shunt, preload "
                  f"x{preload_scale:g}, time step x{step_scale:g}", flush=True)
    cpu = child_cpu() - before
    t, values = spice.read_table(folder / table, columns=3)
    t, values = unique_times(t, values)
    if t[-1] < schedule.stop * (1 - 1e-6):
        raise MeasurementError(f"{name}: run stopped at {t[-1]:.4g} s of {schedule.stop:.4g} s")
    return t, values, cpu


# Creep windows after a code step, and the settled run before it
CREEP_BEFORE = 5e-9
CREEP_EARLY = 5e-9
CREEP_LATE = 30e-9
CREEP_WINDOW = 4e-9
CREEP_STEP = 2e-12


class StepSchedule:
    """One code step after CREEP_BEFORE, with an early and a late window after it."""

    def __init__(self, timing=None, step=CREEP_STEP):
        self.timing = timing or Timing()
        self.step = step
        change = GRID * np.ceil((self.timing.start + CREEP_BEFORE) / GRID - 1e-6)
        self.changes = [0.0, change]
        self.windows = [(change + CREEP_EARLY, change + CREEP_EARLY + CREEP_WINDOW),
                        (change + CREEP_LATE - CREEP_WINDOW, change + CREEP_LATE)]
        self.stop = change + CREEP_LATE + GRID


@dataclass
class Creep:
    """Frequency (Hz) and mean VREG (V) in the early and the late window after a code step."""
    early: float
    late: float
    vreg_early: float
    vreg_late: float
    cpu_s: float


def creep(setup, folder, before, after, name="dco_creep", vreg_source=False, preload=0.0, options=None):
    """Frequency and VREG in the early and the late window after one code step."""
    codes = [check_code(before), check_code(after)]
    schedule = StepSchedule()
    t, values, cpu = simulate(setup, folder, codes, schedule, name, vreg_source, preload, options)
    # Average VREG over whole periods, because its ripple would bias a partial one
    (early, early_edges), (late, late_edges) = (window_frequency(t, values[:, 0], setup.vdd / 2, begin, end)
                                                for begin, end in schedule.windows)
    vreg_early, vreg_late = (window_mean(t, values[:, 2], edges[0], edges[-1])
                             for edges in (early_edges, late_edges))
    print(f"{name}: {codes[0]} to {codes[1]}, {early / 1e9:.6f} GHz at 5 ns and {late / 1e9:.6f} GHz "
          f"at 30 ns, VREG {vreg_early * 1e3:.3f} and {vreg_late * 1e3:.3f} mV, CPU {cpu:.0f} s", flush=True)
    return Creep(early, late, vreg_early, vreg_late, cpu)


def creep_steps(early, late, fine_step):
    """Frequency change from the early to the late window, in fine steps."""
    early, late, fine_step = (float(series([value], name, 1)[0])
                              for value, name in ((early, "early"), (late, "late"), (fine_step, "fine step")))
    if not fine_step > 0:
        raise ValueError(f"fine step {fine_step!r} is not positive")
    return (late - early) / fine_step


def supply_sensitivity(low, high, low_vdd, high_vdd):
    """Frequency change per volt of VDD between two runs, in Hz per V."""
    low, high, low_vdd, high_vdd = (float(series([value], "value", 1)[0])
                                    for value in (low, high, low_vdd, high_vdd))
    if not high_vdd > low_vdd:
        raise ValueError(f"VDD {high_vdd!r} is not above {low_vdd!r}")
    return (high - low) / (high_vdd - low_vdd)


def seed_spread(vreg):
    """Seeds of the lowest and highest VREG and three sigma of VREG, from {seed: VREG}."""
    if len(vreg) < 2:
        raise ValueError(f"{len(vreg)} seed(s), at least 2 needed")
    seeds = sorted(vreg)
    values = series([vreg[seed] for seed in seeds], "VREG", 2)
    low = seeds[int(values.argmin())]
    high = seeds[int(values.argmax())]
    return low, high, 3 * float(np.std(values, ddof=1))


def regulator_state(setup, folder, load, name, vdd_shift=0.0):
    """The regulator's nodes solved alone at a DC load (A) and a VDD shift (V), as (node, voltage) pairs."""
    return tuple(regulator_start.solve(setup, folder, load, name, vdd_shift=vdd_shift).items())


def regulator_nodeset(setup, folder, name):
    """The regulator's node voltages, solved alone with NODESET_LOAD, for a .nodeset."""
    return regulator_start.solve(setup, folder, NODESET_LOAD, f"{name}_nodeset")


def vreg_points(setup, folder, load, seeds, name="dco_vreg", states=None):
    """VREG at the operating point without mismatch and at each seed, in V.

    The regulator on transistors carries the running DCO's current (load, A) as a DC
    load, because the DCO's devices move VREG only through this current. Each seed is
    solved alone as its own operating point. Returns (VREG without mismatch, {seed: VREG}, CPU s). A states dict,
    when given, receives each seed's regulator nodes, and those without mismatch as
    seed 0.
    """
    folder = Path(folder)
    netlist = Path(setup.netlist).read_text()
    if not has_subckt(netlist, "regulator"):
        raise spice.SimulationError(f"no regulator subcircuit in {setup.netlist}")
    names = mismatch.devices(netlist, "regulator", "xregulator")
    sigma = setup.param("sigvt")
    before = child_cpu()

    # Solve the regulator without mismatch and at each seed
    state = regulator_start.solve(setup, folder, load, f"{name}_nominal")
    vreg = {}
    for seed in seeds:
        solved = regulator_start.solve(setup, folder, load, f"{name}_seed{seed}", mismatch.alters(names, sigma, seed))
        vreg[seed] = solved["vreg"]
        if states is not None:
            states[seed] = solved
        print(f"{name}: seed {seed}, VREG {vreg[seed] * 1e3:.2f} mV", flush=True)
    if states is not None:
        states[0] = state
    cpu = child_cpu() - before
    print(f"{name}: {len(seeds)} seeds at {len(names)} devices, {load * 1e3:.3f} mA load, CPU {cpu:.0f} s",
          flush=True)
    return state["vreg"], vreg, cpu


@dataclass
class Span:
    """Frequencies at the two ends of the code range, for predicting periods, and the
    current that makes up the DCO's operating-point current to its running current."""
    top: float
    bottom: float
    preload: float = 0.0

    def fraction(self, code):
        coarse, fine = check_code(code)
        return (coarse * COARSE_WEIGHT + fine) / (COARSE_MAX * COARSE_WEIGHT + FINE_MAX)

    def period(self, code):
        """Period taken as linear in the switched capacitance between the two ends."""
        return 1 / self.top + (1 / self.bottom - 1 / self.top) * self.fraction(code)

    def code_fraction(self, frequency):
        return (1 / frequency - 1 / self.top) / (1 / self.bottom - 1 / self.top)


def span(setup, folder, timing=None, vreg_source=False):
    """Measure codes 0/0 and 63/511, with windows long enough for the slowest corner."""
    result = sweep(setup, folder, [(0, 0), (COARSE_MAX, FINE_MAX)], "dco_span", None, timing, vreg_source)
    top, bottom = (float(f) for f in result.frequency)
    if not top > bottom:
        raise MeasurementError(f"code 0/0 runs at {top / 1e9:.4g} GHz, not above 63/511 "
                               f"at {bottom / 1e9:.4g} GHz")
    preload = 0.0 if vreg_source else result.start_current - float(np.mean(result.current))
    return Span(top, bottom, preload), result.cpu_s


def frequencies(setup, folder, codes, timing=None, vreg_source=False, ends=None):
    """Measured frequency in Hz of each (coarse, fine) code, from one transient.

    Without ends (a Span) every window is long enough for the slowest code, so a
    long list is cheaper after a span run.
    """
    periods = None if ends is None else [ends.period(code) for code in codes]
    preload = 0.0 if ends is None else ends.preload
    return sweep(setup, folder, codes, "dco_codes", periods, timing, vreg_source, preload).frequency


def band_sweep_codes():
    """Fine 0 and 511 at every band, ordered so that each step moves one bank only."""
    codes = []
    for band in range(COARSE_MAX + 1):
        ends = (0, FINE_MAX) if band % 2 == 0 else (FINE_MAX, 0)
        codes += [(band, fine) for fine in ends]
    return codes


def band_edges(codes, frequency):
    """Top (fine 0) and bottom (fine 511) frequency of each band, from a band sweep."""
    if len(codes) != len(frequency):
        raise ValueError(f"{len(codes)} codes and {len(frequency)} frequencies")
    table = {check_code(code): float(f) for code, f in zip(codes, frequency)}
    top = np.empty(COARSE_MAX + 1)
    bottom = np.empty(COARSE_MAX + 1)
    for band in range(COARSE_MAX + 1):
        if (band, 0) not in table or (band, FINE_MAX) not in table:
            raise MeasurementError(f"band {band} lacks fine 0 or fine {FINE_MAX}")
        top[band] = table[(band, 0)]
        bottom[band] = table[(band, FINE_MAX)]
    return top, bottom


def overlaps(top, bottom):
    """Overlap of each band with the next, lower one, in percent of the band."""
    top = series(top, "top", 2)
    bottom = series(bottom, "bottom", 2)
    if top.size != bottom.size:
        raise ValueError(f"{top.size} band tops and {bottom.size} band bottoms")
    span_hz = top - bottom
    if np.any(span_hz <= 0):
        band = int(np.flatnonzero(span_hz <= 0)[0])
        raise ValueError(f"band {band} does not fall with the fine code")
    return 100 * (top[1:] - bottom[:-1]) / span_hz[:-1]


def nearest_band(top, bottom, target):
    """Band whose fine-range middle lies nearest target."""
    top = series(top, "top", 1)
    bottom = series(bottom, "bottom", 1)
    if top.size != bottom.size:
        raise ValueError(f"{top.size} band tops and {bottom.size} band bottoms")
    return int(np.argmin(np.abs((top + bottom) / 2 - target)))


def fine_code(fine, frequency, target):
    """Fine code for target inside one band's table by linear interpolation, or None outside it."""
    fine = series(fine, "fine", 2)
    frequency = series(frequency, "frequency", 2)
    if fine.size != frequency.size:
        raise ValueError(f"{fine.size} fine codes and {frequency.size} frequencies")
    order = np.argsort(fine)
    fine, frequency = fine[order], frequency[order]
    if np.any(np.diff(fine) <= 0):
        raise ValueError("a fine code repeats")
    if np.any(np.diff(frequency) >= 0):
        raise ValueError("frequency does not fall with the fine code")
    if not frequency[-1] <= target <= frequency[0]:
        return None
    return float(np.interp(target, frequency[::-1], fine[::-1]))


def select(tables, target):
    """Band and fine code that put target nearest the middle of a fine range.

    tables maps a band to (fine codes, frequencies). Returns (band, fine) with the
    fine code unrounded, or None when no band reaches target.
    """
    best = None
    for band, (fine, frequency) in sorted(tables.items()):
        code = fine_code(fine, frequency, target)
        if code is None:
            continue
        distance = abs(code - FINE_MAX / 2)
        if best is None or distance < best[0]:
            best = (distance, band, code)
    return None if best is None else (best[1], best[2])


def predict_band(ends, target):
    """Band that holds target at mid fine code, from the linear capacitance model."""
    fraction = ends.code_fraction(target)
    total = COARSE_MAX * COARSE_WEIGHT + FINE_MAX
    band = (fraction * total - FINE_MID) / COARSE_WEIGHT
    return int(min(max(round(band), 0), COARSE_MAX))


LOCATE_FINE = (0, 128, 256, 384, 511)
LOCAL_SPAN = 32
LOCATE_ROUNDS = 3


def locate(setup, folder, f_target, timing=None, vreg_source=False, ends=None):
    """Band and fine code nearest f_target, the local fine gain and a small table.

    Three short transients: the two ends of the code range (skipped when ends, a
    Span from the same corner, is given), five fine codes on the predicted band and
    its neighbours, and the chosen code with LOCAL_SPAN codes on each side. The
    table holds (fine code, frequency) pairs of the chosen band, and current is the
    VREG current at the centre of the local sweep.
    """
    if isinstance(f_target, bool) or not isinstance(f_target, (int, float)) or not f_target > 0:
        raise ValueError(f"target {f_target!r} is not a positive frequency")
    folder = Path(folder)

    # Predict the band from the two ends
    cpu = 0.0
    if ends is None:
        ends, cpu = span(setup, folder, timing, vreg_source)
    guess = predict_band(ends, f_target)
    print(f"locate: {f_target / 1e9:.4f} GHz predicted in band {guess}", flush=True)

    # Pick the band that centres the target
    # The prediction interpolates between the code range's ends, so it can miss by a band or
    # two. Where every band tried lies on one side of the target, the next bands on the far
    # side are swept too.
    tables = {}
    for round_number in range(LOCATE_ROUNDS):
        candidates = sorted({min(max(guess + step, 0), COARSE_MAX) for step in (-1, 0, 1)} - set(tables))
        if not candidates:
            break
        codes = [(band, fine) for band in candidates for fine in LOCATE_FINE]
        periods = [ends.period(code) for code in codes]
        name = "dco_locate_bands" + (f"_{round_number + 1}" if round_number else "")
        second = sweep(setup, folder, codes, name, periods, timing, vreg_source, ends.preload)
        cpu += second.cpu_s
        tables |= {band: (list(LOCATE_FINE), [float(f) for (b, _), f in zip(codes, second.frequency) if b == band])
                   for band in candidates}
        choice = select(tables, f_target)
        if choice is not None:
            break
        frequencies = [f for _, values in tables.values() for f in values]
        if min(frequencies) > f_target:
            guess = max(tables) + 2
        elif max(frequencies) < f_target:
            guess = min(tables) - 2
        else:
            break
    if choice is None:
        raise MeasurementError(f"no band among {sorted(tables)} reaches {f_target / 1e9:.4f} GHz")
    band, fine = choice

    # Measure the local gain around the chosen code
    centre = int(round(min(max(fine, LOCAL_SPAN), FINE_MAX - LOCAL_SPAN)))
    local = [(band, centre - LOCAL_SPAN), (band, centre), (band, centre + LOCAL_SPAN)]
    third = sweep(setup, folder, local, "dco_locate_local", [ends.period(code) for code in local],
                  timing, vreg_source, ends.preload)
    gain = (third.frequency[2] - third.frequency[0]) / (2 * LOCAL_SPAN)
    if not gain < 0:
        raise MeasurementError(f"fine gain {gain:.4g} Hz per LSB at band {band} is not negative")
    final = int(round(min(max(centre + (f_target - third.frequency[1]) / gain, 0), FINE_MAX)))
    predicted = float(third.frequency[1] + gain * (final - centre))

    # Merge the band's points into one table
    points = dict(zip(tables[band][0], tables[band][1]))
    points |= {code[1]: float(f) for code, f in zip(local, third.frequency)}
    cpu += third.cpu_s
    print(f"locate: band {band} fine {final}, {gain / 1e6:.4f} MHz per LSB, CPU {cpu:.0f} s", flush=True)
    return Location(band, final, float(gain), predicted, sorted(points.items()), cpu, float(third.current[1]))
