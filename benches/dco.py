"""DCO range bench"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, mismatch, spice  # noqa: E402
from model import blocks  # noqa: E402

CELLS = ["regulator", "dco"]
SEEDS = tuple(range(1, 9))
MID_CODE = (32, 256)
CREEP_BAND = 32
VDD_SHIFTS = (0.02, 0.015, 0.025)
VREG_STEP = 0.01
TOP_HZ = 3.0e9
BOTTOM_HZ = 2.0e9
GAIN_HZ = 2.5e9
GAIN_SPAN = 32


def arguments():
    parser = argparse.ArgumentParser(description="DCO range, band overlap, fine step and supply current")
    parser.add_argument("--corner", help="corner when run stand-alone (tt, ss, ff, ss_cold, ss_hot, ff_hot_low)")
    parser.add_argument("--vreg-source", action="store_true",
                        help="stand-alone only: feed VREG from a source at 0.786 VDD through 2 ohm")
    parser.add_argument("--locate", type=float, nargs="+", metavar="HZ",
                        help="stand-alone only: find the band and fine code of each frequency instead")
    return parser.parse_args()


def locate_all(setup, args):
    ends, cpu = dco.span(setup, setup.folder, vreg_source=args.vreg_source)
    for target in args.locate:
        location = dco.locate(setup, setup.folder, target, vreg_source=args.vreg_source, ends=ends)
        cpu += location.cpu_s
        table = " ".join(f"{code}:{frequency / 1e9:.5f}" for code, frequency in location.table)
        print(f"{target / 1e9:.4f} GHz: band {location.coarse} fine {location.fine}, "
              f"{location.frequency / 1e9:.5f} GHz, {location.gain_hz / 1e3:.1f} kHz per LSB, "
              f"table {table}", flush=True)
    print(f"CPU time {cpu:.0f} s in all", flush=True)


def write_table(path, top, bottom, overlap):
    lines = ["band,f_fine0_hz,f_fine511_hz,overlap_next_pct"]
    for band in range(top.size):
        share = f"{overlap[band]:.3f}" if band < overlap.size else ""
        lines.append(f"{band},{top[band]:.6e},{bottom[band]:.6e},{share}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(args):
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if signoff and args.vreg_source:
        raise spice.SimulationError("--vreg-source is for stand-alone runs only")
    if signoff and args.locate:
        raise spice.SimulationError("--locate is for stand-alone runs only")
    cells = ["dco"] if args.vreg_source else CELLS
    folder = None if signoff or not args.corner else ROOT / "build" / "dco" / args.corner
    setup = spice.setup(cells, args.corner, folder)
    print(f"dco bench at {setup.corner}: VDD {setup.vdd:g} V, {setup.temp:g} C, "
          f"{'VREG from a source' if args.vreg_source else 'regulator on transistors'}", flush=True)

    if args.locate:
        locate_all(setup, args)
        return

    if args.vreg_source:
        figures, cpu = plain_range(setup)
    else:
        figures, cpu = seeded_range(setup)
    print(f"CPU time {cpu:.0f} s in all", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)


def band_figures(setup, ends, options=None, vreg_source=False):
    """Band table, fine step near 3 GHz, fine gain near 2.5 GHz and the current near 3 GHz."""
    codes = dco.band_sweep_codes()
    periods = [ends.period(code) for code in codes]
    bands = dco.sweep(setup, setup.folder, codes, "dco_bands", periods, vreg_source=vreg_source,
                      preload=ends.preload, options=options)
    top, bottom = dco.band_edges(codes, bands.frequency)
    overlap = dco.overlaps(top, bottom)
    write_table(setup.folder / "dco_bands.csv", top, bottom, overlap)
    worst = int(overlap.argmin())
    print(f"smallest overlap between bands {worst} and {worst + 1}", flush=True)

    # Take the fine step and the current near the top of the range
    top_band = dco.nearest_band(top, bottom, TOP_HZ)
    fine_step = (top[top_band] - bottom[top_band]) / dco.FINE_MAX
    nearest = int(abs(bands.frequency - TOP_HZ).argmin())
    print(f"fine step from band {top_band}, current at code {codes[nearest]} "
          f"({bands.frequency[nearest] / 1e9:.4f} GHz)", flush=True)

    # Measure the fine gain around mid code at the band nearest 2.5 GHz
    gain_band = dco.nearest_band(top, bottom, GAIN_HZ)
    gain_codes = [(gain_band, dco.FINE_MID - GAIN_SPAN), (gain_band, dco.FINE_MID + GAIN_SPAN)]
    gain_run = dco.sweep(setup, setup.folder, gain_codes, "dco_gain", [ends.period(code) for code in gain_codes],
                         vreg_source=vreg_source, preload=ends.preload, options=options)
    kdco = (gain_run.frequency[1] - gain_run.frequency[0]) / (2 * GAIN_SPAN)
    print(f"fine gain at band {gain_band}", flush=True)
    figures = {
        "fmin_ghz": bands.frequency.min() / 1e9,
        "fmax_ghz": bands.frequency.max() / 1e9,
        "overlap_min_pct": overlap.min(),
        "fine_step_top_mhz": fine_step / 1e6,
        "kdco_fine_mhz": kdco / 1e6,
        "ivreg_ma": bands.current[nearest] * 1e3,
    }
    steps = (top - bottom) / dco.FINE_MAX
    return figures, steps, bands.cpu_s + gain_run.cpu_s


def creep_figures(setup, ends, steps, vreg_source=False, vreg_slope=None, state=()):
    """Creep from 5 to 30 ns after a coarse and after a fine step, in fine steps of the band.

    With vreg_slope (Hz per V of VREG at the creep band), the part that VREG's own
    move between the windows explains is split from the rest, which is the plates'.
    A regulator state, as (node, voltage) pairs, is held in the operating point.
    """
    figures = {}
    cpu = 0.0
    band = CREEP_BAND
    for kind, before, after in (("coarse", (band - 1, dco.FINE_MID), (band, dco.FINE_MID)),
                                ("fine", (band, dco.FINE_MID - 1), (band, dco.FINE_MID))):
        run = dco.creep(setup, setup.folder, before, after, f"dco_creep_{kind}", vreg_source=vreg_source,
                        preload=ends.preload, options=dco.RunOptions(nodeset=state))
        cpu += run.cpu_s
        drift = dco.creep_steps(run.early, run.late, steps[band])
        print(f"{kind} step creep {drift:+.3f} fine steps of {steps[band] / 1e3:.1f} kHz, VREG moved "
              f"{(run.vreg_late - run.vreg_early) * 1e6:+.1f} uV", flush=True)
        figures[f"creep_{kind}_fine_steps"] = abs(drift)
        if vreg_slope is not None:
            supply = vreg_slope * (run.vreg_late - run.vreg_early) / steps[band]
            print(f"{kind} step creep: {supply:+.3f} fine steps from VREG, {drift - supply:+.3f} from the plates",
                  flush=True)
            figures[f"creep_{kind}_plate_fine_steps"] = abs(drift - supply)
    return figures, cpu


def plain_range(setup):
    ends, cpu = dco.span(setup, setup.folder, vreg_source=True)
    figures, steps, seconds = band_figures(setup, ends, vreg_source=True)
    creep, more = creep_figures(setup, ends, steps, vreg_source=True)
    return figures | creep, cpu + seconds + more


def vdd_run(setup, ends, sign, load):
    """Mid code at VDD moved by one of VDD_SHIFTS, the first whose run converges.

    At ff the operating point failed at -20 mV in every retry and passed at -15 and
    -25 mV, so the next size is tried instead of giving up. Each run holds the
    regulator's state solved alone at its VDD and the running load (A).
    """
    before = dco.child_cpu()
    for attempt, size in enumerate(VDD_SHIFTS):
        shift = sign * size
        try:
            state = dco.regulator_state(setup, setup.folder, load, "dco_vdd_state", shift)
            result = dco.sweep(setup, setup.folder, [MID_CODE], "dco_vdd", [ends.period(MID_CODE)],
                               preload=ends.preload, options=dco.RunOptions(vdd_shift=shift, nodeset=state))
            return result, shift, dco.child_cpu() - before
        except spice.SimulationError:
            if attempt == len(VDD_SHIFTS) - 1:
                raise
            print(f"dco_vdd: no run at {shift * 1e3:+.0f} mV, trying {sign * VDD_SHIFTS[attempt + 1] * 1e3:+.0f} mV",
                  flush=True)


def seeded_range(setup):
    """Range at the seeds of lowest and highest VREG, creep, VDD sensitivity and the 3-sigma range."""
    sigma = setup.param("sigvt")
    print(f"mismatch: seeds {SEEDS[0]} to {SEEDS[-1]}, {sigma * 1e3:g} mV sigma on every device's threshold",
          flush=True)

    # Find the running current and the preload without mismatch
    ends, cpu = dco.span(setup, setup.folder)
    load = dco.sweep(setup, setup.folder, [MID_CODE], "dco_load", [ends.period(MID_CODE)], preload=ends.preload)
    cpu += load.cpu_s

    # Solve VREG at every seed
    states = {}
    nominal, vreg, seconds = dco.vreg_points(setup, setup.folder, float(load.current[0]), SEEDS, states=states)
    cpu += seconds
    low_seed, high_seed, offset = dco.seed_spread(vreg)
    for seed in SEEDS:
        print(f"seed {seed}: VREG {vreg[seed] * 1e3:.2f} mV", flush=True)
    print(f"VREG {nominal * 1e3:.2f} mV without mismatch, lowest at seed {low_seed}, highest at seed {high_seed}",
          flush=True)
    names = mismatch.devices(Path(setup.netlist).read_text(), "regulator", "xregulator")
    names += mismatch.devices(Path(setup.netlist).read_text(), "dco", "xdco")
    print(f"mismatch on {len(names)} devices of regulator and DCO in the range runs", flush=True)

    # Run the top of the range at the lowest VREG
    low = dco.RunOptions(alters=tuple(mismatch.alters(names, sigma, low_seed)),
                         nodeset=tuple(states[low_seed].items()))
    top = dco.sweep(setup, setup.folder, [(0, 0)], "dco_top_seed", vreg_source=False, preload=ends.preload,
                    options=low)
    cpu += top.cpu_s

    # Run every band at the highest VREG
    high = dco.RunOptions(alters=tuple(mismatch.alters(names, sigma, high_seed)),
                          nodeset=tuple(states[high_seed].items()))
    figures, steps, seconds = band_figures(setup, ends, high)
    cpu += seconds
    figures["fmax_ghz"] = min(figures["fmax_ghz"], top.frequency[0] / 1e9)
    print(f"fmax {top.frequency[0] / 1e9:.4f} GHz at seed {low_seed}, band sweep at seed {high_seed}", flush=True)

    # Measure the ring's slope to VREG at the creep band
    centre = nominal - dco.VREG_RATIO * setup.vdd
    slope_runs = {}
    for shift in (-VREG_STEP, VREG_STEP):
        result = dco.sweep(setup, setup.folder, [MID_CODE], "dco_vreg_slope", [ends.period(MID_CODE)],
                           vreg_source=True, options=dco.RunOptions(vreg_shift=centre + shift))
        slope_runs[shift] = result.frequency[0]
        cpu += result.cpu_s
    vreg_slope = dco.supply_sensitivity(slope_runs[-VREG_STEP], slope_runs[VREG_STEP], nominal - VREG_STEP,
                                        nominal + VREG_STEP)
    print(f"ring slope {vreg_slope / 1e6:.1f} MHz per V of VREG at code {MID_CODE}", flush=True)
    figures["kvreg_mhz_per_v"] = vreg_slope / 1e6

    # Run the ring across the supply window's share of VREG, as the model's drift takes it
    response = blocks.vreg_response(setup, setup.folder, MID_CODE, nominal, ends.period(MID_CODE))
    cpu += response.cpu_s
    middle = response.offsets_v.index(0.0)
    for index in (0, len(response.offsets_v) - 1):
        tag = f"{'minus' if response.offsets_v[index] < 0 else 'plus'}_{abs(round(response.offsets_v[index] * 1e3))}mv"
        figures[f"vreg_response_frequency_{tag}_pct"] = 100 * (response.frequency_hz[index]
                                                               / response.frequency_hz[middle] - 1)
        figures[f"vreg_response_fine_step_{tag}_pct"] = 100 * (response.fine_step_hz[index]
                                                               / response.fine_step_hz[middle] - 1)

    # Measure the creep without mismatch
    creep, seconds = creep_figures(setup, ends, steps, vreg_slope=vreg_slope, state=tuple(states[0].items()))
    cpu += seconds
    figures |= creep

    # Move VDD slowly at mid codes
    runs = {}
    for sign in (-1, 1):
        result, shift, seconds = vdd_run(setup, ends, sign, float(load.current[0]))
        runs[sign] = (result.frequency[0], setup.vdd + shift)
        cpu += seconds
    sensitivity = dco.supply_sensitivity(runs[-1][0], runs[1][0], runs[-1][1], runs[1][1])
    print(f"VDD sensitivity from {runs[-1][1]:.3f} V and {runs[1][1]:.3f} V", flush=True)
    figures["vdd_sensitivity_mhz_per_v"] = sensitivity / 1e6

    # Shift VREG by three sigma from its value without mismatch
    shifted = {}
    for code, shift in (((0, 0), centre - offset), ((dco.COARSE_MAX, dco.FINE_MAX), centre + offset)):
        result = dco.sweep(setup, setup.folder, [code], "dco_vreg_shift", vreg_source=True,
                           options=dco.RunOptions(vreg_shift=shift))
        shifted[code] = result.frequency[0]
        cpu += result.cpu_s
    fmax3 = shifted[(0, 0)] / 1e9
    fmin3 = shifted[(dco.COARSE_MAX, dco.FINE_MAX)] / 1e9
    print(f"at a 3-sigma VREG offset of {offset * 1e3:.2f} mV: fmax {fmax3:.4f} GHz "
          f"({'holds' if fmax3 >= TOP_HZ / 1e9 else 'fails'} 3.0 GHz), fmin {fmin3:.4f} GHz "
          f"({'holds' if fmin3 <= BOTTOM_HZ / 1e9 else 'fails'} 2.0 GHz)", flush=True)
    figures |= {"vreg_offset_3sigma_mv": offset * 1e3, "fmax_vreg_3sigma_ghz": fmax3,
                "fmin_vreg_3sigma_ghz": fmin3}
    return figures, cpu


def main():
    args = arguments()
    try:
        run(args)
    except (spice.SimulationError, dco.MeasurementError, ValueError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
