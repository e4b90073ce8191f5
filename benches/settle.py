"""Settling run bench"""
import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Put the repository first, so that the package model is found before benches/model.py
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, loop_phase, measure, regulator_start, spice, tdc  # noqa: E402
from loop import harness  # noqa: E402

CELLS = ["refbuf", "regulator", "dco", "tdc"]
TOP = "settle_harness"
TARGET_PHE = 0.4
TOLERANCE_STEPS = 2
HOLD = 32
LIMIT = 200
ATTEMPTS = 3
REF_DELAY = 0.5e-9
REF_EDGE = 100e-12
WINDOW_AFTER = 180e-12
DRAIN_MARGIN = 100e-12
FINE_STEP_HZ = 125e9
DRAIN_STEP_HZ = 250e9 / 3
CKV_SOURCE_OHMS = 100
LOGIC_LOAD = "0.5f"
FLOP_RELAX = 2e-9


def arguments():
    parser = argparse.ArgumentParser(description="Settling run: behavioural oscillator and counter, "
                                     "reference buffer, TDC and regulator on transistors, logic in d_cosim")
    parser.add_argument("--corner", help="corner when run stand-alone (tt, ss, ff, ss_cold, ss_hot, ff_hot_low)")
    parser.add_argument("--n", type=int, help="control word, 10 at tt, 12 at ss and 8 at ff by default")
    parser.add_argument("--limit", type=int, default=LIMIT,
                        help=f"cycles after the first sample at most, {LIMIT} by default")
    parser.add_argument("--max-step", type=float, default=100e-12,
                        help="largest time step in s outside the guarded windows")
    return parser.parse_args()


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def retimer_load():
    return ["Nretime_n fref_load fref 0 0 nmos_lvt l=20n nfin=1",
            "Nretime_p fref_load fref vdd vdd pmos_lvt l=20n nfin=1",
            "Cw_fref_load fref_load 0 {cwire}"]


def angle(hertz):
    return f"{2 * math.pi * hertz:.8g}"


def deck(setup, vvp, current, conditions, stop, max_step):
    """Settling deck, logic and oscillator in d_cosim, the rest on transistors."""
    taps = harness.tap_nets()
    ref_high = harness.REF_PERIOD / 2 - REF_EDGE
    lines = [
        "* Settling run",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "* Gear integration, because trap rings on the 1 ps pad and source nodes at the long",
        "* steps taken outside the guarded windows, and the run stops with the time step too small.",
        ".options method=gear",
        "",
        "* Supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* Reference from a 50 ohm source and the pad",
        f"Vref ref_source 0 PULSE(0 {{vdd}} {REF_DELAY:g} {REF_EDGE:g} {REF_EDGE:g} {ref_high:g} {harness.REF_PERIOD:g})",
        "Rref ref_source ref_in 50",
        "Cpad ref_in 0 {20f*cfac}",
        "Xrefbuf ref_in fref vdd 0 refbuf",
        "",
        "* Retimer input in place of the counter",
        *retimer_load(),
        "",
        "* Regulator loaded by the DCO's current at the preset code",
        "Xregulator vdd 0 0 vreg vreg_ok 0 regulator",
        f"Idco vreg 0 DC {current:.6g}",
        "Cw_vreg_ok vreg_ok 0 {cwire}",
        "",
        "* TDC with a logic input on each tap",
        "Xtdc ckv fref " + " ".join(f"q{k}" for k in range(harness.TAPS)) + " vdd 0 tdc",
    ]
    lines += [f"Cq{k} q{k} 0 {{{LOGIC_LOAD}*cfac}}" for k in range(harness.TAPS)]
    lines += [
        "",
        "* Oscillator output through its source resistance",
        f"Rckv ckv_source ckv {CKV_SOURCE_OHMS}",
        "Cw_ckv ckv 0 {cwire}",
        "",
        "* Logic, oscillator and counter",
        "* Each bridge output has a load, because one alone on its node stalled the solver.",
        harness.bridge_models(setup.vdd).rstrip(),
        harness.cosim_model(vvp).rstrip(),
        "Ato_logic [fref vreg_ok " + " ".join(taps) + "] [d_fref d_vreg_ok "
        + " ".join(f"d_{net}" for net in taps) + "] to_logic",
        "Aharness [d_fref d_vreg_ok " + " ".join(f"d_{net}" for net in taps)
        + "] [d_ckv d_fine_steps d_drain_steps d_done] harness",
        "Ackv [d_ckv] [ckv_source] to_ckv",
        "Aflags [d_fine_steps d_drain_steps d_done] [fine_steps drain_steps done] to_flag",
        "Rfine_steps fine_steps 0 1meg",
        "Rdrain_steps drain_steps 0 1meg",
        "Rdone done 0 1meg",
        "",
        "* Step bound",
        "* While the harness raises fine_steps or drain_steps, the truncation error of this",
        "* small quadrature pair on a fixed level holds the time step at 2.0 ps or 3.0 ps,",
        "* evenly and with no rejected steps. A long step that meets the chain's first edges",
        "* ends the run with the time step too small. Elsewhere the step may grow to the largest.",
        f"Bstep_sin step_sin 0 V=10+0.1*(v(fine_steps)*sin({angle(FINE_STEP_HZ)}*time)"
        f"+v(drain_steps)*sin({angle(DRAIN_STEP_HZ)}*time))",
        f"Bstep_cos step_cos 0 V=10+0.1*(v(fine_steps)*cos({angle(FINE_STEP_HZ)}*time)"
        f"+v(drain_steps)*cos({angle(DRAIN_STEP_HZ)}*time))",
        "Cstep_sin step_sin 0 100p",
        "Cstep_cos step_cos 0 100p",
        "",
        "* Every transistor node held at a static state in the operating point",
        conditions.rstrip(),
        "",
        ".control",
        "stop when v(done) > 0.5",
        f"tran 1p {stop:.6g} 0 {max_step:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(folder, n, step, step_cycles, gain, table, coarse, preset, limit, sample_delay):
    """Figures of a finished settling run, from its harness log, and the model's run from the same start.

    The model takes the oscillator table from dco.locate, the TDC step and sampling
    delay from the TDC block, and the oscillator phase that the harness steered the
    first sample to.
    """
    folder = Path(folder)

    # Judge the samples that were kept
    log = harness.read_log(folder / "settle_log.txt")
    samples = harness.tracking(log)
    phe = samples["phe"]
    attempts = int(samples["attempt"][0])
    lock = measure.settled(phe, step_cycles, HOLD)
    print(f"{phe.size} cycles kept after {attempts} attempt(s), first PHE {phe[0]:.4f}, "
          f"last PHE {phe[-1]:.4f}, fine {int(samples['fine'][0])} to {int(samples['fine'][-1])}", flush=True)
    if lock is None and phe.size < limit:
        raise spice.SimulationError(f"the run ended after {phe.size} cycles, short of lock and of {limit}")

    # Output phase from the oscillator's edges at each FREF
    phase = harness.logged_phase(log, phe[0], n)
    print("output phase error " + " ".join(f"{value:.4f}" for value in phase), flush=True)

    # Run the model from the steered oscillator phase at the TDC's sampling instant
    # The harness's counter places CKR at the second rising CKV edge after FREF, as the model does.
    # The harness logs the phase as its bridge registers FREF, and the TDC sees each CKV edge
    # half the CKV bridge's ramp after the oscillator makes it.
    first_row = int(np.flatnonzero(log["state"] == harness.TRACKING)[0])
    rate = float(table[preset])
    seen = sample_delay - harness.BRIDGE_DELAY - harness.CKV_EDGE / 2
    fraction = float(log["phase"][first_row - 1] + rate * seen) % 1.0
    model, model_phe = harness.model_phase(lambda code: table[int(code)], step, n, gain, coarse, preset, phe.size,
                                           fraction)
    print(f"model from the oscillator table (dco.locate, {rate / 1e9:.5f} GHz at fine {preset}), TDC step "
          f"{step * 1e12:.2f} ps and sampling {sample_delay * 1e12:.1f} ps after FREF (TDC block), first sample "
          f"{fraction:.3f} of a period after a rising edge (harness's oscillator phase), NORM_GAIN {gain}",
          flush=True)
    print("model output phase error " + " ".join(f"{value:.4f}" for value in model), flush=True)

    # Run the model against itself with its TDC bins half a step away
    shifted, _ = harness.model_phase(lambda code: table[int(code)], step, n, gain, coarse, preset, phe.size,
                                     fraction, 0.5)
    floor = loop_phase.agreement_pct(shifted, model)

    # Show where the run's PHE steps place the first sample in its bin, which the model does not take
    try:
        position, share = loop_phase.tdc_position(phase, phe, step_cycles)
        print(f"diagnostic: the run's PHE steps place the first sample {position:.2f} of a TDC step into its bin "
              f"({share:.0%} explained), the block figures {(fraction / (rate * step)) % 1.0:.2f}", flush=True)
    except ValueError as error:
        print(f"diagnostic: no bin position from the run's PHE ({error})", flush=True)

    figures = {"locked": 0 if lock is None else 1}
    if lock is not None:
        figures["lock_cycle"] = lock
    figures["agreement_pct"] = loop_phase.agreement_pct(phase, model)
    figures["agreement_floor_pct"] = floor
    print(f"agreement {figures['agreement_pct']:.2f}% beside the model's {floor:.2f}% against itself with its TDC "
          "bins half a step away", flush=True)
    figures["cycles_run"] = phe.size
    figures["phe_initial"] = phe[0]
    return figures


def run(args):
    began = time.process_time()
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    folder = None if signoff or not args.corner else ROOT / "build" / "settle" / args.corner
    setup = spice.setup(CELLS, args.corner, folder)
    n = harness.control_word(setup.corner, args.n)
    target = n * harness.REF_HZ
    print(f"settle bench at {setup.corner}: VDD {setup.vdd:g} V, {setup.temp:g} C, N = {n}, "
          f"{target / 1e9:.3f} GHz", flush=True)

    # Find the preset band and code on the transistor DCO
    location = dco.locate(setup, setup.folder, target)
    table = harness.fitted_table(location.table, location.fine, 2 * dco.LOCAL_SPAN)
    preset_hz = float(table[location.fine])
    period = 1 / preset_hz
    print(f"preset band {location.coarse} fine {location.fine}, {location.frequency / 1e9:.5f} GHz predicted, "
          f"{preset_hz / 1e9:.5f} GHz on the fitted table, {location.gain_hz / 1e6:.4f} MHz per LSB", flush=True)
    print("DCO points " + " ".join(f"{int(code)}:{hz / 1e9:.5f}" for code, hz in location.table), flush=True)

    # Take the DCO's VREG current at the preset as the regulator's load
    load = dco.sweep(setup, setup.folder, [(location.coarse, location.fine)], "dco_load")
    current = float(load.current[0])
    print(f"DCO current at the preset {current * 1e3:.3f} mA", flush=True)

    # Solve the blocks alone, to hold them in the operating point
    body = ["Vdd vdd 0 {vdd}", "Vckv ckv 0 0", "Vfref fref 0 0",
            "Xtdc ckv fref " + " ".join(f"q{k}" for k in range(harness.TAPS)) + " vdd 0 tdc"]
    body += [f"Cq{k} q{k} 0 {{{LOGIC_LOAD}*cfac}}" for k in range(harness.TAPS)]
    conditions = harness.held_state(setup, setup.folder, body, ["xtdc.", "q"], "tdc_state", relax=FLOP_RELAX)
    body = ["Vdd vdd 0 {vdd}", "Vref ref_in 0 0", "Xrefbuf ref_in fref vdd 0 refbuf", *retimer_load()]
    conditions += harness.held_state(setup, setup.folder, body, ["xrefbuf.", "fref"], "refbuf_state")

    # Start the regulator from its state solved alone
    # One operating point of the regulator and reference buffer at the DCO's current
    # failed at ff with every node at NaN.
    conditions += regulator_start.lines(regulator_start.solve(setup, setup.folder, current, "regulator_alone"))

    # Measure the TDC step and its sampling delay
    step, sample_delay, _ = harness.tdc_block(setup)
    step_cycles = step / period
    span = tdc.span(step)
    print(f"TDC block: step {step * 1e12:.2f} ps, {step_cycles:.4f} cycles, span {span * 1e12:.0f} ps, sampling "
          f"{sample_delay * 1e12:.1f} ps after FREF", flush=True)

    # Normalise the loop gain, saturated as the register would be
    gain = harness.norm_gain(location.gain_hz, clamp=True)
    ratio = harness.REF_HZ / abs(location.gain_hz)
    largest = 0xFFFF / harness.GAIN_ONE
    if ratio > largest:
        print(f"NORM_GAIN saturates at {gain}: fREF over the fine gain is {ratio:.0f} LSB a cycle, "
              f"over the register's {largest:.0f}, so the loop runs at {100 * largest / ratio:.0f}% of its gain",
              flush=True)

    # Build the harness
    harness.write_table(setup.folder / "oscillator.txt", table)
    parameters = {
        "TABLE": "oscillator.txt",
        "LOG": "settle_log.txt",
        "N": n,
        "NORM_GAIN": gain,
        "PRESET_COARSE": location.coarse,
        "PRESET_FINE": location.fine,
        "PRESET_PERIOD": harness.period_code(period, step),
        "REF_PERIOD_PS": harness.REF_PERIOD * 1e12,
        "AFTER_PS": WINDOW_AFTER * 1e12,
        "DRAIN_PS": (span + DRAIN_MARGIN) * 1e12,
        "STEP": step_cycles,
        "TARGET": TARGET_PHE,
        "TOLERANCE": TOLERANCE_STEPS * step_cycles,
        "DELAY_PS": sample_delay * 1e12,
        "ATTEMPTS": ATTEMPTS,
        "HOLD": HOLD,
        "LIMIT": args.limit,
    }
    vvp = harness.compile_harness(setup.folder, TOP, parameters, "settle_harness.vvp")
    (setup.folder / "settle_log.txt").unlink(missing_ok=True)

    # Run until the harness raises done
    overhead = 4 * ATTEMPTS + 2
    stop = REF_DELAY + (args.limit + overhead) * harness.REF_PERIOD
    print(f"settling run: at most {args.limit} cycles after the first sample, {stop * 1e9:.0f} ns", flush=True)
    before = child_cpu()
    text = deck(setup, vvp, current, conditions, stop, args.max_step)
    harness.run_cosim(text, setup.folder, "settle")
    run_cpu = child_cpu() - before
    print(f"settling run CPU {run_cpu:.0f} s", flush=True)

    figures = judge(setup.folder, n, step, step_cycles, gain, table, location.coarse, location.fine, args.limit,
                    sample_delay)
    figures["cpu_s"] = child_cpu() + time.process_time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)


def main():
    args = arguments()
    try:
        run(args)
    except (spice.SimulationError, dco.MeasurementError, harness.HarnessError, ValueError, OSError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
