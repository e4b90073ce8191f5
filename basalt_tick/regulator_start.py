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
HOLD_STEPS = 20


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


def deck(setup, load_a, raw, alters=(), mirror=False, vdd_shift=0.0):
    """The regulator alone under load_a, solved with HOLD high and then swept to HOLD low.

    With HOLD high the bypass ties the reference to its divider and every start-up
    condition sits far from its threshold, so the operating point has one solution
    and converged at every corner. Solved with HOLD low, the search through the
    300 Mohm reference node failed at tt and ff. The sweep of HOLD then carries the
    solution to the released state in HOLD_STEPS steps, each started from the last.
    """
    found = ports(Path(setup.netlist).read_text())
    if found != PORTS:
        raise StartError(f"the regulator's ports are {' '.join(found)}, expected {' '.join(PORTS)}")
    if not (math.isfinite(load_a) and load_a >= 0):
        raise StartError(f"regulator load {load_a!r} A is not a current of zero or more")
    if not math.isfinite(vdd_shift):
        raise StartError(f"supply shift {vdd_shift!r} V is not a number")

    # Stop half a step past zero, because ngspice sums the steps and can drop a last
    # point that lands on the stop by rounding.
    vdd = setup.vdd + vdd_shift
    step = vdd / HOLD_STEPS
    lines = [
        "* Regulator solved alone",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "* The shunt lets the operating point converge at ff, where gmin and source stepping",
        "* both failed without it.",
        ".options rshunt=1e12",
        f"Vdd vdd 0 {vdd:.9g}",
        f"Vhold hold 0 {vdd:.9g}",
        "Xregulator vdd 0 hold vreg vreg_ok 0 regulator",
        "Cw_vreg_ok vreg_ok 0 {cwire}",
        *load_lines(load_a, mirror),
        ".control",
        *alters,
        f"dc Vhold {vdd:.9g} {-step / 2:.9g} {-step:.9g}",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def last_point(path):
    """Every vector's value at the last point of an ASCII raw file, by lower-case name.

    Voltages lose their v( ). A DC sweep's first vector is its swept value, which is
    returned apart, and None takes its place for an operating point.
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
    if re.search(r"^Plotname:\s*DC transfer", head, re.M):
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
    finite, and VREG_OK must be high, because the loop decks run the regulator released.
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
    if not state["vreg_ok"] > vdd / 2:
        raise StartError(f"VREG_OK is {state['vreg_ok']:.4g} V in the regulator's solved state, "
                         f"not high at VDD {vdd:.4g} V")
    return state


def solve(setup, folder, load_a, name, alters=(), mirror=False, vdd_shift=0.0):
    """The regulator's node voltages solved alone under load_a with HOLD low, by lower-case node name.

    alters are control lines applied before the analysis, such as one seed's offsets.
    The deck holds nothing but the regulator and its load, because any other device
    changes the search, and one more branch made it fail at ff.
    """
    raw = f"{name}.raw"
    spice.run(deck(setup, load_a, raw, alters, mirror, vdd_shift), folder, name)
    swept, values = last_point(Path(folder) / raw)
    step = (setup.vdd + vdd_shift) / HOLD_STEPS
    if swept is None or abs(swept) > step:
        raise StartError(f"{name}: the sweep of HOLD ended at {swept!r} V, not at zero")
    state = regulator_state(values, setup.vdd + vdd_shift)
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
