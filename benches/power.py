#!/usr/bin/env python3
"""Maupil power-down and power-up benches"""

import copy
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import measure, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from common import (BAND, CODE_OHMS, DIVIDE, EDGE, PUMP, REF_HZ, TRIM, Corner, bits, code_sources,  # noqa: E402
                    side_by_side)

# Reset codes of the logic
RESET_BAND = 8
RESET_TRIM = 128
RESET_ICP = 11
RESET_RATIO = 8

DOWN_STOP = 1e-6
DOWN_STEP = 1e-9
# The short run: the same deck's operating point and its first two reference
# cycles, so that a fault in power-down shows in seconds
SHORT_STOP = 20e-9
REF_DELAY = 2e-9
DOWN_COLUMNS = ["time", "i(vsupply)", "v(ref)", "v(xcore.x0)", "v(xcore.x1)", "v(xcore.xosc.x2)",
                "v(clk_out)", "v(fb)"]
OP_COLUMNS = ["i(vsupply)", "v(xcore.x0)", "v(xcore.x1)", "v(xcore.xosc.x2)", "v(clk_out)", "v(fb)"]
NODES = {"x0": "v(xcore.x0)", "x1": "v(xcore.x1)", "x2": "v(xcore.xosc.x2)"}
OUTPUTS = {"clk_out": "v(clk_out)", "fb": "v(fb)"}


def say(text):
    print(f"[power] {text}", flush=True)


def operating_point(wave, names):
    """The operating point from the first row of the transient, which ngspice
    solves at time 0 before the reference's first edge."""
    if wave["time"].size < 2 or wave["time"][0] != 0.0:
        raise measure.MeasureError("the transient does not start at its operating point")
    values = {name: float(wave[name][0]) for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise measure.MeasureError("the operating point holds a value that is not a number")
    return values


def supply_current(time, current, start, stop):
    """Mean current drawn from the supply over [start, stop]. The source's own
    current flows into its positive node, so a drawn current reads negative."""
    return -measure.average(time, current, start, stop)


def swing(values):
    """Peak-to-peak of a level."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a swing needs two finite points or more")
    return float(values.max() - values.min())


def edge_count(time, wave, vdd):
    """Crossings of half the supply in either sense."""
    return int(measure.crossings(time, wave, vdd / 2, "rise").size + measure.crossings(time, wave, vdd / 2, "fall").size)


def down_figures(wave, vdd, stop=DOWN_STOP):
    """Figures of the power-down run from its operating point and its transient."""
    point = operating_point(wave, OP_COLUMNS)
    time = wave["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the transient ends at {time[-1]:.4e} s, short of {stop:.4e} s")
    figures = {"supply_mean_ua": 1e6 * supply_current(time, wave["i(vsupply)"], 0.0, stop),
               "supply_op_ua": -1e6 * point["i(vsupply)"]}
    figures["supply_ua"] = max(figures["supply_mean_ua"], figures["supply_op_ua"])
    if swing(wave["v(ref)"]) < 0.9 * vdd:
        raise measure.MeasureError("the reference did not run over the transient")
    for name, column in NODES.items():
        figures[f"{name}_max_mv"] = 1e3 * max(float(np.max(np.abs(wave[column]))), abs(point[column]))
    figures["node_max_mv"] = max(figures[f"{name}_max_mv"] for name in NODES)
    for name, column in OUTPUTS.items():
        figures[f"{name}_swing_mv"] = 1e3 * swing(np.append(wave[column], point[column]))
        figures[f"{name}_edges"] = edge_count(time, wave[column], vdd)
    figures["output_swing_mv"] = max(figures[f"{name}_swing_mv"] for name in OUTPUTS)
    return figures


def down_params(corner, stop=DOWN_STOP):
    lines = ["* power-down bench parameters", *corner.includes(),
             f".param ref_delay={REF_DELAY:.6e} ref_high={1 / REF_HZ / 2 - EDGE:.6e} ref_period={1 / REF_HZ:.6e}",
             f".csparam stop_time={stop:.6e}", f".csparam max_step={DOWN_STEP:.6e}"]
    lines += code_sources(BAND, RESET_BAND, corner.vdd) + code_sources(TRIM, RESET_TRIM, corner.vdd)
    lines += code_sources(PUMP, RESET_ICP, corner.vdd) + code_sources(DIVIDE, RESET_RATIO, corner.vdd)
    lines += code_sources(["loop_en", "inj_en"], 0, corner.vdd) + code_sources(["pd"], 1, corner.vdd)
    return lines


def power_down(stop=DOWN_STOP):
    corner = Corner("power_down")
    (corner.folder / "power_down.txt").unlink(missing_ok=True)

    # Run the transient in power-down from its operating point
    try:
        corner.run("power_down", "power_down", down_params(corner, stop))
        wave = spice.read_table(corner.folder / "power_down.txt", DOWN_COLUMNS)
        figures = down_figures(wave, corner.vdd, stop)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"power_down bench failed: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


# Power-up runs: the supply ramps from 0 in each of RAMPS, or stands while pd
# falls at WAKE_AT. Each ring run lasts its WINDOWS time past its start, 90% of
# the supply or pd falling, and runs again for LONG_WINDOW when it has not
# settled a margin before its end. After a wake v_mid takes 0.2 to 0.5 us to
# come within 1%, so the wake's window is the longest.
RAMPS = {"ramp_1us": 1e-6, "ramp_100us": 100e-6}
WAKE_AT = 0.1e-6
WINDOWS = {"ramp_1us": 0.6e-6, "ramp_100us": 0.4e-6, "wake": 0.9e-6}
LONG_WINDOW = 4.5e-6
START_LEVEL = 0.9
# The ring is judged by its swing, not its period, so 100 ps serves. Against
# 50 ps it moved x1's period by 1.2% and its swing by under 1 mV at ff and 125 C,
# and took 28% less time.
RING_STEP = 100e-12
BIAS_STEP = 50e-9
UP_COLUMNS = ["time", "v(vdd)", "v(pd)", "i(vsense_inj)", "v(v_mid)", "v(v_int)", "v(x1)"]
BIAS_COLUMNS = ["time", "v(vdd)", "v(pd)", "i(vsense_inj)", "v(v_mid)", "v(v_int)"]

# The final bias current and v_mid come from the bias and the pumps alone, ramped
# in 1 us and held at the full supply to FINAL_STOP, where v_int has closed on
# v_mid too. Their mean over FINAL_SPAN at its end is the final value.
FINAL_STOP = 40e-6
FINAL_STEP = 20e-9
FINAL_SPAN = 1e-6
# The bias core's zero-current state draws leakage only, some nA, against 14 to
# 34 uA when it runs, so a final current below this is a failed start.
FINAL_CURRENT_MIN = 1e-6

# Settled: the bias current within CURRENT_TOLERANCE of its final value, v_mid
# over the supply within MID_TOLERANCE of its final ratio, and x1 swinging below
# SWING_LOW and above SWING_HIGH of the supply in every RUN_SPAN to the end. The
# starved ring's own swing tops out near 90% of the supply at ff and 125 C
# (doc/failures/power-up-x1-swing-ff-hot.md), and a quarter either side of
# mid-rail switches the buffer's input inverter fully.
CURRENT_TOLERANCE = 0.05
MID_TOLERANCE = 0.01
SWING_LOW = 0.25
SWING_HIGH = 0.75
RUN_SPAN = 0.1e-6
MARGIN = 0.2e-6
VINT_TOLERANCE = 10e-3


def last_outside(time, values, final, tolerance, start):
    """Time after start from which values stay within tolerance of final, or start
    when they never leave it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)) or not np.isfinite(final):
        raise measure.MeasureError("a level needs two finite points or more and a finite final value")
    outside = np.nonzero((time >= start) & (np.abs(values - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return start
    if outside[-1] + 1 >= time.size:
        raise measure.MeasureError("the level is still outside its tolerance at the end of the run")
    return float(time[outside[-1] + 1])


def full_swings(time, x1, vdd):
    """Times at which x1 completes a full swing, rising above SWING_HIGH of the
    supply after being below SWING_LOW (+1) or the reverse (-1), and their senses."""
    time, x1, vdd = (np.asarray(values, dtype=float) for values in (time, x1, vdd))
    if time.size < 2 or not (time.size == x1.size == vdd.size) or not np.all(np.isfinite(x1)):
        raise measure.MeasureError("x1 needs two finite points or more")
    level = np.where(x1 > SWING_HIGH * vdd, 1, np.where(x1 < SWING_LOW * vdd, -1, 0))
    index = np.nonzero(level)[0]
    if index.size == 0:
        return np.array([]), np.array([], dtype=int)
    sense = level[index]
    changed = np.nonzero(sense[1:] != sense[:-1])[0] + 1
    return time[index[changed]], sense[changed]


def ring_running(time, x1, vdd, start, span=RUN_SPAN):
    """Time from start on which x1 makes a full rising and a full falling swing in
    every span to the end of the run."""
    time = np.asarray(time, dtype=float)
    edges, sense = full_swings(time, x1, vdd)
    since = start
    for direction, name in ((1, "rising"), (-1, "falling")):
        times = edges[sense == direction]
        if times.size < 2:
            raise measure.MeasureError(f"x1 makes {times.size} full {name} swings in the run")
        if time[-1] - times[-1] > span:
            raise measure.MeasureError(f"x1 stops swinging {1e6 * (time[-1] - times[-1]):.3f} us before the end of the run")
        gaps = np.nonzero(np.diff(times) > span)[0]
        first = times[0] if gaps.size == 0 else times[gaps[-1] + 1]
        since = max(since, float(first))
    return since


def settle_figures(wave, start, final_current, final_ratio, margin=MARGIN):
    """Times after start by which the bias current, v_mid and the ring have settled,
    and the latest of them, which must come a margin before the end of the run."""
    time = np.asarray(wave["time"], dtype=float)
    ratio = wave["v(v_mid)"] / np.maximum(wave["v(vdd)"], 1e-3)
    bias = last_outside(time, wave["i(vsense_inj)"], final_current, CURRENT_TOLERANCE, start)
    mid = last_outside(time, ratio, final_ratio, MID_TOLERANCE, start)
    ring = ring_running(time, wave["v(x1)"], wave["v(vdd)"], start)
    settled = max(bias, mid, ring)
    if time[-1] - settled < margin:
        raise measure.MeasureError(f"settled at {settled:.4e} s, less than {margin:.1e} s before the end of the run")
    return {"bias_us": 1e6 * (bias - start), "mid_us": 1e6 * (mid - start), "ring_us": 1e6 * (ring - start),
            "settle_us": 1e6 * (settled - start)}


def final_figures(wave, start, span=FINAL_SPAN, tolerance=VINT_TOLERANCE):
    """Final bias current and v_mid over vdd from the end of a long bias run, and
    the time after start from which v_int stays within tolerance of v_mid."""
    time = np.asarray(wave["time"], dtype=float)
    if time.size < 2 or time[-1] - span <= start:
        raise measure.MeasureError("the bias run is too short for its final span")
    current = measure.average(time, wave["i(vsense_inj)"], time[-1] - span, time[-1])
    mid = measure.average(time, wave["v(v_mid)"], time[-1] - span, time[-1])
    vdd = measure.average(time, wave["v(vdd)"], time[-1] - span, time[-1])
    if not all(np.isfinite([current, mid, vdd])) or current < FINAL_CURRENT_MIN or vdd <= 0:
        raise measure.MeasureError(f"the bias run ends at {1e6 * current:.3f} uA and v_mid {mid:.4f} V")
    gap = np.asarray(wave["v(v_int)"], dtype=float) - np.asarray(wave["v(v_mid)"], dtype=float)
    offset = float(np.interp(start, time, gap))
    outside = np.nonzero((time >= start) & (np.abs(gap) > tolerance))[0]
    if outside.size and outside[-1] + 1 >= time.size:
        raise measure.MeasureError(f"v_int is still {1e3 * gap[-1]:.1f} mV from v_mid at the end of the bias run")
    vint = start if outside.size == 0 else float(time[outside[-1] + 1])
    return {"current_ua": 1e6 * current, "mid_v": mid, "ratio": mid / vdd, "vint_offset_mv": 1e3 * offset,
            "vint_settle_us": 1e6 * (vint - start)}


def supply_codes(names, value):
    """Code inputs that follow the supply, as the logic's outputs do while it ramps,
    each through the code resistance."""
    lines = []
    for name, bit in zip(names, bits(value, len(names))):
        if bit:
            lines.append(f"ecode_{name} {name}_s 0 vdd 0 1")
        else:
            lines.append(f"vcode_{name} {name}_s 0 dc 0")
        lines.append(f"rcode_{name} {name}_s {name} {CODE_OHMS}")
    return lines


def up_params(corner, supply, pd, stop, step, initial=()):
    lines = ["* power-up bench parameters", f".include {corner.header}", f".include {corner.netlist}",
             supply, pd, f"rpd pd_s pd {CODE_OHMS}", f".csparam stop_time={stop:.6e}", f".csparam max_step={step:.6e}"]
    lines += supply_codes(BAND, RESET_BAND) + supply_codes(PUMP, RESET_ICP)
    return lines + list(initial)


def carried_state(path, left_out=("i_ring", "vdd")):
    """.ic lines for every node voltage at the end of a run that wrote all its
    vectors. Device-internal nodes, branch currents, the nodes that sources drive
    and the named nodes are left out."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    with path.open() as table:
        header = table.readline().split()
        last = None
        for line in table:
            if line.strip():
                last = line
    if last is None or len(last.split()) != len(header):
        raise spice.SimulationError(f"{path} holds no full row")
    values = last.split()
    lines = []
    for name, value in zip(header, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if ("#" in node or "(" in node or node.startswith("n.") or node in left_out or node == "time"
                or node.endswith("branch") or node.endswith("_s")):
            continue
        lines.append(f".ic v({node})={float(value):.9g}")
    if len(lines) < 10:
        raise spice.SimulationError(f"{path} holds only {len(lines)} node voltages")
    return lines


def part(corner, name):
    """A copy of the corner with its own run folder, so runs share no file."""
    copied = copy.copy(corner)
    copied.folder = corner.folder / name
    copied.folder.mkdir(exist_ok=True)
    copied.cpu = corner.cpu
    return copied


def power_up_run(corner, name, window, first=True):
    """One power-up run; returns its wave and the start from which it is timed."""
    vdd = corner.vdd
    run = part(corner, name)
    (run.folder / "power_up.txt").unlink(missing_ok=True)
    if name == "wake":
        supply = f"vsupply vdd 0 dc {vdd:g}"
        pd = f"vpd pd_s 0 pwl(0 {vdd:g} {WAKE_AT:.6e} {vdd:g} {WAKE_AT + EDGE:.6e} 0)"
        run.run("power_up", name, up_params(run, supply, pd, WAKE_AT + window, RING_STEP))
        start = WAKE_AT + EDGE / 2
    elif name == "ramp_1us":
        ramp = RAMPS[name]
        supply = f"vsupply vdd 0 pwl(0 0 {ramp:.6e} {vdd:g})"
        run.run("power_up", name, up_params(run, supply, "vpd pd_s 0 dc 0", START_LEVEL * ramp + window, RING_STEP))
        start = START_LEVEL * ramp
    else:
        # Ramp the bias and the pumps to 90%, then go on with the ring from there
        ramp = RAMPS[name]
        state_file = run.folder / "power_up_state.txt"
        if first:
            supply = f"vsupply vdd 0 pwl(0 0 {ramp:.6e} {vdd:g})"
            state_file.unlink(missing_ok=True)
            run.run("power_up_bias", f"{name}_bias",
                    up_params(run, supply, "vpd pd_s 0 dc 0", START_LEVEL * ramp, BIAS_STEP))
            (run.folder / "power_up_state.spice").write_text("\n".join(carried_state(state_file)) + "\n")
            state_file.unlink()
        state = [f".include {run.folder / 'power_up_state.spice'}"]
        rest = (1 - START_LEVEL) * ramp
        supply = f"vsupply vdd 0 pwl(0 {START_LEVEL * vdd:g} {rest:.6e} {vdd:g})"
        run.run("power_up", f"{name}_ring", up_params(run, supply, "vpd pd_s 0 dc 0", window, RING_STEP, state))
        start = 0.0
    return spice.read_table(run.folder / "power_up.txt", UP_COLUMNS), start


def final_run(corner):
    """The bias and the pumps ramped in 1 us and held at the full supply."""
    run = part(corner, "final")
    for name in ("power_up_bias.txt", "power_up_state.txt"):
        (run.folder / name).unlink(missing_ok=True)
    ramp = RAMPS["ramp_1us"]
    supply = f"vsupply vdd 0 pwl(0 0 {ramp:.6e} {corner.vdd:g})"
    run.run("power_up_bias", "final", up_params(run, supply, "vpd pd_s 0 dc 0", FINAL_STOP, FINAL_STEP))
    (run.folder / "power_up_state.txt").unlink(missing_ok=True)
    return final_figures(spice.read_table(run.folder / "power_up_bias.txt", BIAS_COLUMNS), START_LEVEL * ramp)


def settled_run(corner, name, final):
    """Settling figures of one run, from the short window or else the long one."""
    for window in (WINDOWS[name], LONG_WINDOW):
        wave, start = power_up_run(corner, name, window, window == WINDOWS[name])
        try:
            return settle_figures(wave, start, final["current_ua"] * 1e-6, final["ratio"])
        except measure.MeasureError as error:
            if window == LONG_WINDOW:
                raise measure.MeasureError(f"{name}: {error}") from None
            corner.report(f"{name}: {error}; running {1e6 * LONG_WINDOW:.1f} us")


def power_up():
    corner = Corner("power_up")
    runs = ("ramp_1us", "ramp_100us", "wake")
    figures = {}
    try:
        final = final_run(corner)
        corner.report("final: " + ", ".join(f"{key} {value:.4f}" for key, value in final.items()))
        figures.update({f"final_{key}": value for key, value in final.items() if not key.startswith("vint")})
        figures.update({key: value for key, value in final.items() if key.startswith("vint")})
        # The three runs side by side, each in its own folder, so that the corner's
        # wall time is its longest run's
        jobs = [(name, lambda _, name=name: settled_run(corner, name, final)) for name in runs]
        for name, found in zip(runs, side_by_side(corner, jobs)):
            corner.report(f"{name}: " + ", ".join(f"{key} {value:.3f}" for key, value in found.items()))
            figures.update({f"{name}_{key}": value for key, value in found.items()})
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"power_up bench failed: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"settle_us = {max(figures[f'{name}_settle_us'] for name in runs):.4f}")
    for name, seconds in corner.cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


def main():
    if sys.argv[1:] == ["down"]:
        power_down()
    elif sys.argv[1:] == ["down", "short"]:
        power_down(SHORT_STOP)
    elif sys.argv[1:] == ["up"]:
        power_up()
    else:
        raise SystemExit("usage: power.py down [short] | up")


if __name__ == "__main__":
    main()
