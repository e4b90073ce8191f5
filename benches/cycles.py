"""Cycle run bench"""
import argparse
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Put the repository first, so that the package model is found before benches/model.py
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, loop_phase, measure, regulator_start, spice  # noqa: E402
from loop import harness  # noqa: E402
from model.plant import retimer_skew  # noqa: E402

CELLS = ["refbuf", "regulator", "dco", "counter", "tdc", "driver"]
TOP = "cycles_harness"
TOLERANCE_STEPS = 2
CYCLES = 10
ATTEMPTS = 3
SPUR_SKIP = CYCLES // 2
FIRST_EDGE = 0.5e-9
STEER_AFTER = 200e-12
REF_EDGE = 100e-12
COUNTER_PHASES = 4
DUTY_CODE = 8
LOGIC_LOAD = "0.5f"
FLOP_RELAX = 2e-9
TOP_LEVEL = ROOT / "cells" / "basalt_tick.sp"
ADC_LOAD = ROOT / "benches" / "adc_load.sp"


def arguments():
    parser = argparse.ArgumentParser(description="Ten reference cycles of the whole IP on transistors, "
                                     "started at the lock frequency from a phase step, logic in d_cosim")
    parser.add_argument("--corner", help="corner when run stand-alone (tt, ss, ff, ss_cold, ss_hot, ff_hot_low)")
    parser.add_argument("--n", type=int, help="control word, 10 at tt, 12 at ss and 8 at ff by default")
    parser.add_argument("--max-step", type=float, default=2e-12, help="largest time step in s")
    parser.add_argument("--folder", help="run folder when run stand-alone, build/cycles/CORNER by default")
    return parser.parse_args()


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def code_nets():
    return [f"coarse{i}" for i in range(5, -1, -1)] + [f"fine{i}" for i in range(8, -1, -1)]


def counter_loads():
    lines = ["Cl_ckr ckr 0 {2*" + LOGIC_LOAD + "*cfac}"]
    lines += [f"Cl_phv{i} phv{i} 0 {{{LOGIC_LOAD}*cfac}}" for i in range(6)]
    return lines + [f"Cl_div64 div64 0 {{{LOGIC_LOAD}*cfac}}"]


def loads():
    return counter_loads() + [f"Cl_q{k} q{k} 0 {{{LOGIC_LOAD}*cfac}}" for k in range(harness.TAPS)]


def code_buffers(codes):
    return [f"Xb_{net} s_{net} {net} vdd 0 code_driver nout={dco.DRIVER_FINS[net.upper()]}" for net in codes]


def block_states(setup, location, start):
    """.ic lines that hold every transistor node of the cycle deck at a solved static state.

    The flops are solved with the clocks low and the reference buffer alone. The
    regulator is solved alone with the DCO's running current as its load, and the DCO,
    code buffers and driver on that VREG with ring1 forced low, which puts CKV low as
    the flops see it.
    A ring forced low draws another current than a running one, so it is kept off the
    regulator's solution, which VREG would otherwise leave in a slow recovery.
    """
    body = ["Vdd vdd 0 {vdd}", "Vckv ckv 0 0", "Vfref fref 0 0",
            "Xtdc ckv fref " + " ".join(f"q{k}" for k in range(harness.TAPS)) + " vdd 0 tdc",
            "Xcounter ckv fref ckr " + " ".join(f"phv{i}" for i in range(6)) + " div64 vdd 0 counter", *loads()]
    flops = harness.held_state(setup, setup.folder, body, ["xtdc.", "xcounter.", "q", "phv", "div64", "ckr"],
                               "flop_state", relax=FLOP_RELAX,
                               rename={"xtdc.": "xtop.xtdc.", "xcounter.": "xtop.xcounter."})

    # Solve the reference buffer
    body = ["Vdd vdd 0 {vdd}", "Vref ref_in 0 0", "Xrefbuf ref_in fref vdd 0 refbuf"]
    buffer = harness.held_state(setup, setup.folder, body, ["xrefbuf.", "fref"], "refbuf_state",
                                rename={"xrefbuf.": "xtop.xrefbuf.", "fref": "xtop.fref"})

    # Solve the regulator alone with the running DCO's current
    state = regulator_start.solve(setup, setup.folder, location.current, "regulator_alone")
    supply = regulator_start.lines(regulator_start.placed(state, "xtop.xregulator", {"vreg": "xtop.vreg"}))
    vreg = state["vreg"]

    # DCO, code buffers and driver at the preset, ring1 low
    codes = code_nets()
    levels = {f"coarse{i}": (location.coarse >> i) & 1 for i in range(6)}
    levels |= {f"fine{i}": (location.fine >> i) & 1 for i in range(9)}
    ports = ([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(9)]
             + [("vdd" if (DUTY_CODE >> i) & 1 else "0") for i in range(4)])
    body = ["Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.6g}", f".include {ADC_LOAD}", *dco.CODE_DRIVER,
            *[f"Vs_{net} s_{net} 0 {'{vdd}' if levels[net] else 0}" for net in codes], *code_buffers(codes),
            "Xdco vreg vdd 0 " + " ".join(ports[:15]) + " ckv dco", "Vring xdco.ring1 0 0",
            "Xdriver ckv " + " ".join(ports[15:]) + " clk_p clk_n vdd 0 driver",
            "Xload_p clk_p 0 adc_load", "Xload_n clk_n 0 adc_load"]
    keep = ["xdco.", "xdriver.", "xload_", "xb_", "s_", "coarse", "fine", "ckv", "clk_"]
    rename = {"xdco.": "xtop.xdco.", "xdriver.": "xtop.xdriver.", "ckv": "xtop.ckv"}
    plates = set(re.findall(r"v\(([^)]*)\)=", start))
    blocks = harness.held_state(setup, setup.folder, body, keep, "block_state", rename=rename, skip=plates)
    return flops + buffer + supply + blocks


def deck(setup, vvp, location, conditions, stop, max_step, table):
    """Whole-IP deck: every block on transistors, the logic in d_cosim behind bridges and buffers."""
    taps = harness.tap_nets()
    codes = code_nets()
    ports = (["ref_in", "0", "0", "vdd", "0"] + [f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(9)]
             + [("vdd" if (DUTY_CODE >> i) & 1 else "0") for i in range(4)]
             + ["vreg_ok", "ckr"] + [f"phv{i}" for i in range(6)] + ["div64"] + [f"q{k}" for k in range(harness.TAPS)]
             + ["clk_p", "clk_n"])
    lines = [
        "* Cycle run",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {TOP_LEVEL}",
        f".include {ADC_LOAD}",
        ".options method=trap",
        "",
        "* Logic-type buffer from a bridge to a code line",
        *dco.CODE_DRIVER,
        "",
        "* Supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* Whole IP",
        "Xtop " + " ".join(ports) + " basalt_tick",
        "",
        "* ADC sampling switches on each output",
        "Xload_p clk_p 0 adc_load",
        "Xload_n clk_n 0 adc_load",
        "",
        "* Logic inputs on the counter and TDC outputs",
        *loads(),
        "Cl_ok vreg_ok 0 {" + LOGIC_LOAD + "*cfac}",
        "",
        "* Reference from a 50 ohm source and the pad",
        "Rref ref_source ref_in 50",
        "Cpad ref_in 0 {20f*cfac}",
        "",
        "* Code lines through bridges and buffers",
        "* Each bridge output has a load, because one alone on its node stalled the solver.",
        "* The series resistor keeps the buffer's gate off the bridge, because a bridge driving",
        "* the gate directly stopped the ss run with the time step too small on its branch.",
    ]
    lines += code_buffers(codes)
    lines += [f"Rb_{net} s_{net} 0 1meg" for net in codes]
    lines += [f"Rt_{net} t_{net} s_{net} 1k" for net in codes]
    lines += [
        "",
        "* Logic",
        harness.bridge_models(setup.vdd).rstrip(),
        f".model to_ref dac_bridge out_low=0 out_high={setup.vdd:.6g} out_undef={setup.vdd / 2:.6g} "
        f"t_rise={REF_EDGE:g} t_fall={REF_EDGE:g}",
        f".model to_code dac_bridge out_low=0 out_high={setup.vdd:.6g} out_undef={setup.vdd / 2:.6g} "
        "t_rise=20p t_fall=20p",
        harness.cosim_model(vvp).rstrip(),
        "Ato_logic [xtop.ckv ckr " + " ".join(f"phv{i}" for i in range(5, -1, -1)) + " vreg_ok "
        + " ".join(taps) + "] [d_ckv d_ckr " + " ".join(f"d_phv{i}" for i in range(5, -1, -1))
        + " d_vreg_ok " + " ".join(f"d_{net}" for net in taps) + "] to_logic",
        "Aharness [d_ckv d_ckr " + " ".join(f"d_phv{i}" for i in range(5, -1, -1)) + " d_vreg_ok "
        + " ".join(f"d_{net}" for net in taps) + "] [d_ref " + " ".join(f"d_{net}" for net in codes)
        + " d_done] harness",
        "Aref [d_ref] [ref_source] to_ref",
        "Acodes [" + " ".join(f"d_{net}" for net in codes) + "] [" + " ".join(f"t_{net}" for net in codes)
        + "] to_code",
        "Adone [d_done] [done] to_flag",
        "Rdone done 0 1meg",
        "",
        "* Every transistor node held at a static state in the operating point, the ring with",
        "* ring1 low, so the ring starts at once and the open plates start at their hold level",
        conditions.rstrip(),
        "",
        ".control",
        "stop when v(done) > 0.5",
        f"tran 1p {stop:.6g} 0 {max_step:.6g}",
        f"wrdata {table} v(xtop.fref) v(xtop.ckv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Blocks:
    """What the model takes for a cycle run, each measured on its block before the loop run.

    frequency and gain_hz are the DCO's rate at fine and its local fine gain, from
    dco.locate. step, sample_delay and refbuf_delay come from the TDC measurement,
    ckr_delay (CKV edge to CKR) from the counter alone, and skew is the retimer's
    decision less the TDC's sampling instant. kicks gives the stretch of the CKV edges
    at a fine-code change, from the DCO on its code buffers. start_delay is the time
    from the harness's reference event to the TDC's sampling instant, which the harness
    steers with.
    """
    coarse: int
    fine: int
    frequency: float
    gain_hz: float
    step: float
    sample_delay: float
    refbuf_delay: float
    ckr_delay: float
    skew: float
    skew_source: str
    gain_code: int
    target: float
    kicks: object = None

    @property
    def start_delay(self):
        return REF_EDGE / 2 + self.refbuf_delay + self.sample_delay

    def rate(self, code):
        return self.frequency + self.gain_hz * (code - self.fine)


def judge(folder, table, vdd, n, period, blocks):
    """Figures of a finished cycle run, from its harness log and its FREF and CKV waves, and its trimmed preset.

    The model takes only blocks and the preset phase that the harness steered to.
    """
    folder = Path(folder)

    # Take the kept samples and the code in force during each
    log = harness.read_log(folder / "cycles_log.txt")
    samples = harness.tracking(log)
    if samples["phe"].size < CYCLES + 1:
        raise harness.HarnessError(f"{samples['phe'].size} samples kept, {CYCLES + 1} needed")
    first_row = int(np.flatnonzero(log["state"] == harness.TRACKING)[0])
    preset = int(log["fine"][first_row - 1])
    phe = samples["phe"][:CYCLES + 1]
    fine = np.concatenate(([preset], samples["fine"][:CYCLES]))
    phv = samples["phv"][:CYCLES + 1]
    previous_ckr = log["time_ps"][first_row - 1:first_row + CYCLES] * 1e-12
    step_cycles = blocks.step * n * harness.REF_HZ
    print(f"{phe.size} samples after {int(samples['attempt'][0])} attempt(s), PHE {phe[0]:.4f} "
          f"({phe[0] / step_cycles:+.1f} TDC steps, target {blocks.target:.4f}) to {phe[-1]:.4f}, "
          f"fine {preset} then {' '.join(str(int(code)) for code in samples['fine'][:CYCLES])}", flush=True)

    # Output phase from the FREF and CKV edges
    t, waves = spice.read_table(folder / table, columns=2)
    phase = harness.output_phase(t, waves[:, 0], waves[:, 1], vdd, previous_ckr, phe[0], n)
    print("output phase error " + " ".join(f"{value:.4f}" for value in phase), flush=True)
    print("output phase increments " + " ".join(f"{value:+.4f}" for value in np.diff(phase)), flush=True)

    # Read the spur from the later cycles, with the loop's code steps taken out
    reference = measure.crossings(t, waves[:, 0], vdd / 2)
    clock = measure.crossings(t, waves[:, 1], vdd / 2)
    start, stop = harness.locked_window(reference, clock, previous_ckr[0], SPUR_SKIP)
    spur = loop_phase.reference_spur(clock, harness.REF_HZ, start, stop, harness.code_updates(log))
    print(f"spur window {start * 1e9:.3f} to {stop * 1e9:.3f} ns, {spur.edges} CKV edges, "
          f"{spur.updates} code update(s) taken out, harmonics "
          + " ".join(f"{level:.1f}" for level in spur.levels_dbc)
          + f" dBc, residual {spur.residual_rms * period * 1e12:.3f} ps rms, at most {spur.bound_dbc:.1f} dBc",
          flush=True)

    # Start the model at the preset phase that the harness steered the first sample to
    # The harness logs the CKV phase at each reference event from its line through the
    # CKV edges at the preset, which its bridge registers late, and the TDC samples
    # start_delay after the event.
    rate = blocks.rate(preset)
    fraction = (float(log["phase"][first_row - 1]) + (blocks.start_delay + harness.BRIDGE_DELAY) * rate) % 1.0
    model, model_phe = harness.model_phase(blocks.rate, blocks.step, n, blocks.gain_code, blocks.coarse, preset,
                                           phe.size, fraction, 0.0, blocks.ckr_delay, blocks.skew, blocks.kicks)
    print(f"model from {rate / 1e9:.5f} GHz at fine {preset} and {blocks.gain_hz / 1e6:.4f} MHz per LSB (dco.locate, "
          f"{blocks.frequency / 1e9:.5f} GHz at fine {blocks.fine}), TDC step {blocks.step * 1e12:.2f} ps and "
          f"sampling {blocks.sample_delay * 1e12:.1f} ps after FREF (TDC block), CKR {blocks.ckr_delay * 1e12:.1f} ps "
          f"after its CKV edge (counter block), retimer skew {blocks.skew * 1e12:.1f} ps ({blocks.skew_source}), "
          f"first sample {fraction:.3f} of a period after a rising edge (harness preset phase), "
          f"NORM_GAIN {blocks.gain_code}", flush=True)
    if blocks.kicks is not None:
        changes = [(int(old), int(new)) for old, new in zip(fine[:-1], fine[1:]) if old != new]
        print("kicks that the DCO block gives the run's code changes " + " ".join(
            f"{old}>{new}:{blocks.kicks(old, new) * 1e12:+.2f}ps" for old, new in changes), flush=True)
    print("model output phase error " + " ".join(f"{value:.4f}" for value in model), flush=True)
    print("model output phase increments " + " ".join(f"{value:+.4f}" for value in np.diff(model)), flush=True)
    print("model PHE " + " ".join(f"{value:.4f}" for value in model_phe), flush=True)

    # Show where the run's PHE steps place the first sample in its bin, which the model does not take
    try:
        position, share = loop_phase.tdc_position(phase, phe, step_cycles)
        expected = (fraction / (rate * blocks.step)) % 1.0
        print(f"diagnostic: the run's PHE steps place the first sample {position:.2f} of a TDC step into its bin "
              f"({share:.0%} explained), the block figures {expected:.2f}", flush=True)
    except ValueError as error:
        print(f"diagnostic: no bin position from the run's PHE ({error})", flush=True)

    figures = {
        "count_errors": measure.count_errors(phv, n),
        "sign_ok": measure.sign_ok(phe, fine, phase),
        "spur_dbc": spur.dbc,
        "agreement_pct": loop_phase.agreement_pct(phase, model),
        "phe_initial": phe[0],
        "phe_initial_steps": phe[0] / step_cycles,
    }
    return figures, preset


def run(args):
    began = time.process_time()
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    folder = None if signoff or not args.corner else Path(args.folder or ROOT / "build" / "cycles" / args.corner)
    setup = spice.setup(CELLS, args.corner, folder)
    n = harness.control_word(setup.corner, args.n)
    target = n * harness.REF_HZ
    print(f"cycles bench at {setup.corner}: VDD {setup.vdd:g} V, {setup.temp:g} C, N = {n}, "
          f"{target / 1e9:.3f} GHz", flush=True)

    # Find the lock point's codes on the transistor DCO
    location = dco.locate(setup, setup.folder, target)
    period = 1 / location.frequency
    print(f"preset band {location.coarse} fine {location.fine}, {location.frequency / 1e9:.5f} GHz, "
          f"{location.gain_hz / 1e6:.4f} MHz per LSB", flush=True)

    # Measure the TDC step, its sampling delay and the reference buffer's delay
    step, sample_delay, refbuf_delay = harness.tdc_block(setup)
    print(f"TDC block: step {step * 1e12:.2f} ps, {period / step:.2f} steps a period, sampling "
          f"{sample_delay * 1e12:.1f} ps after FREF, reference buffer {refbuf_delay * 1e12:.1f} ps", flush=True)

    # Choose the phase step against the retimer's skew
    skew, skew_source = retimer_skew(setup.corner)
    step_phe = harness.step_target(period, step, skew, TOLERANCE_STEPS)
    window = (0.5 - abs(skew) / period, 0.5) if skew <= 0 else (-0.5, abs(skew) / period - 0.5)
    print(f"phase step {step_phe:+.4f} cycle ({step_phe * period / step:+.1f} TDC steps), against a retimer skew "
          f"of {skew * 1e12:.1f} ps ({skew_source}), whose window lies at errors of {window[0]:+.3f} to "
          f"{window[1]:+.3f} cycle", flush=True)

    # Measure the counter's delay to CKR over the phases from the step to lock
    fractions = np.linspace((0.5 - step_phe) % 1.0, 0.5, COUNTER_PHASES)
    ckr_delay, from_fref, phases, from_edge = harness.counter_delay(setup, setup.folder, period, fractions,
                                                                     sample_delay, counter_loads())
    print("counter block: CKR " + ", ".join(f"{edge * 1e12:.1f} ps after its CKV edge and {delay * 1e12:.0f} ps "
                                            f"after FREF at phase {share:.3f}"
                                            for edge, delay, share in zip(from_edge, from_fref, phases)), flush=True)

    # Measure the kick of each fine element on the DCO, with the code timed as the loop times it
    kicks, codes = harness.code_kicks(setup, setup.folder, location.coarse, location.fine, period, ckr_delay)
    print(f"DCO code kicks from fine {codes[0]}, each element alone: " + ", ".join(
        f"{plate} {kicks.closing[plate] * 1e12:+.2f} ps closing and {kicks.opening[plate] * 1e12:+.2f} ps opening"
        for plate in kicks.closing), flush=True)

    # Normalise the loop gain, saturated as the register would be
    gain = harness.norm_gain(location.gain_hz, clamp=True)
    ratio = harness.REF_HZ / abs(location.gain_hz)
    largest = 0xFFFF / harness.GAIN_ONE
    if ratio > largest:
        print(f"NORM_GAIN saturates at {gain}: fREF over the fine gain is {ratio:.0f} LSB a cycle, "
              f"over the register's {largest:.0f}, so the loop runs at {100 * largest / ratio:.0f}% of its gain",
              flush=True)
    blocks = Blocks(location.coarse, location.fine, location.frequency, location.gain_hz, step, sample_delay,
                    refbuf_delay, ckr_delay, skew, skew_source, gain, step_phe, kicks)
    print(f"harness steers the TDC's sampling instant {blocks.start_delay * 1e12:.1f} ps after its reference event",
          flush=True)

    # Solve the blocks alone, to hold them in the operating point
    start = dco.start_conditions("xtop.xdco", (location.coarse, location.fine), dco.VREG_RATIO * setup.vdd,
                                 kick=False)
    conditions = block_states(setup, location, start) + start + "\n"

    # Build the harness
    parameters = {
        "LOG": "cycles_log.txt",
        "N": n,
        "NORM_GAIN": gain,
        "PRESET_COARSE": location.coarse,
        "PRESET_FINE": location.fine,
        "PRESET_PERIOD": harness.period_code(period, step),
        "REF_PERIOD_PS": harness.REF_PERIOD * 1e12,
        "FIRST_PS": FIRST_EDGE * 1e12,
        "AFTER_PS": STEER_AFTER * 1e12,
        "TARGET_HZ": target,
        "GAIN_HZ": abs(location.gain_hz),
        "TARGET": step_phe,
        "TOLERANCE": TOLERANCE_STEPS * step / period,
        "DELAY_PS": blocks.start_delay * 1e12,
        "ATTEMPTS": ATTEMPTS,
        "CYCLES": CYCLES,
    }
    vvp = harness.compile_harness(setup.folder, TOP, parameters, "cycles_harness.vvp")
    (setup.folder / "cycles_log.txt").unlink(missing_ok=True)

    # Run until the harness raises done
    stop = FIRST_EDGE + (4 * ATTEMPTS + CYCLES + 3) * harness.REF_PERIOD
    print(f"cycle run: {CYCLES} cycles after the first sample, at most {stop * 1e9:.0f} ns", flush=True)
    before = child_cpu()
    table = "cycles_waves.txt"
    harness.run_cosim(deck(setup, vvp, location, conditions, stop, args.max_step, table), setup.folder, "cycles")
    print(f"cycle run CPU {child_cpu() - before:.0f} s", flush=True)

    figures, preset = judge(setup.folder, table, setup.vdd, n, period, blocks)
    print(f"preset fine code trimmed from {location.fine} to {preset} for N times the reference", flush=True)
    for plate in kicks.closing:
        figures[f"kick_{plate}_closing_ps"] = kicks.closing[plate] * 1e12
        figures[f"kick_{plate}_opening_ps"] = kicks.opening[plate] * 1e12
    figures["cpu_s"] = child_cpu() + time.process_time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)


def main():
    args = arguments()
    try:
        run(args)
    except (spice.SimulationError, dco.MeasurementError, harness.HarnessError, ValueError, OSError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
