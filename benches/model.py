#!/usr/bin/env python3
"""Maupil model bench"""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import injection  # noqa: E402
from maupil import measure, spice  # noqa: E402
from maupil import model  # noqa: E402
import spe  # noqa: E402
from common import (AT_MID, CODE_OHMS, EDGE, PUMP, REF_HZ, SOURCE_OHMS, WIDE, Corner, TuningPoint,  # noqa: E402
                    code_sources, parameter_file, reference_source, run_tuning, window_rates)

RATIO = 8
ICP = 8
START = 1e-9
PROP_STEP = 0.1
PROP_PERIODS = 10
V_POINTS = (0.3, 0.45, None, 0.75, 0.9)
PROBE_BAND = 8

# Margin on the frequency guesses along v_int (0.92 to 1.10 of the scaled
# typical shape at ss and ff)
ALONG = dict(slow=0.85, fast=1.15)
# Below v_mid the ring's floor no longer holds the frequency up, so the typical
# table's low end can be twice the measured frequency there
BELOW = dict(slow=0.35, fast=1.15)
# Trim codes whose delays are run: coarse codes 0, 3 and 7, and every fine bit at once
COARSE_PROBES = (0, 3, 7)
FINE_PROBE = 31
# Every coarse code and the fine range at both ends, for the fine-to-coarse ratio.
# They run in rising order, so no code follows one with more coarse units switched in.
RATIO_PROBES = tuple(sorted({code << 5 for code in range(8)} | {31, 255}))
DETECTOR_OFFSETS = (-60e-12, -30e-12, 0.0, 30e-12, 60e-12)
DETECTOR_STEP = 10e-12
AC_HZ = 10e6
PUMP_PHASE = 20e-9
LOGIC = ROOT / "benches/logic.py"


def say(text):
    common.say("model", text)


# Parameter files and runs

def run_deck(corner, name, params, sources, title=None):
    """Copy a deck beside its parameter file and run it, under its own name unless a title is given."""
    parameter_file(corner, name, params, sources)
    corner.run(name, title or name)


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


# Pumps

def pumps(corner):
    """Unit currents of both pumps at icp = ICP, the filter admittances at AC_HZ and v_mid."""
    vdd = corner.vdd
    times = [0.0, PUMP_PHASE, 2 * PUMP_PHASE]
    sources = code_sources(PUMP, ICP, vdd) + code_sources(["loop_en"], 1, vdd)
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

def divider_delays(x2, fb):
    """Time from the last rising edge of x2 to each fb edge, where that edge lies within a ring period."""
    delays = []
    for edge in fb:
        before = x2[x2 < edge]
        if before.size >= 2 and edge - before[-1] < before[-1] - before[-2]:
            delays.append(edge - before[-1])
    return np.array(delays)


def point_delays(corner, points, waves):
    """Divider delays in every point's wave after its settling time."""
    half = corner.vdd / 2
    delays = []
    for point, wave in zip(points, waves):
        x2 = measure.crossings(wave["time"], wave["v(xosc.x2)"], half, "rise")
        fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
        delays.extend(divider_delays(x2, fb[fb > point.settle]))
    return delays


# The logic's search keeps, of two neighbouring bands, the one whose fb count over
# 128 cycles lies nearer 128, and the count is a whole number, so where N times
# f_ref lies near the middle of two bands it can end on either. At ff on commit
# 0424d65 with the node capacitors restored, N = 9 ended on band 9 (925.2 MHz at
# v_mid) where band 10 (875.3 MHz) lay 0.5 MHz nearer, and band 9's gain came from
# the scaled typical table, far off. A neighbour whose distance from N f_ref
# exceeds the nearest band's by less than BAND_TIE of their spacing is swept too.
BAND_TIE = 0.2


def nearest_band(at_mid, target):
    """The band whose frequency at v_mid lies nearest the target."""
    return min(range(len(at_mid)), key=lambda band: abs(at_mid[band] - target))


def swept_bands(at_mid, ratios, f_ref, tie=BAND_TIE):
    """Bands to sweep along v_int: for each N the band whose frequency at v_mid lies
    nearest N f_ref, and a neighbour that lies nearly as near."""
    at_mid = [float(value) for value in at_mid]
    if len(at_mid) < 2 or not all(np.isfinite(at_mid)) or min(at_mid) <= 0:
        raise measure.MeasureError("the bands at v_mid need two or more positive frequencies")
    bands = set()
    for n in ratios:
        target = n * f_ref
        distance = [abs(value - target) for value in at_mid]
        nearest = nearest_band(at_mid, target)
        bands.add(nearest)
        for band in (nearest - 1, nearest + 1):
            if 0 <= band < len(at_mid) and \
                    distance[band] - distance[nearest] <= tie * abs(at_mid[band] - at_mid[nearest]):
                bands.add(band)
    return sorted(bands)


def ring(corner, v_mid, ratio=RATIO):
    """Every band at v_mid, then the bands that the search picks at N = 6 to 10 along
    v_int, and the proportional input of the band that the ratio picks."""
    typical = model.Params.typical()

    # Scale the typical table by one band, then run every band at v_mid
    probe, _ = run_tuning(corner, "model_ring_probe", [TuningPoint(PROBE_BAND, v_mid, v_mid,
                                                                   typical.frequency(PROBE_BAND, v_mid), **WIDE)], 1000)
    scale = probe[0] / typical.frequency(PROBE_BAND, v_mid)
    points = [TuningPoint(band, v_mid, v_mid, scale * typical.frequency(band, v_mid), **AT_MID)
              for band in range(model.BANDS)]
    at_mid, waves = run_tuning(corner, "model_ring_mid", points, 1100)
    for band in range(model.BANDS):
        say(f"{corner.name}: band {band:2d} runs at {at_mid[band] / 1e6:7.1f} MHz at v_mid")
    delays = point_delays(corner, points, waves)

    # Bands that the search picks, along v_int, and the proportional input of the
    # ratio's band. The divider's first fb edge comes about eight periods after the
    # start, so only these two points run long enough to give the divider delay.
    picked = swept_bands(at_mid, model.RATIOS, REF_HZ)
    v_points = [v_mid if v is None else v for v in V_POINTS]
    centre = nearest_band(at_mid, ratio * REF_HZ)
    points = []
    for band in picked:
        share = at_mid[band] / typical.frequency(band, v_mid)
        points += [TuningPoint(band, v, v_mid, share * typical.frequency(band, v), **(BELOW if v < v_mid else ALONG))
                   for v in v_points if v != v_mid]
    points += [TuningPoint(centre, v_mid, v_mid + sign * PROP_STEP, at_mid[centre], periods=PROP_PERIODS, **AT_MID)
               for sign in (-1, 1)]
    measured, waves = run_tuning(corner, "model_ring_tuning", points, 1200)
    delays += point_delays(corner, points, waves)
    if len(delays) < 2:
        raise measure.MeasureError(f"{len(delays)} divider edges in the tuning runs, two or more needed")
    divider_delay = float(np.median(delays))
    swept = {(point.band, point.v_int): value for point, value in zip(points, measured) if point.v_prop == v_mid}
    swept.update({(band, v_mid): at_mid[band] for band in picked})

    # Fill the table, scaling the schematic's typical curve for bands not swept
    table = []
    for band in range(model.BANDS):
        if band in picked:
            row = [swept[band, v] for v in v_points]
            say(f"{corner.name}: band {band:2d} " + " ".join(f"{value / 1e6:7.1f}" for value in row) + " MHz at "
                + " ".join(f"{v:.3f}" for v in v_points) + " V")
        else:
            share = at_mid[band] / typical.frequency(band, v_mid)
            row = [share * typical.frequency(band, v) for v in v_points]
        table.append([float(value) for value in row])
    tuning = model.Tuning(model.Params(**{**typical.__dict__, "v_points": v_points, "band_freq": table,
                                          "v_mid": v_mid}))
    k_int = tuning.gain(centre, v_mid)
    k_prop = (measured[-1] - measured[-2]) / (2 * PROP_STEP)
    say(f"{corner.name}: band {centre}: K_int {k_int / 1e6:.0f} MHz/V, K_prop {k_prop / 1e6:.0f} MHz/V at v_mid, "
        f"divider delay {divider_delay * 1e12:.1f} ps from x2 rising, median of {len(delays)}")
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
    sources = reference_source(vdd, START) + [f"vfb fb_s 0 pwl(0 0 {' '.join(points)})", f"rfb fb_s fb {SOURCE_OHMS}"]
    sources += code_sources(PUMP, ICP, vdd) + code_sources(["loop_en"], 1, vdd)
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

def injector(bench, band, probes):
    """Delays of the probed trim codes in the injected ring, the ring's own falling
    edges ahead of the first pulse, and the lag of ref behind its source."""
    delays, falls, lag = bench.trim_delays(band, probes)
    say(f"{bench.corner.name}: injector delay " + " ".join(f"{code}:{delay * 1e9:.4f}" for code, delay in delays.items())
        + f" ns by trim code in band {band}, ref {lag * 1e12:.1f} ps behind its source")
    return delays, falls, lag


def probe_table(delays):
    """Delay of every trim code from the coarse probes, fitted by a parabola, and the
    fine probe, split over the five fine bits in binary weights."""
    codes = [code << 5 for code in COARSE_PROBES]
    missing = [code for code in codes + [FINE_PROBE] if code not in delays]
    if missing:
        raise measure.MeasureError("no delay for trim code " + ", ".join(str(code) for code in missing))
    fit = np.polyfit(COARSE_PROBES, [delays[code] for code in codes], min(2, len(codes) - 1))
    coarse = [float(np.polyval(fit, code)) for code in range(8)]
    span = delays[FINE_PROBE] - delays[0]
    fine = [span * (1 << bit) / 31 for bit in range(5)]
    return trim_table(coarse, fine), coarse, fine


def trim_table(coarse, fine):
    """Delay of every trim code from the eight coarse codes and the five lone fine bits."""
    if len(coarse) != 8 or len(fine) != 5 or not np.all(np.isfinite(list(coarse) + list(fine))):
        raise measure.MeasureError("the trim table needs eight coarse delays and five fine steps")
    if np.any(np.diff(coarse) <= 0) or min(fine) <= 0:
        raise measure.MeasureError("the injector's delay does not rise with the trim code")
    return [float(coarse[code >> 5] + sum(step for bit, step in enumerate(fine) if code >> bit & 1))
            for code in range(256)]


def fine_coarse(corner, measured):
    """Print the least fine range over the largest coarse step, all of them measured."""
    ratio, steps, tops = model.fine_coarse_ratio(measured)
    say(f"{corner.name}: coarse steps " + " ".join(f"{step * 1e12:.1f}" for step in steps) + " ps, fine range "
        + " ".join(f"{tops[code] * 1e12:.1f} ps at coarse code {code}" for code in sorted(tops)))
    print(f"fine_coarse_ratio_min = {ratio:.3f}", flush=True)


# Injection strength

def injection_curve(bench, band, falls, delay):
    """The one-sided correction measured on transistors in the N = 8 band: the
    injection bench's own curve when its band pick is this band, else a sweep in
    this band from the trim run's edges and delay."""
    picked, rate = bench.pick_band()
    if picked == band:
        curve = injection.bench_curve(bench, (picked, rate))[-1]
        source = "the injection bench's own runs"
    else:
        say(f"{bench.corner.name}: the injection bench picks band {picked}, so the curve is swept in band {band}")
        curve = injection.beta_curve(bench, band, falls, delay)
        source = "the trim run's edges"
    curve = [[float(error), float(correction)] for error, correction in curve]
    say(f"{bench.corner.name}: beta curve in band {band} from {source}, {len(curve)} points: "
        + " ".join(f"{error * 1e12:+.0f}:{correction * 1e12:+.1f}" for error, correction in curve) + " ps")
    return curve


# Lock time from the logic

def lock_run(path, ratio=RATIO):
    """The logic's RTL from reset to LOCKED at every N, then through power-down and
    the wake to LOCKED again: the longest lock and wake times, and the plant's static
    error after the trim search at the ratio whose band the correction was measured in."""
    if not LOGIC.is_file():
        raise SystemExit(f"model bench failed: {LOGIC.relative_to(ROOT)} is missing, so lock_us can't be measured")
    say(f"running the logic's RTL around the plant on {path.name}")
    done = subprocess.run([sys.executable, str(LOGIC), "lock", str(path)], cwd=ROOT, capture_output=True, text=True)
    (path.parent / "logic_lock.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"model bench failed: the logic's lock run exited {done.returncode}; "
                         f"see {path.parent / 'logic_lock.log'}")
    try:
        lock_us, wake_us, residuals = lock_figures(done.stdout)
    except ValueError as error:
        raise SystemExit(f"model bench failed: {error}") from None
    if ratio not in residuals:
        raise SystemExit(f"model bench failed: the logic's lock run gave no static error at N = {ratio}")
    say("static error after trim " + " ".join(f"N {n}: {1e12 * value:+.2f} ps" for n, value in residuals.items()))
    say(f"wake from power-down to LOCKED in at most {wake_us:.2f} us")
    return lock_us, wake_us, residuals[ratio]


def lock_figures(text):
    """lock_us, wake_us and the static error after trim at every N (in seconds) from
    the logic's lock run."""
    lock_us, wake_us, residuals = None, None, {}
    for line in text.splitlines():
        if line.startswith(("lock_us =", "wake_us =", "after_trim_ps_n")):
            name, _, value = line.partition("=")
            name = name.strip()
            try:
                number = float(value)
                ratio = None if name.endswith("_us") else int(name.removeprefix("after_trim_ps_n"))
            except ValueError:
                raise ValueError(f"the logic's lock run printed {line!r}") from None
            if name == "lock_us":
                lock_us = number
            elif name == "wake_us":
                wake_us = number
            else:
                residuals[ratio] = number * 1e-12
    if lock_us is None or not residuals:
        raise ValueError("the logic's lock run printed no lock_us or no static error after trim")
    if wake_us is None or not 0 < wake_us < float("inf"):
        raise ValueError(f"the logic's lock run printed no wake time from power-down (wake_us {wake_us})")
    return lock_us, wake_us, residuals


def take_sampler(corner, centre, ratio, rate):
    """The samplers' decision point: the spe bench's own walk when its band pick is
    centre, else a short walk in centre at rate."""
    runs = spe.nominal_runs(corner) if ratio == spe.RATIO else None
    if runs is not None and runs.band == centre:
        return runs.sampler
    say(f"{getattr(corner, 'name', 'corner')}: the spe bench's walk is not in band {centre}, so a short walk runs in it")
    return spe.sampler_offset(corner, centre, rate)


def measure_params(corner, injector_delay=None, ratio=RATIO):
    """The corner's loop parameters from its block runs, saved beside the runs. A
    caller that measures the injector's delays itself gives them, and the injector
    run then takes the base code alone. The injector, the correction and the
    samplers run in the band that the ratio picks."""
    typical = model.Params.typical()
    try:
        held = pumps(corner)
        tuning = ring(corner, held["v_mid"], ratio)
        picked = tuning.pop("picked")
        draft = model.Params(**{**typical.__dict__, **tuning, "v_mid": held["v_mid"]})
        centre = model.pick_band(draft, ratio)
        v_lock = model.lock_voltage(draft, centre, ratio)
        offset, units = detector(corner, v_lock, held["v_mid"], (held["i_int_unit"], held["i_prop_unit"]))

        # Run the injector's delays and the correction in the picked band
        bench = injection.Bench(corner)
        probes = list(RATIO_PROBES) if injector_delay is None else [0]
        measured, falls, lag = injector(bench, centre, probes)
        if injector_delay is None:
            fine_coarse(corner, measured)
            delays, coarse, fine = probe_table(measured)
            say(f"{corner.name}: injector base {coarse[0] * 1e9:.3f} ns, coarse steps "
                + " ".join(f"{step * 1e12:.0f}" for step in np.diff(coarse)) + " ps, fine bits "
                + " ".join(f"{step * 1e12:.1f}" for step in fine) + " ps")
        else:
            delays = list(injector_delay)
        curve = injection_curve(bench, centre, falls, measured[0] + lag)
        corner.cpu.update({f"injection_{name}": cpu for name, cpu in bench.cpu.items()})

        # Take the samplers' decision point from the spe bench's own walk when its band
        # pick is this one, as it is when both search alike; else from a short walk
        # in this band. The run store keeps the spe bench's runs once for the spe,
        # model and loop benches.
        sampler = take_sampler(corner, centre, ratio, draft.frequency(centre, held["v_mid"]))
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model bench failed: {error}")

    # Write the corner's parameters, with the pumps' pulse-mode units
    held.update(i_int_unit=units[0], i_prop_unit=units[1])
    params = model.Params(corner=corner.name, f_ref=REF_HZ, **tuning, **held, detector_offset=offset,
                          injector_delay=delays, beta_curve=curve, sampler_offset=sampler)
    path = corner.folder / f"params_{corner.name}.json"
    params.save(path)
    say(f"{corner.name}: parameters in {path}; bands swept " + " ".join(str(band) for band in picked)
        + f", the others scaled from the typical table at v_mid; sampler decision point {sampler * 1e12:.2f} ps "
        f"in band {centre}")
    print(f"sampler_offset_ps = {sampler * 1e12:.2f}")
    return params, path


def report(corner, params, path):
    """The lock time and the trim's residual from the logic, then the sampled loop at
    every N in both modes with the correction's slope taken at that residual."""
    lock_us, wake_us, residual = lock_run(path)
    params = model.Params(**{**params.__dict__, "trim_residual": residual})
    params.save(path)
    say(f"{corner.name}: beta {model.beta_slope(params):.4f} at the trim's residual {residual * 1e12:+.2f} ps, "
        f"{model.beta_slope(params, model.EARLY_TARGET):.4f} at {model.EARLY_TARGET * 1e12:+.0f} ps")
    summary = model.loop_summary(params)
    for row in summary["rows"]:
        say(f"{corner.name}: N {row['n']:2d} band {row['band']:2d} icp {row['icp']:2d} injection {row['inj_en']}: "
            f"K_int {row['gain'] / 1e6:.0f} MHz/V, K_p*T {row['kp_t']:.4f}, K_I*T {row['ki_t']:.5f}, "
            f"beta {row['beta']:.3f}, bandwidth {row['bandwidth'] / 1e6:.2f} MHz, margin {row['margin']:.1f} deg")
    own = model.design_icp([params])
    say(f"{corner.name}: icp from the table at the band picked " + " ".join(
        f"{row['n']}:{row['icp']}" for row in summary["rows"] if row["inj_en"])
        + ", best for this corner alone " + " ".join(f"{n}:{own[n]}" for n in model.RATIOS))
    spur = model.sampling_spur(params, RATIO)
    say(f"{corner.name}: sampling-cycle sidebands at N {RATIO}, band {spur['band']}: "
        + " ".join(f"{m}:{spur['sidebands'][m]:.1f}" for m in range(1, 9))
        + f" dBc at multiples of f_ref/16, reference spur {spur['reference_dbc']:.1f} dBc in the model")
    print(f"trim_residual_ps = {residual * 1e12:.2f}")
    print(f"sampling_spur_dbc = {spur['worst_dbc']:.2f}")
    print(f"bw_min_mhz = {summary['bw_min'] / 1e6:.3f}")
    print(f"bw_max_mhz = {summary['bw_max'] / 1e6:.3f}")
    print(f"pm_min_deg = {summary['pm_min']:.2f}")
    from jitter import jitter_ps
    print(f"jitter_ps = {jitter_ps(corner, params):.3f}", flush=True)
    print(f"lock_us = {lock_us:.2f}")
    print(f"wake_us = {wake_us:.2f}")


def main():
    corner = Corner("model")
    started = time.process_time()
    params, path = measure_params(corner)
    report(corner, params, path)
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}", flush=True)
    say(f"python took {time.process_time() - started:.1f} CPU seconds")


if __name__ == "__main__":
    main()
