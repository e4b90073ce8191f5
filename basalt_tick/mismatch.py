"""Threshold mismatch by fixed seeds"""
import re

import numpy as np

from . import spice


def devices(netlist, cell, path):
    """ngspice names of every transistor under one instance of cell, for alter."""
    text = re.sub(r"\n\s*\+", " ", netlist)
    bodies = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", text, re.I | re.M | re.S):
        bodies[match.group(1).lower()] = match.group(2).splitlines()[1:]
    if cell.lower() not in bodies:
        raise spice.SimulationError(f"subcircuit {cell} not found in the netlist")

    # Walk the hierarchy below the instance
    names = []
    for line in bodies[cell.lower()]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        kind = tokens[0][0].lower()
        if kind == "n":
            names.append(f"n.{path}.{tokens[0].lower()}")
        elif kind == "x":
            child = [token for token in tokens[1:] if "=" not in token][-1]
            names += devices(netlist, child, f"{path}.{tokens[0].lower()}")
    return names


def alters(names, sigma, seed):
    """alter lines giving each device a threshold offset drawn from a fixed seed."""
    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(names))
    return [f"alter @{name}[delvtrand]={offset:.6g}" for name, offset in zip(names, offsets)]
