"""Capture bench"""
import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import measure, spice  # noqa: E402

CELLS = ["refbuf", "tdc", "counter"]
COUNT_PROBES = [f"xcounter.cb{k}" for k in range(6)]
BITS = 6
MODULO = 2 ** BITS
TIMING_STEP = 1e-12
MAX_STEP = 2e-12
CKV_EDGE = 20e-12
REF_EDGE = 100e-12
PRESET_END = 100e-12
CKV_DELAY = 150e-12
LOGIC_LOAD = 0.5e-15

# Timing sweep, one FREF train a frequency, stepped by a fraction of a CKV period
FREQUENCIES = (2.0e9, 3.15e9)
STEPS = 8
REF_SPACING = 1.5e-9
TIMING_PRESET = 0

# Carry sweep
CARRY_FREQUENCY = 3.15e9
CARRY_STARTS = (31, 63)
CARRY_EDGE = 3
CARRY_POINTS = 16
CARRY_FINE = (-12e-12, -6e-12, -3e-12, 0.0, 3e-12)

# Count settling after a carry, against 40% of a period at 3.6 GHz
SETTLE_FREQUENCY = 3.6e9
SETTLE_STARTS = (31, 63)

# Start-up from forced internal states
STARTUP_SEEDS = 6
STARTUP_EDGES = 6
STARTUP_FREQUENCY = 3.15e9


class CaptureError(ValueError):
    pass


@dataclass
class Capture:
    fref: float
    ckr: float
    first_edge: float
    counted_edge: float
    capture_edge: float
    late: int
    captured: int
    expected: int
    count_setup: float
    count_value: int
    phv_setup: float
    phv_hold: float
    tdc_last: float

    @property
    def ckr_delay(self):
        return self.ckr - self.fref

    @property
    def phv_delay(self):
        """Time from the capture edge to PHV's last change before CKR."""
        return self.ckr - self.phv_setup - self.capture_edge

    @property
    def lead(self):
        """Time from FREF to the first rising CKV edge after it."""
        return self.first_edge - self.fref


def ports(netlist, name):
    """Port names of a subcircuit in the netlist text."""
    text = re.sub(r"\n\s*\+", " ", netlist)
    match = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.I | re.M)
    if not match:
        raise spice.SimulationError(f"subcircuit {name} not found in the netlist")
    names = []
    for token in match.group(1).split():
        if "=" in token or token.lower() == "params:":
            break
        names.append(token)
    return names


def transitions(t, v, level):
    """Times at which v crosses level in either direction, sorted."""
    wave = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(wave)):
        raise CaptureError("a waveform holds a non-finite value")
    if np.ptp(wave) < level:
        return np.array([])
    both = np.concatenate([measure.crossings(t, wave, level), measure.crossings(t, wave, level, rising=False)])
    return np.sort(both)


def value_at(t, bits, time, level):
    """Binary word of the bit columns at one time, bit 0 in the first column."""
    return sum(1 << k for k in range(bits.shape[1]) if np.interp(time, t, bits[:, k]) > level)


def captures(t, ckv, fref, ckr, phv, tdc, vdd, preset, count=None):
    """Each rising CKR edge with the count it registers and its timing.

    CKR registers PHV together with the TDC word. PHV must equal the count through the
    CKV edge before the one that launched CKR, where the count after the i-th rising CKV
    edge of the run (i from 0) is preset + i + 1 modulo 64. A capture is late when that
    edge is not the first CKV edge after FREF, so the retimer decided for the next one.

    The count register takes the count on the falling CKV edge after the counted edge
    (the capture edge). count holds the register's input bits, the inverse of the count,
    bit 0 first. With it, count_setup is the capture edge less the last change of those
    bits after the counted edge, negative when the count settles after the capture edge,
    and count_value is the count they hold at the capture edge.
    """
    level = vdd / 2
    time = np.asarray(t, dtype=float)
    phv = np.asarray(phv, dtype=float)
    if phv.ndim != 2 or phv.shape != (time.size, BITS):
        raise CaptureError(f"phv must hold {BITS} columns of {time.size} samples")
    clock = measure.crossings(time, ckv, level)
    falls = measure.crossings(time, ckv, level, rising=False)
    references = measure.crossings(time, fref, level)
    registers = measure.crossings(time, ckr, level)
    if references.size == 0:
        raise CaptureError("FREF has no rising edge")
    changes = np.sort(np.concatenate([transitions(time, phv[:, k], level) for k in range(BITS)]))
    word = np.array([])
    if tdc is not None:
        tdc = np.asarray(tdc, dtype=float)
        if tdc.ndim != 2 or tdc.shape[0] != time.size:
            raise CaptureError("tdc must hold one column a bit")
        word = np.sort(np.concatenate([transitions(time, tdc[:, k], level) for k in range(tdc.shape[1])]))
    steps = None
    if count is not None:
        count = np.asarray(count, dtype=float)
        if count.ndim != 2 or count.shape != (time.size, BITS):
            raise CaptureError(f"count must hold {BITS} columns of {time.size} samples")
        steps = np.sort(np.concatenate([transitions(time, count[:, k], level) for k in range(BITS)]))

    result = []
    for n, reference in enumerate(references):
        following = references[n + 1] if n + 1 < references.size else time[-1]
        after = registers[(registers > reference) & (registers < following)]
        if after.size == 0:
            raise CaptureError(f"no CKR edge after the FREF edge at {reference * 1e12:.1f} ps")
        register = after[0]

        # Find the edge that launched CKR and the edge counted before it
        launch = np.flatnonzero(clock < register)
        first = np.flatnonzero(clock > reference)
        if launch.size < 2 or first.size == 0:
            raise CaptureError(f"too few CKV edges around the CKR edge at {register * 1e12:.1f} ps")
        counted = launch[-1] - 1
        between = falls[(falls > clock[counted]) & (falls < clock[launch[-1]])]
        if between.size != 1:
            raise CaptureError(f"{between.size} falling CKV edges between the counted and launching edges "
                               f"before the CKR edge at {register * 1e12:.1f} ps")
        capture_edge = between[0]

        # Time the count against its capture edge
        count_setup, count_value = np.nan, -1
        if steps is not None:
            moves = steps[(steps > clock[counted]) & (steps < clock[launch[-1]])]
            if moves.size == 0:
                raise CaptureError(f"the count did not move after the CKV edge at {clock[counted] * 1e12:.1f} ps")
            count_setup = capture_edge - moves[-1]
            count_value = MODULO - 1 - value_at(time, count, capture_edge, level)

        # Take the slack of PHV and the last change of the TDC word
        before = changes[changes < register]
        later = changes[changes > register]
        setup = register - before[-1] if before.size else np.inf
        hold = later[0] - register if later.size else np.inf
        settled = word[(word > reference) & (word < register)]
        result.append(Capture(
            fref=reference, ckr=register, first_edge=clock[first[0]], counted_edge=clock[counted],
            capture_edge=capture_edge, late=int(counted - first[0]),
            captured=value_at(time, phv, register, level), expected=int((preset + counted + 1) % MODULO),
            count_setup=count_setup, count_value=count_value, phv_setup=setup, phv_hold=hold,
            tdc_last=settled[-1] if settled.size else np.nan))
    return result


def worst(values, largest=False):
    """Smallest (or largest) of the finite values, NaN when there is none."""
    finite = [value for value in values if np.isfinite(value)]
    if not finite:
        return np.nan
    return max(finite) if largest else min(finite)


def summary(found):
    """Figures over a list of captures.

    A PHV hold is infinite when the run ends before PHV moves again, so it is left out,
    and a summary with no finite hold gives NaN, which the bench reports as a failure.
    """
    if not found:
        raise CaptureError("no capture to summarise")
    return {
        "count_errors": sum(c.captured != c.expected for c in found),
        "late": sum(c.late != 0 for c in found),
        "phv_setup_ps": worst(c.count_setup for c in found) * 1e12,
        "phv_setup_ckr_ps": worst(c.phv_setup for c in found) * 1e12,
        "phv_hold_ckr_ps": worst(c.phv_hold for c in found) * 1e12,
        "tdc_valid_ps": worst((c.tdc_last - c.fref for c in found), largest=True) * 1e12,
        "tdc_setup_ps": worst(c.ckr - c.tdc_last for c in found) * 1e12,
        "ckr_delay_min_ps": min(c.ckr_delay for c in found) * 1e12,
        "ckr_delay_max_ps": max(c.ckr_delay for c in found) * 1e12,
    }


def preset_lines(count, vdd, nodes=None):
    """Switches that hold the count nodes until PRESET_END, then open.

    The count nodes float while CKV is low, so the switches set the count without
    fighting a driver, and they open before the first CKV edge.
    """
    if nodes is None:
        nodes = {f"xcounter.c{k}": vdd * ((count >> k) & 1) for k in range(BITS)}
    lines = [f"Vpreset preset 0 PWL(0 {vdd:g} {PRESET_END - 20e-12:g} {vdd:g} {PRESET_END:g} 0)",
             f".model preset_switch sw vt={vdd / 2:g} vh=0 ron=200 roff=1e13"]
    for n, (node, level) in enumerate(sorted(nodes.items())):
        lines += [f"Sforce{n} {node} force{n} preset 0 preset_switch", f"Vforce{n} force{n} 0 {level:.4g}"]
    return lines


def deck(setup, netlist, name, frequency, reference, preset, stop, with_tdc=True, max_step=MAX_STEP, probes=()):
    """Bench deck of the reference buffer, TDC and counter.

    reference is a list of (time, level) points of the reference source. Without the TDC
    its FREF and CKV input stages stand in as loads.
    """
    period = 1 / frequency
    counter = ports(netlist, "counter")
    tdc = ports(netlist, "tdc") if with_tdc else []
    refbuf = ports(netlist, "refbuf")
    nets = {"VDD": "vdd", "VSS": "0", "CKV": "ckv", "FREF": "fref", "REF_IN": "ref_in", "CKR": "ckr",
            "DIV64": "div64"}
    nets |= {f"PHV{k}": f"phv{k}" for k in range(BITS)}
    words = [port for port in tdc if re.fullmatch(r"Q\d+", port)]
    nets |= {port: port.lower() for port in words}

    def instance(name, cell, names):
        missing = [port for port in names if port not in nets]
        if missing:
            raise spice.SimulationError(f"{cell}: no bench net for port(s) {', '.join(missing)}")
        return f"{name} {' '.join(nets[port] for port in names)} {cell}"

    points = " ".join(f"{time:.6g} {level:.4g}" for time, level in reference)
    lines = [
        "* Capture bench",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "* A tighter reltol, because at the default the cold fast corner stalls on a 31 to 32 carry",
        "* with a 2 ps step limit.",
        ".options method=trap reltol=1e-4",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* CKV from an oscillator-like buffer, with the driver input on it",
        f"Vclock clock_src 0 PULSE(0 {{vdd}} {CKV_DELAY:g} {CKV_EDGE:g} {CKV_EDGE:g} "
        f"{period / 2 - CKV_EDGE:g} {period:g})",
        "Nb1n ckv_b clock_src 0 0 nmos_lvt l=20n nfin=4",
        "Nb1p ckv_b clock_src vdd vdd pmos_lvt l=20n nfin=4",
        "Nb2n ckv ckv_b 0 0 nmos_lvt l=20n nfin=12",
        "Nb2p ckv ckv_b vdd vdd pmos_lvt l=20n nfin=12",
        "Ndn driver_in ckv 0 0 nmos_lvt l=20n nfin=4",
        "Ndp driver_in ckv vdd vdd pmos_lvt l=20n nfin=4",
        "C1 ckv_b 0 {cwire}",
        "C2 ckv 0 {cwire}",
        "C3 driver_in 0 {cwire}",
        "",
        "* Reference from a 50 ohm source into 20 fF of pad",
        f"Vref ref_src 0 PWL({points})",
        "Rref ref_src ref_in 50",
        "Cpad ref_in 0 20f",
        "",
        "* Blocks",
        instance("Xrefbuf", "refbuf", refbuf),
        instance("Xcounter", "counter", counter),
    ]
    if with_tdc:
        lines.append(instance("Xtdc", "tdc", tdc))
    else:
        lines += [
            "* TDC input stages as loads",
            "Ntfn tdc_fref fref 0 0 nmos_lvt l=20n nfin=4",
            "Ntfp tdc_fref fref vdd vdd pmos_lvt l=20n nfin=4",
            "Ntcn tdc_ckv ckv 0 0 nmos_rvt l=20n nfin=1",
            "Ntcp tdc_ckv ckv vdd vdd pmos_rvt l=20n nfin=1",
            "C4 tdc_fref 0 {cwire}",
            "C5 tdc_ckv 0 {cwire}",
        ]
    lines += [
        "",
        "* Logic inputs, a flop's data pin on each word bit and a clock buffer on CKR",
        *[f"Cl{port} {nets[port]} 0 {LOGIC_LOAD:g}" for port in words + [f"PHV{k}" for k in range(BITS)]],
        "Nrn ckr_b ckr 0 0 nmos_lvt l=20n nfin=4",
        "Nrp ckr_b ckr vdd vdd pmos_lvt l=20n nfin=4",
        "C6 ckr_b 0 {cwire}",
        "",
        "* Count preset",
        *(preset_lines(preset, setup.vdd) if isinstance(preset, int) else preset),
        "",
        f".tran 0.5p {stop:g} 0 {max_step:g}",
        f".meas tran ckr_peak max v(ckr) from={PRESET_END:g} to={stop:g}",
        ".control",
        "* Find the operating point by a short transient, because the TSPC stacks leave nodes",
        "* with no DC path and the cold fast corner's Newton solve fails on them.",
        "optran 0 0 0 1p 100p 0",
        "run",
    ]
    vectors = ["v(ckv)", "v(fref)", "v(ckr)"] + [f"v(phv{k})" for k in range(BITS)]
    vectors += [f"v({nets[port]})" for port in words] + [f"v({node})" for node in probes]
    lines.append(f"wrdata {name}.txt {' '.join(vectors)}")
    lines += ["* Quit here, because ngspice -b runs the analysis a second time after the block.",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(words)


def simulate(setup, text, name, columns):
    spice.run(text, setup.folder, name, expect=["ckr_peak"])
    time, values = spice.read_table(setup.folder / f"{name}.txt", columns)
    return time, values


def timing_sweep(setup, netlist, frequency, steps, with_tdc=True):
    """FREF train whose phase against CKV advances by one step of the period each cycle."""
    period = 1 / frequency
    spacing = round(REF_SPACING / period) * period + period / steps
    start = CKV_DELAY + 2 * period
    reference = [(0.0, 0.0)]
    for n in range(steps):
        rise = start + n * spacing
        reference += [(rise, 0.0), (rise + REF_EDGE, setup.vdd),
                      (rise + spacing / 2, setup.vdd), (rise + spacing / 2 + REF_EDGE, 0.0)]
    stop = start + steps * spacing
    name = f"timing_{frequency / 1e9:g}ghz"
    text, width = deck(setup, netlist, name, frequency, reference, TIMING_PRESET, stop, with_tdc=with_tdc,
                       max_step=TIMING_STEP, probes=COUNT_PROBES)
    print(f"capture: {name}, {steps} FREF edges over {stop * 1e9:.1f} ns "
          f"{'with the TDC' if with_tdc else 'with TDC input loads only'}", flush=True)
    time, values = simulate(setup, text, name, 3 + BITS + width + BITS)
    word = values[:, 3 + BITS:3 + BITS + width] if with_tdc else None
    return captures(time, values[:, 0], values[:, 1], values[:, 2], values[:, 3:3 + BITS], word, setup.vdd,
                    TIMING_PRESET, count=values[:, -BITS:])


def carry_point(setup, netlist, start, n, middle):
    """One FREF edge whose source crosses half the supply at middle, and the CKV edges."""
    period = 1 / CARRY_FREQUENCY
    preset = (start - CARRY_EDGE) % MODULO
    rise = middle - REF_EDGE / 2
    reference = [(0.0, 0.0), (rise, 0.0), (rise + REF_EDGE, setup.vdd)]
    stop = CKV_DELAY + (CARRY_EDGE + 4) * period
    name = f"carry_{start}_{n}"
    text, _ = deck(setup, netlist, name, CARRY_FREQUENCY, reference, preset, stop, with_tdc=False,
                   probes=COUNT_PROBES)
    time, values = simulate(setup, text, name, 3 + 2 * BITS)
    found = captures(time, values[:, 0], values[:, 1], values[:, 2], values[:, 3:3 + BITS], None, setup.vdd,
                     preset, count=values[:, 3 + BITS:])[0]
    print(f"capture: start {start}, FREF {found.lead * 1e12:6.1f} ps before a CKV edge, "
          f"counted {found.captured:2d}, expected {found.expected:2d}, late {found.late}, "
          f"count setup {found.count_setup * 1e12:.1f} ps", flush=True)
    return found, measure.crossings(time, values[:, 0], setup.vdd / 2)


def carry_sweep(setup, netlist, start, points):
    """Single FREF edges swept over two CKV periods before the carry out of start.

    The first run finds the CKV edges and the reference buffer's delay, so that the
    other points, and the fine points around each edge, land where intended.
    """
    period = 1 / CARRY_FREQUENCY
    offsets = (np.arange(points) + 0.5) / points * 2 * period - 2 * period
    guess = CKV_DELAY + CARRY_EDGE * period + offsets[0]
    first, edges = carry_point(setup, netlist, start, 0, guess)
    delay = first.fref - guess

    # Place the other points on the measured edges
    targets = [edges[CARRY_EDGE] + offset for offset in offsets[1:]]
    targets += [edges[edge] + fine for edge in (CARRY_EDGE - 1, CARRY_EDGE) for fine in CARRY_FINE]
    found = [first]
    for n, target in enumerate(targets, 1):
        found.append(carry_point(setup, netlist, start, n, target - delay)[0])
    return found


def settle(setup, netlist, start):
    """Longest time from a rising CKV edge until the count register's inputs have settled.

    The count is preset so that the second edge carries out of start. The register
    samples the inverted count bits, so their last crossing after each edge is taken.
    """
    period = 1 / SETTLE_FREQUENCY
    preset = (start - 1) % MODULO
    stop = CKV_DELAY + 4.5 * period
    probes = COUNT_PROBES
    reference = [(0.0, 0.0), (CKV_DELAY + 0.5 * period, 0.0), (CKV_DELAY + 0.5 * period + REF_EDGE, setup.vdd)]
    name = f"settle_{start}"
    text, _ = deck(setup, netlist, name, SETTLE_FREQUENCY, reference, preset, stop, with_tdc=False, probes=probes)
    time, values = simulate(setup, text, name, 3 + 2 * BITS)

    # Take the last crossing of any bit before the next edge
    level = setup.vdd / 2
    edges = measure.crossings(time, values[:, 0], level)
    changes = np.sort(np.concatenate([transitions(time, values[:, 3 + BITS + k], level) for k in range(BITS)]))
    longest = 0.0
    for edge in edges[:-1]:
        inside = changes[(changes > edge) & (changes < edge + period)]
        if inside.size == 0:
            raise CaptureError(f"no count bit changed after the CKV edge at {edge * 1e12:.1f} ps")
        longest = max(longest, inside[-1] - edge)
    counts = [MODULO - 1 - value_at(time, values[:, 3 + BITS:], edge, level) for edge in edges[1:]]

    # Time PHV after its capture edge
    found = captures(time, values[:, 0], values[:, 1], values[:, 2], values[:, 3:3 + BITS], None, setup.vdd,
                     preset, count=values[:, 3 + BITS:])
    delay = max(c.phv_delay for c in found)
    wrong = sum(c.captured != c.expected for c in found)
    print(f"capture: settle from {start}, count {longest * 1e12:.1f} ps, counts {counts}, PHV "
          f"{' '.join(str(c.captured) for c in found)} {delay * 1e12:.1f} ps after its capture edge", flush=True)
    return longest, measure.count_errors(counts, 1) + wrong, delay


def startup(setup, netlist, seed):
    """Count after internal nodes are forced to random levels and released."""
    rng = np.random.default_rng(seed)
    internal = [f"xcounter.c{k}" for k in range(BITS)]
    internal += [f"xcounter.xf{k}.{node}" for k in range(BITS) for node in ("x", "y")]
    internal += [f"xcounter.xs{k}.{node}" for k in range(BITS) for node in ("b", "c")]
    internal += [f"xcounter.xr{k}.{node}" for k in (1, 2) for node in ("b", "c")]
    nodes = {node: float(rng.uniform(0, setup.vdd)) for node in internal}
    period = 1 / STARTUP_FREQUENCY
    stop = CKV_DELAY + (STARTUP_EDGES + 1) * period
    reference = [(0.0, 0.0), (CKV_DELAY + 1.3 * period, 0.0), (CKV_DELAY + 1.3 * period + REF_EDGE, setup.vdd)]
    name = f"startup_{seed}"
    text, _ = deck(setup, netlist, name, STARTUP_FREQUENCY, reference, preset_lines(0, setup.vdd, nodes), stop,
                   with_tdc=False, probes=COUNT_PROBES)
    time, values = simulate(setup, text, name, 3 + 2 * BITS)

    # Read the count on the rising CKV edges once two edges have passed
    level = setup.vdd / 2
    edges = measure.crossings(time, values[:, 0], level)
    counts = [MODULO - 1 - value_at(time, values[:, 3 + BITS:], edge, level) for edge in edges[2:]]

    # Compare PHV at CKR with the count at its capture edge
    found = captures(time, values[:, 0], values[:, 1], values[:, 2], values[:, 3:3 + BITS], None, setup.vdd, 0,
                     count=values[:, 3 + BITS:])
    wrong = sum(c.captured != c.count_value for c in found)
    print(f"capture: start-up seed {seed}, counts {counts}, PHV at CKR "
          f"{' '.join(f'{c.captured} (count {c.count_value})' for c in found)}", flush=True)
    return measure.count_errors(counts, 1) + wrong


def main():
    parser = argparse.ArgumentParser(description="Capture bench")
    parser.add_argument("--corner", default=None, help="tt, ss, ff or a crossing corner, when run stand-alone")
    parser.add_argument("--folder", default=None, help="run folder when run stand-alone")
    parser.add_argument("--parts", default="settle,timing,carry,startup", help="parts to run, comma-separated")
    parser.add_argument("--steps", type=int, default=STEPS, help="FREF steps across a CKV period")
    parser.add_argument("--points", type=int, default=CARRY_POINTS, help="FREF points over two periods")
    parser.add_argument("--seeds", type=int, default=STARTUP_SEEDS, help="forced start-up states")
    parser.add_argument("--no-tdc", action="store_true",
                        help="timing part with the TDC's input stages as loads, no TDC word figures")
    args = parser.parse_args()

    parts = args.parts.split(",")
    figures = {}
    timed = []
    try:
        unknown = set(parts) - {"settle", "timing", "carry", "startup"}
        if unknown:
            raise CaptureError(f"unknown part(s) {', '.join(sorted(unknown))}")
        folder = Path(args.folder).resolve() if args.folder else ROOT / "build" / "capture" / (args.corner or "signoff")
        setup = spice.setup(CELLS, args.corner, folder)
        netlist = Path(setup.netlist).read_text()
        print(f"capture: corner {setup.corner}, parts {', '.join(parts)}, in {setup.folder}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

        # Settle the count after a carry
        if "settle" in parts:
            runs = [settle(setup, netlist, start) for start in SETTLE_STARTS]
            figures["settle_ps"] = max(longest for longest, _, _ in runs) * 1e12
            figures["settle_pct"] = figures["settle_ps"] * 1e-12 * SETTLE_FREQUENCY * 100
            figures["settle_count_errors"] = sum(errors for _, errors, _ in runs)
            figures["settle_phv_delay_ps"] = max(delay for _, _, delay in runs) * 1e12

        # Step FREF across a CKV period
        if "timing" in parts:
            for frequency in FREQUENCIES:
                tag = f"{frequency / 1e9:g}ghz".replace(".", "p")
                found = timing_sweep(setup, netlist, frequency, args.steps, with_tdc=not args.no_tdc)
                for capture in found:
                    print(f"capture: {tag} FREF {capture.lead * 1e12:6.1f} ps before a CKV edge, "
                          f"CKR after {capture.ckr_delay * 1e12:6.1f} ps, PHV {capture.captured:2d} "
                          f"(expected {capture.expected:2d}), count setup {capture.count_setup * 1e12:6.1f} ps, "
                          f"PHV hold at CKR {capture.phv_hold * 1e12:7.1f} ps, TDC settled "
                          f"{(capture.tdc_last - capture.fref) * 1e12:6.1f} ps after FREF", flush=True)
                figures_here = summary(found)
                if args.no_tdc:
                    del figures_here["tdc_valid_ps"], figures_here["tdc_setup_ps"]
                figures |= {f"{name}_{tag}": value for name, value in figures_here.items()}
                timed += found

        # Sweep FREF over two periods before a carry
        if "carry" in parts:
            every = []
            for start in CARRY_STARTS:
                found = carry_sweep(setup, netlist, start, args.points)
                every += found
                figures[f"carry_errors_{start}"] = sum(c.captured != c.expected for c in found)
                figures[f"carry_setup_ps_{start}"] = min(c.count_setup for c in found) * 1e12
                figures[f"carry_setup_ckr_ps_{start}"] = min(c.phv_setup for c in found) * 1e12
            late = [c.lead for c in every if c.late]
            caught = [c.lead for c in every if not c.late]
            if late:
                figures["retimer_late_max_ps"] = max(late) * 1e12
            if caught:
                figures["retimer_caught_min_ps"] = min(caught) * 1e12
            timed += every

        # Release random internal states
        if "startup" in parts:
            errors = 0
            for seed in range(1, args.seeds + 1):
                errors += startup(setup, netlist, seed)
            figures["startup_errors"] = errors

        # Take the worst PHV timing over the timing and carry runs
        if timed:
            overall = summary(timed)
            figures["phv_setup_ps"] = overall["phv_setup_ps"]
            figures["phv_setup_ckr_ps"] = overall["phv_setup_ckr_ps"]
            if "timing" in parts:
                figures["phv_hold_ckr_ps"] = overall["phv_hold_ckr_ps"]
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"capture: failed, {error}", flush=True)
        return 1

    missing = [name for name, value in figures.items() if not np.isfinite(value)]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    print(f"cpu_s = {cpu:.0f}", flush=True)
    if missing:
        print(f"capture: failed, no value for {', '.join(missing)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
