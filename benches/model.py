#!/usr/bin/env python3
"""Maupil model bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from maupil import measure, spice  # noqa: E402
from maupil import model  # noqa: E402
from common import BAND, DIVIDE, PUMP, TRIM, Corner, bits  # noqa: E402

REF_HZ = 100e6
RATIO = 8
ICP = 8
SOURCE_OHMS = 200
CODE_OHMS = 1000
EDGE = 50e-12
START = 1e-9
BAND_SETTLE = 1.2e-9
CONTROL_SETTLE = 2.5e-9
PERIODS = 2
PROP_STEP = 0.1
DETECTOR_OFFSETS = (-60e-12, -30e-12, 0.0, 30e-12, 60e-12)
DETECTOR_STEP = 10e-12
AC_HZ = 10e6
PUMP_PHASE = 20e-9
LOGIC = ROOT / "benches/logic.py"


def say(text):
    print(f"[model] {text}", flush=True)


# Parameter files and runs

def parameter_file(corner, name, params, sources):
    """The run's parameter file: corner, cells, values and sources, beside the deck."""
    lines = [f"* {name} parameters", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'spice/core.spice'}"]
    for key, value in params.items():
        lines.append(f".param {key}={value:.9g}")
        lines.append(f".csparam {key}={value:.9g}")
    (corner.folder / f"{name}_params.spice").write_text("\n".join(lines + sources) + "\n")


def run_deck(corner, name, params, sources, title=None):
    """Copy a deck beside its parameter file and run it, under its own name unless a title is given."""
    parameter_file(corner, name, params, sources)
    corner.run(name, title or name)


def static_code(names, value, vdd):
    lines = []
    for name, bit in zip(names, bits(value, len(names))):
        lines += [f"vcode_{name} {name}_s 0 dc {vdd * bit:g}", f"rcode_{name} {name}_s {name} {CODE_OHMS}"]
    return lines


def stepped(name, node, levels, times, resistance=None):
    """A source holding levels[k] from times[k], with real edges."""
    points = [f"0 {levels[0]:.6g}"]
    for level, previous, at in zip(levels[1:], levels[:-1], times[1:]):
        points.append(f"{at:.6e} {previous:.6g}")
        points.append(f"{at + EDGE:.6e} {level:.6g}")
    end = node if resistance is None else f"{node}_s"
    lines = [f"v{name} {end} 0 pwl({' '.join(points)})"]
    if resistance is not None:
        lines.append(f"r{name} {end} {node} {resistance}")
    return lines


def stepped_code(names, codes, times, vdd):
    lines = []
    for position, name in enumerate(names):
        levels = [vdd * bits(code, len(names))[position] for code in codes]
        lines += stepped(f"code_{name}", name, levels, times, CODE_OHMS)
    return lines


def reference(vdd, delay=START):
    period = 1 / REF_HZ
    return [f"vref ref_s 0 pulse(0 {vdd:g} {delay:.6e} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} {period:.6e})",
            f"rref ref_s ref {SOURCE_OHMS}"]


# Pumps

def pumps(corner):
    """Unit currents of both pumps at icp = ICP, the filter admittances at AC_HZ and v_mid."""
    vdd = corner.vdd
    times = [0.0, PUMP_PHASE, 2 * PUMP_PHASE]
    sources = static_code(PUMP, ICP, vdd) + static_code(["loop_en"], 1, vdd)
    for name, levels in (("up", (0, 1, 0)), ("dn", (0, 0, 1))):
        sources += stepped(f"code_{name}", name, [vdd * level for level in levels], times, CODE_OHMS)
        sources += stepped(f"code_{name}b", f"{name}b", [vdd * (1 - level) for level in levels], times, CODE_OHMS)
    run_deck(corner, "model_pump", dict(stop=3 * PUMP_PHASE, f_ac=AC_HZ, v_hold=vdd / 2), sources)

    # Admittances of the held nodes with the pumps off. All current into v_prop
    # passes R_p and C_p to v_mid, whose own load is the bias divider and its cap.
    names = ["real(i(vv_int))", "imag(i(vv_int))", "real(i(vv_prop))", "imag(i(vv_prop))",
             "real(v(v_mid))", "imag(v(v_mid))"]
    ac = read_ac(corner.folder / "model_pump_ac.txt", names)
    omega = 2 * np.pi * AC_HZ
    c_int = -ac[names[1]] / omega
    r_prop, c_prop, r_mid, c_mid = split_filter(-complex(ac[names[2]], ac[names[3]]),
                                                complex(ac[names[4]], ac[names[5]]), omega)
    if c_int <= 0:
        raise measure.MeasureError("C_i has the wrong sign")

    # Currents at the end of each phase
    wave = spice.read_table(corner.folder / "model_pump.txt", ["time", "i(vv_int)", "i(vv_prop)", "v(v_mid)"])
    level = {}
    for index, phase in enumerate(("off", "up", "dn")):
        start, stop = (index + 0.6) * PUMP_PHASE, (index + 0.95) * PUMP_PHASE
        level[phase] = [measure.average(wave["time"], wave[name], start, stop) for name in ("i(vv_int)", "i(vv_prop)")]
    v_mid = measure.average(wave["time"], wave["v(v_mid)"], 0.5 * PUMP_PHASE, 0.95 * PUMP_PHASE)
    units = []
    for path in (0, 1):
        up = level["up"][path] - level["off"][path]
        dn = level["dn"][path] - level["off"][path]
        if up * dn >= 0:
            raise measure.MeasureError(f"pump path {path}: up and dn currents {up:.3e} and {dn:.3e} A share a sign")
        units.append((abs(up) + abs(dn)) / 2 / ICP)
        say(f"{corner.name}: {('integral', 'proportional')[path]} pump up {abs(up) * 1e6:.2f} uA, "
            f"dn {abs(dn) * 1e6:.2f} uA at icp {ICP}")
    say(f"{corner.name}: C_i {c_int * 1e12:.2f} pF, R_p {r_prop:.0f} ohm, C_p {c_prop * 1e12:.2f} pF, "
        f"v_mid node {r_mid:.0f} ohm with {c_mid * 1e12:.2f} pF at {AC_HZ / 1e6:.0f} MHz, v_mid {v_mid:.4f} V")
    return dict(i_int_unit=units[0], i_prop_unit=units[1], c_int=c_int, r_prop=r_prop, c_prop=c_prop, v_mid=v_mid,
                r_mid=r_mid, c_mid=c_mid)


def split_filter(into_prop, mid, omega):
    """R_p, C_p, and the v_mid node's R and C, from the current into v_prop and the
    voltage at v_mid for 1 V at v_prop."""
    filter_admittance = into_prop / (1 - mid)
    mid_admittance = into_prop / mid
    values = (1 / filter_admittance.real, filter_admittance.imag / omega,
              1 / mid_admittance.real, mid_admittance.imag / omega)
    if min(values) <= 0:
        raise measure.MeasureError("a filter admittance has the wrong sign")
    return values


def read_ac(path, names):
    """One-frequency AC table; wrdata puts the frequency before every vector."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise spice.SimulationError(f"{path} should hold a header and one line")
    header, values = lines
    try:
        row = dict(zip(header, (float(value) for value in values)))
    except ValueError:
        raise spice.SimulationError(f"{path} holds a value that is not a number") from None
    missing = [name for name in names if name not in row]
    if missing:
        raise spice.SimulationError(f"{path} lacks {', '.join(missing)}")
    return row


# Ring

def ring_windows(corner, name, windows):
    """Output frequency in each window of (band, v_int, v_prop, settle, length), and the
    delays from x2 rising to each fb edge."""
    vdd = corner.vdd
    starts = list(START + np.concatenate(([0.0], np.cumsum([window[4] for window in windows])[:-1])))
    times = [0.0] + starts[1:]
    sources = stepped_code(BAND, [window[0] for window in windows], times, vdd)
    sources += stepped("v_int", "v_int", [window[1] for window in windows], times)
    sources += stepped("v_prop", "v_prop", [window[2] for window in windows], times)
    sources += static_code(DIVIDE, RATIO, vdd) + static_code(PUMP, ICP, vdd)
    stop = starts[-1] + windows[-1][4]
    run_deck(corner, "model_ring", dict(stop=stop), sources, name)

    # Keep each run's table and parameters, since both runs share the deck
    for suffix in (".txt", "_params.spice"):
        (corner.folder / f"model_ring{suffix}").replace(corner.folder / f"{name}{suffix}")
    wave = spice.read_table(corner.folder / f"{name}.txt", ["time", "v(clk_out)", "v(fb)", "v(xosc.x2)"])
    half = vdd / 2
    out = measure.crossings(wave["time"], wave["v(clk_out)"], half, "rise")
    x2 = measure.crossings(wave["time"], wave["v(xosc.x2)"], half, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    return window_rates(out, starts, windows), divider_delays(x2, fb[fb > START + BAND_SETTLE])


def window_rates(edges, starts, windows):
    """Mean rate of the edges in each window after its settling time."""
    rates = []
    for start, (band, v_int, v_prop, settle, length) in zip(starts, windows):
        inside = edges[(edges > start + settle) & (edges < start + length)]
        if inside.size < 3:
            raise measure.MeasureError(f"band {band} at v_int {v_int:.3f} V: {inside.size} edges in its window")
        rates.append(measure.frequency(inside))
    return np.array(rates)


def divider_delays(x2, fb):
    """Time from the last rising edge of x2 to each fb edge, where that edge lies within a ring period."""
    delays = []
    for edge in fb:
        before = x2[x2 < edge]
        if before.size >= 2 and edge - before[-1] < before[-1] - before[-2]:
            delays.append(edge - before[-1])
    return np.array(delays)


def window_length(frequency, settle):
    return settle + (PERIODS + 1.3) / frequency


def ring(corner, v_mid):
    """Every band at v_mid, then the bands that the search picks at N = 6 to 10 along v_int,
    and the proportional input of the N = 8 band."""
    typical = model.Params.typical()
    guess = [typical.frequency(band, typical.v_mid) for band in range(model.BANDS)]
    windows = [(band, v_mid, v_mid, BAND_SETTLE, window_length(0.8 * guess[band], BAND_SETTLE))
               for band in range(model.BANDS)]
    at_mid, delays = ring_windows(corner, "model_ring_mid", windows)
    for band in range(model.BANDS):
        say(f"{corner.name}: band {band:2d} runs at {at_mid[band] / 1e6:7.1f} MHz at v_mid")
    if delays.size < 3:
        raise measure.MeasureError("fewer than three divider edges in the band run")
    divider_delay = float(np.median(delays))

    # Bands that the search picks, along v_int up and down in turn, so that each
    # window starts one small step from the last and the V-to-I settles in time
    picked = sorted({min(range(model.BANDS), key=lambda band: abs(at_mid[band] - n * REF_HZ)) for n in model.RATIOS})
    v_points = [0.3, 0.45, v_mid, 0.75, 0.9]
    windows = []
    for order, band in enumerate(picked):
        for v in (v_points if order % 2 == 0 else v_points[::-1]):
            windows.append((band, v, v_mid, CONTROL_SETTLE, window_length(0.7 * at_mid[band], CONTROL_SETTLE)))
    centre = min(range(model.BANDS), key=lambda band: abs(at_mid[band] - RATIO * REF_HZ))
    for sign, settle in ((-1, 2 * CONTROL_SETTLE), (1, CONTROL_SETTLE)):
        windows.append((centre, v_mid, v_mid + sign * PROP_STEP, settle, window_length(0.8 * at_mid[centre], settle)))
    measured, _ = ring_windows(corner, "model_ring_tuning", windows)
    swept = {window[:3]: value for window, value in zip(windows, measured)}

    # Fill the table, scaling the schematic's typical curve for bands not swept
    table = []
    for band in range(model.BANDS):
        if band in picked:
            row = [swept[band, v, v_mid] for v in v_points]
            say(f"{corner.name}: band {band:2d} " + " ".join(f"{value / 1e6:7.1f}" for value in row) + " MHz at "
                + " ".join(f"{v:.3f}" for v in v_points) + " V")
        else:
            scale = at_mid[band] / typical.frequency(band, v_mid)
            row = [scale * typical.frequency(band, v) for v in v_points]
        table.append([float(value) for value in row])
    tuning = model.Tuning(model.Params(**{**typical.__dict__, "v_points": v_points, "band_freq": table,
                                          "v_mid": v_mid}))
    k_int = tuning.gain(centre, v_mid)
    k_prop = (measured[-1] - measured[-2]) / (2 * PROP_STEP)
    say(f"{corner.name}: band {centre}: K_int {k_int / 1e6:.0f} MHz/V, K_prop {k_prop / 1e6:.0f} MHz/V at v_mid, "
        f"divider delay {divider_delay * 1e12:.1f} ps from x2 rising")
    return dict(v_points=v_points, band_freq=table, k_prop_ratio=k_prop / k_int, divider_delay=divider_delay,
                picked=picked)


# Detector

def detector(corner, v_int, v_prop, static):
    """fb minus ref at which the detector and integral pump move no net charge, and the
    charge a cycle against fb - ref on both paths, with the filter nodes held."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    schedule = [DETECTOR_OFFSETS[0], *DETECTOR_OFFSETS]
    points = []
    for cycle, offset in enumerate(schedule):
        rise = START + cycle * period + offset
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd:g}", f"{fall:.6e} {vdd:g}", f"{fall + EDGE:.6e} 0"]
    sources = reference(vdd) + [f"vfb fb_s 0 pwl(0 0 {' '.join(points)})", f"rfb fb_s fb {SOURCE_OHMS}"]
    sources += static_code(PUMP, ICP, vdd) + static_code(["loop_en"], 1, vdd)
    stop = START + len(schedule) * period
    run_deck(corner, "model_detector", dict(stop=stop, v_hold=v_int, v_hold_prop=v_prop, step_max=DETECTOR_STEP),
             sources)
    wave = spice.read_table(corner.folder / "model_detector.txt", ["time", "v(ref)", "i(vv_int)", "i(vv_prop)"])
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    if ref.size < len(schedule):
        raise measure.MeasureError(f"{ref.size} reference edges in the detector run, {len(schedule)} expected")

    # Charge a cycle on each path, in a window clear of the falling edges
    slopes = []
    for path, name in enumerate(("i(vv_int)", "i(vv_prop)")):
        charges = []
        for cycle in range(1, len(schedule)):
            start, stop = ref[cycle] - period / 4, ref[cycle] + period / 4
            charges.append(period / 2 * measure.average(wave["time"], wave[name], start, stop))
        say(f"{corner.name}: {('integral', 'proportional')[path]} charge " + " ".join(f"{q * 1e15:.3f}" for q in charges)
            + " fC at fb - ref " + " ".join(f"{offset * 1e12:.0f}" for offset in DETECTOR_OFFSETS) + " ps")
        zero, slope = lock_point(DETECTOR_OFFSETS, charges, ICP * static[path])
        early, late = side_slopes(DETECTOR_OFFSETS, charges)
        say(f"{corner.name}: {('integral', 'proportional')[path]} pump in pulse mode {early * 1e6:.2f} uA with fb early, "
            f"{late * 1e6:.2f} uA with fb late, against {ICP * static[path] * 1e6:.2f} uA held")
        if not 0.5 < early / late < 2:
            say(f"{corner.name}: the {('integral', 'proportional')[path]} pump is lopsided in pulse mode; the model "
                "takes the slope of a line through all points")
        slopes.append(slope / ICP)
        if path == 0:
            offset = zero
    say(f"{corner.name}: detector offset {offset * 1e12:.1f} ps; pulse-mode units {slopes[0] * 1e6:.3f} and "
        f"{slopes[1] * 1e6:.3f} uA against {static[0] * 1e6:.3f} and {static[1] * 1e6:.3f} uA held")
    return offset, slopes


def lock_point(offsets, charges, current):
    """fb - ref at which no net charge moves, and the charge's slope. A late fb must pump
    charge in, at no more than twice the pump's held current; a pump that switches
    slowly may give far less in pulse mode, and that is its measured gain."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the lock point needs two or more finite charges, one for each offset")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not 0.02 < slope / current < 2:
        raise measure.MeasureError(f"charge slope {slope:.3e} A does not match the pump's own {current:.3e} A")
    return -intercept / slope, slope


def side_slopes(offsets, charges):
    """Charge slopes through the points at and below zero, and at and above zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    early, late = offsets <= 0, offsets >= 0
    if early.sum() < 2 or late.sum() < 2:
        raise measure.MeasureError("each side of zero needs two offsets")
    return np.polyfit(offsets[early], charges[early], 1)[0], np.polyfit(offsets[late], charges[late], 1)[0]


# Injector

def injector(corner, v_mid):
    """Delay from ref rising to the injected edge for every trim code, from each coarse code
    and each lone fine bit, with the fine bits taken as adding up."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    probes = [coarse << 5 for coarse in range(8)] + [1 << bit for bit in range(5)]
    schedule = [0] + probes
    times = [0.0] + [START + cycle * period - 3 * period / 4 for cycle in range(1, len(schedule))]
    sources = reference(vdd) + stepped_code(TRIM, schedule, times, vdd)
    sources += static_code(BAND, 15, vdd) + static_code(DIVIDE, RATIO, vdd) + static_code(PUMP, ICP, vdd)
    sources += static_code(["inj_en"], 1, vdd)
    sources += [f"vv_int v_int 0 dc {v_mid:.6g}", f"vv_prop v_prop 0 dc {v_mid:.6g}"]
    stop = START + len(schedule) * period
    run_deck(corner, "model_injector", dict(stop=stop), sources)
    wave = spice.read_table(corner.folder / "model_injector.txt", ["time", "v(ref)", "v(pulse)"])
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    pulse = measure.crossings(wave["time"], wave["v(pulse)"], vdd / 2, "rise")
    delays = {}
    for cycle, code in enumerate(schedule):
        if cycle == 0:
            continue
        found = pulse[(pulse > ref[cycle]) & (pulse < ref[cycle] + period / 2)]
        if found.size != 1:
            raise measure.MeasureError(f"trim code {code}: {found.size} pulses in its reference cycle")
        delays[code] = float(found[0] - ref[cycle])
    coarse = [delays[code << 5] for code in range(8)]
    fine = [delays[1 << bit] - delays[0] for bit in range(5)]
    table = trim_table(coarse, fine)
    say(f"{corner.name}: injector base {coarse[0] * 1e9:.3f} ns, coarse steps "
        + " ".join(f"{step * 1e12:.0f}" for step in np.diff(coarse)) + " ps, fine bits "
        + " ".join(f"{step * 1e12:.1f}" for step in fine) + " ps")
    return table


def trim_table(coarse, fine):
    """Delay of every trim code from the eight coarse codes and the five lone fine bits."""
    if len(coarse) != 8 or len(fine) != 5 or not np.all(np.isfinite(list(coarse) + list(fine))):
        raise measure.MeasureError("the trim table needs eight coarse delays and five fine steps")
    if np.any(np.diff(coarse) <= 0) or min(fine) <= 0:
        raise measure.MeasureError("the injector's delay does not rise with the trim code")
    return [float(coarse[code >> 5] + sum(step for bit, step in enumerate(fine) if code >> bit & 1))
            for code in range(256)]


# Injection strength

def injection_curve(corner, band):
    """The one-sided correction measured on transistors in the N = 8 band, or the typed
    stand-in until that bench lands."""
    source = ROOT / "benches/injection.py"
    if source.is_file():
        from injection import beta_curve

        # Count the injection bench's ngspice runs in this bench's CPU time
        before = os.times()
        curve = [[float(error), float(correction)] for error, correction in beta_curve(corner, band)]
        after = os.times()
        corner.cpu["beta_curve"] = (after.children_user - before.children_user
                                    + after.children_system - before.children_system)
        say(f"{corner.name}: beta curve measured by benches/injection.py in band {band}, {len(curve)} points: "
            + " ".join(f"{error * 1e12:+.0f}:{correction * 1e12:+.1f}" for error, correction in curve) + " ps")
        return curve, True
    say(f"{corner.name}: benches/injection.py is missing, so beta is the typed tt stand-in "
        "(0.2 of a late error, 0.02 of an early one)")
    return model.Params.typical().beta_curve, False


# Lock time from the logic

def lock_time(path):
    if not LOGIC.is_file():
        raise SystemExit(f"model bench failed: {LOGIC.relative_to(ROOT)} is missing, so lock_us can't be measured")
    say(f"running the logic's RTL around the plant on {path.name}")
    done = subprocess.run([sys.executable, str(LOGIC), "lock", str(path)], cwd=ROOT, capture_output=True, text=True)
    (path.parent / "logic_lock.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"model bench failed: the logic's lock run exited {done.returncode}; "
                         f"see {path.parent / 'logic_lock.log'}")
    for line in done.stdout.splitlines():
        if line.startswith("lock_us ="):
            return float(line.split("=")[1])
    raise SystemExit("model bench failed: the logic's lock run printed no lock_us")


def measure_params(corner, injector_delay=None):
    """The corner's loop parameters from its block runs, saved beside the runs. A
    caller that measures the injector's delays itself gives them, to save that run."""
    typical = model.Params.typical()
    try:
        held = pumps(corner)
        tuning = ring(corner, held["v_mid"])
        picked = tuning.pop("picked")
        draft = model.Params(**{**typical.__dict__, **tuning, "v_mid": held["v_mid"]})
        centre = model.pick_band(draft, RATIO)
        v_lock = model.lock_voltage(draft, centre, RATIO)
        offset, units = detector(corner, v_lock, held["v_mid"], (held["i_int_unit"], held["i_prop_unit"]))
        delays = injector(corner, held["v_mid"]) if injector_delay is None else list(injector_delay)
        curve, _ = injection_curve(corner, centre)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model bench failed: {error}")

    # Write the corner's parameters, with the pumps' pulse-mode units
    held.update(i_int_unit=units[0], i_prop_unit=units[1])
    params = model.Params(corner=corner.name, f_ref=REF_HZ, **tuning, **held, detector_offset=offset,
                          injector_delay=delays, beta_curve=curve, sampler_offset=typical.sampler_offset)
    path = corner.folder / f"params_{corner.name}.json"
    params.save(path)
    say(f"{corner.name}: parameters in {path}; bands swept " + " ".join(str(band) for band in picked)
        + f", the others scaled from the typical table at v_mid; the sampler offset is the typed stand-in "
        f"({typical.sampler_offset * 1e12:.0f} ps)")
    return params, path


def report(corner, params, path):
    """The sampled loop at every N in both modes, and the lock time from the logic."""
    summary = model.loop_summary(params)
    for row in summary["rows"]:
        say(f"{corner.name}: N {row['n']:2d} band {row['band']:2d} icp {row['icp']:2d} injection {row['inj_en']}: "
            f"K_int {row['gain'] / 1e6:.0f} MHz/V, K_p*T {row['kp_t']:.4f}, K_I*T {row['ki_t']:.5f}, "
            f"beta {row['beta']:.3f}, bandwidth {row['bandwidth'] / 1e6:.2f} MHz, margin {row['margin']:.1f} deg")
    own = model.design_icp([params])
    say(f"{corner.name}: icp table in use " + " ".join(f"{n}:{model.ICP_TABLE[n]}" for n in model.RATIOS)
        + ", best for this corner alone " + " ".join(f"{n}:{own[n]}" for n in model.RATIOS))
    print(f"bw_min_mhz = {summary['bw_min'] / 1e6:.3f}")
    print(f"bw_max_mhz = {summary['bw_max'] / 1e6:.3f}")
    print(f"pm_min_deg = {summary['pm_min']:.2f}")
    from jitter import jitter_ps
    print(f"jitter_ps = {jitter_ps(corner, params):.3f}", flush=True)
    print(f"lock_us = {lock_time(path):.2f}")


def main():
    corner = Corner("model")
    started = time.process_time()
    params, path = measure_params(corner)
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}", flush=True)
    say(f"python took {time.process_time() - started:.1f} CPU seconds")
    report(corner, params, path)


if __name__ == "__main__":
    main()
