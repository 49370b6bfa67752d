"""Shared parts of the command benches"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from maupil import measure, spice  # noqa: E402

REF_HZ = 100e6
EDGE = 50e-12
SOURCE_OHMS = 200
CODE_OHMS = 1000

BAND = ["band3", "band2", "band1", "band0"]
TRIM = ["trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
DIVIDE = ["n3", "n2", "n1", "n0"]
PUMP = ["icp3", "icp2", "icp1", "icp0"]

# Open-loop tuning points: each starts from its own operating point, skips its
# first ring periods and averages three or more, with 50 time steps a period.
TUNING_RATIO = 8
TUNING_ICP = 8
TUNING_SKIP = 0.3e-9
TUNING_SKIP_PERIODS = 1.5
TUNING_PERIODS = 3.3
TUNING_STEPS = 50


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
            self.process = os.environ.get("SIGNOFF_PROCESS", self.name)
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


class TuningPoint:
    """One open-loop point of the tuning deck. It runs long enough for a ring at slow
    times the guessed frequency, with the time step of a ring at fast times it."""

    def __init__(self, band, v_int, v_prop, guess, slow=0.8, fast=1.2, periods=TUNING_PERIODS):
        if not guess > 0 or not 0 < slow <= 1 <= fast:
            raise ValueError(f"band {band}: bad frequency guess {guess} or margins {slow}, {fast}")
        self.band, self.v_int, self.v_prop = int(band), float(v_int), float(v_prop)
        self.settle = TUNING_SKIP + TUNING_SKIP_PERIODS / guess
        self.stop = self.settle + periods / (slow * guess)
        self.step = 1 / (TUNING_STEPS * fast * guess)

    def window(self):
        return (self.band, self.v_int, self.v_prop, self.settle, self.stop)


def window_rates(edges, starts, windows):
    """Mean rate of the edges in each window of (band, v_int, v_prop, settle, length)
    after its settling time."""
    rates = []
    for start, (band, v_int, v_prop, settle, length) in zip(starts, windows):
        inside = edges[(edges > start + settle) & (edges < start + length)]
        if inside.size < 3:
            raise measure.MeasureError(f"band {band} at v_int {v_int:.3f} V: {inside.size} edges in its window")
        rates.append(measure.frequency(inside))
    return np.array(rates)


def run_tuning(corner, name, points, first_file=1000):
    """Run the tuning deck once over the points, the divider at N = 8 and the pumps'
    bias at icp = 8, and return each point's output frequency and wave."""
    params = corner.includes()
    params += [f".csparam vdd_level = {corner.vdd:g}", f".csparam points = {len(points)}",
               f".csparam first_file = {first_file}", ".csparam timed = 1"]
    for index, point in enumerate(points):
        params += [f".csparam band_{index} = {point.band}", f".csparam v_int_{index} = {point.v_int:.6f}",
                   f".csparam v_prop_{index} = {point.v_prop:.6f}", f".csparam stop_{index} = {point.stop:.6e}",
                   f".csparam step_{index} = {point.step:.6e}"]
    params += code_sources(DIVIDE, TUNING_RATIO, corner.vdd) + code_sources(PUMP, TUNING_ICP, corner.vdd)
    corner.run("loop_tuning", name, params)

    rates, waves = [], []
    for index, point in enumerate(points):
        wave = spice.read_table(corner.folder / f"tuning_{first_file + index}.txt",
                                ["time", "v(clk_out)", "v(fb)", "v(xosc.x2)"])
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], corner.vdd / 2, "rise")
        rates.append(float(window_rates(edges, [0.0], [point.window()])[0]))
        waves.append(wave)
    return np.array(rates), waves
