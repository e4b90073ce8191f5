"""Supply tone bench"""
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from basalt_tick import dco, measure, mismatch, regulator_start, spice  # noqa: E402
from benches.driver import duty_pct  # noqa: E402

CELLS = ["regulator", "dco", "driver"]
TONE_HZ = 100e6
TONE_PEAK = 0.010
CODES = {"COARSE": 32, "FINE": 256, "DCC": 8}
SETTLE = 5e-9
PERIODS = 4
MAX_STEP = 1.5e-12
RING = "ring1"
SEEDS = range(1, 9)
SEED_LOAD_MA = 3.0
LOWEST_SEEDS = 3
BUS = re.compile(r"([A-Za-z]+)(\d+)")
NODE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def ports(netlist, name):
    """Port names of a subcircuit, read from the netlist the bench includes."""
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


def code_lines(port_names, codes):
    """Bit value of each code port, from the bus name and bit index."""
    bits = {}
    for port in port_names:
        match = BUS.fullmatch(port)
        if match and match.group(1).upper() in codes:
            bus, index = match.group(1).upper(), int(match.group(2))
            bits[port] = (codes[bus] >> index) & 1
    return bits


def instance(name, cell, port_names, nets):
    missing = [port for port in port_names if port not in nets]
    if missing:
        raise spice.SimulationError(f"{cell}: no bench net for port(s) {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in port_names)} {cell}"


def load_nets(port_names, clock):
    """Nets of the ADC load: its one signal port on the clock, supplies by name."""
    nets = {"VDD": "vdd", "VSS": "0"}
    signals = [port for port in port_names if port.upper() not in nets]
    if len(signals) != 1:
        raise spice.SimulationError(f"adc_load has signal ports {signals}, expected one")
    return {port: nets.get(port.upper(), clock) for port in port_names}


def bench_nets(netlist):
    """Port lists of the blocks and the bench net of every port, code lines included."""
    blocks = {name: ports(netlist, name) for name in ("regulator", "dco", "driver")}
    nets = {"VDD": "vdd", "VSS": "0", "PD": "pd", "HOLD": "0", "VREG": "vreg", "VREG_OK": "vreg_ok",
            "CKV": "ckv", "CLK_P": "clk_p", "CLK_N": "clk_n"}
    bits = code_lines(blocks["dco"], CODES) | code_lines(blocks["driver"], CODES)
    for port in bits:
        nets[port] = port.lower()
    return blocks, nets, bits


def shared_lines(setup, netlist, supply, regulator=True):
    """Includes, helper cells, supply, control lines, blocks and loads of the tone deck and the block state."""
    blocks, nets, bits = bench_nets(netlist)
    load_ports = ports((ROOT / "benches" / "adc_load.sp").read_text(), "adc_load")
    lines = [
        f".include {Path(setup.header).resolve()}",
        f".include {Path(setup.netlist).resolve()}",
        f".include {ROOT / 'benches' / 'adc_load.sp'}",
        "",
        "* The operating point of regulator and DCO together fails at ff, ss_cold and",
        "* ff_hot_low without a 1 Tohm shunt on every node.",
        ".options method=trap rshunt=1e12 minbreak=1e-15",
        "",
        "* Logic-type inverter pair on the toned supply",
        *dco.CODE_DRIVER,
        "",
        "* Gate load of a clock input",
        ".subckt clock_input IN VDD VSS nfin=1",
        "Nn out IN VSS VSS nmos_lvt l=20n nfin={nfin}",
        "Np out IN VDD VDD pmos_lvt l=20n nfin={nfin}",
        "C1 out VSS {2*cwire}",
        ".ends",
        "",
        supply,
        "",
        "* Control lines",
        "Xpd 0 pd vdd 0 code_driver",
    ]
    for port, bit in sorted(bits.items()):
        fins = dco.DRIVER_FINS.get(port, 3)
        lines.append(f"X{port.lower()} {'vdd' if bit else '0'} {nets[port]} vdd 0 code_driver nout={fins}")
    lines += [
        "",
        "* Blocks",
        *([instance("Xregulator", "regulator", blocks["regulator"], nets)] if regulator else []),
        instance("Xdco", "dco", blocks["dco"], nets),
        instance("Xdriver", "driver", blocks["driver"], nets),
        "",
        "* Loads of the logic, counter, TDC and ADC",
        "Xok vreg_ok vdd 0 clock_input",
        "Xcounter ckv vdd 0 clock_input nfin=3",
        "Xtdc ckv vdd 0 clock_input nfin=1",
        instance("Xadc_p", "adc_load", load_ports, load_nets(load_ports, "clk_p")),
        instance("Xadc_n", "adc_load", load_ports, load_nets(load_ports, "clk_n")),
        "",
    ]
    return lines


def deck(setup, netlist, stop, blocks, alters=(), nodeset=None, hold=False, table="supply.txt"):
    """The tone transient, the DCO, driver and loads held at blocks, their state with ring1 low, in its
    operating point, so the ring starts from ring1 low."""
    if not blocks:
        raise ValueError("the tone deck needs the block state")
    supply = "\n".join(["* Supply with the tone, from its steady state",
                        f"Vsupply vdd 0 SIN({{vdd}} {TONE_PEAK:g} {TONE_HZ:g} 0 0 0)"])
    lines = [
        "* Supply tone bench",
        *shared_lines(setup, netlist, supply),
        "* Hold the DCO, driver and loads at their state solved with ring1 low. The",
        "* operating point of the whole deck failed at tt at one seed without it, with",
        "* and without that seed's offsets on the DCO and driver.",
        *nodeset_lines(blocks, hold=True),
        "* Start the regulator from its seed run's own solved state. The operating point of",
        "* regulator, DCO and driver with mismatch failed at ff from the default start and",
        "* from a nodeset.",
        *nodeset_lines(nodeset or {}, hold),
        f".meas tran vreg_mean avg v(vreg) from={SETTLE:g} to={stop:g}",
        f".meas tran supply_mean avg v(vdd) from={SETTLE:g} to={stop:g}",
        "",
        "* Run once from the control block, which a .tran line would repeat in batch mode",
        ".control",
        *alters,
        f"tran 1p {stop:g} {SETTLE:g} {MAX_STEP:g}",
        f"wrdata {table} v(clk_p) v(clk_n) v(ckv) v(vreg) v(xdco.{RING})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def block_deck(setup, netlist, vreg, alters, nodes_file):
    """DCO, driver, code lines and loads on a VREG source with ring1 held low: the operating point and every node."""
    supply = "\n".join(["* Supply and VREG from sources, VREG_OK high",
                        "Vsupply vdd 0 dc {vdd}",
                        f"Vreg vreg 0 dc {vreg:.9g}",
                        "Vok vreg_ok 0 dc {vdd}"])
    lines = [
        "* Supply bench, block state",
        *shared_lines(setup, netlist, supply, regulator=False),
        "* Ring held low",
        f"Vring xdco.{RING} 0 0",
        "",
        ".control",
        *alters,
        "op",
        f"print all > {nodes_file}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed_nodes(path, wanted):
    """Node voltages, by lower-case name, of the nodes that wanted accepts in a print of every vector."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    nodes = {}
    for line in path.read_text().splitlines():
        match = NODE_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        name, text = match.groups()
        name = name.lower()
        if "#" in name or not wanted(name):
            continue
        value = float(text)
        if not np.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        nodes[name] = value
    return nodes


def block_nodes(path):
    """Node voltages of the DCO, driver, code lines and loads from a print of every vector.

    The nets that sources drive in the tone deck, or that the regulator drives, are left out.
    """
    nodes = printed_nodes(path, lambda name: "(" not in name and name not in ("vdd", "vreg", "vreg_ok")
                          and not name.startswith("xregulator."))
    if f"xdco.{RING}" not in nodes or not any(name.startswith("xdriver.") for name in nodes):
        raise ValueError(f"{path} holds no ring or driver node")
    return nodes


def block_state(setup, netlist, vreg, alters, name):
    """The block state at one seed: its offsets on the DCO and driver, VREG at the seed's level."""
    own = [line for line in alters if not line.startswith("alter @n.xregulator.")]
    nodes_file = f"{name}_nodes.txt"
    spice.run(block_deck(setup, netlist, vreg, own, nodes_file), setup.folder, name)
    return block_nodes(setup.folder / nodes_file)


def nodeset_lines(nodes, hold=False):
    """A .nodeset of the regulator's nodes, or an .ic that holds them in the operating point, or nothing."""
    if not nodes:
        return []
    return [(".ic " if hold else ".nodeset ") + " ".join(f"v({node})={value:.6g}" for node, value in nodes.items()),
            ""]


def tone_run(setup, netlist, stop, alters, nodes, blocks, name="supply"):
    """The tone transient, with the regulator's nodes held at the seed run's state in its operating point.

    It writes its edges to name.txt.
    """
    return spice.run(deck(setup, netlist, stop, blocks, alters, nodes, hold=True, table=f"{name}.txt"),
                     setup.folder, name, expect=["vreg_mean", "supply_mean"])


def regulator_nodes(path):
    """Node voltages under the regulator instance from a print of every vector."""
    nodes = printed_nodes(path, lambda name: name.startswith("xregulator."))
    if not nodes:
        raise ValueError(f"{path} holds no regulator node")
    return nodes


def seed_deck(setup, netlist, alters, load_ma=SEED_LOAD_MA, nodes_file="nodes.txt", start=None):
    """Regulator alone with a current-mirror load: operating point and the 100 MHz transfer.

    start, the seed's regulator and load nodes solved alone, is its nodeset.
    """
    nets = {"VDD": "vdd", "VSS": "0", "PD": "0", "HOLD": "0", "VREG": "vreg", "VREG_OK": "vreg_ok"}
    lines = [
        "* Supply bench, regulator mismatch seed",
        f".include {Path(setup.header).resolve()}",
        f".include {Path(setup.netlist).resolve()}",
        ".options rshunt=1e12",
        "",
        f"Vsupply vdd 0 dc {setup.vdd:g} ac 1",
        instance("Xregulator", "regulator", ports(netlist, "regulator"), nets),
        *([regulator_start.lines(start, ".nodeset")] if start else []),
        "* Load with almost no conductance, the worst case for rejection, at the DCO's",
        "* largest current",
        f"Iload 0 load_ref {load_ma / 20:g}m",
        "Nload_ref load_ref load_ref 0 0 nmos_lvt l=40n nfin=10",
        "Nload vreg load_ref 0 0 nmos_lvt l=40n nfin=200",
        "",
        ".control",
        *alters,
        "op",
        "let vreg_dc = v(vreg)",
        "let load_ma = 1e3 * @nload[ids]",
        "print vreg_dc load_ma",
        f"print all > {nodes_file}",
        f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}",
        "let rejection_db = -db(v(vreg))",
        "print rejection_db",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def seed_alters(netlist, sigma, seed):
    """Offsets for the seed run (regulator) and the transient (every block).

    The regulator's devices come first in the transient's list, so both runs give them
    the same offsets.
    """
    regulator = mismatch.devices(netlist, "regulator", "xregulator")
    others = mismatch.devices(netlist, "dco", "xdco") + mismatch.devices(netlist, "driver", "xdriver")
    return mismatch.alters(regulator, sigma, seed), mismatch.alters(regulator + others, sigma, seed)


def tone_seeds(rejections, lowest=LOWEST_SEEDS):
    """Seeds of the tone transients: the lowest AC rejections, worst first, then one seed more.

    The extra seed is the lowest-numbered one not already chosen, so it does not depend
    on the regulator's AC figures and brings in the DCO's and driver's offsets unranked.
    """
    if len(rejections) <= lowest:
        raise ValueError(f"{len(rejections)} seed results, more than {lowest} are needed")
    values = np.array(list(rejections.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a seed's rejection is not finite")
    ranked = [seed for _, seed in sorted(zip(values, rejections))]
    chosen = ranked[:lowest]
    extra = min(seed for seed in rejections if seed not in chosen)
    return chosen, extra


def worst_of(runs, name, highest=True):
    """Seed and value of the worst figure over the tone runs, the highest or the lowest."""
    if not runs:
        raise ValueError("no tone runs")
    values = {seed: float(result[name]) for seed, result in runs.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"a tone run's {name} is not finite")
    seed = (max if highest else min)(values, key=values.get)
    return seed, values[seed]


def offset_3sigma(levels):
    """Three times the sample standard deviation of the seeds' VREG."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("at least three seeds are needed for a spread")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a seed's VREG is not finite")
    return 3 * float(np.std(levels, ddof=1))


def tone_rejection_db(ripple, tone=TONE_PEAK):
    """Rejection of the supply tone from the fitted VREG ripple, both as peak volts."""
    if not (np.isfinite(ripple) and ripple > 0 and tone > 0):
        raise ValueError(f"ripple {ripple!r} V is not a positive amplitude")
    return 20 * float(np.log10(tone / ripple))


def run_seeds(setup, netlist, sigma):
    """VREG and 100 MHz rejection of the regulator at no mismatch and at every seed."""
    results = {}
    for seed in [0, *SEEDS]:
        alters = seed_alters(netlist, sigma, seed)[0] if seed else []
        nodes_file = f"seed{seed}_nodes.txt"

        # Start each seed from its own state solved alone, because the operating point
        # with HOLD low failed from the default start at tt and ff
        start = regulator_start.solve(setup, setup.folder, SEED_LOAD_MA * 1e-3, f"seed{seed}_alone", alters,
                                      mirror=True)
        values = spice.run(seed_deck(setup, netlist, alters, nodes_file=nodes_file, start=start), setup.folder,
                           f"seed{seed}", expect=["vreg_dc", "load_ma", "rejection_db"])
        values["nodes"] = regulator_nodes(setup.folder / nodes_file)
        results[seed] = values
        print(f"supply: seed {seed}, VREG {values['vreg_dc']:.4f} V, load {values['load_ma']:.2f} mA, "
              f"rejection at 100 MHz {values['rejection_db']:.2f} dB", flush=True)
    return results


def edge_fits(time, wave, level):
    """Tone fits of the rising and the falling crossings of a waveform at level."""
    rising = measure.crossings(time, wave, level)
    falling = measure.crossings(time, wave, level, rising=False)
    return measure.tone_fit(rising, TONE_HZ), measure.tone_fit(falling, TONE_HZ)


def figures(table, vdd):
    """Tone-locked jitter at both crossings of the driver output and the DCO, the VREG ripple and the duty cycles.

    CLK_P's switches open on its falling edge and CLK_N's on CLK_P - CLK_N rising, so
    both crossings of the difference sample the input and the worse of the two counts.
    """
    time, values = table
    clk_p, clk_n, ckv, vreg, ring = values.T

    # Fit both crossings at the driver and the DCO output, the ring's rising edges
    driver_rise, driver_fall = edge_fits(time, clk_p - clk_n, 0.0)
    dco_rise, dco_fall = edge_fits(time, ckv, vdd / 2)
    inner = measure.crossings(time, ring, np.mean(vreg) / 2)
    ring_fit = measure.tone_fit(inner, TONE_HZ)
    print(f"supply: {driver_rise.times.size} rising and {driver_fall.times.size} falling driver, "
          f"{dco_rise.times.size} CKV and {inner.size} ring edges", flush=True)
    return {
        "dj_pp_ps": max(driver_rise.pp, driver_fall.pp) * 1e12,
        "dj_rise_pp_ps": driver_rise.pp * 1e12,
        "dj_fall_pp_ps": driver_fall.pp * 1e12,
        "dj_ckv_pp_ps": max(dco_rise.pp, dco_fall.pp) * 1e12,
        "dj_ckv_fall_pp_ps": dco_fall.pp * 1e12,
        "dj_ring_pp_ps": ring_fit.pp * 1e12,
        "vreg_ripple_mv": measure.tone_amplitude(time, vreg, TONE_HZ) * 1e3,
        "fit_residual_ps": max(driver_rise.residual_rms, driver_fall.residual_rms) * 1e12,
        "f_ckv_ghz": measure.frequency(dco_rise.times) * 1e-9,
        "clk_p_duty_pct": duty_pct(time, clk_p, vdd / 2),
        "ckv_duty_pct": duty_pct(time, ckv, vdd / 2),
    }


def main():
    parser = argparse.ArgumentParser(description="Supply tone bench")
    parser.add_argument("--corner", default=None, help="tt, ss, ff or a crossing corner, when run stand-alone")
    parser.add_argument("--folder", default=None, help="run folder when run stand-alone")
    parser.add_argument("--periods", type=int, default=PERIODS, help="tone periods measured after the settle")
    args = parser.parse_args()

    try:
        folder = Path(args.folder or ROOT / "build" / "supply" / (args.corner or "signoff")).resolve()
        setup = spice.setup(CELLS, args.corner, folder)
        netlist = Path(setup.netlist).read_text()
        sigma = setup.param("sigvt")
        stop = SETTLE + args.periods / TONE_HZ
        print(f"supply: corner {setup.corner}, {stop * 1e9:.0f} ns with a {TONE_PEAK * 1e3:g} mV "
              f"{TONE_HZ / 1e6:g} MHz tone, in {setup.folder}", flush=True)
        for stale in setup.folder.glob("*.txt"):
            stale.unlink()

        # Run the regulator at every mismatch seed
        print(f"supply: mismatch seeds {SEEDS[0]} to {SEEDS[-1]}, delvtrand sigma {sigma * 1e3:g} mV, "
              f"{SEED_LOAD_MA:g} mA current-mirror load", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        seeds = run_seeds(setup, netlist, sigma)
        rejections = {seed: seeds[seed]["rejection_db"] for seed in SEEDS}
        lowest, extra = tone_seeds(rejections)
        levels = [seeds[seed]["vreg_dc"] for seed in SEEDS]
        offsets = [level - seeds[0]["vreg_dc"] for level in levels]

        # Simulate the tone at each chosen seed
        print(f"supply: tone transients at seeds {', '.join(map(str, lowest))} (lowest AC rejection) and "
              f"{extra} (lowest-numbered seed not among them)", flush=True)
        runs = {}
        for seed in [*lowest, extra]:
            alters = seed_alters(netlist, sigma, seed)[1]
            blocks = block_state(setup, netlist, seeds[seed]["vreg_dc"], alters, f"blocks{seed}")
            values = tone_run(setup, netlist, stop, alters, seeds[seed]["nodes"], blocks, name=f"tone{seed}")
            result = figures(spice.read_table(setup.folder / f"tone{seed}.txt", 5), setup.vdd)
            result["vreg_rejection_db"] = tone_rejection_db(result["vreg_ripple_mv"] * 1e-3)
            runs[seed] = result
            print(f"supply: seed {seed}, mean VREG {values['vreg_mean']:.4f} V, rejection "
                  f"{result['vreg_rejection_db']:.2f} dB, driver rising {result['dj_rise_pp_ps']:.3f} and "
                  f"falling {result['dj_fall_pp_ps']:.3f} ps, CKV "
                  f"{result['dj_ckv_pp_ps']:.3f} ps peak-to-peak, CPU so far "
                  f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.0f} s", flush=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"supply: ngspice CPU time {cpu:.0f} s", flush=True)

        # Take the worst of the tone runs
        jitter_seed, jitter = worst_of(runs, "dj_pp_ps")
        rejection_seed, rejection = worst_of(runs, "vreg_rejection_db", highest=False)
        # The row is the tone at VREG with the DCO as the load. The AC figure, with a
        # load of no conductance, only ranks the seeds and is printed beside it.
        result = {
            "vreg_rejection_db": rejection,
            "vreg_rejection_ac_db": rejections[lowest[0]],
            "dj_pp_ps": jitter,
            "dj_rise_pp_ps": worst_of(runs, "dj_rise_pp_ps")[1],
            "dj_fall_pp_ps": worst_of(runs, "dj_fall_pp_ps")[1],
            "dj_ckv_pp_ps": worst_of(runs, "dj_ckv_pp_ps")[1],
            "dj_ckv_fall_pp_ps": worst_of(runs, "dj_ckv_fall_pp_ps")[1],
            "dj_ring_pp_ps": worst_of(runs, "dj_ring_pp_ps")[1],
            "vreg_ripple_mv": worst_of(runs, "vreg_ripple_mv")[1],
            "fit_residual_ps": worst_of(runs, "fit_residual_ps")[1],
            "f_ckv_ghz": runs[jitter_seed]["f_ckv_ghz"],
            "clk_p_duty_min_pct": worst_of(runs, "clk_p_duty_pct", highest=False)[1],
            "clk_p_duty_max_pct": worst_of(runs, "clk_p_duty_pct")[1],
            "ckv_duty_min_pct": worst_of(runs, "ckv_duty_pct", highest=False)[1],
            "ckv_duty_max_pct": worst_of(runs, "ckv_duty_pct")[1],
            "worst_seed": jitter_seed,
            "rejection_worst_seed": rejection_seed,
            "tone_seeds": len(runs),
            "mismatch_seeds": len(SEEDS),
            "sigvt_mv": sigma * 1e3,
            "vreg_nominal_v": seeds[0]["vreg_dc"],
            "vreg_offset_3sigma_mv": offset_3sigma(levels) * 1e3,
            "vreg_offset_max_mv": max(offsets, key=abs) * 1e3,
            "vreg_rejection_nominal_db": seeds[0]["rejection_db"],
            "cpu_s": cpu,
        }
        for seed, run in runs.items():
            result[f"dj_pp_ps_seed{seed}"] = run["dj_pp_ps"]
            result[f"vreg_rejection_db_seed{seed}"] = run["vreg_rejection_db"]
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"supply: failed, {error}", flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
