#!/usr/bin/env python3
"""Maupil pump bench"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import measure, spice  # noqa: E402

DECK = ROOT / "benches/pump.cir"
CODES = (8, 15)
DEFAULT_CODE = 8
PUMPS = ("int", "prop")
HOLD_WINDOW = 20e-9


def say(text):
    print(f"[pump] {text}", flush=True)


def pump_currents(idle, up, dn):
    """Up and dn currents of one pump from the forced-output currents of the idle,
    up and dn runs. The sensing source sinks what the pump sources, so up reads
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
    error = 200 * (source - sink) / (source + sink)
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst])


def unit_current(control, source, sink, v_mid, code):
    """Mean of up and dn at the sweep point nearest v_mid, per unit of icp."""
    nearest = int(np.argmin(np.abs(np.asarray(control) - v_mid)))
    return (source[nearest] + sink[nearest]) / 2 / code


def hold_offsets(time, v_int, v_prop, v_mid, window=HOLD_WINDOW):
    """Largest offset of v_int and of v_prop from v_mid over the last window."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] - time[0] < window:
        raise measure.MeasureError("hold run shorter than its window")
    last = time > time[-1] - window
    return [float(np.max(np.abs(np.asarray(node)[last] - np.asarray(v_mid)[last]))) for node in (v_int, v_prop)]


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"pump bench needs the signoff environment: {error}")
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path} is missing")

    # Write the parameters and copy the deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pump_params.spice").write_text(f"* pump bench parameters\n.include {header}\n.include {netlist}\n")
    shutil.copyfile(DECK, folder / "pump.cir")

    # Run the hold and the forced sweeps
    say("running pump.cir")
    try:
        _, cpu = spice.run((folder / "pump.cir").read_text(), folder, "pump")
        say(f"pump.cir took {cpu:.1f} CPU seconds")

        # Judge the hold
        hold = spice.read_table(folder / "pump_hold.txt", ["time", "v(v_int)", "v(v_prop)", "v(v_mid)"])
        offsets = hold_offsets(hold["time"], hold["v(v_int)"], hold["v(v_prop)"], hold["v(v_mid)"])
        v_mid = float(hold["v(v_mid)"][-1])

        # Take the up and dn currents of both pumps at both codes
        worst = {}
        units = {}
        for code in CODES:
            tables = {state: spice.read_table(folder / f"pump_{code}_{state}.txt",
                                              ["v-sweep", "i(vsense_int)", "i(vsense_prop)"])
                      for state in ("idle", "up", "dn")}
            control = tables["idle"]["v-sweep"]
            for pump in PUMPS:
                column = f"i(vsense_{pump})"
                source, sink = pump_currents(tables["idle"][column], tables["up"][column], tables["dn"][column])
                error = mismatch_pct(source, sink)
                worst[(pump, code)] = error
                say(f"icp {code:2d} {pump:4s}: up {1e6 * source.min():.2f} to {1e6 * source.max():.2f} uA, "
                    f"dn {1e6 * sink.min():.2f} to {1e6 * sink.max():.2f} uA, worst mismatch {error:+.2f}%")
                if code == DEFAULT_CODE:
                    units[pump] = unit_current(control, source, sink, v_mid, code)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pump bench failed: {error}")

    print(f"hold_int_mv = {1e3 * offsets[0]:.3f}")
    print(f"hold_prop_mv = {1e3 * offsets[1]:.3f}")
    print(f"hold_mv = {1e3 * max(offsets):.3f}")
    for (pump, code), error in worst.items():
        print(f"match_{pump}_{code}_pct = {error:.3f}")
    print(f"match_pct = {max(abs(error) for error in worst.values()):.3f}")
    print(f"i_int_unit_ua = {1e6 * units['int']:.4f}")
    print(f"i_prop_unit_ua = {1e6 * units['prop']:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
