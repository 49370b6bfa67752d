"""Shared parts of the command benches"""

import copy
import os
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from maupil import measure, model, runcache, spice  # noqa: E402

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

# Band search on the measured tuning: a probe band scales the typical table,
# then the bands around each target run with tighter margins
WIDE = dict(slow=0.6, fast=1.5)
AT_MID = dict(slow=0.9, fast=1.1)
SEARCH_ROUNDS = 4
CPU_LOCK = threading.Lock()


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

    def run(self, deck, name, params=None, way=None):
        """Write the parameter file, unless the caller has, then copy the deck from
        benches/ beside it and run it, bounded and tried again other ways by
        spice.run. A given way runs alone."""
        if params is not None:
            (self.folder / f"{deck}_params.spice").write_text("\n".join(params) + "\n")
        self.report(f"running {name}")
        try:
            log, cpu = spice.run((ROOT / "benches" / f"{deck}.cir").read_text(), self.folder, name, way, self.report)
        except spice.SimulationError as error:
            self.cpu[name] = self.cpu.get(name, 0.0) + error.cpu
            raise
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        self.report(runcache.took(self.folder, name, cpu))
        return log

    def report(self, text):
        say(self.bench, f"{self.name}: {text}")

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


def side_by_side(corner, jobs):
    """Run each (name, job) as job(part) at once, each in a thread and a run folder
    of its own under the corner's, so that no two runs share a file, and return
    their results in order. Each ngspice run still has one thread. The parts' CPU
    seconds join the corner's under their names; the first failure is raised once
    all have ended."""
    results, failures = [None] * len(jobs), [None] * len(jobs)

    def work(index, name, job):
        part = copy.copy(corner)
        part.folder = corner.folder / name
        part.folder.mkdir(exist_ok=True)
        part.cpu = {}
        try:
            results[index] = job(part)
        except BaseException as error:  # noqa: B036 - a SystemExit in a thread must reach the bench
            failures[index] = error
        finally:
            with CPU_LOCK:
                corner.cpu.update({f"{name}_{key}": value for key, value in part.cpu.items()})

    threads = [threading.Thread(target=work, args=(index, name, job)) for index, (name, job) in enumerate(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for failure in failures:
        if failure is not None:
            raise failure
    return results


def parameter_file(corner, name, params, sources):
    """The run's parameter file: corner, cells, values and sources, beside the deck."""
    lines = [f"* {name} parameters", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'spice/core.spice'}"]
    for key, value in params.items():
        lines.append(f".param {key}={value:.9g}")
        lines.append(f".csparam {key}={value:.9g}")
    (corner.folder / f"{name}_params.spice").write_text("\n".join(lines + sources) + "\n")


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


def tuning_params(corner, points, first_file):
    """Parameter lines of the tuning deck for the points, the divider at N = 8 and
    the pumps' bias at icp = 8."""
    params = corner.includes()
    params += [f".csparam vdd_level = {corner.vdd:g}", f".csparam points = {len(points)}",
               f".csparam first_file = {first_file}", ".csparam timed = 1"]
    for index, point in enumerate(points):
        params += [f".csparam band_{index} = {point.band}", f".csparam v_int_{index} = {point.v_int:.6f}",
                   f".csparam v_prop_{index} = {point.v_prop:.6f}", f".csparam stop_{index} = {point.stop:.6e}",
                   f".csparam step_{index} = {point.step:.6e}"]
    params += code_sources(DIVIDE, TUNING_RATIO, corner.vdd) + code_sources(PUMP, TUNING_ICP, corner.vdd)
    return params


def run_tuning(corner, name, points, first_file=1000):
    """Run the tuning deck once over the points, the divider at N = 8 and the pumps'
    bias at icp = 8, and return each point's output frequency and wave."""
    corner.run("loop_tuning", name, tuning_params(corner, points, first_file))
    rates, waves = [], []
    for index, point in enumerate(points):
        wave = spice.read_table(corner.folder / f"tuning_{first_file + index}.txt",
                                ["time", "v(clk_out)", "v(fb)", "v(xosc.x2)"])
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], corner.vdd / 2, "rise")
        rates.append(float(window_rates(edges, [0.0], [point.window()])[0]))
        waves.append(wave)
    return np.array(rates), waves


def nearest_band(rates, target):
    """The measured band whose rate lies nearest the target, as the band search ends,
    and the neighbour on the target's side that must still be run before that is
    sure, or None. Rates must fall as the code rises."""
    codes = sorted(rates)
    values = np.array([rates[code] for code in codes], dtype=float)
    if not codes or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("the band search needs one or more positive rates")
    if codes[0] < 0 or codes[-1] >= model.BANDS:
        raise measure.MeasureError(f"band codes run from 0 to {model.BANDS - 1}, not {codes}")
    if np.any(np.diff(values) >= 0):
        raise measure.MeasureError("the band rates do not fall as the code rises")
    best = min(codes, key=lambda code: abs(rates[code] - target))
    side = best + 1 if rates[best] > target else best - 1
    if 0 <= side < model.BANDS and side not in rates:
        return best, side
    return best, None


def band_estimate(typical, rates, band, v_mid):
    """A band's rate at v_mid: its measured rate, or the typical table's scaled by
    the ratio of measured to typical at the nearest measured band."""
    if band in rates:
        return rates[band]
    nearest = min(sorted(rates), key=lambda code: abs(code - band))
    return typical.frequency(band, v_mid) * rates[nearest] / typical.frequency(nearest, v_mid)


def pick_bands(corner, name, ratios, first_file=1000):
    """Band nearest N x REF_HZ at v_mid for each ratio, from the ring's own tuning,
    and the rates that were run by band."""
    typical = model.Params.typical()
    v_mid = corner.vdd / 2
    targets = {ratio: ratio * REF_HZ for ratio in ratios}
    middle = sorted(ratios)[len(ratios) // 2]
    wanted, rates, margins = {model.pick_band(typical, middle)}, {}, WIDE
    for round_index in range(SEARCH_ROUNDS):
        codes = sorted(wanted)
        guesses = [band_estimate(typical, rates, band, v_mid) if rates else typical.frequency(band, v_mid)
                   for band in codes]
        points = [TuningPoint(band, v_mid, v_mid, guess, **margins) for band, guess in zip(codes, guesses)]
        measured, _ = run_tuning(corner, f"{name}_{round_index}", points, first_file + 100 * round_index)
        rates.update(zip(codes, (float(rate) for rate in measured)))
        margins = AT_MID

        # Run the estimated nearest band of each target and its neighbour on the
        # target's side. The estimate follows the nearest measured band, because the
        # bank's share of a stage's load, and so the shape of the tuning, changes with
        # the wiring and the corner.
        wanted = set()
        for target in targets.values():
            estimates = {band: band_estimate(typical, rates, band, v_mid) for band in range(model.BANDS)}
            guess = min(estimates, key=lambda band: abs(estimates[band] - target))
            step = 1 if estimates[guess] > target else -1
            wanted |= {band for band in (guess, guess + step) if 0 <= band < model.BANDS}
            _, missing = nearest_band(rates, target)
            if missing is not None:
                wanted.add(missing)
        wanted -= set(rates)
        if not wanted:
            break
    else:
        raise measure.MeasureError(f"band search still open after {SEARCH_ROUNDS} tuning runs")
    picks = {}
    for ratio, target in targets.items():
        band, missing = nearest_band(rates, target)
        if missing is not None:
            raise measure.MeasureError(f"band search for N = {ratio} still needs band {missing}")
        picks[ratio] = band
    return picks, rates
