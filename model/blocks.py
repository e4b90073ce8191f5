"""Block runs for the loop model"""
import importlib.util
import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from basalt_tick import dco, regulator_start, spice, tdc

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 250e6
TABLE_FINE = (0, 128, 256, 384, 511)
LOAD_MIRROR = 20

# TDC sampling run, as the tdc bench's at 2 GHz
SAMPLE_CKV_HZ = 2.0e9
SAMPLE_SHIFT = -100e-12
SAMPLE_COUNT = 3
SAMPLE_REF_MIN = 1.3e-9

# Retimer decision, bracketed in FREF lead on the carry out of 31
RETIMER_START = 31
RETIMER_BRACKET = (-6e-12, 18e-12)
RETIMER_WIDEN = 24e-12
RETIMER_RESOLUTION = 2e-12
RETIMER_POINTS = 10

# Ring response to VREG, about the supply window's share of VREG
# The windows are long because a 1 ns window reads the frequency to about 100 ppm,
# which is 1% of the fine step over 128 codes.
VREG_OFFSET = 0.027
VREG_SPAN = 128
VREG_WINDOW = 4e-9

# Charge kicks on ring1
KICKS = 48
KICK_SPACING = 4
KICK_CHARGE = 4e-15
KICK_WIDTH = 6e-12
KICK_SETTLE = 0.75
GOLDEN = 0.6180339887
WARM_UP = 6e-9
ISF_STEP = 1.5e-12
VREG_STEP = 0.01
VREG_STEP_RUN = 6e-9
BIAS_POINTS = 32

# Noise fit frequencies
WHITE_HZ = 5e9
FLICKER_HZ = 1e5
REGULATOR_BAND = (1e3, 2e9)


class BlockError(RuntimeError):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass
class DcoTable:
    mid_hz: list
    tables: dict
    current_a: float
    cpu_s: float


def nearest_bands(mid_hz, targets):
    """Band whose mid frequency is nearest each target, with its neighbours."""
    mid_hz = np.asarray(mid_hz, dtype=float)
    bands = set()
    for target in targets:
        centre = int(np.argmin(np.abs(mid_hz - target)))
        bands |= {band for band in (centre - 1, centre, centre + 1) if 0 <= band <= dco.COARSE_MAX}
    return sorted(bands)


def dco_table(setup, folder, targets):
    """Mid-code frequency of every band, and five fine points on the bands near the targets."""
    folder = Path(folder)
    ends, cpu = dco.span(setup, folder)

    # Step every band at mid fine code
    mids = [(band, dco.FINE_MID) for band in range(dco.COARSE_MAX + 1)]
    sweep = dco.sweep(setup, folder, mids, "model_bands", [ends.period(code) for code in mids],
                      preload=ends.preload)
    cpu += sweep.cpu_s
    mid_hz = [float(value) for value in sweep.frequency]
    if np.any(np.diff(mid_hz) >= 0):
        print("model: mid-code frequency does not fall at every band step", flush=True)

    # Run the fine points of the bands in use, in one transient
    used = nearest_bands(mid_hz, targets)
    codes = []
    for index, band in enumerate(used):
        order = TABLE_FINE if index % 2 == 0 else TABLE_FINE[::-1]
        codes += [(band, fine) for fine in order]
    fine_run = dco.sweep(setup, folder, codes, "model_fine", [ends.period(code) for code in codes],
                         preload=ends.preload)
    cpu += fine_run.cpu_s
    tables = {band: sorted((fine, float(hz)) for (b, fine), hz in zip(codes, fine_run.frequency) if b == band)
              for band in used}

    # Keep the mid points of the bands in use from the same run as their tables
    for band, points in tables.items():
        mid_hz[band] = dict(points)[dco.FINE_MID]
    middle = int(np.argmin(np.abs(np.array(fine_run.frequency) - np.mean(targets))))
    return DcoTable(mid_hz, {int(band): points for band, points in tables.items()},
                    float(fine_run.current[middle]), cpu)


def tdc_step(setup, folder):
    before = child_cpu()
    step = tdc.step(setup, folder)
    return float(step), child_cpu() - before


def bench_module(name):
    """A bench script loaded as a module, for its decks and their reading."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    if spec is None or not path.is_file():
        raise BlockError(f"bench {path} is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclass
class Sampling:
    delay_s: float
    step_s: float
    fit_rms_steps: float
    cpu_s: float


def tdc_sampling(setup, folder):
    """TDC sampling instant after FREF at the reference buffer's output, as the tdc bench's sample_delay_ps.

    The reference buffer and the TDC run with CKV at 2 GHz and SAMPLE_COUNT FREF edges,
    each 100 ps earlier against CKV than the one before, and the step fit over the
    words' edges gives the time at which a rising CKV edge lands on tap 0.
    """
    folder = Path(folder)
    bench = bench_module("tdc")
    ckv_period = 1 / SAMPLE_CKV_HZ
    cycles = math.ceil((SAMPLE_REF_MIN - SAMPLE_SHIFT) / ckv_period)
    period = cycles * ckv_period + SAMPLE_SHIFT
    before = child_cpu()
    for table in ("waves.txt", "taps.txt"):
        (folder / table).unlink(missing_ok=True)
    spice.run(bench.deck(setup, ckv_period, period, SAMPLE_COUNT), folder, "model_tdc_sampling")
    try:
        figures = bench.analyse(folder, setup.vdd, ckv_period, period, SAMPLE_COUNT, False)
    except ValueError as error:
        raise BlockError(f"TDC sampling run: {error}") from None
    return sampling_figures(figures, child_cpu() - before)


def sampling_figures(figures, cpu_s):
    """Sampling delay, fitted step and fit residual from the tdc bench's figures."""
    try:
        delay, step, rms = (float(figures[name]) for name in ("sample_delay_ps", "step_ps", "fit_rms_steps"))
    except (KeyError, TypeError, ValueError):
        raise BlockError("the TDC sampling run gave no sampling delay, step and fit residual") from None
    if not all(math.isfinite(value) for value in (delay, step, rms)) or not step > 0:
        raise BlockError(f"the TDC sampling run gave delay {delay} ps and step {step} ps")
    return Sampling(delay * 1e-12, step * 1e-12, rms, cpu_s)


@dataclass
class Decision:
    decision_s: float
    missed_s: float
    taken_s: float
    points: list
    cpu_s: float


def decision(points):
    """Retimer decision from (lead, taken) points: midway between the largest lead of a
    missed edge and the smallest of a taken one.

    The lead is the time from FREF to the CKV edge, negative for an edge before FREF.
    Points that do not bracket the decision, or a missed edge that leads a taken one,
    fail.
    """
    missed = [float(lead) for lead, taken in points if not taken]
    taken = [float(lead) for lead, taken in points if taken]
    if not missed or not taken:
        raise BlockError(f"{len(missed)} missed and {len(taken)} taken edges do not bracket the retimer's decision")
    if not all(math.isfinite(lead) for lead in missed + taken):
        raise BlockError("a retimer point has no lead")
    if max(missed) >= min(taken):
        raise BlockError(f"the retimer missed an edge {max(missed) * 1e12:.1f} ps after FREF and took one "
                         f"{min(taken) * 1e12:.1f} ps after it")
    return (max(missed) + min(taken)) / 2, max(missed), min(taken)


def next_lead(points, resolution=RETIMER_RESOLUTION, widen=RETIMER_WIDEN):
    """Lead to run next, or None once the bracket is narrower than resolution.

    Until both outcomes are seen, the bracket widens away from the side that was
    seen, and then each point halves it.
    """
    missed = [lead for lead, taken in points if not taken]
    taken = [lead for lead, taken in points if taken]
    if not taken:
        return max(missed) + widen
    if not missed:
        return min(taken) - widen
    low, high = max(missed), min(taken)
    if high - low <= resolution:
        return None
    return (low + high) / 2


def retimer_decision(setup, folder):
    """Retimer's decision time after FREF at the reference buffer's output, as in the capture bench's carry part.

    One FREF edge a run, on the carry out of RETIMER_START at 3.15 GHz, with the
    reference buffer and the counter on transistors and the TDC's input stages as
    loads. The first two runs bracket the decision in FREF lead, and each further
    run halves the bracket until it is narrower than RETIMER_RESOLUTION.
    """
    bench = bench_module("capture")
    netlist = Path(setup.netlist).read_text()
    period = 1 / bench.CARRY_FREQUENCY
    edge = bench.CKV_DELAY + bench.CARRY_EDGE * period
    before = child_cpu()
    delay = None
    points = []
    leads = list(RETIMER_BRACKET[::-1])
    while len(points) < RETIMER_POINTS:
        lead = leads.pop(0) if leads else next_lead(points)
        if lead is None:
            break
        if not -period / 2 < lead < period / 2:
            raise BlockError(f"the retimer's bracket reached a lead of {lead * 1e12:.1f} ps")

        # Place the source so that FREF leads the carry edge by lead
        # The first run takes the source's edge time for the carry edge's, and every
        # later run the edge and the buffer delay that the run before measured.
        middle = edge - lead - (delay if delay is not None else bench.REF_EDGE / 5)
        found, edges = bench.carry_point(setup, netlist, RETIMER_START, len(points), middle)
        delay = found.fref - middle
        if edges.size <= bench.CARRY_EDGE:
            raise BlockError("the retimer run has too few CKV edges")
        edge = edges[bench.CARRY_EDGE]
        points.append((float(edge - found.fref), bool(found.counted_edge < edge + period / 2)))
        print(f"model: retimer, FREF {points[-1][0] * 1e12:+.1f} ps before a CKV edge, "
              f"{'taken' if points[-1][1] else 'missed'}", flush=True)
    if next_lead(points) is not None:
        raise BlockError(f"the retimer's bracket is still open after {len(points)} runs")
    middle, missed, taken = decision(points)
    return Decision(middle, missed, taken, points, child_cpu() - before)


@dataclass
class VregResponse:
    code: tuple
    offsets_v: list
    frequency_hz: list
    fine_step_hz: list
    cpu_s: float

    def as_dict(self):
        return {"code": list(self.code), "span": VREG_SPAN, "offsets_v": self.offsets_v,
                "frequency_hz": self.frequency_hz, "fine_step_hz": self.fine_step_hz}


def response_point(low_hz, high_hz, span):
    """Frequency at the middle code and fine step from codes span below and above it.

    The period is taken as linear in the fine code, so the middle's period is the mean
    of the two.
    """
    low_hz, high_hz = float(low_hz), float(high_hz)
    if not (low_hz > 0 and high_hz > 0 and math.isfinite(low_hz) and math.isfinite(high_hz)):
        raise BlockError(f"VREG response frequencies {low_hz} and {high_hz} Hz are not positive")
    if not high_hz < low_hz:
        raise BlockError("the DCO does not slow as the fine code rises in the VREG response run")
    return 2 / (1 / low_hz + 1 / high_hz), (high_hz - low_hz) / (2 * span)


def vreg_response(setup, folder, code, vreg_v, period_s):
    """Frequency and fine step at one code with VREG at its level and VREG_OFFSET either side.

    VREG comes from a source through 2 ohm, set to the regulator's measured level plus
    each offset, and the two codes VREG_SPAN either side of the code run in one
    transient at each level.
    """
    band, fine = dco.check_code(code)
    fine = min(max(fine, VREG_SPAN), dco.FINE_MAX - VREG_SPAN)
    codes = [(band, fine - VREG_SPAN), (band, fine + VREG_SPAN)]
    centre = vreg_v - dco.VREG_RATIO * setup.vdd
    offsets = [-VREG_OFFSET, 0.0, VREG_OFFSET]
    frequency, steps, cpu = [], [], 0.0
    for index, offset in enumerate(offsets):
        run = dco.sweep(setup, folder, codes, f"model_vreg_response_{index}", [period_s] * 2,
                        timing=dco.Timing(window=VREG_WINDOW), vreg_source=True,
                        options=dco.RunOptions(vreg_shift=centre + offset))
        cpu += run.cpu_s
        middle, step = response_point(run.frequency[0], run.frequency[1], VREG_SPAN)
        frequency.append(float(middle))
        steps.append(float(step))
        print(f"model: VREG {(vreg_v + offset) * 1e3:.1f} mV, code {band}/{fine}: {middle / 1e9:.5f} GHz, "
              f"fine step {step / 1e3:.2f} kHz", flush=True)
    return VregResponse((band, fine), offsets, frequency, steps, cpu)


def load_bias(current_a):
    return [f"Iload_ref 0 load_ref {current_a / LOAD_MIRROR:.6g}",
            "Nload_ref load_ref load_ref 0 0 nmos_lvt l=40n nfin=10"]


def load_gate(setup, folder, current_a):
    """Gate voltage of the current-mirror load, from its reference branch alone."""
    lines = ["* Load mirror gate", f".include {setup.header}", *load_bias(current_a),
             ".control", "op", "let load_gate = v(load_ref)", "print load_gate", ".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", folder, "model_load_gate", expect=["load_gate"])
    return float(values["load_gate"])


def load_lines(current_a):
    """Current-mirror load, so the regulator sees a constant current with almost no conductance."""
    return load_bias(current_a) + [f"Nload vreg load_ref 0 0 nmos_lvt l=40n nfin={10 * LOAD_MIRROR}"]


def regulator_deck(setup, current_a, analysis, output, start=""):
    lines = [f"* Regulator {analysis} at {setup.corner}",
             f".include {setup.header}",
             f".include {setup.netlist}",
             ".options method=trap",
             f"Vdd vdd 0 dc {setup.vdd:g} ac 1",
             "Vpd pd 0 0",
             "Xregulator vdd pd 0 vreg vreg_ok 0 regulator",
             "Cw_vreg_ok vreg_ok 0 {cwire}",
             *load_lines(current_a),
             start.rstrip(),
             ".control",
             "set num_threads=1",
             "op",
             "let vreg_dc = v(vreg)",
             "print vreg_dc"]
    if analysis == "ac":
        lines += ["ac dec 20 1 1e9", f"wrdata {output} v(vreg)"]
    else:
        lines += [f"noise v(vreg) vdd dec 20 {REGULATOR_BAND[0]:g} {REGULATOR_BAND[1]:g}", "setplot noise1",
                  f"wrdata {output} onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Regulator:
    vreg_v: float
    dc_gain: float
    rejection_db: float
    noise_hz: list
    noise_v: list
    cpu_s: float


def complex_at(freq, values, target):
    """Complex value at target, interpolated on log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise BlockError(f"{target:g} Hz lies outside the sweep")
    axis = np.log10(freq)
    magnitude = np.interp(np.log10(target), axis, np.log10(np.abs(values)))
    phase = np.interp(np.log10(target), axis, np.unwrap(np.angle(values)))
    return 10 ** magnitude * np.exp(1j * phase)


def regulator(setup, folder, current_a):
    """VREG level, supply transfer at dc and 100 MHz, and output noise, with the DCO's current as load."""
    folder = Path(folder)
    before = child_cpu()
    for name in ("model_psrr.txt", "model_vreg_noise.txt"):
        (folder / name).unlink(missing_ok=True)

    # Start from the regulator solved alone under the same current
    # The mirror's gate goes into the nodeset too, because without it the operating
    # point still went to gmin stepping. It is solved apart, because beside the
    # regulator it made the regulator's own search fail at ff.
    state = regulator_start.solve(setup, folder, current_a, "model_regulator_alone")
    state["load_ref"] = load_gate(setup, folder, current_a)
    start = regulator_start.lines(state, ".nodeset")

    values = spice.run(regulator_deck(setup, current_a, "ac", "model_psrr.txt", start), folder, "model_psrr",
                       expect=["vreg_dc"])
    data = np.loadtxt(folder / "model_psrr.txt", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise BlockError("the regulator's AC table is garbled")
    freq, transfer = data[:, 0], data[:, 1] + 1j * data[:, 2]
    spice.run(regulator_deck(setup, current_a, "noise", "model_vreg_noise.txt", start), folder,
              "model_vreg_noise", expect=["vreg_dc"])
    noise_hz, noise = spice.read_table(folder / "model_vreg_noise.txt", columns=1)
    at_100 = complex_at(freq, transfer, 100e6)
    return Regulator(float(values["vreg_dc"]), float(np.abs(transfer[0])), float(-20 * np.log10(abs(at_100))),
                     [float(f) for f in noise_hz], [float(v) for v in noise[:, 0]], child_cpu() - before)


def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick times spread over the cycle by the golden ratio, spacing cycles apart on average."""
    return [start + period * (k * spacing + (k * GOLDEN) % 1.0) for k in range(kicks)]


def isf_deck(setup, code, vreg, kicks, step_at, stop, table):
    coarse, fine = dco.check_code(code)
    levels = {f"coarse{i}": (coarse >> i) & 1 for i in range(dco.COARSE_BITS)}
    levels |= {f"fine{i}": (fine >> i) & 1 for i in range(dco.FINE_BITS)}
    current = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for when in kicks:
        points += [f"{when:.6e} 0", f"{when + KICK_WIDTH / 2:.6e} {current:.6g}", f"{when + KICK_WIDTH:.6e} 0"]
    nets = {"VREG": "vreg", "VDD": "vdd", "VSS": "0", "CKV": "ckv"} | {port: port.lower() for port in dco.PORTS[3:-1]}
    lines = [
        "* DCO impulse sensitivity",
        f".include {setup.header}",
        f".include {setup.netlist}",
        ".options method=trap",
        "Vdd vdd 0 {vdd}",
        f"Vreg vreg 0 PWL(0 {vreg:.6g} {step_at:.6e} {vreg:.6g} {step_at + 100e-12:.6e} {vreg + VREG_STEP:.6g})",
    ]
    for net, level in levels.items():
        lines.append(f"Vs_{net} s_{net} 0 {'{vdd}' if level else '0'}")
        lines.append(f"Rs_{net} s_{net} {net} 100")
    lines += [
        "Xdco " + " ".join(nets[port] for port in dco.PORTS) + " dco",
        "Nload_n ckv_load ckv 0 0 nmos_lvt l=20n nfin=4",
        "Nload_p ckv_load ckv vdd vdd pmos_lvt l=20n nfin=4",
        "Cload ckv 0 {10f*cfac}",
        "Cw_load ckv_load 0 {cwire}",
        dco.start_conditions("xdco", code, vreg),
        "* Charge kicks into ring1",
        f"Ikick 0 xdco.ring1 PWL({' '.join(points)})",
        f".tran {ISF_STEP:g} {stop:.6e} 0 {ISF_STEP:g}",
        ".control",
        "run",
        f"wrdata {table} v(xdco.ring1) v(xdco.ring3)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kick_shifts(rising, falling, kicks, period):
    """Edge delay after each kick, from one least-squares fit of every edge.

    Each polarity's edges lie on a line with its own offset and a common period,
    and each kick adds a step to every later edge. Edges within KICK_SETTLE cycles
    after a kick are left out while the ring's amplitude recovers, and so are edges
    that the kick's own pulse overlaps.
    """
    kicks = np.asarray(kicks, dtype=float)
    rows, targets = [], []
    for column, edges in enumerate((rising, falling)):
        edges = np.asarray(edges, dtype=float)
        if edges.size < 4:
            raise BlockError("too few ring edges for the kick fit")
        index = np.round((edges - edges[0]) / period)
        for count, edge in zip(index, edges):
            since = edge - kicks
            if np.any((since > -2 * KICK_WIDTH) & (since < KICK_SETTLE * period)):
                continue
            row = np.zeros(3 + kicks.size)
            row[column] = 1.0
            row[2] = count
            row[3:] = since >= 0
            rows.append(row)
            targets.append(edge)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BlockError("the kick fit is singular: some kick has no clean edge after it")
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    residual = np.array(targets) - matrix @ solution
    return solution[3:], float(solution[2]), float(np.sqrt(np.mean(residual ** 2)))


@dataclass
class Isf:
    frequency_hz: float
    phases: list
    sensitivity_s_per_c: list
    fit_rms_s: float
    kvreg_hz_per_v: float
    bias_in: list
    bias_out: list
    cpu_s: float


def isf(setup, folder, code, vreg, frequency_hz):
    """Sensitivity of ring1's edge time to injected charge, over the cycle, and the VREG gain."""
    folder = Path(folder)
    table = "model_isf.txt"
    (folder / table).unlink(missing_ok=True)
    period = 1 / frequency_hz
    kicks = kick_times(WARM_UP, period)
    step_at = kicks[-1] + (KICK_SPACING + 1) * period
    stop = step_at + VREG_STEP_RUN
    before = child_cpu()
    spice.run(isf_deck(setup, code, vreg, kicks, step_at, stop, table), folder, "model_isf")
    t, values = spice.read_table(folder / table, columns=2)
    t, values = dco.unique_times(t, values)
    if t[-1] < stop * (1 - 1e-6):
        raise BlockError(f"the ISF run stopped at {t[-1]:.4g} s of {stop:.4g} s")
    ring1, ring3 = values[:, 0], values[:, 1]
    level = vreg / 2
    rising = tdc.crossings(t, ring1, level, True)
    falling = tdc.crossings(t, ring1, level, False)

    # Fit the kicks before the VREG step
    start = WARM_UP - 2 * period
    kicked = [edges[(edges > start) & (edges < step_at)] for edges in (rising, falling)]
    measured = (kicked[0][-1] - kicked[0][0]) / (kicked[0].size - 1)
    shifts, fitted, rms = kick_shifts(kicked[0], kicked[1], kicks, measured)
    phases = []
    for when in kicks:
        last = rising[rising <= when]
        if last.size == 0:
            raise BlockError("a kick lands before the first rising edge")
        phases.append(((when + KICK_WIDTH / 2 - last[-1]) / fitted) % 1.0)

    # Take the frequency either side of the VREG step
    quiet = rising[(rising > kicks[-1] + 2 * period) & (rising < step_at)]
    after = rising[rising > step_at + 2e-9]
    if quiet.size < 3 or after.size < 3:
        raise BlockError("too few edges around the VREG step")
    f_before = (quiet.size - 1) / (quiet[-1] - quiet[0])
    f_after = (after.size - 1) / (after[-1] - after[0])

    # Sample the stage's bias over one clean cycle
    origin = quiet[0]
    grid = origin + fitted * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_in = np.interp(grid, t, ring3)
    bias_out = np.interp(grid, t, ring1)
    print(f"model: ISF from {len(kicks)} kicks, fit residual {rms * 1e15:.1f} fs, "
          f"{1e-9 / fitted:.4f} GHz", flush=True)
    return Isf(1 / fitted, [float(p) for p in phases], [float(s / KICK_CHARGE) for s in shifts], rms,
               (f_after - f_before) / VREG_STEP, [float(v) for v in bias_in], [float(v) for v in bias_out],
               child_cpu() - before)


def stage_devices(netlist_text):
    """The ring stage that drives ring1 from ring3, as device lines on local nets."""
    body = re.search(r"^\s*\.subckt\s+dco\b(.*?)^\s*\.ends", netlist_text, re.I | re.M | re.S)
    if body is None:
        raise BlockError("no dco subcircuit in the netlist")
    lines = []
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Nn" and words[1] == "ring1" and words[2] == "ring3":
            nodes = {"ring1": "stage_out", "ring3": "stage_in", "VREG": "vreg", "VSS": "0"}
            if words[3] not in nodes or words[4] not in nodes:
                raise BlockError(f"unexpected ring device line: {line.strip()}")
            lines.append(" ".join([f"N_stage_{words[0][1:]}"] + [nodes[w] for w in words[1:5]] + words[5:]))
    if len(lines) != 2:
        raise BlockError(f"found {len(lines)} devices driving ring1 from ring3, expected 2")
    return lines


def stage_noise_deck(setup, devices, vreg, bias_in, bias_out, table):
    return "\n".join([
        "* Ring stage noise at one bias point",
        f".include {setup.header}",
        ".options method=trap",
        f"Vreg vreg 0 {vreg:.6g}",
        f"Vin stage_in 0 dc {bias_in:.6g} ac 1",
        *devices,
        "* The output is held at its bias and its noise current read as a voltage on 1 ohm",
        "Vmeter stage_out hold 0",
        f"Vhold hold 0 {bias_out:.6g}",
        "Hsense sense 0 Vmeter 1",
        ".control",
        "set num_threads=1",
        f"noise v(sense) vin dec 5 1e3 {2 * WHITE_HZ:g}",
        "setplot noise1",
        f"wrdata {table} onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


@dataclass
class StageNoise:
    white_a2: list
    flicker_a2: list
    cpu_s: float


def stage_noise(setup, folder, vreg, bias_in, bias_out):
    """White density and flicker coefficient of the stage's noise current at each bias point.

    The white part is read at WHITE_HZ and the flicker part as (S(FLICKER_HZ) - white) * FLICKER_HZ,
    both one-sided, in A^2/Hz and A^2.
    """
    folder = Path(folder)
    devices = stage_devices(Path(setup.netlist).read_text())
    white, flicker = [], []
    before = child_cpu()
    for index, (vin, vout) in enumerate(zip(bias_in, bias_out)):
        table = f"model_stage_noise_{index}.txt"
        (folder / table).unlink(missing_ok=True)
        spice.run(stage_noise_deck(setup, devices, vreg, vin, vout, table), folder, f"model_stage_noise_{index}")
        freq, density = spice.read_table(folder / table, columns=1)
        power = density[:, 0] ** 2
        high = np.interp(np.log10(WHITE_HZ), np.log10(freq), power)
        low = np.interp(np.log10(FLICKER_HZ), np.log10(freq), power)
        white.append(float(high))
        flicker.append(float(max(low - high, 0.0) * FLICKER_HZ))
    return StageNoise(white, flicker, child_cpu() - before)
