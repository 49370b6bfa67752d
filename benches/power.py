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
from common import BAND, CODE_OHMS, DIVIDE, EDGE, PUMP, REF_HZ, TRIM, Corner, bits, code_sources  # noqa: E402

# Reset codes of the logic
RESET_BAND = 8
RESET_TRIM = 128
RESET_ICP = 11
RESET_RATIO = 8

DOWN_STOP = 1e-6
DOWN_STEP = 1e-9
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


def down_params(corner):
    lines = ["* power-down bench parameters", *corner.includes(),
             f".param ref_delay={REF_DELAY:.6e} ref_high={1 / REF_HZ / 2 - EDGE:.6e} ref_period={1 / REF_HZ:.6e}",
             f".csparam stop_time={DOWN_STOP:.6e}", f".csparam max_step={DOWN_STEP:.6e}"]
    lines += code_sources(BAND, RESET_BAND, corner.vdd) + code_sources(TRIM, RESET_TRIM, corner.vdd)
    lines += code_sources(PUMP, RESET_ICP, corner.vdd) + code_sources(DIVIDE, RESET_RATIO, corner.vdd)
    lines += code_sources(["loop_en", "inj_en"], 0, corner.vdd) + code_sources(["pd"], 1, corner.vdd)
    return lines


def power_down():
    corner = Corner("power_down")
    (corner.folder / "power_down.txt").unlink(missing_ok=True)

    # Run the transient in power-down from its operating point
    try:
        corner.run("power_down", "power_down", down_params(corner))
        wave = spice.read_table(corner.folder / "power_down.txt", DOWN_COLUMNS)
        figures = down_figures(wave, corner.vdd)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"power_down bench failed: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


# Power-up runs: the supply ramps from 0 in each of RAMPS, or stands while pd
# falls at WAKE_AT. Each run lasts the first of WINDOWS past its start, 90% of the
# supply or pd falling, and runs again for the second when it has not settled a
# margin before its end.
RAMPS = {"ramp_1us": 1e-6, "ramp_100us": 100e-6}
WAKE_AT = 0.1e-6
WINDOWS = (1.2e-6, 4.5e-6)
START_LEVEL = 0.9
# The figure is a change of the ring's period between windows, not its absolute
# frequency, so 25 steps a period of a ring near 800 MHz serve.
RING_STEP = 50e-12
BIAS_STEP = 50e-9
UP_COLUMNS = ["time", "v(vdd)", "v(pd)", "i(vsense_inj)", "v(v_mid)", "v(v_int)", "v(x1)"]

# Settled: the bias current within CURRENT_TOLERANCE of its value at the end of
# the run, v_mid over the supply within MID_TOLERANCE of its ratio there, and the
# mean period of x1 in each PERIOD_SPAN within PERIOD_TOLERANCE of the next span's.
# The band search counts over 32 and 128 reference cycles, and reads the ring
# within 1% only while it moves by less than about 1% a microsecond.
CURRENT_TOLERANCE = 0.05
MID_TOLERANCE = 0.01
PERIOD_TOLERANCE = 0.002
PERIOD_SPAN = 0.2e-6
FINAL_SPAN = 0.1e-6
MARGIN = 0.3e-6


def last_outside(time, values, final, tolerance, start):
    """Time after start from which values stay within tolerance of final, or start
    when they never leave it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    outside = np.nonzero((time >= start) & (np.abs(values - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return start
    if outside[-1] + 1 >= time.size:
        raise measure.MeasureError("the level is still outside its tolerance at the end of the run")
    return float(time[outside[-1] + 1])


def final_value(time, values, span=FINAL_SPAN):
    """Mean over the last span of the run."""
    return measure.average(time, values, time[-1] - span, time[-1])


def ring_steady(time, x1, vdd, start, span=PERIOD_SPAN, tolerance=PERIOD_TOLERANCE):
    """Time from which x1 toggles at a steady period: the end of the last span whose
    mean period differs from the next span's by more than tolerance. The ring must
    toggle to the end of the run, and the steady part must hold two spans or more.
    Returns that time and the last span's mean period."""
    time, x1, vdd = (np.asarray(values, dtype=float) for values in (time, x1, vdd))
    edges = measure.crossings(time, x1 - vdd / 2, 0.0, "rise")
    edges = edges[edges >= start]
    count = int((time[-1] - start) // span)
    if count < 3 or edges.size < 2:
        raise measure.MeasureError(f"x1 makes {edges.size} rising edges in {count} spans of {span:.1e} s after the start")
    means = []
    for index in range(count):
        inside = edges[(edges >= start + index * span) & (edges < start + (index + 1) * span)]
        if inside.size < 3:
            raise measure.MeasureError(f"x1 makes {inside.size} rising edges in span {index} after the start")
        means.append((inside[-1] - inside[0]) / (inside.size - 1))
    means = np.array(means)
    if time[-1] - edges[-1] > 3 * means[-1]:
        raise measure.MeasureError("x1 stops toggling before the end of the run")
    change = np.abs(means[1:] / means[:-1] - 1)
    moving = np.nonzero(change > tolerance)[0]
    first = 0 if moving.size == 0 else moving[-1] + 1
    if count - first < 2:
        raise measure.MeasureError(f"x1's period still moves by {100 * change[-1]:.2f}% a span at the end of the run")
    return start + first * span, float(means[-1])


def settle_figures(wave, start, margin=MARGIN):
    """Settling times after start of the bias current, of v_mid and of the ring, and
    the worst of them. Each must come a margin before the end of the run."""
    time = wave["time"]
    current = wave["i(vsense_inj)"]
    ratio = wave["v(v_mid)"] / np.maximum(wave["v(vdd)"], 1e-3)
    bias = last_outside(time, current, final_value(time, current), CURRENT_TOLERANCE, start)
    mid = last_outside(time, ratio, final_value(time, ratio), MID_TOLERANCE, start)
    ring, period = ring_steady(time, wave["v(x1)"], wave["v(vdd)"], start)
    settled = max(bias, mid, ring)
    if time[-1] - settled < margin:
        raise measure.MeasureError(f"settled at {settled:.4e} s, less than {margin:.1e} s before the end of the run")
    return {"bias_us": 1e6 * (bias - start), "mid_us": 1e6 * (mid - start), "ring_us": 1e6 * (ring - start),
            "settle_us": 1e6 * (settled - start), "period_ps": 1e12 * period,
            "current_ua": 1e6 * final_value(time, current)}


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


def power_up_run(corner, name, window):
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
        if window == WINDOWS[0]:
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


def settled_run(corner, name):
    """Settling figures of one run, from the short window or else the long one."""
    for window in WINDOWS:
        wave, start = power_up_run(corner, name, window)
        try:
            return settle_figures(wave, start)
        except measure.MeasureError as error:
            if window == WINDOWS[-1]:
                raise measure.MeasureError(f"{name}: {error}") from None
            corner.report(f"{name}: {error}; running {1e6 * WINDOWS[-1]:.1f} us")


def power_up():
    corner = Corner("power_up")
    figures = {}
    try:
        for name in ("ramp_1us", "ramp_100us", "wake"):
            found = settled_run(corner, name)
            corner.report(f"{name}: " + ", ".join(f"{key} {value:.3f}" for key, value in found.items()))
            figures.update({f"{name}_{key}": value for key, value in found.items()})
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"power_up bench failed: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"settle_us = {max(figures[f'{name}_settle_us'] for name in ('ramp_1us', 'ramp_100us', 'wake')):.4f}")
    for name, seconds in corner.cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


def main():
    if sys.argv[1:] == ["down"]:
        power_down()
    elif sys.argv[1:] == ["up"]:
        power_up()
    else:
        raise SystemExit("usage: power.py down | up")


if __name__ == "__main__":
    main()
