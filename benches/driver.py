"""Driver bench"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import measure, mismatch, spice  # noqa: E402

CELLS = ["driver"]
FREQUENCY = 3e9
CODE = 8
SETTLE_PERIODS = 4
MEASURE_PERIODS = 6
EDGE = 20e-12
MAX_STEP = 1e-12


def edge_durations(t, v, low, high, rising=True):
    """Time of each edge from one level to the other, in seconds.

    A rising edge runs from the last rising crossing of low to the next rising crossing
    of high, and a falling edge from high down to low.
    """
    if not low < high:
        raise ValueError(f"low {low} must lie below high {high}")
    start = measure.crossings(t, v, low if rising else high, rising)
    stop = measure.crossings(t, v, high if rising else low, rising)
    durations = []
    for end in stop:
        before = start[start < end]
        if before.size and not np.any((stop > before[-1]) & (stop < end)):
            durations.append(end - before[-1])
    if not durations:
        raise ValueError("no complete edge between the two levels")
    return np.array(durations)


def duty_pct(t, v, level):
    """Mean duty cycle in percent, high time over period between rising crossings of level."""
    rising = measure.crossings(t, v, level, True)
    falling = measure.crossings(t, v, level, False)
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising edges, at least 2 needed for a period")
    periods = np.diff(rising)
    if np.any(np.abs(periods - np.median(periods)) > 0.5 * np.median(periods)):
        raise ValueError("the periods are uneven, so an edge is missing or extra")
    high = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {first:.4g} s")
        high.append(inside[0] - first)
    return float(100 * np.sum(high) / (rising[-1] - rising[0]))


def skew(t, positive, negative, level):
    """Worst offset in seconds of a negative-output crossing from the opposite positive one.

    Each crossing of the positive output is paired with the nearest opposite crossing of
    the negative output, and the signed offset (negative minus positive) of largest
    magnitude is returned.
    """
    offsets = []
    for rising in (True, False):
        edges = measure.crossings(t, positive, level, rising)
        others = measure.crossings(t, negative, level, not rising)
        if edges.size == 0 or others.size == 0:
            raise ValueError("an output has no edge to pair")
        for edge in edges:
            offsets.append(others[np.argmin(np.abs(others - edge))] - edge)
    offsets = np.array(offsets)
    return float(offsets[np.argmax(np.abs(offsets))])


def average_power(t, current, vdd, start, stop):
    """Mean power in watts delivered by a supply source between start and stop.

    current is the source's branch current as ngspice gives it, negative while the source
    delivers power.
    """
    time = np.asarray(t, dtype=float)
    value = np.asarray(current, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("t and current must be one-dimensional and of one length")
    if not np.all(np.isfinite(value)):
        raise ValueError("current holds a non-finite value")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(-vdd * np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def deck(setup, name, frequency, code, alters):
    period = 1 / frequency
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period + 50e-12
    dcc = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        dcc += [f"Vdcc{bit} dcc_src{bit} 0 {level}", f"Rdcc{bit} dcc_src{bit} dcc{bit} 1k"]
    lines = [
        "* Driver bench",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT / 'benches' / 'adc_load.sp'}",
        ".options method=trap",
        "",
        "* Supplies, the driver on its own",
        "Vdd vdd 0 {vdd}",
        "Vdriver vdd_driver 0 {vdd}",
        "",
        "* CKV from an oscillator-like buffer, with the counter and TDC inputs on it",
        f"Vclock clock_src 0 PULSE(0 {{vdd}} 50p {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})",
        "Nb1n ckv_b clock_src 0 0 nmos_lvt l=20n nfin=4",
        "Nb1p ckv_b clock_src vdd vdd pmos_lvt l=20n nfin=4",
        "Nb2n ckv ckv_b 0 0 nmos_lvt l=20n nfin=12",
        "Nb2p ckv ckv_b vdd vdd pmos_lvt l=20n nfin=12",
        "Nc1n counter_in ckv 0 0 nmos_lvt l=20n nfin=3",
        "Nc1p counter_in ckv vdd vdd pmos_lvt l=20n nfin=3",
        "Nt1n tdc_in ckv 0 0 nmos_lvt l=20n nfin=1",
        "Nt1p tdc_in ckv vdd vdd pmos_lvt l=20n nfin=1",
        "C1 ckv_b 0 {cwire}",
        "C2 ckv 0 {cwire}",
        "C3 counter_in 0 {cwire}",
        "C4 tdc_in 0 {cwire}",
        "",
        "* Trim code",
        *dcc,
        "",
        "* Driver and its ADC loads",
        "Xdriver ckv dcc0 dcc1 dcc2 dcc3 clk_p clk_n vdd_driver 0 driver",
        "Xload_p clk_p 0 adc_load",
        "Xload_n clk_n 0 adc_load",
        "",
        f".tran 0.5p {stop:g} 0 {MAX_STEP:g}",
        f".meas tran clk_p_mean avg v(clk_p) from={SETTLE_PERIODS * period:g} to={stop:g}",
        ".control",
        *alters,
        "run",
        f"wrdata {name}.txt v(ckv) v(clk_p) v(clk_n) i(Vdriver)",
        "* Quit here, because ngspice -b runs the analysis a second time after the block.",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", SETTLE_PERIODS * period, stop


def figures(table, vdd, frequency, start):
    time, values = table
    keep = time >= start
    time = time[keep]
    ckv, clk_p, clk_n, current = values[keep].T
    result = {}

    # Edges at 20 and 80 % of the supply
    for name, wave in (("p", clk_p), ("n", clk_n)):
        result[f"rise_{name}_ps"] = float(np.mean(edge_durations(time, wave, 0.2 * vdd, 0.8 * vdd))) * 1e12
        result[f"fall_{name}_ps"] = float(np.mean(edge_durations(time, wave, 0.2 * vdd, 0.8 * vdd, False))) * 1e12
    result["edge_max_ps"] = max(result[key] for key in ("rise_p_ps", "fall_p_ps", "rise_n_ps", "fall_n_ps"))

    # Duty, skew and delay at half the supply
    result["duty_p_pct"] = duty_pct(time, clk_p, vdd / 2)
    result["duty_n_pct"] = duty_pct(time, clk_n, vdd / 2)
    result["skew_ps"] = skew(time, clk_p, clk_n, vdd / 2) * 1e12
    source = measure.crossings(time, ckv, vdd / 2)
    output = measure.crossings(time, clk_p, vdd / 2)
    result["delay_ps"] = float(np.min(output[output > source[0]]) - source[0]) * 1e12

    # Power over whole periods
    periods = int((time[-1] - time[0]) * frequency)
    result["power_mw"] = average_power(time, current, vdd, time[0], time[0] + periods / frequency) * 1e3
    return result


def simulate(setup, frequency, code, alters, name):
    text, start, stop = deck(setup, name, frequency, code, alters)
    values = spice.run(text, setup.folder, name, expect=["clk_p_mean"])
    if not 0.2 * setup.vdd < values["clk_p_mean"] < 0.8 * setup.vdd:
        raise spice.SimulationError(f"{name}: CLK_P averages {values['clk_p_mean']:.3f} V, so it is not switching")
    return figures(spice.read_table(setup.folder / f"{name}.txt", 4), setup.vdd, frequency, start)


def main():
    parser = argparse.ArgumentParser(description="Driver bench")
    parser.add_argument("--corner", default=None, help="tt, ss, ff or a crossing corner, when run stand-alone")
    parser.add_argument("--folder", default=None, help="run folder when run stand-alone")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="CKV frequency in Hz")
    parser.add_argument("--codes", default=str(CODE), help="trim codes to run, comma-separated")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds run at the first code")
    args = parser.parse_args()

    try:
        codes = [int(code) for code in args.codes.split(",")]
        if any(not 0 <= code <= 15 for code in codes):
            raise ValueError(f"trim codes must lie in 0 to 15, got {args.codes}")
        folder = args.folder or (ROOT / "build" / "driver" / (args.corner or "signoff"))
        setup = spice.setup(CELLS, args.corner, folder)
        print(f"driver: corner {setup.corner}, CKV at {args.frequency / 1e9:g} GHz, codes {codes}, "
              f"{args.seeds} mismatch seeds, in {setup.folder}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

        # Run each trim code without mismatch
        results = {}
        for code in codes:
            results[code] = simulate(setup, args.frequency, code, [], f"driver_code{code}")
            print(f"driver: code {code}, duty {results[code]['duty_p_pct']:.2f} % on CLK_P and "
                  f"{results[code]['duty_n_pct']:.2f} % on CLK_N", flush=True)

        # Run the mismatch seeds at the first code
        spread = []
        if args.seeds:
            names = mismatch.devices(Path(setup.netlist).read_text(), "driver", "xdriver")
            for seed in range(1, args.seeds + 1):
                alters = mismatch.alters(names, setup.param("sigvt"), seed)
                result = simulate(setup, args.frequency, codes[0], alters, f"driver_seed{seed}")
                deviation = max(abs(result["duty_p_pct"] - 50), abs(result["duty_n_pct"] - 50))
                spread.append(deviation)
                print(f"driver: seed {seed}, duty {result['duty_p_pct']:.2f} and {result['duty_n_pct']:.2f} %, "
                      f"skew {result['skew_ps']:.2f} ps", flush=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"driver: ngspice CPU time {cpu:.0f} s", flush=True)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"driver: failed, {error}", flush=True)
        return 1

    # Report the first code, the trim sweep and the mismatch spread
    for name, value in results[codes[0]].items():
        print(f"{name} = {value:.4g}", flush=True)
    for code in codes[1:]:
        print(f"duty_code{code}_pct = {results[code]['duty_p_pct']:.4g}", flush=True)
    if spread:
        print(f"duty_dev_max_pct = {max(spread):.4g}", flush=True)
    print(f"cpu_s = {cpu:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
