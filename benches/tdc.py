"""TDC bench"""
import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import spice, tdc  # noqa: E402

REF_FREQUENCY = 250e6
REF_FIRST = 1.25e-9
REF_PERIOD_MIN = 1.3e-9
REF_HIGH = 300e-12
REF_EDGE = 100e-12
WORD_DELAY = 250e-12
TAIL = 350e-12
TMAX = "2p"
CLOCKS = ("clk0", "clk1", "clkb0", "clkb1")
SUPPLY_NOMINAL = 0.70
SUPPLY_WINDOW = 0.05


def deck(setup, ckv_period, period, samples, supply=None):
    """Deck with CKV running and REF_IN stepping across CKV phases, at the corner's supply or another."""
    outputs = " ".join(f"q{k}" for k in range(tdc.NT))
    loads = "\n".join(f"Cq{k} q{k} VSS 0.5f" for k in range(tdc.NT))
    probes = " ".join(f"v(q{k})" for k in range(tdc.NT))
    taps = " ".join(f"v(xtdc.c{k})" for k in range(tdc.NT))
    clocks = " ".join(f"v(xtdc.{name})" for name in CLOCKS)
    stop = REF_FIRST + (samples - 1) * period + TAIL
    start = REF_FIRST - REF_EDGE / 2
    high = ckv_period / 2 - 20e-12
    level = "{vdd}" if supply is None else f"{supply:.6g}"
    return f"""TDC span and step
.include {Path(setup.header).resolve()}
.include {Path(setup.netlist).resolve()}
.options method=trap
.param vrun={level}

* supplies, ramped because the TSPC nodes float at DC
Vdd VDD 0 pwl(0 0 50p {{vrun}})
Vddr VDDR 0 pwl(0 0 50p {{vrun}})
Vss VSS 0 0

* CKV through an output-buffer-like inverter
Vckv ckvsrc 0 pulse({{vrun}} 0 100p 20p 20p {high:.4e} {ckv_period:.4e})
Nckp ckv ckvsrc VDD VDD pmos_lvt l=20n nfin=4
Nckn ckv ckvsrc VSS VSS nmos_lvt l=20n nfin=4
Cckv ckv VSS {{cwire}}

* REF_IN from a 50 ohm source with 20 fF of pad
Vref refsrc 0 pulse(0 {{vrun}} {start:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {REF_HIGH - REF_EDGE:.4e} {period:.4e})
Rref refsrc refin 50
Cpad refin VSS 20f
Xrefbuf refin fref VDDR VSS refbuf

* counter retimer input
Cretime fref VSS 2f

Xtdc ckv fref {outputs} VDD VSS tdc
{loads}

.tran 0.5p {stop:.4e} 0 {TMAX} uic
.control
run
wrdata waves.txt v(refin) v(fref) v(ckv) i(vddr) {probes}
wrdata taps.txt {clocks} {taps}
.endc
.end
"""


def count_devices(netlist, top):
    """Transistors in one subcircuit, expanded through its instances."""
    bodies, name = {}, None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)

    def count(cell, depth=0):
        if cell not in bodies or depth > 10:
            raise ValueError(f"subcircuit {cell} not found in {netlist}")
        total = 0
        for words in bodies[cell]:
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                child = [w for w in words[1:] if "=" not in w][-1].lower()
                total += count(child, depth + 1)
        return total

    return count(top.lower())


def sample_at(time_axis, values, when):
    """Linear interpolation of every column at one time."""
    index = np.searchsorted(time_axis, when)
    if index <= 0 or index >= len(time_axis):
        raise ValueError(f"time {when:.3e} lies outside the run")
    fraction = (when - time_axis[index - 1]) / (time_axis[index] - time_axis[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def refbuf_figures(time_axis, refin, fref, current, vdd, first, period, samples):
    """FREF edge, delay from REF_IN and supply current at 250 MHz."""
    edges, delays = [], []
    for rising in (True, False):
        low = tdc.crossings(time_axis, fref, 0.2 * vdd, rising)
        high = tdc.crossings(time_axis, fref, 0.8 * vdd, rising)
        pad = tdc.crossings(time_axis, refin, 0.5 * vdd, rising)
        middle = tdc.crossings(time_axis, fref, 0.5 * vdd, rising)
        for when in middle[middle > first - period / 2]:
            before = low[low < when] if rising else high[high < when]
            after = high[high > when] if rising else low[low > when]
            source = pad[pad < when]
            if before.size == 0 or after.size == 0 or source.size == 0:
                raise ValueError("FREF edge without a full swing or a REF_IN edge")
            edges.append(after[0] - before[-1])
            delays.append(when - source[-1])
    if len(edges) < samples:
        raise ValueError(f"found {len(edges)} FREF edges, expected at least {samples}")

    # charge over whole periods, leakage from the quiet time before REF_IN moves
    starts = tdc.crossings(time_axis, fref, 0.5 * vdd, True)
    starts = starts[starts > first - period / 2]
    charges, leaks = [], []
    for begin, end in zip(starts, starts[1:]):
        inside = (time_axis >= begin) & (time_axis <= end)
        charges.append(np.trapezoid(current[inside], time_axis[inside]))
        quiet = (time_axis >= end - REF_EDGE - 150e-12) & (time_axis <= end - REF_EDGE - 50e-12)
        leaks.append(np.mean(current[quiet]))
    if not charges:
        raise ValueError("no whole FREF period to measure the buffer current")
    leak = float(np.mean(leaks))
    charge = float(np.mean(charges)) - leak * period
    current_250 = charge * REF_FREQUENCY + leak
    return max(edges), float(np.mean(delays)), max(delays), current_250


def clock_skew(time_axis, clocks, samples_at, level):
    """Mean time by which CLKB falls after CLK rises, at each FREF edge."""
    skews = []
    for when in samples_at:
        times = []
        for column, rising in zip(clocks.T, (True, True, False, False)):
            moves = tdc.crossings(time_axis, column, level, rising)
            moves = moves[(moves > when) & (moves < when + 150e-12)]
            if moves.size == 0:
                raise ValueError(f"no FREF tree edge after the FREF edge at {when:.4e}")
            times.append(moves[0])
        skews.append((times[2] + times[3] - times[0] - times[1]) / 2)
    return float(np.mean(skews))


def boundary_crossings(words_pairs):
    """Delays at which an edge moves one tap between successive samples.

    words_pairs holds, for each sample in order, the (position, delay) pairs of
    one polarity. A crossing is recorded as (tap, delay) with the delay halfway
    between the two samples.
    """
    found = []
    for before, after in zip(words_pairs, words_pairs[1:]):
        for position, delay in before:
            for later, later_delay in after:
                if later - position == 1:
                    found.append((int(round(later - 0.5)), (delay + later_delay) / 2))
                elif position - later == 1:
                    found.append((int(round(position - 0.5)), (delay + later_delay) / 2))
    return found


def parity_fit(rising, falling):
    """Step and odd-tap sampling offsets from boundary crossings of both polarities."""
    rows, targets = [], []
    for crossings, column in ((rising, 0), (falling, 1)):
        for tap, delay in crossings:
            row = [tap, 0.0, 0.0, 0.0, 0.0]
            row[1 + column] = 1.0
            row[3 + column] = float(tap % 2)
            rows.append(row)
            targets.append(delay)
    matrix = np.array(rows)
    if matrix.shape[0] < 6 or np.linalg.matrix_rank(matrix) < 5:
        raise ValueError("too few tap crossings of both parities for the parity fit")
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    return float(solution[0]), float(solution[3]), float(solution[4])


def analyse(folder, vdd, ckv_period, period, samples, fine):
    time_axis, waves = spice.read_table(Path(folder) / "waves.txt", columns=4 + tdc.NT)
    tap_time, taps = spice.read_table(Path(folder) / "taps.txt", columns=len(CLOCKS) + tdc.NT)
    refin, fref, ckv, current = waves[:, 0], waves[:, 1], waves[:, 2], -waves[:, 3]
    outputs = waves[:, 4:]
    clocks, taps = taps[:, :len(CLOCKS)], taps[:, len(CLOCKS):]
    level = vdd / 2
    figures = {}

    # sampling instants and CKV edges, at the cell's own pins
    samples_at = tdc.crossings(time_axis, fref, level, True)
    samples_at = samples_at[samples_at > REF_FIRST - period / 2]
    if samples_at.size != samples:
        raise ValueError(f"found {samples_at.size} FREF edges, expected {samples}")
    ckv_rise = tdc.crossings(time_axis, ckv, level, True)
    ckv_fall = tdc.crossings(time_axis, ckv, level, False)

    # chain steps, for the fit's first guess and the largest step
    launches = np.sort(np.concatenate([ckv_rise, ckv_fall]))
    steps = tdc.chain_steps(tap_time, taps, launches[launches > 150e-12], level, tap_time[-1])
    guess = float(steps.mean())
    figures["step_max_ps"] = float(steps.max()) * 1e12
    print(f"tdc: {steps.shape[0]} CKV edges crossed the chain, mean step {guess * 1e12:.2f} ps", flush=True)

    # words, validity and edge pairs
    rising_words, falling_words = [], []
    valid, unresolved = 0.0, 0
    ends = list(samples_at[1:]) + [time_axis[-1]]
    for index, (when, end) in enumerate(zip(samples_at, ends)):
        window = (time_axis > when) & (time_axis < end)
        last = when
        for column in outputs.T:
            for rising in (True, False):
                moves = tdc.crossings(time_axis[window], column[window], level, rising)
                if moves.size:
                    last = max(last, moves[-1])
        valid = max(valid, last - when)
        held = sample_at(time_axis, outputs, end - 5e-12)
        unresolved += len(tdc.unresolved(held, vdd))

        levels = sample_at(time_axis, outputs, when + WORD_DELAY)
        word = tdc.bits(levels, vdd)
        rising, falling = tdc.edges(word)
        # The tree delays the sampling, so an edge just after FREF can reach tap 0.
        near_rise = when - ckv_rise[ckv_rise < when + ckv_period / 2]
        near_fall = when - ckv_fall[ckv_fall < when + ckv_period / 2]
        rising_words.append(tdc.match(rising, near_rise, ckv_period, guess))
        falling_words.append(tdc.match(falling, near_fall, ckv_period, guess))
        print(f"tdc: word {index} {''.join(map(str, word))} valid after {(last - when) * 1e12:.0f} ps",
              flush=True)

    rising_pairs = [pair for pairs in rising_words for pair in pairs]
    falling_pairs = [pair for pairs in falling_words for pair in pairs]
    step, rise_offset, fall_offset, residuals = tdc.fit(rising_pairs, falling_pairs)
    figures["step_ps"] = step * 1e12
    figures["span_ps"] = tdc.span(step) * 1e12
    figures["valid_ps"] = valid * 1e12
    figures["unresolved_bits"] = unresolved
    figures["fit_rms_steps"] = float(np.sqrt(np.mean(residuals ** 2)))
    figures["fall_shift_steps"] = (fall_offset - rise_offset) / step
    figures["sample_delay_ps"] = -rise_offset * 1e12
    figures["clock_skew_ps"] = clock_skew(tap_time, clocks, samples_at, level) * 1e12
    print(f"tdc: fit over {len(rising_pairs)} rising and {len(falling_pairs)} falling edges", flush=True)

    # odd-tap offsets, only when successive samples move by less than a step
    if fine:
        crossing_step, rise_parity, fall_parity = parity_fit(boundary_crossings(rising_words),
                                                             boundary_crossings(falling_words))
        figures["step_crossing_ps"] = crossing_step * 1e12
        figures["parity_rise_ps"] = rise_parity * 1e12
        figures["parity_fall_ps"] = fall_parity * 1e12

    edge, delay, delay_max, supply = refbuf_figures(time_axis, refin, fref, current, vdd, REF_FIRST,
                                                     period, samples)
    figures["refbuf_edge_ps"] = edge * 1e12
    figures["refbuf_delay_ps"] = delay * 1e12
    figures["refbuf_delay_max_ps"] = delay_max * 1e12
    figures["refbuf_ua"] = supply * 1e6
    return figures


def window_supplies(vdd, nominal=SUPPLY_NOMINAL, window=SUPPLY_WINDOW):
    """The supply window's ends, each with None where it is the corner's own supply."""
    ends = {}
    for name, level in (("low", nominal * (1 - window)), ("high", nominal * (1 + window))):
        ends[name] = (level, None if abs(level - vdd) < 1e-4 else level)
    return ends


def window_figures(nominal_step, steps):
    """Step at each end of the supply window, and its change across the window as a share of the corner's."""
    if not nominal_step > 0 or any(not value > 0 for value in steps.values()):
        raise ValueError(f"TDC steps must be positive, got {nominal_step} and {steps}")
    if set(steps) != {"low", "high"}:
        raise ValueError(f"need the steps at both ends of the window, got {sorted(steps)}")
    return {"step_vdd_low_ps": steps["low"] * 1e12,
            "step_vdd_high_ps": steps["high"] * 1e12,
            "step_window_pct": 100 * (steps["low"] - steps["high"]) / nominal_step}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--samples", type=int, default=5)
    parser.add_argument("--shift", type=float, default=-100.0,
                        help="FREF phase step against CKV between samples, ps")
    parser.add_argument("--ckv", type=float, default=2.0, help="CKV frequency, GHz")
    args = parser.parse_args()

    setup = spice.setup(["refbuf", "tdc"], corner=args.corner,
                        folder=args.folder or ROOT / "build" / "tdc" / args.corner)
    folder = Path(setup.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # keep FREF low for longer than the slow-corner span before each sample
    ckv_period = 1e-9 / args.ckv
    shift = args.shift * 1e-12
    cycles = math.ceil((REF_PERIOD_MIN - shift) / ckv_period)
    period = cycles * ckv_period + shift
    fine = abs(shift) < 5e-12
    print(f"tdc: corner {setup.corner}, {args.samples} samples, FREF period {period * 1e12:.1f} ps",
          flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        devices = count_devices(setup.netlist, "tdc")
        print(f"tdc: {devices} devices in the TDC", flush=True)
        spice.run(deck(setup, ckv_period, period, args.samples), folder, "tdc")
        figures = analyse(folder, setup.vdd, ckv_period, period, args.samples, fine)

        # Repeat the step at both ends of the supply window
        steps = {}
        for name, (level, supply) in window_supplies(setup.vdd).items():
            if supply is None:
                steps[name] = figures["step_ps"] * 1e-12
                print(f"tdc: the window's {name} end, {level:.3f} V, is the corner's own supply", flush=True)
                continue
            print(f"tdc: step at the window's {name} end, {supply:.3f} V", flush=True)
            end = folder / f"vdd_{name}"
            end.mkdir(exist_ok=True)
            spice.run(deck(setup, ckv_period, period, args.samples, supply), end, "tdc")
            steps[name] = analyse(end, supply, ckv_period, period, args.samples, fine)["step_ps"] * 1e-12
        figures.update(window_figures(figures["step_ps"] * 1e-12, steps))
    except (spice.SimulationError, ValueError) as error:
        print(f"tdc: {error}", file=sys.stderr, flush=True)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["devices"] = devices
    figures["cpu_s"] = cpu

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"tdc: {name} is not a number", file=sys.stderr, flush=True)
            return 1
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
