#!/usr/bin/env python3
"""Maupil pump match bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import measure, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from common import Corner  # noqa: E402

CODES = (8, 15)
PUMPS = ("int", "prop")
STATES = ("idle", "up", "dn")
SWEEP = (0.3, 0.9)
STEP = 0.025
COLUMNS = ["v-sweep", "i(vsense_int)", "i(vsense_prop)"]


def say(text):
    print(f"[pump_dc] {text}", flush=True)


def pump_currents(idle, up, dn):
    """Up and dn currents of one pump from the forced-output currents of the idle,
    up and dn sweeps. The sensing source sinks what the pump sources, so up reads
    below idle and dn above it."""
    idle, up, dn = (np.asarray(values, dtype=float) for values in (idle, up, dn))
    if idle.size == 0 or idle.shape != up.shape or idle.shape != dn.shape:
        raise measure.MeasureError("idle, up and dn sweeps must be equal and not empty")
    if not (np.all(np.isfinite(idle)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise measure.MeasureError("pump sweep holds a value that is not a number")
    source = idle - up
    sink = dn - idle
    if np.any(source <= 0) or np.any(sink <= 0):
        raise measure.MeasureError("a pump current has the wrong sign: up must source and dn must sink")
    return source, sink


def mismatch_pct(source, sink):
    """Worst up/dn mismatch over the sweep, in percent of their mean, with its sign
    (positive when up is the larger)."""
    source = np.asarray(source, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if source.size == 0 or source.shape != sink.shape:
        raise measure.MeasureError("up and dn currents must be equal and not empty")
    error = 200 * (source - sink) / (source + sink)
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst])


def unit_current(control, source, sink, v_mid, code):
    """Mean of up and dn at the sweep point nearest v_mid, per unit of icp."""
    nearest = int(np.argmin(np.abs(np.asarray(control) - v_mid)))
    return (source[nearest] + sink[nearest]) / 2 / code


def check_sweep(control, start=SWEEP[0], stop=SWEEP[1], step=STEP):
    """A sweep must cover the whole output range at its own step, so a cut-off
    run can't pass."""
    control = np.asarray(control, dtype=float)
    points = int(round((stop - start) / step)) + 1
    if control.size != points or abs(control[0] - start) > step / 10 or abs(control[-1] - stop) > step / 10:
        raise measure.MeasureError(f"sweep holds {control.size} points from {control[0] if control.size else 'none'}"
                                   f", {points} from {start} to {stop} V expected")


def read_sweeps(folder, code):
    """The idle, up and dn tables of one code, checked to share one sweep."""
    tables = {state: spice.read_table(Path(folder) / f"pump_dc_{code}_{state}.txt", COLUMNS) for state in STATES}
    control = tables["idle"]["v-sweep"]
    check_sweep(control)
    for state in STATES:
        if tables[state]["v-sweep"].shape != control.shape or not np.allclose(tables[state]["v-sweep"], control):
            raise measure.MeasureError(f"the {state} sweep at icp {code} does not match the idle sweep")
    return control, tables


def match_figures(folder, v_mid):
    """Worst signed mismatch of each pump at each code, and the unit currents at icp = 8."""
    worst = {}
    units = {}
    for code in CODES:
        control, tables = read_sweeps(folder, code)
        for pump in PUMPS:
            column = f"i(vsense_{pump})"
            source, sink = pump_currents(tables["idle"][column], tables["up"][column], tables["dn"][column])
            worst[(pump, code)] = mismatch_pct(source, sink)
            say(f"icp {code:2d} {pump:4s}: up {1e6 * source[0]:.2f} {1e6 * source[len(source) // 2]:.2f} "
                f"{1e6 * source[-1]:.2f} uA, dn {1e6 * sink[0]:.2f} {1e6 * sink[len(sink) // 2]:.2f} "
                f"{1e6 * sink[-1]:.2f} uA at 0.3, 0.6 and 0.9 V, worst {worst[(pump, code)]:+.2f}%")
            if code == CODES[0]:
                units[pump] = unit_current(control, source, sink, v_mid, code)
    return worst, units


def main():
    corner = Corner("pump_dc")
    folder = corner.folder
    for code in CODES:
        for state in STATES:
            (folder / f"pump_dc_{code}_{state}.txt").unlink(missing_ok=True)

    # Run the forced sweeps and take the match
    params = ["* pump match bench parameters", f".include {corner.header}", f".include {corner.netlist}"]
    try:
        corner.run("pump_dc", "pump_dc", params)
        worst, units = match_figures(folder, corner.vdd / 2)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pump_dc bench failed: {error}")

    for (pump, code), error in worst.items():
        print(f"match_{pump}_{code}_pct = {error:.3f}")
    print(f"match_pct = {max(abs(error) for error in worst.values()):.3f}")
    print(f"i_int_unit_ua = {1e6 * units['int']:.4f}")
    print(f"i_prop_unit_ua = {1e6 * units['prop']:.4f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
