"""Regulator start from its state solved alone"""
import math
import re
from pathlib import Path

from . import spice

PORTS = ("VDD", "PD", "HOLD", "VREG", "VREG_OK", "VSS")
INSTANCE = "xregulator"
NETS = ("vreg", "vreg_ok")
# The mirror load's gate, which a nodeset must hold too: without it the seeded
# operating point of the supply deck failed at tt
LOAD_NETS = ("load_ref",)
LINE_NODES = 8
RAIL_MARGIN = 0.1
# HOLD's release in the start deck: the regulator settles within about 100 ns of it
HOLD_AT = 10e-9
HOLD_FALL = 20e-12
RELEASE_STOP = 400e-9
RELEASE_STEP = 1e-9

# Shunt conductance on every node, tried in turn when the operating point fails. At ff
# one seed failed with 1 Tohm and converged with 0.5 and 10 Tohm. Through the 300 Mohm
# reference node 0.5 Tohm moves VREG by under 0.4 mV.
SHUNTS = (1e12, 5e11, 1e13)
FAILURES = ("Timestep too small", "could not be simulated", "simulation(s) aborted")


class StartError(spice.SimulationError):
    pass


def ports(netlist_text):
    """Port names of the regulator subcircuit in a netlist, in order."""
    text = re.sub(r"\n\s*\+", " ", netlist_text)
    found = re.search(r"^\s*\.subckt\s+regulator\s+([^\n]*)$", text, re.I | re.M)
    if found is None:
        raise StartError("no regulator subcircuit in the netlist")
    return tuple(word.upper() for word in found.group(1).split() if "=" not in word)


def load_lines(load_a, mirror):
    """An ideal DC load on VREG, or the same current through a 1:20 NMOS mirror."""
    if mirror:
        return [f"Iload 0 load_ref DC {load_a / 20:.9g}",
                "Nload_ref load_ref load_ref 0 0 nmos_lvt l=40n nfin=10",
                "Nload vreg load_ref 0 0 nmos_lvt l=40n nfin=200"]
    return [f"Iload vreg 0 DC {load_a:.9g}"]


def deck(setup, load_a, raw, alters=(), mirror=False, vdd_shift=0.0, start=None, shunt=SHUNTS[0]):
    """The regulator alone under load_a, solved with HOLD high and then released in a short transient.

    With HOLD high the bypass ties the reference to its divider and every start-up
    condition sits far from its threshold, so the operating point has one solution.
    Solved with HOLD low, the search through the 300 Mohm reference node failed at tt
    and ff, and a DC sweep of HOLD failed at some seeds where the gates on HOLD switch.
    HOLD then falls as the logic drops it, and the run's last point is the released
    state. With start, a released state, the deck is instead one operating point with
    HOLD low and start as its nodeset.
    """
    found = ports(Path(setup.netlist).read_text())
    if found != PORTS:
        raise StartError(f"the regulator's ports are {' '.join(found)}, expected {' '.join(PORTS)}")
    if not (math.isfinite(load_a) and load_a >= 0):
        raise StartError(f"regulator load {load_a!r} A is not a current of zero or more")
    if not math.isfinite(vdd_shift):
        raise StartError(f"supply shift {vdd_shift!r} V is not a number")

    vdd = setup.vdd + vdd_shift
    if start:
        hold, analysis = "0", ["op"]
    else:
        hold = f"PWL(0 {vdd:.9g} {HOLD_AT:.9g} {vdd:.9g} {HOLD_AT + HOLD_FALL:.9g} 0)"
        analysis = [f"tran {RELEASE_STOP:.9g} {RELEASE_STOP:.9g} 0 {RELEASE_STEP:.9g}"]
    text = [
        "* Regulator solved alone",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "* interp writes only the start and the end of the release run",
        f".options rshunt={shunt:g} interp",
        f"Vdd vdd 0 {vdd:.9g}",
        f"Vhold hold 0 {hold}",
        "Xregulator vdd 0 hold vreg vreg_ok 0 regulator",
        "Cw_vreg_ok vreg_ok 0 {cwire}",
        *load_lines(load_a, mirror),
        *([lines(start, ".nodeset")] if start else []),
        ".control",
        *alters,
        *analysis,
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def last_point(path):
    """Every vector's value at the last point of an ASCII raw file, by lower-case name.

    Voltages lose their v( ). The first vector of a DC sweep or a transient, its swept
    value or time, is returned apart, and None takes its place for an operating point.
    """
    path = Path(path)
    if not path.exists():
        raise StartError(f"the raw file {path} was not written")
    head, marker, values = path.read_text(errors="replace").partition("\nValues:")
    names = []
    for line in head.partition("\nVariables:")[2].splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            names.append(fields[1].lower())
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    tokens = values.split()
    if not marker or not names or not points or int(points.group(1)) < 1 \
            or len(tokens) != int(points.group(1)) * (len(names) + 1):
        raise StartError(f"{path} does not hold the points that its header lists")
    try:
        last = dict(zip(names, (float(token) for token in tokens[-len(names):])))
    except ValueError:
        raise StartError(f"{path} ends in a value that is not a number") from None
    swept = None
    if re.search(r"^Plotname:\s*(DC transfer|Transient Analysis)", head, re.M):
        swept = last.pop(names[0])
    vectors = {}
    for name, value in last.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = value
    return swept, vectors


def regulator_state(values, vdd):
    """Nodes under the regulator instance, its VREG and VREG_OK nets and its load's, checked.

    Device-internal nodes are left out. The state must hold VREG, every value must be
    finite and within RAIL_MARGIN of the rails, and VREG_OK must be high, because the loop decks run the regulator released.
    """
    state = {}
    for node, value in values.items():
        node = node.lower()
        if "#" in node:
            continue
        if node.startswith(INSTANCE + ".") or node in NETS or node in LOAD_NETS:
            state[node] = float(value)
    missing = [node for node in NETS if node not in state]
    if missing:
        raise StartError(f"the regulator's solved state has no {', '.join(missing)}")
    if not any(node.startswith(INSTANCE + ".") for node in state):
        raise StartError(f"the regulator's solved state holds no node under {INSTANCE}.")
    bad = sorted(node for node, value in state.items() if not math.isfinite(value))
    if bad:
        raise StartError(f"the regulator's solved state is not finite at {', '.join(bad[:4])}")

    # A search that ngspice reports as converged has left nodes at 1e10 V
    wild = sorted(node for node, value in state.items() if not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN)
    if wild:
        raise StartError(f"the regulator's solved state lies outside the rails at {', '.join(wild[:4])}")
    if not state["vreg_ok"] > vdd / 2:
        raise StartError(f"VREG_OK is {state['vreg_ok']:.4g} V in the regulator's solved state, "
                         f"not high at VDD {vdd:.4g} V")
    return state


def run_deck(setup, folder, name, load_a, alters, mirror, vdd_shift, start=None):
    """One start deck, run again with the next of SHUNTS while its operating point fails."""
    for attempt, shunt in enumerate(SHUNTS):
        try:
            spice.run(deck(setup, load_a, f"{name}.raw", alters, mirror, vdd_shift, start, shunt), folder, name)
            break
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if attempt == len(SHUNTS) - 1 or not any(failure in text for failure in FAILURES):
                raise
            print(f"{name}: operating point failed, run again with a {SHUNTS[attempt + 1]:g} ohm shunt", flush=True)
    return last_point(Path(folder) / f"{name}.raw")


def solve(setup, folder, load_a, name, alters=(), mirror=False, vdd_shift=0.0):
    """The regulator's node voltages solved alone under load_a with HOLD low, by lower-case node name.

    alters are control lines applied before the analysis, such as one seed's offsets.
    An ideal load is solved in two steps. Through a 1:20 mirror, whose current stops as
    VREG falls, the release run converges, and its state is the nodeset of the
    operating point with the ideal load. With the ideal load alone the search failed at
    tt and ff, with trouble shown at pd_n, as the load pulled VREG below ground. The deck
    holds nothing but the regulator and its load, because any other device changes the
    search.
    """
    vdd = setup.vdd + vdd_shift
    first = f"{name}_mirror" if not mirror else name
    swept, values = run_deck(setup, folder, first, load_a, alters, True, vdd_shift)
    if swept is None or not math.isclose(swept, RELEASE_STOP, rel_tol=1e-6):
        raise StartError(f"{first}: the release run ended at {swept!r} s, not at {RELEASE_STOP:g} s")
    if not values.get("hold", 1.0) == 0.0:
        raise StartError(f"{first}: HOLD is not low at the end of the release run")
    state = regulator_state(values, vdd)
    if not mirror:
        start = {node: value for node, value in state.items() if node not in LOAD_NETS}
        swept, values = run_deck(setup, folder, name, load_a, alters, False, vdd_shift, start)
        if swept is not None:
            raise StartError(f"{name}: the ideal load's run is not an operating point")
        state = regulator_state(values, vdd)
    print(f"{name}: regulator alone at {load_a * 1e3:.3f} mA, VREG {state['vreg'] * 1e3:.2f} mV, "
          f"VREG_OK {state['vreg_ok']:.3f} V, {len(state)} nodes", flush=True)
    return state


def placed(state, instance=INSTANCE, nets=None):
    """The state under the names of another deck.

    Nodes under the regulator instance move under instance, and each net in nets
    (a dict from the solved deck's name) takes its new name. Other names are kept.
    """
    nets = nets or {}
    moved = {}
    for node, value in state.items():
        if node.startswith(INSTANCE + "."):
            node = instance + node[len(INSTANCE):]
        else:
            node = nets.get(node, node)
        if node in moved:
            raise StartError(f"two nodes of the regulator's state land on {node}")
        moved[node] = value
    return moved


def lines(state, card=".ic"):
    """.ic or .nodeset lines that give every node of the state its solved voltage."""
    if card not in (".ic", ".nodeset"):
        raise StartError(f"'{card}' is neither .ic nor .nodeset")
    if not state:
        raise StartError("the regulator's state is empty")
    items = []
    for node, value in sorted(state.items()):
        if not math.isfinite(value) or not re.fullmatch(r"[\w.]+", node):
            raise StartError(f"node '{node}' at {value!r} V can't be written as a condition")
        items.append(f"v({node})={value:.9g}")
    return "\n".join(f"{card} " + " ".join(items[i:i + LINE_NODES]) for i in range(0, len(items), LINE_NODES)) + "\n"
