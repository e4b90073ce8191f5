"""Loop harness"""
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from basalt_tick import dco, measure, spice
from model import calibration
from model import loop as model_loop
from model.plant import Plant

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ
FINE_CODES = 512
TAPS = 80
PHASE_ONE = 4096
GAIN_ONE = 16
LOG_COLUMNS = ("cycle", "time_ps", "attempt", "state", "valid", "phe", "eps", "fine", "period", "phv", "phase")
TRACKING = 2
PHASE_OFFSET = 0.5

# Delay of the bridges into the logic, and the ramp of the behavioural oscillator's CKV bridge
BRIDGE_DELAY = 1e-12
CKV_EDGE = 25e-12

# CKV periods before the counter's first FREF edge and between its FREF edges
COUNTER_LEAD = 1e-9
COUNTER_SPACING = 6

# Start, least slot length and settle time of the code kick run
KICK_START = 1.5e-9
KICK_SLOT = 2.8e-9
KICK_PERIODS = 7
KICK_SETTLE = 0.6e-9

# Icarus runs ahead of ngspice when ngspice rejects a step, and says so on stderr
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 50e-12

# Control word used by each corner's loop runs
N_BY_CORNER = {"tt": 10, "ss": 12, "ff": 8, "ss_cold": 12, "ss_hot": 12, "ff_hot_low": 8}


class HarnessError(RuntimeError):
    pass


def control_word(corner, override=None):
    if override is not None:
        n = int(override)
    elif corner in N_BY_CORNER:
        n = N_BY_CORNER[corner]
    else:
        raise HarnessError(f"no control word for corner '{corner}'")
    if not 8 <= n <= 12:
        raise HarnessError(f"control word {n} is outside 8 to 12")
    return n


def fitted_table(points, code, span):
    """Frequency in Hz of every fine code, from the measured (code, Hz) points near code.

    A ring's period is linear in its switched capacitance, so the period is fitted as a
    straight line in the code, by least squares through the points within span of code.
    Points further away come from other transients, which need not agree with these.
    When fewer than two points lie that near, every point is used.
    """
    try:
        pairs = sorted((float(fine), float(hz)) for fine, hz in points)
    except (TypeError, ValueError):
        raise HarnessError("the DCO table is not a list of (code, frequency) pairs") from None
    codes = np.array([fine for fine, _ in pairs])
    hertz = np.array([hz for _, hz in pairs])
    if codes.size < 2:
        raise HarnessError(f"the DCO table has {codes.size} point(s), at least 2 needed")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(hertz)):
        raise HarnessError("the DCO table holds a non-finite value")
    if np.any(np.diff(codes) <= 0):
        raise HarnessError("a fine code repeats in the DCO table")
    if np.any(hertz <= 0):
        raise HarnessError("the DCO table holds a frequency that is not positive")

    near = np.abs(codes - code) <= span
    if np.count_nonzero(near) < 2:
        near[:] = True
    slope, offset = np.polyfit(codes[near], 1 / hertz[near], 1)
    if not slope > 0:
        raise HarnessError("the fitted DCO table does not fall with the fine code")
    period = offset + slope * np.arange(FINE_CODES)
    if np.any(period <= 0):
        raise HarnessError("the fitted DCO table reaches a period that is not positive")
    return 1 / period


def write_table(path, table):
    table = np.asarray(table, dtype=float)
    if table.shape != (FINE_CODES,):
        raise HarnessError(f"the oscillator table needs {FINE_CODES} entries, got shape {table.shape}")
    Path(path).write_text("".join(f"{value:.9e}\n" for value in table))


def norm_gain(gain_hz, ref_hz=REF_HZ, clamp=False):
    """NORM_GAIN code, fREF over the fine gain in LSB a cycle, with 4 fraction bits (U12.4).

    With clamp, a gain too small for 16 bits gives the largest code instead of an error.
    """
    gain = abs(float(gain_hz))
    if not np.isfinite(gain) or gain == 0:
        raise HarnessError(f"fine gain {gain_hz!r} Hz per LSB is not usable")
    code = int(round(ref_hz / gain * GAIN_ONE))
    if clamp and code > 0xFFFF:
        code = 0xFFFF
    if not 1 <= code <= 0xFFFF:
        raise HarnessError(f"NORM_GAIN {code} for {gain / 1e6:.4g} MHz per LSB is outside 16 bits")
    return code


def period_code(period_s, step_s):
    """PRESET_PERIOD code, the CKV period in TDC steps with 8 fraction bits."""
    period = float(period_s)
    step = float(step_s)
    if not (np.isfinite(period) and np.isfinite(step) and period > 0 and step > 0):
        raise HarnessError(f"period {period_s!r} s and step {step_s!r} s must be positive")
    code = int(round(period / step * 256))
    if not 8 * 256 <= code < 128 * 256:
        raise HarnessError(f"the period is {period / step:.2f} TDC steps, outside the decoder's 8 to 128")
    return code


def verilog_value(value):
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not np.isfinite(value):
            raise HarnessError(f"parameter value {value!r} is not finite")
        return repr(value)
    if isinstance(value, str):
        return f'"{value}"'
    raise HarnessError(f"parameter value {value!r} has no Verilog form")


def compile_harness(folder, top, parameters, name="harness.vvp", extra=()):
    """Compile top with the loop logic and the harness modules for d_cosim, in folder."""
    if shutil.which("iverilog") is None:
        raise HarnessError("iverilog is not installed")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise HarnessError(f"no logic sources in {ROOT / 'rtl'}")
    sources += sorted(HERE.glob("*.sv")) + [Path(path) for path in extra]
    command = ["iverilog", "-g2012", "-s", top, "-o", name]
    for key, value in parameters.items():
        command += ["-P", f"{top}.{key}={verilog_value(value)}"]
    command += [str(path) for path in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise HarnessError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return Path(folder) / name


def read_log(path):
    """Columns of the harness log, one row for each CKR edge."""
    path = Path(path)
    if not path.exists():
        raise HarnessError(f"the harness log {path} was not written")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != LOG_COLUMNS:
        raise HarnessError(f"{path} does not start with the harness log header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(LOG_COLUMNS):
            raise HarnessError(f"{path} line {number} has {len(fields)} fields, expected {len(LOG_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise HarnessError(f"{path} line {number} holds a field that is not a number") from None
    if not rows:
        raise HarnessError(f"{path} holds no CKR edge")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise HarnessError(f"{path} holds a non-finite value")
    return {name: data[:, i] for i, name in enumerate(LOG_COLUMNS)}


def tracking(log):
    """Rows of the log from the first sample of the run that was kept."""
    rows = np.flatnonzero(log["state"] == TRACKING)
    if rows.size == 0:
        raise HarnessError("the loop never started tracking, so no sample was kept")
    if np.any(np.diff(rows) != 1) or rows[-1] != log["state"].size - 1:
        raise HarnessError("the tracking rows are not one run to the end of the log")
    return {name: values[rows] for name, values in log.items()}


def last_point(path, until=None):
    """Node voltages at the last point of an ASCII raw file, by lower-case node name.

    With until, a time in seconds, the last point must lie at or after it.
    """
    path = Path(path)
    if not path.exists():
        raise HarnessError(f"the raw file {path} was not written")
    text = path.read_text(errors="replace")
    head, marker, values = text.partition("\nValues:")
    names = []
    listing = head.partition("\nVariables:")[2]
    for line in listing.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            names.append(fields[1].lower())
    tokens = values.split()
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not marker or not names or not points or int(points.group(1)) < 1 \
            or len(tokens) != int(points.group(1)) * (len(names) + 1):
        raise HarnessError(f"{path} does not hold the points that its header lists")
    try:
        last = [float(token) for token in tokens[-len(names):]]
    except ValueError:
        raise HarnessError(f"{path} ends in a value that is not a number") from None
    if until is not None and not (names[0] == "time" and last[0] >= until * (1 - 1e-9)):
        raise HarnessError(f"{path} ends before {until:.4g} s")
    nodes = {}
    for key, value in zip(names, last):
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        if key != "time" and not key.startswith("i(") and "#branch" not in key:
            nodes[key] = value
    return nodes


def held_state(setup, folder, body, keep, name, rename=None, skip=(), relax=None):
    """.ic lines that hold the nodes under the keep prefixes at a solved static state.

    A loop deck holds every transistor node at such a state, so its own operating point
    has nothing left to search and takes seconds. Internal device nodes are left out.
    rename maps a kept name to the one it has in the loop deck, whole, or by its prefix
    where the key ends in a dot. Names in skip, after renaming, are left to other lines
    of the deck.

    With relax, a time in seconds, the state is the end of a transient of that length
    started from zero with uic, in place of the operating point. The dynamic flops of the
    TDC and the counter need it, because their nodes float while the clock is low. Their
    operating point failed at the fast corner even with 1 Gohm on every node.
    """
    folder = Path(folder)
    if relax is None:
        analysis = ["op", "print all"]
    else:
        (folder / f"{name}.raw").unlink(missing_ok=True)
        analysis = [f"tran 1p {relax:.6g} {relax - 5e-12:.6g} 2p uic", "set filetype=ascii",
                    f"write {name}.raw"]
    deck = "\n".join([
        f"* Static state for {name}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        *body,
        ".control",
        *analysis,
        ".endc",
        ".end",
    ]) + "\n"
    values = spice.run(deck, folder, name)
    if relax is not None:
        values = last_point(folder / f"{name}.raw", until=relax)
    nodes = {}
    for key, value in sorted(values.items()):
        if "#" in key or not any(key.startswith(prefix) for prefix in keep):
            continue
        for old, new in (rename or {}).items():
            if key == old or old.endswith(".") and key.startswith(old):
                key = new + key[len(old):]
                break
        if key not in skip:
            nodes[key] = value
    if not nodes:
        raise HarnessError(f"{name}: the static state holds no node under {', '.join(keep)}")
    items = [f"v({node})={value:.6g}" for node, value in nodes.items()]
    return "\n".join(".ic " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)) + "\n"


def bridge_models(vdd, ckv_edge=CKV_EDGE):
    """XSPICE bridge models at the corner's supply.

    The ADC bridges switch at one level, because a gap between in_low and in_high gives
    an unknown state, and Verilog counts a 0 to x to 1 move as two rising edges.
    Every delay is set, because XSPICE defaults to 1 ns.
    """
    half = vdd / 2
    return "\n".join([
        f".model to_logic adc_bridge in_low={half:.6g} in_high={half:.6g} rise_delay={BRIDGE_DELAY:g} "
        f"fall_delay={BRIDGE_DELAY:g}",
        f".model to_ckv dac_bridge out_low=0 out_high={vdd:.6g} out_undef={half:.6g} "
        f"t_rise={ckv_edge:.6g} t_fall={ckv_edge:.6g}",
        f".model to_flag dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12",
    ]) + "\n"


def cosim_model(vvp, name="harness", delay=1e-12):
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay={delay:.6g}\n'


def tap_nets(prefix="q"):
    """TDC outputs from Q79 down to Q0, the order of the harness's q inputs."""
    return [f"{prefix}{k}" for k in range(TAPS - 1, -1, -1)]


def output_phase(t, fref, ckv, vdd, ckr_times, first_phe, n):
    """Output phase error in cycles at the FREF edge of each kept sample.

    Sample k was taken at the last FREF edge before ckr_times[k], the CKR edge ahead of
    the one that registered it. The CKV phase is counted in rising edges and interpolated
    between them. The error starts at the first PHE and falls as the DCO gains on N
    cycles a reference period.
    """
    reference = measure.crossings(t, fref, vdd / 2)
    clock = measure.crossings(t, ckv, vdd / 2)
    edges = []
    for ckr in ckr_times:
        before = reference[reference < ckr]
        if before.size == 0:
            raise HarnessError(f"no FREF edge before the CKR at {ckr * 1e9:.3f} ns")
        edges.append(before[-1])
    edges = np.array(edges)
    if edges[0] <= clock[0] or edges[-1] >= clock[-1]:
        raise HarnessError("the CKV edges do not cover the kept FREF edges")
    phase = np.interp(edges, clock, np.arange(clock.size, dtype=float))
    return first_phe - (phase - phase[0] - n * np.arange(edges.size))


def logged_phase(log, first_phe, n):
    """Output phase error in cycles of each kept sample, from the logged oscillator phase.

    The settling harness logs the behavioural oscillator's phase at each FREF edge,
    which places its CKV edges exactly, so this is the phase that the edge times give.
    Sample k was taken at the FREF edge logged on the row ahead of the one that
    registered it, as in output_phase.
    """
    rows = np.flatnonzero(np.asarray(log["state"]) == TRACKING)
    if rows.size == 0 or rows[0] == 0:
        raise HarnessError("the log holds no row ahead of the first kept sample")
    phase = np.asarray(log["phase"])[rows[0] - 1:rows[-1]]
    return first_phe - (phase - phase[0] - n * np.arange(phase.size))


def code_updates(log):
    """CKR times in seconds at which the logged fine code changed."""
    fine = np.asarray(log["fine"])
    rows = np.flatnonzero(np.diff(fine) != 0) + 1
    return np.asarray(log["time_ps"])[rows] * 1e-12


def locked_window(reference, clock, first_ckr, skip):
    """Start and end, on FREF edges, of the kept cycles after the first skip of them.

    The first kept sample was taken at the last FREF edge before first_ckr. The window
    ends on the last FREF edge that the CKV edges still cover.
    """
    reference = np.asarray(reference, dtype=float)
    clock = np.asarray(clock, dtype=float)
    before = np.flatnonzero(reference < first_ckr)
    if before.size == 0 or clock.size == 0:
        raise HarnessError(f"no FREF or CKV edge before the first kept sample at {first_ckr * 1e9:.3f} ns")
    covered = np.flatnonzero(reference <= clock[-1])
    first, last = before[-1] + skip, covered[-1]
    if last - first < 2:
        raise HarnessError(f"the kept cycles after the first {skip} hold {max(last - first, 0)} whole reference "
                           f"periods, at least 2 needed")
    return float(reference[first]), float(reference[last])


class BenchLoop:
    """The loop parameters that a loop bench measured, in the form the model's plant reads.

    frequency gives the DCO's frequency in Hz at a fine code. The band plays no part,
    because the loop runs hold the coarse code.
    """

    def __init__(self, frequency, step, ref_hz=REF_HZ):
        self.hertz = frequency
        self.tdc_step_s = float(step)
        self.ref_hz = ref_hz
        self.alpha = model_loop.ALPHA
        self.rho = model_loop.RHO
        self.phase_offset = PHASE_OFFSET

    def frequency(self, coarse, fine):
        return float(self.hertz(fine))


class DelayedPlant(Plant):
    """The model's plant with CKR a measured time after the CKV edge that clocks it.

    The plant puts CKR at the second rising CKV edge after the retimer's decision. The
    counter on transistors adds its own delay from that edge to CKR, which the cycle
    run measures on the counter alone. kick(old, new), where given, is the time in
    seconds by which a fine-code change stretches the CKV edges after it.
    """

    def __init__(self, parameters, n, coarse, fine, ckr_delay, phase=0.5, skew_s=0.0, kick=None):
        super().__init__(parameters, n, coarse, fine, phase=phase, words=False, skew_s=skew_s)
        self.ckr_delay = float(ckr_delay)
        self.kick = kick
        self.ckr_times = []

    def step(self, coarse, fine):
        current = self.sample()
        old = self.frequency(self.code, self.time)
        ckr = current.edge_s - current.fref_s + current.period_s + self.ckr_delay
        ckr = min(max(ckr, 0.0), self.ref_period)
        self.ckr_times.append(ckr)
        before = self.code[1]
        self.code = (int(coarse), fine)
        new = self.frequency(self.code, self.time + ckr)
        self.clean_phase += old * ckr + new * (self.ref_period - ckr)
        if self.kick is not None and fine != before:
            self.clean_phase -= self.kick(int(before), int(fine)) * new
        self.time += self.ref_period
        self.cycle += 1
        return self.sample()


def model_phase(frequency, step, n, gain_code, coarse, preset, cycles, fraction, offset=0.0, ckr_delay=None,
                skew=0.0, kick=None):
    """Output phase error and PHE in cycles of the z-domain model at each sample, from a run's start.

    The model starts from the preset codes with the given DCO law, TDC step and
    NORM_GAIN, and with the CKV phase at the first sample's TDC sampling instant,
    fraction, as a share of a period after the last rising edge. offset moves the
    model's TDC bins by that share of a step, and is 0 where tap 0 sits at the sampling
    instant. Its first PHE comes from its own TDC, as the logic forms it. With
    ckr_delay, CKR follows the second CKV edge after the retimer's decision, skew after
    the sampling instant, by that delay, and each fine-code change stretches the CKV
    edges after it by kick(old, new) seconds.
    """
    parameters = BenchLoop(frequency, step)
    rate = parameters.frequency(coarse, preset)
    start = (fraction - rate / REF_HZ) % 1.0
    if ckr_delay is None:
        plant = Plant(parameters, n, coarse, preset, phase=start, words=False, skew_s=skew)
    else:
        if not 0 < ckr_delay < REF_PERIOD / 2:
            raise HarnessError(f"CKR delay {ckr_delay * 1e12:.1f} ps is outside half a reference period")
        plant = DelayedPlant(parameters, n, coarse, preset, ckr_delay, phase=start, skew_s=skew, kick=kick)
    tdc = model_loop.Tdc(step, 1 / rate, offset=offset % 1.0)
    driver = calibration.Driver(plant, tdc)
    phe, output = calibration.track(driver, n, coarse, preset, gain_code, cycles)
    return phe[0] - (output - output[0]), phe


def step_target(period, step, skew, tolerance_steps, cycles=0.3, least_steps=10.5, wrap_margin=0.03,
                overshoot=0.2):
    """First phase error in cycles for a loop run's phase step, signed against the retimer.

    A lasting phase error e puts the last rising CKV edge (0.5 - e) periods before the
    TDC's sampling instant. With the retimer deciding skew before that instant, an error
    between 0.5 - |skew| / period and 0.5 puts that edge between the two decisions and
    the count one cycle off, so the step is taken with the sign of skew, whose far side
    only meets the wrap at half a cycle. The size is the larger of cycles and least_steps,
    and no accepted start may come nearer the wrap than wrap_margin. The response may
    swing past zero by overshoot of the step, which must stay clear of the window.
    """
    period, step, skew = float(period), float(step), float(skew)
    if not (np.isfinite(period) and np.isfinite(step) and np.isfinite(skew) and period > 0 and step > 0):
        raise HarnessError(f"period {period!r} s, step {step!r} s and skew {skew!r} s must be finite")
    share = step / period
    size = max(cycles, least_steps * share)
    limit = 0.5 - wrap_margin - tolerance_steps * share
    if size > limit:
        size = limit
    if size < 10 * share:
        raise HarnessError(f"a step of 10 TDC steps ({10 * share:.3f} cycle) with {tolerance_steps} steps of "
                           f"acceptance comes within {wrap_margin} cycle of the wrap")
    sign = 1.0 if skew > 0 else -1.0
    window = abs(skew) / period
    if window >= 0.5 - overshoot * size:
        raise HarnessError(f"the retimer's skew of {skew * 1e12:.1f} ps leaves no room for the step's overshoot")
    return sign * size


def counter_lines(setup, period, edges, stop, loads):
    """Deck of the counter alone, CKV and FREF from inverters on ideal pulses."""
    high = COUNTER_SPACING * period / 2
    vdd = f"{setup.vdd:.6g}"
    points = [f"0 {vdd}"]
    for when in edges:
        points += [f"{when - 10e-12:.6g} {vdd}", f"{when + 10e-12:.6g} 0",
                   f"{when + high - 10e-12:.6g} 0", f"{when + high + 10e-12:.6g} {vdd}"]
    return [
        "* Counter delay",
        f".include {setup.header}",
        f".include {setup.netlist}",
        ".options method=trap",
        "",
        "* Supply, ramped because the TSPC nodes float at DC",
        "Vdd vdd 0 PWL(0 0 50p {vdd})",
        "",
        "* CKV from the DCO's 8-fin output stage with its 10 fF load",
        f"Vckv ckv_source 0 PULSE({{vdd}} 0 {COUNTER_LEAD:g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "Nckv_p ckv ckv_source vdd vdd pmos_lvt l=20n nfin=8",
        "Nckv_n ckv ckv_source 0 0 nmos_lvt l=20n nfin=8",
        "Cckv ckv 0 {10f*cfac}",
        "",
        "* FREF from a 4-fin inverter, as the reference buffer's output stage",
        "Vfref fref_source 0 PWL(" + " ".join(points) + ")",
        "Nfref_p fref fref_source vdd vdd pmos_lvt l=20n nfin=4",
        "Nfref_n fref fref_source 0 0 nmos_lvt l=20n nfin=4",
        "Cfref fref 0 {2f*cfac}",
        "",
        "Xcounter ckv fref ckr " + " ".join(f"phv{i}" for i in range(6)) + " div64 vdd 0 counter",
        *loads,
        "",
        ".control",
        f"tran 1p {stop:.9g} 0 2p uic",
        "wrdata counter_delay.txt v(ckv) v(fref) v(ckr)",
        ".endc",
        ".end",
    ]


def counter_delay(setup, folder, period, fractions, sample_delay, loads):
    """Delay from the CKV edge that clocks CKR to CKR, on the counter alone, at each FREF phase.

    FREF rises so that the CKV phase at the TDC's sampling instant, sample_delay after
    FREF, takes each value of fractions. Returns the mean delay from the clocking edge,
    the delays from FREF to CKR and the phases met, all from the waves.
    """
    fractions = np.asarray(fractions, dtype=float)
    if fractions.size < 1 or not np.all(np.isfinite(fractions)):
        raise HarnessError("no CKV phase to place FREF at")
    first_rise = COUNTER_LEAD + period
    edges = [first_rise + (COUNTER_SPACING * (k + 1)) * period + (fraction % 1.0) * period - sample_delay
             for k, fraction in enumerate(fractions)]
    stop = dco.GRID * math.ceil((edges[-1] + (COUNTER_SPACING - 1) * period) / dco.GRID)
    folder = Path(folder)
    spice.run("\n".join(counter_lines(setup, period, edges, stop, loads)) + "\n", folder, "counter_delay")
    t, waves = spice.read_table(folder / "counter_delay.txt", columns=3)
    if t[-1] < stop * (1 - 1e-6):
        raise HarnessError(f"the counter run stopped at {t[-1]:.4g} s of {stop:.4g} s")
    level = setup.vdd / 2
    clock = measure.crossings(t, waves[:, 0], level)
    reference = measure.crossings(t, waves[:, 1], level)
    ckr = measure.crossings(t, waves[:, 2], level)
    reference = reference[reference > COUNTER_LEAD + period]
    if reference.size != fractions.size:
        raise HarnessError(f"the counter run shows {reference.size} FREF edges, {fractions.size} placed")
    from_edge, from_fref, phases = [], [], []
    for k, when in enumerate(reference):
        end = reference[k + 1] if k + 1 < reference.size else t[-1]
        after = ckr[(ckr > when) & (ckr < end)]
        if after.size != 1:
            raise HarnessError(f"{after.size} CKR edges follow the FREF edge at {when * 1e9:.3f} ns, 1 expected")
        clocking = clock[clock < after[0]]
        last = clock[clock < when + sample_delay]
        if clocking.size == 0 or last.size == 0:
            raise HarnessError("no CKV edge ahead of CKR in the counter run")
        from_edge.append(after[0] - clocking[-1])
        from_fref.append(after[0] - when)
        phases.append((when + sample_delay - last[-1]) / period)
    return float(np.mean(from_edge)), np.array(from_fref), np.array(phases), np.array(from_edge)


def fine_elements(fine):
    """Switched elements of the fine bank that a code closes, by plate name."""
    return {plate for plate, closed in dco.fine_plates(fine) if closed}


def element_weight(plate):
    return 128 if plate.startswith("u") else 2 ** int(plate[1:])


def line_fit(edges, index):
    slope, offset = np.polyfit(index.astype(float), edges[index], 1)
    return slope, offset


def edge_kick(edges, change, before, after_start, after_stop):
    """Delay in s of the CKV edges after a code change against an instant change of rate.

    Lines through the edges over before ahead of the change and from after_start to
    after_stop after it, both against the edge count, are met at the change, so a
    positive kick is a stretched period. Returns the kick and both periods.
    """
    ahead = np.flatnonzero((edges > change - before) & (edges < change))
    later = np.flatnonzero((edges > change + after_start) & (edges < change + after_stop))
    if ahead.size < 4 or later.size < 4:
        raise HarnessError(f"too few CKV edges around the code change at {change * 1e9:.3f} ns")
    old_period, old_offset = line_fit(edges, ahead)
    new_period, new_offset = line_fit(edges, later)
    count = (change - old_offset) / old_period
    return new_offset + new_period * count - change, old_period, new_period


class CodeKicks:
    """Stretch of the CKV edges at a fine-code change, from the kick of each element measured alone.

    closing and opening map plate names (f3 to f6 and u) to the kick in seconds when
    that element alone closes or opens. Bits 0 to 2 take bit 3's kick in proportion to
    their weight, and every segment takes the measured one's.
    """

    def __init__(self, closing, opening):
        self.closing = dict(closing)
        self.opening = dict(opening)

    def element(self, table, plate):
        if plate.startswith("u"):
            return table["u"]
        bit = int(plate[1:])
        if bit < 3:
            return table["f3"] * 2 ** bit / 8
        return table[plate]

    def __call__(self, old, new):
        before, after = fine_elements(old), fine_elements(new)
        return (sum(self.element(self.closing, plate) for plate in after - before)
                + sum(self.element(self.opening, plate) for plate in before - after))


def kick_codes(fine):
    """Codes that close and then open bits 3 to 6 and one segment, each alone, from a base near fine."""
    base = int(fine) & ~0b1111000
    segment = 128 if base < 384 else -128
    codes = [base]
    for change in (8, 16, 32, 64, segment):
        codes += [base + change, base]
    plates = ["f3", "f4", "f5", "f6", "u"]
    return codes, plates, segment > 0


def code_kicks(setup, folder, coarse, fine, period, ckr_delay, max_step=2e-12, slot=KICK_SLOT):
    """Kick of each fine element closing and opening alone, with the code timed as the loop times it.

    The DCO runs on its regulator and on code buffers fed through bridges and a 1k
    resistor, as in the cycle run. Each fine line passes a flop clocked by CKV, whose
    delay is the counter's CKR delay and the logic's 1 ps, so every change reaches the
    buffers where the loop's would, after a CKV edge. Every digital delay is set,
    because XSPICE defaults to 1 ns.
    """
    folder = Path(folder)
    codes, plates, upward = kick_codes(fine)
    slot = max(slot, KICK_PERIODS * period)
    timing = dco.Timing(start=KICK_START, settle=0.3e-9, window=slot - 0.3e-9, max_step=max_step, edge=20e-12)
    schedule = dco.Schedule(timing, [(coarse, code) for code in codes], [period] * len(codes))
    schedule.step = max_step
    nodeset = dco.regulator_nodeset(setup, folder, "code_kick")
    text = dco.deck(setup, [(coarse, code) for code in codes], schedule, "code_kick.txt", nodeset=nodeset,
                    hold=True)

    # Feed each fine line through a flop on CKV, a bridge and 1k
    half = setup.vdd / 2
    lines, nets = [], [f"fine{bit}" for bit in range(dco.FINE_BITS)]
    for line in text.splitlines():
        match = re.match(r"Vs_(fine\d) s_fine\d 0 (PWL\(.*\))$", line)
        if match:
            net = match.group(1)
            lines += [f"Vp_{net} p_{net} 0 {match.group(2)}", f"Rt_{net} t_{net} s_{net} 1k",
                      f"Rb_{net} s_{net} 0 1meg"]
            continue
        if line.startswith(".tran"):
            lines += [
                f".model kick_adc adc_bridge in_low={half:.6g} in_high={half:.6g} rise_delay=1e-12 fall_delay=1e-12",
                f".model kick_dac dac_bridge out_low=0 out_high={setup.vdd:.6g} out_undef={half:.6g} "
                "t_rise=20p t_fall=20p",
                *[f".model kick_flop{level} d_dff clk_delay={ckr_delay:.6g} set_delay=1e-12 reset_delay=1e-12 "
                  f"rise_delay=1e-12 fall_delay=1e-12 ic={level}" for level in (0, 1)],
                "Akick_clock [ckv] [d_ckv] kick_adc",
                "Akick_in [" + " ".join(f"p_{net}" for net in nets) + "] [" + " ".join(f"d_p_{net}" for net in nets)
                + "] kick_adc",
                *[f"Aflop_{net} d_p_{net} d_ckv NULL NULL d_q_{net} NULL kick_flop{(codes[0] >> bit) & 1}"
                  for bit, net in enumerate(nets)],
                "Akick_out [" + " ".join(f"d_q_{net}" for net in nets) + "] [" + " ".join(f"t_{net}" for net in nets)
                + "] kick_dac",
            ]
        lines.append(line)
    spice.run("\n".join(lines) + "\n", folder, "code_kick")
    t, values = spice.read_table(folder / "code_kick.txt", columns=3)
    t, values = dco.unique_times(t, values)
    if t[-1] < schedule.stop * (1 - 1e-6):
        raise HarnessError(f"the code kick run stopped at {t[-1]:.4g} s of {schedule.stop:.4g} s")
    edges = measure.crossings(t, values[:, 0], half)

    # Read each change a CKR delay after the first CKV edge past its source edge
    # Each line runs from the settle time after one change to the earliest time of the next.
    closing, opening = {}, {}
    bounds = list(schedule.changes[1:]) + [schedule.stop]
    previous = KICK_START
    for slot_index in range(1, len(codes)):
        after = edges[edges > schedule.changes[slot_index] + timing.edge / 2]
        if after.size == 0:
            raise HarnessError("no CKV edge after a code change in the kick run")
        change = after[0] + ckr_delay + 12e-12
        later = bounds[slot_index] - change - 0.02e-9
        kick, _, _ = edge_kick(edges, change, change - previous - KICK_SETTLE, KICK_SETTLE, later)
        previous = change
        plate = plates[(slot_index - 1) // 2]
        closes = (slot_index % 2 == 1) == (upward or plate != "u")
        (closing if closes else opening)[plate] = kick
    return CodeKicks(closing, opening), codes


def tdc_block(setup):
    """TDC step, sampling delay and reference buffer delay from the TDC bench's run at the corner."""
    # The TDC bench lies beside the loop folder, on the path of every bench script
    import tdc as tdc_bench

    ckv_period = 0.5e-9
    cycles = math.ceil((tdc_bench.REF_PERIOD_MIN + 100e-12) / ckv_period)
    period = cycles * ckv_period - 100e-12
    samples = 5
    spice.run(tdc_bench.deck(setup, ckv_period, period, samples), setup.folder, "tdc")
    figures = tdc_bench.analyse(setup.folder, setup.vdd, ckv_period, period, samples, False)
    for name in ("step_ps", "sample_delay_ps", "refbuf_delay_ps"):
        if not math.isfinite(figures.get(name, math.nan)):
            raise ValueError(f"the TDC block run gave no {name}")
    return figures["step_ps"] * 1e-12, figures["sample_delay_ps"] * 1e-12, figures["refbuf_delay_ps"] * 1e-12


def run_cosim(deck, folder, name, expect=()):
    """Run a deck with d_cosim and return its printed measures, as spice.run does.

    The Icarus shim reports each rejected ngspice step that it had already run past as
    "Error: time reversal". Those notes are taken out before the log is checked, and
    the run fails if any went back by more than REVERSAL_LIMIT.
    """
    folder = Path(folder)
    steps = spice.plan(deck)
    spice.clear(steps, folder, name)
    spice.spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(steps.deck)
    log = folder / f"{name}.log"
    began = time.time()
    with open(log, "w") as stream:
        process = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    print(f"{name}: ngspice finished in {time.time() - began:.0f} s", flush=True)
    text = log.read_text(errors="replace")

    # Take out the shim's notes of small reversals
    backs = [float(ahead) - float(target) for ahead, target in REVERSAL.findall(text)]
    if backs:
        print(f"{name}: {len(backs)} rejected step(s) behind the logic, at most {max(backs) * 1e12:.1f} ps",
              flush=True)
        if max(backs) > REVERSAL_LIMIT:
            raise spice.SimulationError(f"{name}: the logic ran {max(backs) * 1e12:.1f} ps ahead of a rejected "
                                        f"step, over {REVERSAL_LIMIT * 1e12:.0f} ps, see {log}")
    text = REVERSAL.sub("", text)
    if process.returncode != 0:
        raise spice.SimulationError(f"{name}: ngspice exited with {process.returncode}, see {log}")
    return spice.check(text, steps, folder, name, expect)
