#!/usr/bin/env python3
"""Ring bench figures"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import Corner, TuningPoint, say, tuning_params  # noqa: E402
from maupil import measure, model, spice  # noqa: E402

CONTROLS = (0.3, 0.9)
BANDS = 16
END_BANDS = (0, BANDS - 1)
RETRIES = 2
FAILED = "failed"

# Probe points: coarse steps over a wide window, only to time the fine points.
# The low end of v_int moves furthest from the typical table over supply and
# temperature, so it gets the widest margin.
PROBE = {0.3: dict(slow=0.3, fast=1.5, periods=2.2, skip=0.8, steps=10, edges=2),
         0.9: dict(slow=0.5, fast=1.5, periods=2.2, skip=0.8, steps=10, edges=2)}

# Fine points, timed from the probe. A window of 2.2 guessed periods at the slow
# margin holds two or more edges of each sense. 28 steps a guessed period read
# bands 0 and 1 0.35% slower than 45 steps did at ff, 1.26 V and 125 C.
FINE = dict(slow=0.93, fast=1.07, periods=2.2, skip=1.0, steps=28, edges=2)
MID = dict(slow=0.8, fast=1.25, periods=2.2, skip=1.0, steps=28, edges=2)

# The drawn cell alone: its surroundings are the schematic netlists of the divider
# and the bias, with the kit's cells for the divider's gates and the samplers
SURROUNDINGS = ("div", "bias")
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Longest time step. At ss and -40 C a slow band at 0.3 V stopped with a time step
# too small at 340 ps (a band's point run after the others, not alone).
LONGEST_STEP = 150e-12


class RingPoint(TuningPoint):
    """A tuning point with the ring bench's own periods and time steps. The settling
    time is taken at the slow margin, so a probe far off its guess still settles."""

    def __init__(self, band, v_int, v_prop, guess, slow, fast, periods, skip, steps, edges):
        super().__init__(band, v_int, v_prop, guess, slow=slow, fast=fast, periods=periods)
        self.margins = dict(slow=slow, fast=fast, periods=periods, skip=skip, steps=steps, edges=edges)
        self.guess, self.edges = guess, edges
        self.settle = 0.3e-9 + skip / (slow * guess)
        self.stop = self.settle + periods / (slow * guess)
        self.step = min(1 / (steps * fast * guess), LONGEST_STEP)

    def slower(self):
        """The same point guessed at its slow margin, for a run that found too few edges."""
        return RingPoint(self.band, self.v_int, self.v_prop, self.guess * self.margins["slow"], **self.margins)


def alone_includes():
    """Include lines of the drawn cell's surroundings in the alone deck."""
    paths = [ROOT / "build/netlist" / f"{cell}.spice" for cell in SURROUNDINGS]
    paths.append(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS)
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"the alone deck needs {', '.join(missing)}")
    return [f".include {path}" for path in paths]


def run_points(corner, name, points, first_file, deck="loop_tuning", way=spice.Way()):
    """Run a tuning deck over the points (N = 8, icp = 8) the given way, and return
    each point's output rate, None where its window holds fewer edges than the
    point needs, or FAILED where ngspice stopped inside the point, with the part
    of the run that failed (spice.OPERATING_POINT or spice.TRANSIENT) or None."""
    params = tuning_params(corner, points, first_file)
    if deck == "ring_alone":
        params = alone_includes() + params

    # A failed run still counts its CPU time, and its whole points still count.
    # Old waves are removed first, so a point that wrote nothing can't read one.
    for index in range(len(points)):
        (corner.folder / f"tuning_{first_file + index}.txt").unlink(missing_ok=True)
    part = None
    try:
        corner.run(deck, name, params, way=way)
    except spice.Unfinished as error:
        part = error.kind
        say("ring", f"{corner.name}: {name} stopped early, see {corner.folder / (name + '.log')}; its whole "
            f"points are kept")

    rates = [point_rate(corner.folder / f"tuning_{first_file + index}.txt", point, corner.vdd)
             for index, point in enumerate(points)]
    return rates, part


def point_rate(path, point, vdd):
    """Output rate of one point from the table that the deck wrote, None where its
    window holds too few edges, or FAILED where the table is missing, cut short or
    unreadable."""
    try:
        wave = spice.read_table(path, ["time", "v(clk_out)"])
    except spice.SimulationError:
        return FAILED
    if wave["time"][-1] < point.stop * 0.999:
        return FAILED
    trains = [measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, sense) for sense in ("rise", "fall")]
    inside = [edges[(edges > point.settle) & (edges < point.stop)] for edges in trains]
    return window_rate(inside, point.edges)


def window_rate(trains, least):
    """Mean rate of the rising and the falling edges in a window together, or None
    when either holds fewer than least edges."""
    if least < 2:
        raise ValueError("a rate needs two or more edges of each sense")
    trains = [np.asarray(edges, dtype=float) for edges in trains]
    if any(edges.size < least for edges in trains):
        return None
    periods = sum(edges.size - 1 for edges in trains)
    return periods / sum(edges[-1] - edges[0] for edges in trains)


def measure_points(corner, name, points, first_file, deck="loop_tuning"):
    """Rates of every point. A point with too few edges runs again at its slow margin,
    and a point inside which ngspice stopped runs again the next way after the part
    that failed (spice.Way.after)."""
    rates = [None] * len(points)
    pending = list(range(len(points)))
    way = spice.Way()
    for attempt in range(RETRIES + 1):
        found, part = run_points(corner, f"{name}_{attempt}" if attempt else name, [points[i] for i in pending],
                                 first_file + 100 * attempt, deck, way)
        for index, rate in zip(pending, found):
            rates[index] = rate
        pending = [index for index in pending if rates[index] is None or rates[index] is FAILED]
        if not pending:
            return np.array(rates)
        for index in pending:
            point = points[index]
            if rates[index] is not FAILED:
                say("ring", f"{corner.name}: band {point.band} at v_int {point.v_int:.3f} V held too few "
                    f"edges, running it again slower")
                points[index] = point.slower()
        if any(rates[index] is FAILED for index in pending):
            following = way.after(part or spice.TRANSIENT)
            if following is None:
                break
            say("ring", f"{corner.name}: the points that stopped run again with {following}")
            way = following
    point = points[pending[0]]
    raise measure.MeasureError(f"band {point.band} at v_int {point.v_int:.3f} V: no rate after {RETRIES} "
                               f"more runs")


def interpolate_band(ends, band):
    """A band's frequency guess from bands 0 and 15, with the period linear in the code."""
    low, high = (1 / value for value in ends)
    return 1 / (low + (high - low) * band / (BANDS - 1))


def probe_points(typical, v_mid):
    return [RingPoint(band, control, v_mid, typical.frequency(band, control), **PROBE[control])
            for band in END_BANDS for control in CONTROLS]


def fine_points(probed, v_mid):
    """Every band at both ends of v_int, then bands 0 and 1 at v_mid."""
    ends = {control: (probed[(0, control)], probed[(BANDS - 1, control)]) for control in CONTROLS}
    points = [RingPoint(band, control, v_mid, interpolate_band(ends[control], band), **FINE)
              for band in range(BANDS) for control in CONTROLS]
    middle = tuple(np.mean([ends[control][index] for control in CONTROLS]) for index in (0, 1))
    points += [RingPoint(band, v_mid, v_mid, interpolate_band(middle, band), **MID) for band in (0, 1)]
    return points


def figures(freq, steps):
    """Rows of the ring bench from the band table (MHz) and the two v_mid points."""
    low, high = freq[:, 0], freq[:, -1]
    return {"f_min_mhz": measure.worst(low, "min"),
            "f_max_mhz": measure.worst(high, "max"),
            "overlap_min_pct": measure.band_overlap_pct(low, high),
            "band_width_min_pct": measure.worst(100 * (high / low - 1), "min"),
            "code0_step_pct": 100 * (steps[0] / steps[1] - 1)}


def write_tuning(path, freq):
    """Band table (MHz at each control) as JSON, for tools/plot_tuning.py."""
    path.write_text(json.dumps({"controls": list(CONTROLS), "bands": freq.tolist()}) + "\n")


def alone(corner, typical, v_mid):
    """f_max of the drawn cell alone: band 0 at the top of v_int, probed and then
    run with the full bench's fine margins."""
    control = CONTROLS[-1]
    try:
        probe = [RingPoint(END_BANDS[0], control, v_mid, typical.frequency(END_BANDS[0], control), **PROBE[control])]
        rate = measure_points(corner, "alone_probe", probe, 1000, "ring_alone")[0]
        say("ring", f"{corner.name}: probe of band {END_BANDS[0]} at v_int {control:.1f} V gives {rate / 1e6:.0f} MHz")
        fine = [RingPoint(END_BANDS[0], control, v_mid, rate, **FINE)]
        rate = measure_points(corner, "alone_fine", fine, 2000, "ring_alone")[0]
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"ring bench failed: {error}")
    say("ring", f"{corner.name}: drawn cell alone, band {END_BANDS[0]} at v_int {control:.1f} V: {rate / 1e6:.1f} MHz")
    print(f"f_max_mhz = {rate / 1e6:.2f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--alone"]):
        raise SystemExit("usage: ring.py [--alone]")
    corner = Corner("ring")
    typical = model.Params.typical()
    v_mid = corner.vdd / 2
    if arguments:
        alone(corner, typical, v_mid)
        return

    # Probe bands 0 and 15 at both ends, then run every band at both ends and
    # bands 0 and 1 at v_mid, each timed from the probe
    try:
        probes = probe_points(typical, v_mid)
        rates = measure_points(corner, "ring_probe", probes, 1000)
        probed = {(point.band, point.v_int): rate for point, rate in zip(probes, rates)}
        for (band, control), rate in probed.items():
            say("ring", f"{corner.name}: probe of band {band} at v_int {control:.1f} V gives {rate / 1e6:.0f} MHz")
        fine = fine_points(probed, v_mid)
        rates = measure_points(corner, "ring_fine", fine, 2000)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"ring bench failed: {error}")
    freq = rates[:2 * BANDS].reshape(BANDS, 2) / 1e6
    steps = rates[2 * BANDS:] / 1e6
    for band in range(BANDS):
        say("ring", f"{corner.name}: band {band:2d} {freq[band, 0]:7.1f} {freq[band, 1]:7.1f} MHz")
    say("ring", f"{corner.name}: bands 0 and 1 at v_mid {steps[0]:.1f} and {steps[1]:.1f} MHz")

    for name, value in figures(freq, steps).items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")

    plots = os.environ.get("MAUPIL_PLOTS")
    if plots:
        write_tuning(Path(plots) / f"tuning_{corner.name}.json", freq)


if __name__ == "__main__":
    main()
