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
PUMPS = ("int", "prop")
HOLD_WINDOW = 20e-9
REF_HZ = 100e6
OFFSETS = (-40e-12, -20e-12, 0.0, 20e-12, 40e-12)
CYCLES = 1
SETTLING = 2
START = 3e-9
EDGE = 50e-12
SOURCE_OHMS = 200
PFD_RELEASE = 1e-9
PULSE_STEP = 5e-12


def say(text):
    print(f"[pump] {text}", flush=True)


def hold_offsets(time, v_int, v_prop, v_mid, window=HOLD_WINDOW):
    """Largest offset of v_int and of v_prop from v_mid over the last window."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] - time[0] < window:
        raise measure.MeasureError("hold run shorter than its window")
    last = time > time[-1] - window
    return [float(np.max(np.abs(np.asarray(node)[last] - np.asarray(v_mid)[last]))) for node in (v_int, v_prop)]


def pulse_schedule(offsets=OFFSETS, cycles=CYCLES, settling=SETTLING):
    """fb - ref for every reference cycle: the settling cycles, then each offset in turn."""
    return [offsets[0]] * settling + [offset for offset in offsets for _ in range(cycles)]


def pulse_sources(vdd, schedule, period=1 / REF_HZ):
    """ref as a clock and fb as a clock moved by the schedule, both through a source resistance."""
    points = []
    for cycle, offset in enumerate(schedule):
        rise = START + cycle * period + offset
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd:g}", f"{fall:.6e} {vdd:g}", f"{fall + EDGE:.6e} 0"]
    return [f"vref ref_s 0 pulse(0 {vdd:g} {START:.6e} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} {period:.6e})",
            f"rref ref_s ref {SOURCE_OHMS}",
            f"vfb fb_s 0 pwl(0 0 {' '.join(points)})",
            f"rfb fb_s fb {SOURCE_OHMS}"]


def pfd_enable(vdd, release=PFD_RELEASE):
    """Detector enable, low at the operating point and high from release on."""
    return [f"vpfd_en pfd_en_s 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd:g})",
            f"rpfd_en pfd_en_s pfd_en {SOURCE_OHMS}"]


def cycle_charges(time, current, ref_edges, period=1 / REF_HZ):
    """Charge a pump delivers into its held output in each reference cycle. The sensing
    source sinks what the pump sources, so the charge is minus its integral."""
    charges = []
    for edge in ref_edges:
        start, stop = edge - period / 4, edge + 3 * period / 4
        charges.append(-period * measure.average(time, current, start, stop))
    return np.array(charges)


def offset_charges(charges, schedule, offsets=OFFSETS, settling=SETTLING):
    """Mean charge a cycle at each offset, leaving out the settling cycles."""
    charges = np.asarray(charges, dtype=float)
    schedule = np.asarray(schedule, dtype=float)
    if charges.size != schedule.size:
        raise measure.MeasureError(f"{charges.size} cycle charges for a schedule of {schedule.size}")
    if not np.all(np.isfinite(charges)):
        raise measure.MeasureError("a cycle charge is not a number")
    kept = np.arange(schedule.size) >= settling
    return np.array([charges[kept & (schedule == offset)].mean() for offset in offsets])


def side_slopes(offsets, charges):
    """Charge slopes through the points at and below zero (fb early) and at and above zero (fb late)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape:
        raise measure.MeasureError("one charge is needed for each offset")
    early, late = offsets <= 0, offsets >= 0
    if early.sum() < 2 or late.sum() < 2:
        raise measure.MeasureError("each side of zero needs two offsets")
    return float(np.polyfit(offsets[early], charges[early], 1)[0]), float(np.polyfit(offsets[late], charges[late], 1)[0])


def balance_pct(early, late):
    """Difference of the early and late slopes in percent of their mean. Both must
    be positive: more charge in as fb moves later on either side."""
    if not (np.isfinite(early) and np.isfinite(late)) or early <= 0 or late <= 0:
        raise measure.MeasureError(f"charge slopes {early:.3e} and {late:.3e} A must both be positive")
    return float(200 * abs(early - late) / (early + late))


def signoff_environment():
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
    return header, netlist, folder, vdd


def prepare(folder, deck, lines):
    """Write the parameter file and copy the deck and its circuit beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pump_params.spice").write_text("\n".join(lines) + "\n")
    for name in (deck, "pump_circuit.cir"):
        shutil.copyfile(ROOT / "benches" / name, folder / name)


def hold_bench():
    """v_int and v_prop against v_mid with loop_en low, up held high and icp = 15."""
    header, netlist, folder, vdd = signoff_environment()
    prepare(folder, "pump_hold.cir", ["* pump hold bench parameters", f".include {header}", f".include {netlist}"])
    say("running pump_hold.cir")
    try:
        _, cpu = spice.run((folder / "pump_hold.cir").read_text(), folder, "pump_hold")
        say(f"pump_hold.cir took {cpu:.1f} CPU seconds")
        hold = spice.read_table(folder / "pump_hold.txt", ["time", "v(v_int)", "v(v_prop)", "v(v_mid)"])
        offsets = hold_offsets(hold["time"], hold["v(v_int)"], hold["v(v_prop)"], hold["v(v_mid)"])
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pump hold bench failed: {error}")
    print(f"hold_int_mv = {1e3 * offsets[0]:.3f}")
    print(f"hold_prop_mv = {1e3 * offsets[1]:.3f}")
    print(f"hold_mv = {1e3 * max(offsets):.3f}")
    print(f"cpu_s = {cpu:.1f}")


def pulse_bench():
    """Charge slopes of both pumps with fb early and late, driven by the detector."""
    header, netlist, folder, vdd = signoff_environment()
    schedule = pulse_schedule()
    period = 1 / REF_HZ
    prepare(folder, "pump.cir", ["* pump bench parameters", f".include {header}", f".include {netlist}",
                                 f".csparam pulse_stop={START + (len(schedule) - 0.2) * period:.6e}",
                                 f".csparam pulse_step={PULSE_STEP:g}", *pulse_sources(vdd, schedule),
                                 *pfd_enable(vdd)])
    say("running pump.cir")
    try:
        _, cpu = spice.run((folder / "pump.cir").read_text(), folder, "pump")
        say(f"pump.cir took {cpu:.1f} CPU seconds")

        # Charge slopes on each side of zero in pulse mode
        pulse = spice.read_table(folder / "pump_pulse.txt",
                                 ["time", "v(ref)", "i(vsense_int)", "i(vsense_prop)", "v(v_mid)", "v(force)"])
        ref = measure.crossings(pulse["time"], pulse["v(ref)"], vdd / 2, "rise")
        if ref.size != len(schedule):
            raise measure.MeasureError(f"{ref.size} reference edges in the pulse run, {len(schedule)} expected")
        say(f"pulse run held the outputs at {pulse['v(force)'][-1]:.4f} V, v_mid "
            f"{pulse['v(v_mid)'].min():.4f} to {pulse['v(v_mid)'].max():.4f} V")
        slopes = {}
        for pump in PUMPS:
            charges = offset_charges(cycle_charges(pulse["time"], pulse[f"i(vsense_{pump})"], ref), schedule)
            early, late = side_slopes(OFFSETS, charges)
            slopes[pump] = (early, late, balance_pct(early, late))
            say(f"pulse {pump:4s}: " + " ".join(f"{1e15 * charge:.3f}" for charge in charges) + " fC at fb - ref "
                + " ".join(f"{1e12 * offset:.0f}" for offset in OFFSETS) + f" ps; {1e6 * early:.2f} uA fb early, "
                f"{1e6 * late:.2f} uA fb late")
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pump bench failed: {error}")

    for pump in PUMPS:
        early, late, balance = slopes[pump]
        print(f"pulse_{pump}_early_ua = {1e6 * early:.3f}")
        print(f"pulse_{pump}_late_ua = {1e6 * late:.3f}")
        print(f"pulse_balance_{pump}_pct = {balance:.3f}")
    print(f"pulse_balance_pct = {max(slope[2] for slope in slopes.values()):.3f}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    if sys.argv[1:] == ["hold"]:
        hold_bench()
    elif sys.argv[1:] == []:
        pulse_bench()
    else:
        raise SystemExit("usage: pump.py [hold]")


if __name__ == "__main__":
    main()
