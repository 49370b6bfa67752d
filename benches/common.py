"""Shared parts of the command benches"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import spice  # noqa: E402

REF_HZ = 100e6
EDGE = 50e-12
SOURCE_OHMS = 200
CODE_OHMS = 1000

BAND = ["band3", "band2", "band1", "band0"]
TRIM = ["trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
DIVIDE = ["n3", "n2", "n1", "n0"]
PUMP = ["icp3", "icp2", "icp1", "icp0"]


def say(bench, text):
    print(f"[{bench}] {text}", flush=True)


class Corner:
    """What signoff gives a command bench for one corner or sample."""

    def __init__(self, bench):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        except (KeyError, ValueError) as error:
            raise SystemExit(f"{bench} bench needs the signoff environment: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")
        self.bench = bench
        self.cells = self.netlist.read_text()
        self.cpu = {}

    def run(self, deck, name, params=None):
        """Write the parameter file, unless the caller has, then copy the deck from
        benches/ beside it and run it."""
        if params is not None:
            (self.folder / f"{deck}_params.spice").write_text("\n".join(params) + "\n")
        say(self.bench, f"{self.name}: running {name}")
        log, cpu = spice.run((ROOT / "benches" / f"{deck}.cir").read_text(), self.folder, name)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        say(self.bench, f"{self.name}: {name} took {cpu:.1f} CPU seconds")
        return log

    def includes(self, cells=None, core=None):
        """Models, cells and the core; a run may give the last two in a changed form."""
        lines = [f".include {self.header}"]
        for text, default, kind in ((cells, self.netlist, "cells"), (core, ROOT / "spice/core.spice", "core")):
            if text is None:
                lines.append(f".include {default}")
            else:
                path = self.folder / f"stand_in_{kind}.spice"
                path.write_text(text)
                lines.append(f".include {path}")
        return lines


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_sources(names, value, vdd):
    """Static code inputs, each from a source through a resistance."""
    lines = []
    for name, bit in zip(names, bits(value, len(names))):
        lines.append(f"vcode_{name} {name}_s 0 dc {vdd * bit:g}")
        lines.append(f"rcode_{name} {name}_s {name} {CODE_OHMS}")
    return lines


def reference_source(vdd, delay):
    """The reference, a clock with real edges through a source resistance."""
    period = 1 / REF_HZ
    width = period / 2 - EDGE
    return [f"vref ref_s 0 pulse(0 {vdd:g} {delay:.6e} {EDGE:g} {EDGE:g} {width:.6e} {period:.6e})",
            f"rref ref_s ref {SOURCE_OHMS}"]


def step_source(name, node, before, after, at, resistance=None):
    """A level that changes once, with a real edge, optionally through a resistance."""
    end = node if resistance is None else f"{node}_s"
    if at <= 0:
        lines = [f"v{name} {end} 0 dc {after:g}"]
    else:
        lines = [f"v{name} {end} 0 pwl(0 {before:g} {at:.6e} {before:g} {at + EDGE:.6e} {after:g})"]
    if resistance is not None:
        lines.append(f"r{name} {end} {node} {resistance}")
    return lines
