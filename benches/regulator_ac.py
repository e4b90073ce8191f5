"""Regulator AC bench"""
import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import regulator_start, spice  # noqa: E402

CELL = "regulator"
RATIO = 0.786
SENSE_LINE = re.compile(r"^(\s*Rsense\s+)(VREG)\s+(sense)\s+.*$", re.I | re.M)
C0_LINE = re.compile(r"^\s*Cscale\s+sense\s+scale\s+.*$", re.I | re.M)
TONE_HZ = 100e6
TONE_PEAK = 0.010
BAND = (1e3, 1e9)
SWEEP = (100e3, 200e6)
NOISE_BAND = (10e6, 100e6)
IMPEDANCE_BAND = (1e6, 1e9)
IMPEDANCE_POINTS = {"1m": 1e6, "10m": 10e6, "100m": 100e6, "1g": 1e9}
DEFAULT_CORNERS = ["ss", "ss_cold", "tt", "ff"]
PLOT_CORNERS = ["ss", "tt", "ff"]
PLOT = ROOT / "doc" / "plots" / "regulator_psrr.png"
PASS_INSTANCES = 10
SCALER_POINTS = {"10m": 10e6, "100m": 100e6}
CHAIN = (("Nsmirror", "Nsdiode"), ("Nmirror", "Ndiode"), ("Npass", "Ngdiode"))
C0_VALUE = re.compile(r"^\s*Cscale\s+sense\s+scale\s+\{?\s*([0-9.eE+-]+[a-zA-Z]*)\s*\*\s*cfac\s*\}?\s*$", re.M)
DEFAULT_LOADS = [0.5, 2.5, 4.0, 5.0]
SCALER_CURRENTS = {"scale_diode": "Nsdiode", "scale_mirror": "Nsmirror", "drive_source": "Ndsrc",
                   "transconductor": "Ndrive"}
TRANSIENT_LOAD = 4.0
# About the ring stand-in's running current
RING_CURRENT = 2.5e-3


def _array(values, name, minimum=2):
    data = np.asarray(values)
    if data.ndim != 1 or data.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} samples in one dimension")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name} holds a value that is not finite")
    return data


def _frequencies(freq):
    freq = _array(freq, "freq").astype(float)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    return freq


def rejection_db(transfer):
    """Supply rejection in dB of a VREG/VDD transfer, positive when VREG moves less."""
    magnitude = np.abs(np.asarray(transfer))
    if np.any(~np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("transfer must be finite and non-zero")
    return -20 * np.log10(magnitude)


def at_frequency(freq, data, target):
    """Complex value at target, interpolated in log frequency on magnitude and phase."""
    freq = _frequencies(freq)
    data = _array(data, "data")
    if data.size != freq.size:
        raise ValueError(f"freq has {freq.size} points and data {data.size}")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    axis = np.log10(freq)
    magnitude = np.interp(np.log10(target), axis, np.log10(np.abs(data)))
    phase = np.interp(np.log10(target), axis, np.unwrap(np.angle(data)))
    return 10 ** magnitude * np.exp(1j * phase)


def worst_rejection(freq, transfer, low, high):
    """Lowest rejection in dB between low and high, and the frequency where it falls."""
    freq = _frequencies(freq)
    transfer = _array(transfer, "transfer")
    if transfer.size != freq.size:
        raise ValueError(f"freq has {freq.size} points and transfer {transfer.size}")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
    rejection = rejection_db(transfer[inside])
    index = int(np.argmin(rejection))
    return float(rejection[index]), float(freq[inside][index])


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain that is positive at dc.

    The crossing is the highest one where the magnitude falls through 1, found by
    log interpolation, and the phase is unwrapped from the lowest frequency.
    """
    freq = _frequencies(freq)
    gain = _array(gain, "gain")
    if gain.size != freq.size:
        raise ValueError(f"freq has {freq.size} points and gain {gain.size}")
    if np.real(gain[0]) <= 1:
        raise ValueError("loop gain at the lowest frequency is not above 1 with positive sign")
    magnitude = np.log10(np.abs(gain))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError("loop gain never falls through 1")
    k = falls[-1]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    logf = np.log10(freq)
    unity = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return float(unity), float(180 + crossing)


def settle_time(t, v, final, tolerance, start):
    """Time from start until v enters final +- tolerance and stays there."""
    t = _array(t, "t")
    v = _array(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v {v.size}")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("no samples after start")
    outside = np.nonzero(after & (np.abs(v - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError("the waveform has not settled by the end of the run")
    return float(t[last + 1] - start)


def rise_time(t, v, level, start):
    """Time from start to the first rising crossing of level."""
    t = _array(t, "t")
    v = _array(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v {v.size}")
    after = np.nonzero(t >= start)[0]
    if after.size < 2:
        raise ValueError("no samples after start")
    segment = v[after]
    above = segment >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise ValueError(f"no rising crossing of {level:g} after {start:g} s")
    i = after[rises[0]]
    share = (level - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + share * (t[i + 1] - t[i]) - start)


def tone_phasor(t, v, tone_hz, harmonics=3):
    """Complex amplitude of the tone in a waveform, as peak * exp(j phase) of a cosine.

    The waveform is resampled uniformly and fitted with a quadratic drift plus sine and
    cosine terms at the tone and its harmonics.
    """
    t = _array(t, "t")
    v = _array(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    if tone_hz <= 0:
        raise ValueError("tone_hz must be positive")
    window = t[-1] - t[0]
    if window * tone_hz < 2:
        raise ValueError(f"t spans {window * tone_hz:.2f} tone periods, at least 2 needed")

    # Resample and fit
    grid = np.linspace(t[0], t[-1], int(window * tone_hz * 400) + 1)
    level = np.interp(grid, t, v)
    scaled = (grid - grid[0]) / window
    columns = [np.ones_like(scaled), scaled, scaled ** 2]
    for h in range(1, harmonics + 1):
        angle = 2 * np.pi * h * tone_hz * grid
        columns += [np.cos(angle), np.sin(angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), level, rcond=None)[0]
    return complex(coefficients[3], -coefficients[4])


def read_complex(path, count):
    """Frequency and count complex vectors from a wrdata file of an AC run."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count:
        raise spice.SimulationError(f"{path} has {data.shape[1]} columns, expected {3 * count}")
    freq = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return freq, vectors


def probe_netlist(text):
    """The netlist with the sense resistor replaced by a series AC probe."""
    if len(SENSE_LINE.findall(text)) != 1:
        raise spice.SimulationError("sense resistor Rsense VREG sense not found once in the netlist")
    return SENSE_LINE.sub(r"Vprobe \3 \2 dc 0 ac 1", text)


def without_c0(text):
    """The netlist with the scaler's capacitor C0 taken out."""
    if len(C0_LINE.findall(text)) != 1:
        raise spice.SimulationError("scaler capacitor Cscale sense scale not found once in the netlist")
    return C0_LINE.sub("* Cscale removed by the bench", text)


def impedance_figures(freq, impedance, suffix=""):
    """Output impedance at the fixed points and its largest value between 1 MHz and 1 GHz."""
    freq = _frequencies(freq)
    impedance = _array(impedance, "impedance")
    if impedance.size != freq.size:
        raise ValueError(f"freq has {freq.size} points and impedance {impedance.size}")
    figures = {f"zout_{name}{suffix}_ohm": abs(at_frequency(freq, impedance, target))
               for name, target in IMPEDANCE_POINTS.items()}
    inside = (freq >= IMPEDANCE_BAND[0]) & (freq <= IMPEDANCE_BAND[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points between 1 MHz and 1 GHz")
    index = int(np.argmax(np.abs(impedance[inside])))
    figures[f"zout_max{suffix}_ohm"] = float(np.abs(impedance[inside][index]))
    figures[f"zout_max{suffix}_mhz"] = float(freq[inside][index]) / 1e6
    return figures


def load_lines(load_ma):
    # Current-mirror load: 1:20 mirror of an ideal reference, so the load sinks a
    # constant current with almost no conductance, the worst case for rejection.
    return [f"Iload 0 ldref {load_ma / 20:g}m",
            "Nload_ref ldref ldref 0 0 nmos_lvt l=40n nfin=10",
            "Nload vreg ldref 0 0 nmos_lvt l=40n nfin=200"]


# The 1 Tohm shunt on every node lets the operating point converge at ss_cold and 5 mA.
# With degenerated loads in the amplifier, ss_cold at 0.5 mA failed with it and
# converged with 0.5 Tohm, which moves VREG by under 0.5 mV through the reference node.
SHUNTS = (1e12, 5e11)
FAILURES = ("operating point could not be simulated", "Timestep too small")
AC_RUNS = ("state", "psrr", "zout", "loop", "scaler", "noise")


def header_lines(setup, netlist, shunt=SHUNTS[0], state=None):
    lines = [f"* regulator bench {setup.corner}",
             f".include {setup.header}",
             f".include {netlist}",
             f".options method=trap rshunt={shunt:g}",
             "Vpd pd 0 0",
             "Xreg vdd pd 0 vreg ok 0 regulator"]
    return lines + (regulator_start.lines(state, ".nodeset").splitlines() if state else [])


def start_nodes(values):
    """The bench's node voltages from a print of every vector, for a .nodeset."""
    nodes = {node: value for node, value in values.items()
             if "#" not in node and (node.startswith("xreg.") or node in ("vreg", "ok", "ldref"))}
    if "vreg" not in nodes or not all(np.isfinite(value) for value in nodes.values()):
        raise spice.SimulationError("the operating point gave no finite VREG")
    return nodes


def pass_sum(parameter):
    """Sum of one operating-point value over the pass device's parallel instances."""
    return "+".join(f"@n.xreg.npass{index}[{parameter}]" for index in range(1, PASS_INSTANCES + 1))


def device_sum(text, prefix, parameter):
    """Sum of one operating-point value over the devices named prefix and a number, read from the netlist."""
    names = re.findall(rf"^\s*({prefix}\d+)\s", text, re.M | re.I)
    if not names:
        raise spice.SimulationError(f"no device {prefix} with a number in the netlist")
    return "+".join(f"@n.xreg.{name.lower()}[{parameter}]" for name in names)


def operating_lines(text):
    names = {"vreg_dc": "v(vreg)", "ref_dc": "v(xreg.ref)", "tap_dc": "v(xreg.tap)",
             "ok_dc": "v(ok)", "idd": "-i(vdd)", "pass_ids": f"abs({pass_sum('ids')})",
             "pass_gds": pass_sum("gds"), "pass_gm": pass_sum("gm"),
             "load_ids": "@nload[ids]"}
    for name, prefix in SCALER_CURRENTS.items():
        names[name] = f"abs({device_sum(text, prefix, 'ids')})"
    lines = ["op"]
    lines += [f"let {name} = {expression}" for name, expression in names.items()]
    lines.append("print " + " ".join(names))
    return lines, list(names)


def run_ac(setup, folder, load_ma, netlist=None, noise=True, state=None):
    """Supply transfer, output impedance, loop gain and output noise at one corner.

    A set whose operating point fails is run again with the next shunt of SHUNTS.
    """
    for attempt, shunt in enumerate(SHUNTS):
        try:
            return ac_runs(setup, folder, load_ma, netlist, noise, shunt, state)
        except spice.SimulationError:
            logs = [Path(folder, f"{name}.log") for name in AC_RUNS]
            text = "".join(path.read_text(errors="replace") for path in logs if path.exists())
            if attempt == len(SHUNTS) - 1 or not any(failure in text for failure in FAILURES):
                raise
            print(f"{setup.corner}: operating point failed, AC runs again with a {SHUNTS[attempt + 1]:g} ohm shunt",
                  flush=True)


def ac_runs(setup, folder, load_ma, netlist, noise, shunt, state=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist or setup.netlist)
    probe = folder / "regulator_probe.spice"
    probe.write_text(probe_netlist(netlist.read_text()))
    vdd = setup.vdd
    results = {}
    for stale in ("psrr.txt", "zout.txt", "loop.txt", "scaler.txt", "noise.txt"):
        (folder / stale).unlink(missing_ok=True)

    # Solve the operating point once as every run's start
    # At ss_cold and 2.5 mA the operating point converged by source stepping, and the
    # AC analysis after it failed its own, with the trouble at the power-down node
    # pd_n, so each run starts from the solved state. A state given by the caller,
    # solved on the same dc circuit, is used as it is. Otherwise the search starts from
    # the regulator solved alone, because with HOLD low it failed from the default start.
    if state is None:
        alone = regulator_start.solve(setup, folder, load_ma * 1e-3, "alone", mirror=True)
        state = regulator_start.placed(alone, "xreg", {"vreg_ok": "ok", "load_ref": "ldref"})
    deck = header_lines(setup, netlist, shunt, state) + [f"Vdd vdd 0 dc {vdd:g}"] + load_lines(load_ma)
    deck += [".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    state = start_nodes(spice.run("\n".join(deck) + "\n", folder, "state", expect=["vreg"]))

    # Supply transfer and operating point
    op, names = operating_lines(netlist.read_text())
    deck = header_lines(setup, netlist, shunt, state) + [f"Vdd vdd 0 dc {vdd:g} ac 1"] + load_lines(load_ma)
    deck += [".control", "set num_threads=1"] + op + [
        "ac dec 20 100 1e10", "wrdata psrr.txt v(vreg)", ".endc", ".end"]
    results.update(spice.run("\n".join(deck) + "\n", folder, "psrr", expect=names))
    freq, (supply,) = read_complex(folder / "psrr.txt", 1)

    # Output impedance
    deck = header_lines(setup, netlist, shunt, state) + [f"Vdd vdd 0 dc {vdd:g}", "Iprobe 0 vreg dc 0 ac 1"]
    deck += load_lines(load_ma) + [".control", "set num_threads=1", "ac dec 20 100 1e10",
                                   "wrdata zout.txt v(vreg)", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "zout")
    freq_z, (impedance,) = read_complex(folder / "zout.txt", 1)

    # Loop gain through the sense line
    deck = header_lines(setup, probe, shunt, state) + [f"Vdd vdd 0 dc {vdd:g}"] + load_lines(load_ma)
    deck += [".control", "set num_threads=1", "ac dec 20 100 1e10",
             "wrdata loop.txt v(vreg) v(xreg.sense)", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "loop")
    freq_t, (output, sense) = read_complex(folder / "loop.txt", 2)

    # Scaler current with VREG held at AC ground
    # A 1 F capacitor holds VREG at AC ground without moving the operating point, so
    # the current into it is what the pass device delivers for the sense line's drive.
    deck = header_lines(setup, probe, shunt, state) + [f"Vdd vdd 0 dc {vdd:g}", "Vhold vreg vhold 0",
                                                       "Chold vhold 0 1"]
    deck += load_lines(load_ma) + [".control", "set num_threads=1", "ac dec 20 1e5 1e10",
                                   "let into_hold = i(vhold)", "let into_probe = -i(v.xreg.vprobe)",
                                   "wrdata scaler.txt into_hold into_probe", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "scaler")
    freq_s, (hold, drawn) = read_complex(folder / "scaler.txt", 2)
    scaler = (freq_s, hold + drawn, drawn)

    # Output noise
    if not noise:
        return results, freq, supply, freq_z, impedance, freq_t, -output / sense, scaler, None, None, state
    deck = header_lines(setup, netlist, shunt, state) + [f"Vdd vdd 0 dc {vdd:g} ac 1"] + load_lines(load_ma)
    deck += [".control", "set num_threads=1", "noise v(vreg) vdd dec 20 1e4 1e9", "setplot noise1",
             "wrdata noise.txt onoise_spectrum", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "noise")
    noise_freq, noise_density = spice.read_table(folder / "noise.txt", columns=1)
    return (results, freq, supply, freq_z, impedance, freq_t, -output / sense, scaler, noise_freq,
            noise_density[:, 0], state)


def ring_lines(stages=3):
    # Stand-in for the DCO: a three-stage ring on VREG, 2.1 GHz and 2.4 mA at ss,
    # kicked at 0.1 ns because the operating point sits at its balance.
    lines = []
    for k in range(stages):
        node, nxt = f"ring{k}", f"ring{(k + 1) % stages}"
        lines += [f"Nring_p{k} {nxt} {node} vreg vreg pmos_slvt l=20n nfin=240",
                  f"Nring_n{k} {nxt} {node} 0 0 nmos_slvt l=20n nfin=160",
                  f"Cring{k} {nxt} 0 {{600f*cfac}}"]
    lines.append("Ikick 0 ring0 pulse(0 50u 100p 10p 10p 20p 1)")
    return lines


def run_tone(setup, folder, settle=20e-9, periods=5):
    """VREG ripple from a 10 mV tone on VDD with the ring load, as a complex transfer."""
    stop = settle + periods / TONE_HZ

    # Hold the regulator at its state solved alone near the ring's current in the
    # operating point, because with HOLD low the search failed from the default start
    alone = regulator_start.solve(setup, folder, RING_CURRENT, "tone_alone")
    held = regulator_start.placed(alone, "xreg", {"vreg_ok": "ok"})
    deck = header_lines(setup, setup.netlist)
    deck += [f"Vdd vdd 0 dc {setup.vdd:g} sin({setup.vdd:g} {TONE_PEAK:g} {TONE_HZ:g} 0 0 0)"]
    deck += ring_lines() + [regulator_start.lines(held)]
    deck += [".control", "set num_threads=1", f"tran 1p {stop:g} 0 1p",
             "let idd = -i(vdd)", "wrdata tone.txt v(vreg) v(vdd) idd", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "tone")
    t, values = spice.read_table(Path(folder) / "tone.txt", columns=3)
    window = t >= settle
    vreg = tone_phasor(t[window], values[window, 0], TONE_HZ)
    vdd = tone_phasor(t[window], values[window, 1], TONE_HZ)
    return {"tone_ripple_mv": 1e3 * abs(vreg), "tone_transfer": vreg / vdd,
            "tone_idd_ma": 1e3 * float(np.mean(values[window, 2]))}


def run_startup(setup, folder, load_ma, release=100e-9, stop=1.6e-6):
    """PD released at 100 ns with a 20 ps edge through an inverter pair, after VDD has risen with PD high.

    The run starts from every node at zero and VDD rises in 1 ns, because the
    operating point with PD high failed at ff and ss_cold with the start-up section's
    comparators unbiased.
    """
    vdd = setup.vdd
    # chgtol=1e-18 lets the step control see the start-up gates' nodes, which carry only
    # their wire load; with the default the run stopped 30 ps after PD fell at ff
    deck = [f"* regulator start-up {setup.corner}", f".include {setup.header}", f".include {setup.netlist}",
            ".options method=trap trtol=1 chgtol=1e-18", f"Vdd vdd 0 pwl(0 0 1n {vdd:g})",
            f"Vpdsrc pdsrc 0 pwl(0 0 1n {vdd:g} {release:g} {vdd:g} {release + 20e-12:g} 0)",
            "Npd1p pdmid pdsrc vdd vdd pmos_lvt l=20n nfin=2", "Npd1n pdmid pdsrc 0 0 nmos_lvt l=20n nfin=2",
            "Npd2p pd pdmid vdd vdd pmos_lvt l=20n nfin=2", "Npd2n pd pdmid 0 0 nmos_lvt l=20n nfin=2",
            "* HOLD high, as the logic holds it while VREG_OK is low",
            "Xreg vdd pd vdd vreg ok 0 regulator"] + load_lines(load_ma)
    # Hold the step to 50 ps, because with 1 ns steps the start at ss_cold stopped with
    # "timestep too small" while the bias reference came up.
    deck += [".control", "set num_threads=1", f"tran 50p {stop:g} 0 50p uic",
             "wrdata startup.txt v(vreg) v(ok) v(xreg.ref)", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "startup")
    t, values = spice.read_table(Path(folder) / "startup.txt", columns=3)
    target = RATIO * vdd
    final = float(np.mean(values[t >= stop - 100e-9, 0]))
    return {"startup_settle_ns": 1e9 * settle_time(t, values[:, 0], final, 0.005, release),
            "startup_ok_ns": 1e9 * rise_time(t, values[:, 1], vdd / 2, release),
            "startup_final_err_mv": 1e3 * (final - target)}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ac_figures(setup, folder, load_ma, netlist=None, suffix="", state=None):
    """Figures of the AC runs at one load, with C0 or (suffix) without it."""
    noise = not suffix
    op, freq, supply, freq_z, impedance, freq_t, gain, scaler, noise_freq, density, state = run_ac(
        setup, folder, load_ma, netlist, noise, state)
    figures = {}
    if not suffix:
        figures["iq_ma"] = 1e3 * (op["idd"] - op["load_ids"])
        figures["load_ma"] = 1e3 * op["load_ids"]
        figures["vreg_err_mv"] = 1e3 * (op["vreg_dc"] - RATIO * setup.vdd)
        figures["ref_err_mv"] = 1e3 * (op["ref_dc"] - RATIO * setup.vdd)
        figures["vreg_ok"] = op["ok_dc"] / setup.vdd
        figures["pass_gds_per_id"] = op["pass_gds"] / op["pass_ids"]
        figures["pass_gm_per_id"] = op["pass_gm"] / op["pass_ids"]
        figures["pass_vsd_mv"] = 1e3 * (setup.vdd - op["vreg_dc"])
        figures |= {f"{name}_ua": 1e6 * op[name] for name in SCALER_CURRENTS}
    figures.update(impedance_figures(freq_z, impedance, suffix))
    transfer = at_frequency(freq, supply, TONE_HZ)
    figures[f"rej_100m{suffix}_db"] = float(rejection_db(transfer))
    figures[f"rej_100m_phase{suffix}_deg"] = float(np.degrees(np.angle(transfer)))
    if not suffix:
        figures["rej_worst_db"], figures["rej_worst_hz"] = worst_rejection(freq, supply, *BAND)
        figures["rej_sweep_worst_db"], figures["rej_sweep_worst_hz"] = worst_rejection(freq, supply, *SWEEP)
    unity, margin = phase_margin(freq_t, gain)
    figures[f"ugf{suffix}_mhz"] = unity / 1e6
    figures[f"pm{suffix}_deg"] = margin
    if noise:
        inside = (noise_freq >= NOISE_BAND[0]) & (noise_freq <= NOISE_BAND[1])
        figures["noise_max_nv"] = 1e9 * float(np.max(density[inside]))
    return figures, (freq, rejection_db(supply)), scaler, state


def sum_fins(text, prefix):
    """Total fins of the devices named prefix followed by digits or nothing."""
    fins = [int(value) for value in re.findall(rf"^\s*{prefix}\d*\s.*\bnfin=(\d+)", text, re.M | re.I)]
    if not fins:
        raise spice.SimulationError(f"no device {prefix} with nfin in the netlist")
    return sum(fins)


def designed_nc0(text, cfac):
    """N and N*C0 (F) as drawn: C0 times the fin ratios of the scaler's mirror and the chain."""
    match = C0_VALUE.findall(text)
    if len(match) != 1:
        raise spice.SimulationError("scaler capacitor Cscale sense scale {value*cfac} not found once")
    ratio = 1.0
    for output, diode in CHAIN:
        ratio *= sum_fins(text, output) / sum_fins(text, diode)
    return ratio, ratio * spice.spice_number(match[0]) * cfac


def scaler_figures(with_c0, without_c0):
    """Measured N*C0 and N from the current delivered into a held VREG, with and without C0.

    Each argument is (freq, current delivered to VREG, current drawn by the sense line)
    for a 1 V drive of the sense line. The difference between the two sets is the
    scaler's own current, and the sense line's difference is the current in C0.
    """
    freq, delivered, drawn = (np.asarray(part) for part in with_c0)
    freq_b, delivered_b, drawn_b = (np.asarray(part) for part in without_c0)
    if freq.shape != freq_b.shape or not np.allclose(freq, freq_b):
        raise ValueError("the two scaler runs have different frequencies")
    scaler = delivered - delivered_b
    c0_current = drawn - drawn_b
    figures = {}
    for name, target in SCALER_POINTS.items():
        current = at_frequency(freq, scaler, target)
        figures[f"nc0_{name}_pf"] = 1e12 * abs(current) / (2 * np.pi * target)
        figures[f"n_{name}"] = abs(current) / abs(at_frequency(freq, c0_current, target))
    figures["c0_corner_mhz"] = c0_corner(freq, c0_current) / 1e6
    return figures


def c0_corner(freq, current):
    """Frequency where C0's current falls 3 dB below that of a pure capacitor.

    The capacitance seen through C0 is the current over omega, taken against its value
    at the lowest frequency, and the first crossing of 1/sqrt(2) is interpolated in
    log frequency.
    """
    freq = _frequencies(freq)
    current = _array(current, "current")
    if current.size != freq.size:
        raise ValueError(f"freq has {freq.size} points and current {current.size}")
    share = np.abs(current) / (2 * np.pi * freq)
    share = share / share[0]
    below = np.nonzero(share < 2 ** -0.5)[0]
    if below.size == 0:
        raise ValueError("C0's current never falls 3 dB below a capacitor's")
    k = below[0]
    if k == 0:
        raise ValueError("C0's current is below a capacitor's from the first point")
    logf = np.log10(freq)
    fraction = (share[k - 1] - 2 ** -0.5) / (share[k - 1] - share[k])
    return float(10 ** (logf[k - 1] + fraction * (logf[k] - logf[k - 1])))


def c0_cost(figures):
    """Phase margin and rejection at 100 MHz lost when C0 is taken out."""
    return {"pm_cost_deg": figures["pm_deg"] - figures["pm_no_c0_deg"],
            "rej_cost_db": figures["rej_100m_db"] - figures["rej_100m_no_c0_db"]}


def bench(corner, loads, transient, folder_root):
    folder = Path(folder_root).resolve() / corner
    folder.mkdir(parents=True, exist_ok=True)
    setup = spice.setup([CELL], corner=corner, folder=folder)
    bare = folder / "regulator_no_c0.spice"
    bare.write_text(without_c0(Path(setup.netlist).read_text()))
    ratio, nc0 = designed_nc0(Path(setup.netlist).read_text(), setup.param("cfac"))
    results = {}
    curve = None
    for load_ma in loads:
        print(f"{corner}: AC runs with a {load_ma:g} mA current-mirror load, with and without C0", flush=True)
        cpu = children_cpu()
        # Start the set without C0 from the state with it, because C0 changes no dc node
        figures, rejection, scaler, state = ac_figures(setup, folder / f"load{load_ma:g}", load_ma)
        bare_figures, _, bare_scaler, _ = ac_figures(setup, folder / f"load{load_ma:g}_no_c0", load_ma, bare, "_no_c0",
                                                     state)
        figures.update(bare_figures)
        figures.update(c0_cost(figures))
        figures.update(scaler_figures(scaler, bare_scaler))
        figures["n_design"] = ratio
        figures["nc0_design_pf"] = 1e12 * nc0
        figures["ac_cpu_s"] = children_cpu() - cpu
        results[load_ma] = figures
        if load_ma == plot_load(loads):
            curve = rejection
            np.savetxt(folder / "rejection.csv", np.column_stack(rejection),
                       delimiter=",", header="freq_hz,rejection_db", comments="")
    figures = results[TRANSIENT_LOAD] if TRANSIENT_LOAD in results else None
    if transient and figures is None:
        raise ValueError(f"the transients run at {TRANSIENT_LOAD:g} mA, which is not among the loads")
    if transient:
        print(f"{corner}: tone transient with the ring load", flush=True)
        cpu = children_cpu()
        tone = run_tone(setup, folder)
        figures["tone_ripple_mv"] = tone["tone_ripple_mv"]
        figures["tone_rej_db"] = float(rejection_db(tone["tone_transfer"]))
        figures["tone_phase_deg"] = float(np.degrees(np.angle(tone["tone_transfer"])))
        figures["tone_idd_ma"] = tone["tone_idd_ma"]
        figures["tone_cpu_s"] = children_cpu() - cpu
        print(f"{corner}: start-up transient, PD released at 100 ns", flush=True)
        cpu = children_cpu()
        figures.update(run_startup(setup, folder, TRANSIENT_LOAD))
        figures["startup_cpu_s"] = children_cpu() - cpu
    return results, curve


def plot_load(loads):
    """Load of the plotted rejection curve: the transients' load when it was run, else the first."""
    return TRANSIENT_LOAD if TRANSIENT_LOAD in loads else loads[0]


def plot(curves, path, load_ma):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in PLOT_CORNERS:
        if corner not in curves:
            continue
        freq, rejection = curves[corner]
        keep = (freq >= BAND[0]) & (freq <= 2e9)
        axis.semilogx(freq[keep], rejection[keep], label=corner)
    axis.axhline(30, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(20, color="grey", linestyle=":", linewidth=0.8)
    axis.axvline(TONE_HZ, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title(f"Regulator supply rejection, {load_ma:g} mA load, schematic")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner (repeatable), default ss ss_cold tt ff")
    parser.add_argument("--load-ma", type=float, action="append",
                        help="current-mirror load in mA (repeatable), default 0.5, 2.5, 4 and 5; "
                             "the transients run at 4 mA")
    parser.add_argument("--ac-only", action="store_true", help="skip the tone and start-up transients")
    parser.add_argument("--plot", default=str(PLOT), help="PNG of rejection against frequency at ss, tt and ff")
    parser.add_argument("--no-plot", action="store_true")
    parser.add_argument("--folder", default=str(ROOT / "build" / "regulator" / "ac"))
    args = parser.parse_args(argv)
    corners = args.corner or DEFAULT_CORNERS
    loads = args.load_ma or DEFAULT_LOADS
    curves = {}
    began = time.time()
    for corner in corners:
        try:
            results, curves[corner] = bench(corner, loads, not args.ac_only, args.folder)
        except (spice.SimulationError, ValueError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            return 1
        for load_ma, figures in results.items():
            prefix = corner if len(loads) == 1 else f"{corner}.load{load_ma:g}ma"
            for name, value in figures.items():
                print(f"{prefix}.{name} = {value:.6g}", flush=True)
    if not args.no_plot and any(corner in curves for corner in PLOT_CORNERS):
        plot(curves, args.plot, plot_load(loads))
        print(f"plot written to {args.plot}")
    print(f"done in {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
