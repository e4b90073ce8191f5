"""Corners

The three sign-off corners come from the locked limits file. The crossings run once
outside CI (slow and cold, fast and hot at low supply) are added here.
"""
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "basalt_tick.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def header(self):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [f"* {self.name}",
                 f".include {pdk}/asap7/models/ngspice/{MODELS[self.process]}",
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        lines += [f".param {key}={value:g}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n"


def signoff_corners():
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: Corner(c["name"], c["process"], c["vdd"], c["temp"], dict(c["params"]))
            for c in data["corner"]}


def crossings():
    """Corners outside CI: slow and cold, fast and hot at low supply."""
    base = signoff_corners()
    slow, fast = base["ss"], base["ff"]
    return {
        "ss_cold": Corner("ss_cold", "ss", slow.vdd, -40, dict(slow.params)),
        "ss_hot": Corner("ss_hot", "ss", slow.vdd, 125, dict(slow.params)),
        "ff_hot_low": Corner("ff_hot_low", "ff", slow.vdd, 125, dict(fast.params)),
    }


def get(name):
    table = signoff_corners() | crossings()
    if name not in table:
        raise KeyError(f"unknown corner '{name}', expected one of {', '.join(table)}")
    return table[name]
