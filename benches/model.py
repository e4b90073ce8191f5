"""Loop model bench"""
import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, spice  # noqa: E402
from model import blocks, calibration, loop, noise  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402
from model.plant import measured_skew, retimer_skew  # noqa: E402

CELLS = ["refbuf", "regulator", "dco", "counter", "tdc", "driver"]
WORDS = (8, 10, 12)
POSITIONS = (0.0, 0.2, 0.4, 0.6, 0.8)
BW_LIMITS = (8.0, 12.0)
NOISE_SEED = 20261220
NOISE_SEEDS = 3
SEED_STRIDE = 1000
PARAMETER_FILE = "model_parameters.json"
ESTIMATE = "random jitter and phase noise are estimates from simulated sensitivities and device noise"

# Run that each parameter comes from, printed with the parameters
SOURCES = (
    ("band_mid_hz", "regulator and DCO, fine code 256 at every band in one transient for each step size"),
    ("band_tables", "regulator and DCO, five fine codes at the bands nearest 2.0, 2.5 and 3.0 GHz"),
    ("tdc_step_s", "TDC with CKV run through the chain and FREF held low (tdc.step)"),
    ("tdc_sample_delay_s", "reference buffer and TDC with CKV at 2 GHz and three FREF edges, the tdc bench's step fit"),
    ("retimer_decision_s", "reference buffer and counter, one FREF edge a run on the carry out of 31 at 3.15 GHz"),
    ("retimer_skew_s", "retimer_decision_s less tdc_sample_delay_s"),
    ("vreg_v, vreg_dc_gain, rejection_100mhz_db", "regulator AC run with a mirror load at the DCO's current"),
    ("regulator_noise_v", "regulator .noise with the same load"),
    ("vreg_response", "DCO on a VREG source at VREG and VREG +/- 27 mV, fine code +/- 128 at the ISF code"),
    ("kvreg_hz_per_v", "10 mV VREG step at the end of the ISF run"),
    ("dco_white_s2_per_s, dco_flicker_s2", "48 charge kicks into ring1 and .noise of its stage at 32 bias points"),
)


def arguments():
    parser = argparse.ArgumentParser(description="Block runs at the corner, then the z-domain loop model")
    parser.add_argument("--corner", help="corner when run stand-alone (tt, ss, ff, ss_cold, ss_hot, ff_hot_low)")
    parser.add_argument("--parameters", help="stand-alone only: run the model on this parameter file "
                        "instead of simulating the blocks")
    parser.add_argument("--plot", help="write the phase-noise plot here as well as in the run folder")
    parser.add_argument("--cycles", type=int, default=noise.RUN_CYCLES,
                        help="reference cycles of each jitter run")
    return parser.parse_args()


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_blocks(setup):
    """Every block figure the model needs, simulated at the setup's corner."""
    folder = setup.folder
    targets = [n * blocks.REF_HZ for n in WORDS]

    # Run the DCO bands with the regulator
    table = blocks.dco_table(setup, folder, targets)
    print(f"model: DCO tables of bands {sorted(table.tables)} in {table.cpu_s:.0f} s of CPU", flush=True)

    # Measure the TDC step and sampling instant
    step, step_cpu = blocks.tdc_step(setup, folder)
    sampling = blocks.tdc_sampling(setup, folder)
    print(f"model: TDC samples {sampling.delay_s * 1e12:.2f} ps after FREF (fit step "
          f"{sampling.step_s * 1e12:.2f} ps, residual {sampling.fit_rms_steps:.2f} steps) in {sampling.cpu_s:.0f} s "
          "of CPU", flush=True)

    # Bracket the retimer's decision
    retimer = blocks.retimer_decision(setup, folder)
    print(f"model: retimer decides {retimer.decision_s * 1e12:.2f} ps after FREF (missed at "
          f"{retimer.missed_s * 1e12:.2f} ps, taken at {retimer.taken_s * 1e12:.2f} ps, {len(retimer.points)} runs) "
          f"in {retimer.cpu_s:.0f} s of CPU", flush=True)

    # Run the regulator with the DCO's current as its load
    regulator = blocks.regulator(setup, folder, table.current_a)
    print(f"model: VREG {regulator.vreg_v:.4f} V with a {table.current_a * 1e3:.2f} mA load", flush=True)

    # Kick the ring at the mid target's code
    draft = Parameters(setup.corner, table.mid_hz, table.tables, step, regulator.vreg_v, regulator.dc_gain,
                       regulator.rejection_db, 1.0, 0.0, 0.0, 1.0, regulator.noise_hz, regulator.noise_v)
    middle = WORDS[len(WORDS) // 2] * blocks.REF_HZ
    band = int(np.argmin(np.abs(np.array(table.mid_hz) - middle)))
    codes = np.arange(dco.FINE_MAX + 1)
    fine = int(codes[np.argmin([abs(draft.frequency(band, code) - middle) for code in codes])])
    isf = blocks.isf(setup, folder, (band, fine), regulator.vreg_v, draft.frequency(band, fine))
    stage = blocks.stage_noise(setup, folder, regulator.vreg_v, isf.bias_in, isf.bias_out)
    white, flicker = noise.dco_coefficients(isf.phases, isf.sensitivity_s_per_c, stage.white_a2, stage.flicker_a2)

    # Run the ring across the supply window's share of VREG
    response = blocks.vreg_response(setup, folder, (band, fine), regulator.vreg_v, 1 / draft.frequency(band, fine))

    cpu = {"dco_table": table.cpu_s, "tdc_step": step_cpu, "tdc_sampling": sampling.cpu_s,
           "retimer_decision": retimer.cpu_s, "regulator": regulator.cpu_s, "isf": isf.cpu_s,
           "stage_noise": stage.cpu_s, "vreg_response": response.cpu_s}
    print("model: block CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()), flush=True)
    extra = {"isf_rms_s_per_c": noise.isf_rms(isf.sensitivity_s_per_c), "isf_fit_rms_s": isf.fit_rms_s,
             "isf_code": [band, fine], "dco_current_a": table.current_a, "tdc_step_cpu_s": step_cpu,
             "tdc_sampling_step_s": sampling.step_s, "tdc_sampling_fit_rms_steps": sampling.fit_rms_steps,
             "retimer_points": [[lead, taken] for lead, taken in retimer.points],
             "block_cpu_s": sum(cpu.values()), "block_cpu_parts_s": cpu}
    return Parameters(setup.corner, table.mid_hz, table.tables, step, regulator.vreg_v, regulator.dc_gain,
                      regulator.rejection_db, isf.kvreg_hz_per_v, white, flicker, isf.frequency_hz,
                      regulator.noise_hz, regulator.noise_v, retimer_skew_s=retimer.decision_s - sampling.delay_s,
                      tdc_sample_delay_s=sampling.delay_s, retimer_decision_s=retimer.decision_s,
                      vreg_response=response.as_dict(), extra=extra)


def response_figures(parameters):
    """Frequency and fine step at the VREG response's ends, in percent of their values at the measured VREG."""
    response = parameters.vreg_response
    if response is None:
        return {}
    offsets = response["offsets_v"]
    middle = offsets.index(0.0)
    figures = {"vreg_response_ghz": response["frequency_hz"][middle] / 1e9,
               "vreg_response_fine_step_khz": response["fine_step_hz"][middle] / 1e3}
    for index in (0, len(offsets) - 1):
        tag = f"{'minus' if offsets[index] < 0 else 'plus'}_{abs(round(offsets[index] * 1e3))}mv"
        figures[f"vreg_response_frequency_{tag}_pct"] = 100 * (response["frequency_hz"][index]
                                                               / response["frequency_hz"][middle] - 1)
        figures[f"vreg_response_fine_step_{tag}_pct"] = 100 * (response["fine_step_hz"][index]
                                                               / response["fine_step_hz"][middle] - 1)
    return figures


def print_sources(parameters, skew_source):
    """Where each parameter was measured, or the file it was read from."""
    read = parameters.extra.get("read_from")
    for name, run in SOURCES:
        if read:
            run = f"read from {read}"
        if name == "retimer_skew_s":
            run = skew_source
        if name in ("tdc_sample_delay_s", "retimer_decision_s", "vreg_response") and getattr(parameters, name) is None:
            run = "not in the parameter file"
        print(f"model: parameter {name}: {run}", flush=True)


def block_figures(parameters):
    figures = {}
    mids = np.array(parameters.band_mid_hz)
    figures["band_mid_min_ghz"] = mids.min() / 1e9
    figures["band_mid_max_ghz"] = mids.max() / 1e9
    for band in sorted(parameters.band_tables):
        figures[f"kdco_band{band}_mid_khz"] = parameters.fine_gain(band, 256) / 1e3
    figures["tdc_step_ps"] = parameters.tdc_step_s * 1e12
    figures["vreg_v"] = parameters.vreg_v
    figures["vreg_dc_gain"] = parameters.vreg_dc_gain
    figures["rejection_100mhz_db"] = parameters.rejection_100mhz_db
    figures["kvreg_ghz_per_v"] = parameters.kvreg_hz_per_v / 1e9
    figures["vdd_sensitivity_mhz_per_mv"] = parameters.kvreg_hz_per_v * parameters.vreg_dc_gain / 1e9
    if parameters.tdc_sample_delay_s is not None:
        figures["tdc_sample_delay_ps"] = parameters.tdc_sample_delay_s * 1e12
    if parameters.retimer_decision_s is not None:
        figures["retimer_decision_ps"] = parameters.retimer_decision_s * 1e12
    figures.update(response_figures(parameters))
    if "isf_rms_s_per_c" in parameters.extra:
        figures["isf_rms_ps_per_fc"] = parameters.extra["isf_rms_s_per_c"] * 1e-3
    carrier = parameters.isf_frequency_hz
    figures["dco_pn_1mhz_dbc"] = 10 * math.log10(float(parameters.dco_noise(1e6, carrier)))
    figures["dco_pn_carrier_ghz"] = carrier / 1e9
    figures["vreg_noise_10mhz_nv"] = math.sqrt(float(parameters.regulator_noise(10e6))) * 1e9
    return figures


def dynamics(parameters):
    """Calibrate every word and target position, then read the loop at its normalised gain."""
    results, bandwidths, margins, locks = [], [], [], []
    for n in WORDS:
        for position in POSITIONS:
            result = calibration.calibrate(parameters, n, position)
            if result.cal_fail:
                raise calibration.CalibrationError(f"N = {n}, position {position}: calibration failed")
            lock = result.lock_us
            if lock is None:
                lock = result.cycles / parameters.ref_hz * 1e6
                print(f"model: N = {n} position {position:.1f}: no lock within {calibration.ACQUIRE_LIMIT} cycles "
                      f"of acquisition, lock time taken as the end of the run ({lock:.3f} us)", flush=True)
            options = {"gain": result.gain_error, "ref_hz": parameters.ref_hz, "alpha": parameters.alpha,
                       "rho": parameters.rho}
            bandwidths.append(loop.bandwidth(n, **options) / 1e6)
            margins.append(loop.margin(n, **options)[1])
            locks.append(lock)
            results.append(result)
            print(f"model: N = {n} position {position:.1f}: band {result.band} preset {result.preset} "
                  f"NORM_GAIN {result.gain_code}, gain {result.gain_error:.4f} (period estimate "
                  f"{100 * result.period_estimate_error:+.1f}%), {bandwidths[-1]:.3f} MHz, {margins[-1]:.1f} deg, "
                  f"lock {lock:.3f} us", flush=True)
    return results, bandwidths, margins, locks


def worst_over_seeds(runs):
    """The worst run, and the worst of each seed over N and positions, from (seed, run) pairs."""
    if not runs:
        raise noise.NoiseError("no jitter runs to pick from")
    by_seed = {}
    for seed, run in runs:
        if not math.isfinite(run.rms_s) or run.rms_s <= 0:
            raise noise.NoiseError(f"seed {seed}: jitter {run.rms_s!r} is not a positive number")
        if seed not in by_seed or run.rms_s > by_seed[seed].rms_s:
            by_seed[seed] = run
    worst_seed = max(by_seed, key=lambda seed: by_seed[seed].rms_s)
    return worst_seed, by_seed[worst_seed], by_seed


def jitter(parameters, results, cycles, plot_paths):
    figures = {}
    runs = []
    for seed in range(NOISE_SEEDS):
        for index, (n, position) in enumerate((n, p) for n in WORDS for p in POSITIONS):
            run = noise.time_domain(parameters, n, position, True, NOISE_SEED + SEED_STRIDE * seed + index, cycles)
            runs.append((seed, run))
            print(f"model: jitter seed {seed} N = {n} position {position:.1f}: {run.rms_s * 1e12:.3f} ps rms",
                  flush=True)
    clean = []
    for index, n in enumerate(WORDS):
        run = noise.time_domain(parameters, n, 0.0, False, NOISE_SEED + index * len(POSITIONS), cycles)
        clean.append(run)
        print(f"model: jitter N = {n} without quantisers: {run.rms_s * 1e12:.3f} ps rms", flush=True)
    linear = {}
    for n in WORDS:
        gains = [r.gain_error for r in results if r.n == n]
        linear[n] = noise.linear(parameters, n, float(np.mean(gains)))
    worst_seed, worst, by_seed = worst_over_seeds(runs)
    figures["rj_rms_ps"] = worst.rms_s * 1e12
    figures["rj_worst_n"] = worst.n
    figures["rj_worst_position"] = worst.position
    figures["rj_worst_seed"] = worst_seed
    figures["rj_linear_ps"] = max(item.rms_s for item in linear.values()) * 1e12
    for seed, run in sorted(by_seed.items()):
        figures[f"rj_seed{seed}_ps"] = run.rms_s * 1e12
    figures["rj_no_quantiser_ps"] = max(run.rms_s for run in clean) * 1e12
    print(f"model: rj_rms_ps {figures['rj_rms_ps']:.3f} ps, worst of {len(by_seed)} seeds (N = {worst.n}, "
          f"position {worst.position:.1f}, seed {worst_seed}), against {figures['rj_linear_ps']:.3f} ps "
          "from the linear estimate", flush=True)
    for n, item in linear.items():
        for name, part in item.parts.items():
            key = name.split()[0].lower()
            figures[f"rj_linear_n{n}_{key}_ps"] = noise.integrate(item.freq, part) / (n * parameters.ref_hz) * 1e12

    # Plot the sources at the worst run's word
    item = linear[worst.n]
    title = (f"Output phase noise by source, N = {worst.n}, {parameters.corner} (model)\n"
             "estimate from simulated sensitivities and device noise")
    for path in plot_paths:
        noise.plot(path, item.parts, item.freq, title, (worst.freq, worst.density))
    return figures


def run(args):
    began = time.process_time()
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if signoff and args.parameters:
        raise spice.SimulationError("--parameters is for stand-alone runs only")
    folder = None if signoff or not args.corner else ROOT / "build" / "model" / args.corner
    setup = spice.setup(CELLS, args.corner, folder, bench="model")
    print(f"model bench at {setup.corner}: VDD {setup.vdd:g} V, {setup.temp:g} C", flush=True)

    # Measure the blocks, or read them when asked
    if args.parameters:
        parameters = Parameters.from_json(args.parameters)
        parameters.extra["read_from"] = str(args.parameters)
        print(f"model: parameters read from {args.parameters}, no block runs", flush=True)
    else:
        parameters = measure_blocks(setup)

    # Put the retimer's decision apart from the TDC's sampling instant
    skew, source = retimer_skew(parameters.corner, parameters)
    if measured_skew(parameters) is None:
        source = f"from the table of other benches' figures, {source}"
    parameters.retimer_skew_s = skew
    print(f"model: retimer decides {skew * 1e12:+.1f} ps from the TDC's sampling instant ({source})", flush=True)
    print_sources(parameters, source)
    parameters.to_json(Path(setup.folder) / PARAMETER_FILE)
    figures = block_figures(parameters)
    figures["retimer_skew_ps"] = skew * 1e12

    # Calibrate and read the dynamics at each word and target position
    results, bandwidths, margins, locks = dynamics(parameters)
    figure, lowest, highest = loop.nearest_bound(bandwidths, *BW_LIMITS)
    figures["bw_mhz"] = figure
    figures["bw_min_mhz"] = lowest
    figures["bw_max_mhz"] = highest
    figures["pm_deg"] = loop.worst_low(margins)
    figures["lock_us"] = loop.worst_high(locks)
    figures["gain_error_min"] = min(r.gain_error for r in results)
    figures["gain_error_max"] = max(r.gain_error for r in results)
    figures["eps_lock_max_steps"] = max(abs(r.eps_error_steps) for r in results)
    figures["period_estimate_error_max_pct"] = 100 * max(abs(r.period_estimate_error) for r in results)
    figures["unlocked_cases"] = sum(r.lock_us is None for r in results)

    # Run the loop with its noise sources
    print(f"model: {ESTIMATE}", flush=True)
    paths = [Path(setup.folder) / "phase_noise.png"] + ([Path(args.plot)] if args.plot else [])
    figures.update(jitter(parameters, results, args.cycles, paths))

    figures["cpu_s"] = child_cpu() + time.process_time() - began
    for name, value in figures.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.5g}", flush=True)


def main():
    args = arguments()
    try:
        run(args)
    except (spice.SimulationError, dco.MeasurementError, blocks.BlockError, ParameterError,
            calibration.CalibrationError, loop.LoopError, noise.NoiseError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
