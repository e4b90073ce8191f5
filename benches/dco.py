"""DCO range bench"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, spice  # noqa: E402

CELLS = ["regulator", "dco"]
TOP_HZ = 3.0e9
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

    # Find the ends of the range to size the windows
    ends, cpu = dco.span(setup, setup.folder, vreg_source=args.vreg_source)

    # Step through fine 0 and 511 at every band
    codes = dco.band_sweep_codes()
    periods = [ends.period(code) for code in codes]
    bands = dco.sweep(setup, setup.folder, codes, "dco_bands", periods, vreg_source=args.vreg_source,
                      preload=ends.preload)
    cpu += bands.cpu_s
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
                         vreg_source=args.vreg_source, preload=ends.preload)
    cpu += gain_run.cpu_s
    kdco = (gain_run.frequency[1] - gain_run.frequency[0]) / (2 * GAIN_SPAN)
    print(f"fine gain at band {gain_band}, CPU time {cpu:.0f} s in all", flush=True)

    figures = {
        "fmin_ghz": bands.frequency.min() / 1e9,
        "fmax_ghz": bands.frequency.max() / 1e9,
        "overlap_min_pct": overlap.min(),
        "fine_step_top_mhz": fine_step / 1e6,
        "kdco_fine_mhz": kdco / 1e6,
        "ivreg_ma": bands.current[nearest] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)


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
