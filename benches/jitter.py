#!/usr/bin/env python3
"""Maupil jitter estimate"""

import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from maupil import measure, model, noise, spice  # noqa: E402
from common import BAND, DIVIDE, PUMP, Corner, code_sources, parameter_file, say as common_say  # noqa: E402

RATIO = 8
STAGES = 3
KICKS = 20
KICK_CHARGE = 2e-15
KICK_WIDTH = 6e-12
KICK_SPACING = 2.382
KICK_START = 4e-9
KICK_SETTLE = 1.2
FIT_START = 2.5e-9
STEPS_PER_CYCLE = 200
# A kick that lands on x0's own transition can push it back across vdd/2 for a
# few ps; crossings closer than this share of a period are such glitches
GLITCH = 0.1
POINTS = 12
FREQUENCIES = np.logspace(3, np.log10(50e6), 301)

# Estimates that no run of this bench measures. The detector's reset overlap is
# the PFD's measured width at tt, rounded up. A divider or detector transition is
# taken to jitter like one ring stage transition, which the starved ring's slower
# edges make pessimistic. The injector's mirror is taken to add twice the noise
# power of the bias current it copies.
PFD_WIDTH = 200e-12
PFD_TRANSITIONS = 4
INJECTOR_MIRROR_FACTOR = 3.0
TRIM_DECISION_SAMPLES = 16


def say(text):
    common_say("jitter", text)


def lock_point(params):
    band = model.pick_band(params, RATIO)
    return band, model.lock_voltage(params, band, RATIO)


# Impulse sensitivity from kicks

def kick_source(times, charge, width):
    """Triangular current kicks into x0, alternating in sign, each of the given charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for index, at in enumerate(times):
        sign = 1 if index % 2 == 0 else -1
        points += [f"{at - width / 2:.6e} 0", f"{at:.6e} {sign * peak:.6e}", f"{at + width / 2:.6e} 0"]
    return f"ikick 0 x0 pwl({' '.join(points)})"


def kicks(corner, params, band, v_lock):
    vdd = corner.vdd
    period = 1 / (RATIO * params.f_ref)
    times = KICK_START + period * (0.1 + KICK_SPACING * np.arange(KICKS))
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    sources = code_sources(BAND, band, vdd) + code_sources(DIVIDE, RATIO, vdd)
    sources += code_sources(PUMP, model.icp_code(RATIO, band), vdd)
    sources += [f"vv_int v_int 0 dc {v_lock:.6g}", f"vv_prop v_prop 0 dc {params.v_mid:.6g}",
                kick_source(times, KICK_CHARGE, KICK_WIDTH)]
    parameter_file(corner, "jitter_kick", dict(stop=stop, step=period / STEPS_PER_CYCLE), sources)
    corner.run("jitter_kick", "jitter_kick")

    wave = spice.read_table(corner.folder / "jitter_kick.txt", ["time", "v(x0)", "v(xosc.x2)"])
    t, x0, x2 = wave["time"], wave["v(x0)"], wave["v(xosc.x2)"]
    every = measure.crossings(t, x0, vdd / 2, "rise")
    fall = measure.crossings(t, x0, vdd / 2, "fall")
    every, fall = noise.debounced(every, fall, GLITCH * period)
    rise, fall = every[every > FIT_START], fall[fall > FIT_START]
    phases, advances, fitted, residual = noise.kick_advances(rise, fall, times, period, KICK_SETTLE)
    signs = np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)
    sensitivity = advances / (signs * KICK_CHARGE)
    say(f"{corner.name}: ring period {fitted * 1e12:.2f} ps in band {band} at v_int {v_lock:.4f} V, "
        f"fit residual {residual * 1e15:.1f} fs over {rise.size + fall.size} edges")

    # Take the held levels along one clean cycle before the first kick
    before = every[every < times[0]]
    if before.size < 2:
        raise measure.MeasureError("no whole cycle before the first kick")
    start = before[-2]
    at = start + (np.arange(POINTS) + 0.5) / POINTS * (before[-1] - before[-2])
    levels = np.column_stack((np.interp(at, t, x2), np.interp(at, t, x0)))
    return dict(phases=phases, sensitivity=sensitivity, advances=advances, period=fitted, signs=signs,
                point_phases=(np.arange(POINTS) + 0.5) / POINTS, levels=levels)


# Device noise at frozen points

def node_noise(corner, params, band, v_lock, levels):
    """Noise current into x0 at each held point, with pg and n_starve held, so only the
    stage devices and x0's own loads count. No device is read by name."""
    vdd = corner.vdd
    sources = code_sources(BAND, band, vdd) + code_sources(PUMP, model.icp_code(RATIO, band), vdd)
    values = dict(v_int=v_lock, v_prop=params.v_mid, points=len(levels))
    for index, (x2, x0) in enumerate(levels, start=1):
        values[f"x2_{index}"] = float(x2)
        values[f"x0_{index}"] = float(x0)
    parameter_file(corner, "jitter_noise", values, sources)
    corner.run("jitter_noise", "jitter_noise")

    held = noise.read_noise(corner.folder / "jitter_noise_bias.txt", ["v(pg_free)", "v(n_starve_free)"], rows=1)
    say(f"{corner.name}: noise points hold pg at {held['v(pg_free)'][0]:.4f} V and n_starve at "
        f"{held['v(n_starve_free)'][0]:.4f} V")
    stage = {"white": [], "flicker": []}
    for index in range(1, len(levels) + 1):
        table = noise.read_noise(corner.folder / f"jitter_noise_{index}.txt")
        flicker, white = noise.split_noise(table["frequency"], table["onoise_spectrum"])
        stage["flicker"].append(flicker)
        stage["white"].append(white)
    probe = noise.read_noise(corner.folder / "jitter_noise_c.txt",
                             ["frequency", "real(v(x0_c))", "imag(v(x0_c))"], rows=1)
    admittance = 1 / complex(probe["real(v(x0_c))"][0], probe["imag(v(x0_c))"][0])
    capacitance = admittance.imag / (2 * np.pi * probe["frequency"][0])
    if not 1e-15 < capacitance < 1e-12:
        raise measure.MeasureError(f"x0 capacitance {capacitance:.3e} F is out of range")
    return {"stage": {key: np.array(value) for key, value in stage.items()}, "capacitance": capacitance}


# Pumps and the injector's bias

def pump_noise(corner, params, band, v_lock):
    vdd = corner.vdd
    sources = code_sources(PUMP, model.icp_code(RATIO, band), vdd) + code_sources(BAND, band, vdd)
    for name, level in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0), ("loop_en", 1)):
        sources += [f"vcode_{name} {name}_s 0 dc {vdd * level:g}", f"rcode_{name} {name}_s {name} 1000"]
    parameter_file(corner, "jitter_pump", dict(v_int=v_lock, v_prop=params.v_mid, v_inj=vdd / 2), sources)
    corner.run("jitter_pump", "jitter_pump")
    held = noise.read_noise(corner.folder / "jitter_pump_op.txt", ["i(vv_int)", "i(vv_prop)", "i(vv_inj)"], rows=1)
    result = {}
    for name in ("int", "prop", "inj"):
        table = noise.read_noise(corner.folder / f"jitter_pump_{name}.txt")
        result[name] = noise.split_noise(table["frequency"], table["onoise_spectrum"])
    table = noise.read_noise(corner.folder / "jitter_pump_bias.txt", ["frequency", "inoise_spectrum"])
    result["bias"] = noise.split_noise(table["frequency"], table["inoise_spectrum"])
    result["inj_current"] = abs(float(held["i(vv_inj)"][0]))
    result["held"] = [float(held[name][0]) for name in ("i(vv_int)", "i(vv_prop)")]
    if result["inj_current"] <= 0:
        raise measure.MeasureError("the injector's bias current is zero")
    return result


# Deterministic patterns

def lock_trim(params, band, n):
    """Trim code the loop settles on, as the model's step response picks it."""
    plant = model.Plant(params)
    plant.v_int = model.lock_voltage(params, band, n)
    icp = model.icp_code(n, band)
    for _ in range(300):
        cycle = plant.cycle(band, 0, icp, n, 1, 0)
    return model.trim_for(params, n, 0, cycle.static_error, model.EARLY_TARGET)


def skipped_reset(params, g):
    """rms edge shift over the sampling pattern from the one cycle in 16 without a pull-down.
    In that cycle the ring drifts by the correction it would have had, then the pull-down
    takes back a share g of what is left each cycle."""
    drift = abs(params.correction(model.EARLY_TARGET))
    shifts = []
    for cycle in range(16):
        if cycle == 0:
            shifts += list(drift * (np.arange(RATIO) + 0.5) / RATIO)
        else:
            shifts += [drift * (1 - g) ** cycle] * RATIO
    shifts = np.array(shifts)
    return float(np.sqrt(np.mean((shifts - shifts.mean()) ** 2))), drift


def trim_moves(step, sigma):
    """rms edge shift from noise-driven trim moves. The code moves only when every sample
    of a decision agrees, which needs the edge past half a step from the dead band's
    middle each time; a move is undone at the next decision."""
    from math import erfc, sqrt
    if sigma <= 0:
        return 0.0, 0.0
    single = 0.5 * erfc(step / 2 / (sigma * sqrt(2)))
    chance = 2 * single ** TRIM_DECISION_SAMPLES
    return float(step * np.sqrt(chance)), chance


# Estimate

def estimate(corner, params):
    band, v_lock = lock_point(params)
    icp = model.icp_code(RATIO, band)
    f0 = RATIO * params.f_ref
    f = FREQUENCIES
    kicked = kicks(corner, params, band, v_lock)
    held = node_noise(corner, params, band, v_lock, kicked["levels"])
    pumps = pump_noise(corner, params, band, v_lock)

    # Fold the ring's noise. The three stages are alike, so x0's folds count three times.
    q_max = held["capacitance"] * corner.vdd
    gamma = noise.isf(kicked["advances"], kicked["signs"] * KICK_CHARGE, kicked["period"], q_max)
    grid = noise.periodic(kicked["phases"], gamma)
    gamma_rms, gamma_dc = float(np.sqrt(np.mean(grid ** 2))), float(np.mean(grid))
    white_fold, flicker_fold = noise.cycle_folds(kicked["phases"], kicked["sensitivity"], kicked["point_phases"],
                                                 held["stage"]["white"], held["stage"]["flicker"])
    ring_free = noise.ring_timing(f, f0, STAGES, white_fold, flicker_fold)
    at_1mhz = float(noise.phase_noise_dbc(1e6, noise.ring_timing(1e6, f0, STAGES, white_fold, flicker_fold), f0))
    corner_hz = noise.flicker_corner(white_fold, flicker_fold)
    say(f"{corner.name}: x0 node {held['capacitance'] * 1e15:.1f} fF, q_max {q_max * 1e15:.1f} fC; "
        f"ISF rms {gamma_rms:.3f}, dc {gamma_dc:+.3f} from {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC")
    say(f"{corner.name}: ISF " + " ".join(f"{p:.3f}:{v:+.3f}" for p, v in sorted(zip(kicked["phases"], gamma))))
    say(f"{corner.name}: ring phase noise {at_1mhz:.1f} dBc/Hz at 1 MHz from {f0 / 1e6:.0f} MHz, "
        f"1/f^3 corner {corner_hz / 1e3:.0f} kHz")

    # Refer the starving chain's noise to v_int, since it moves every stage at once
    paths, gains = noise.transfers(params, band, icp, RATIO, f)
    bias_free = noise.control_timing(f, *pumps["bias"], gains.gain, f0)
    bias_1mhz = float(noise.phase_noise_dbc(1e6, noise.control_timing(1e6, *pumps["bias"], gains.gain, f0), f0))
    say(f"{corner.name}: bias noise {np.sqrt(pumps['bias'][1]) * 1e9:.0f} nV/rtHz white and "
        f"{np.sqrt(pumps['bias'][0] / 1e6 + pumps['bias'][1]) * 1e9:.0f} nV/rtHz at 1 MHz referred to v_int, through "
        f"K_int {gains.gain / 1e6:.0f} MHz/V: {bias_1mhz:.1f} dBc/Hz at 1 MHz free running")

    # Refer each pump's noise in the reset overlap through its own current
    t_ref = 1 / params.f_ref
    i_int = icp * params.i_int_unit
    i_prop = icp * params.i_prop_unit
    pump_int = noise.window_timing(f, *pumps["int"], PFD_WIDTH, i_int, params.f_ref)
    pump_prop = noise.window_timing(f, *pumps["prop"], PFD_WIDTH, i_prop, params.f_ref)

    # Take the ramp current's relative noise over the delay to the injected edge
    trim = lock_trim(params, band, RATIO)
    ramp = params.injector_delay[trim]
    relative = np.array(pumps["inj"]) * INJECTOR_MIRROR_FACTOR / pumps["inj_current"] ** 2
    injector = (relative[1] * ramp * t_ref + relative[0] / f * ramp ** 2)

    # Count the divider and detector as ring-stage transitions
    stage_variance = STAGES * white_fold * (1 / f0) / 2 / (2 * STAGES)
    stage_flicker = STAGES * flicker_fold ** 2 / (2 * STAGES) / f0 ** 2
    divider_transitions = int(np.ceil(params.divider_delay / (1 / f0 / (2 * STAGES))))
    divider = noise.edge_timing(f, divider_transitions * stage_variance, divider_transitions * stage_flicker,
                                params.f_ref)
    detector = noise.edge_timing(f, PFD_TRANSITIONS * stage_variance, PFD_TRANSITIONS * stage_flicker,
                                 params.f_ref)

    # Fold every source through the sampled loop with injection on
    g = gains.beta + gains.kp_t
    spectra = {"ring": paths["ring"] * ring_free,
               "bias": paths["ring"] * bias_free,
               "injector": paths["injection"] * injector,
               "integral pump": paths["integral"] * pump_int,
               "proportional pump": paths["proportional"] * pump_prop,
               "divider": paths["detector"] * divider,
               "detector": paths["detector"] * detector}
    table = {name: noise.integrated_rms(f, density) for name, density in spectra.items()}
    random = noise.root_sum_square(table.values())
    table["skipped reset"], drift = skipped_reset(params, g)
    table["trim moves"], chance = trim_moves(params.injector_delay[1] - params.injector_delay[0], random)
    total = noise.root_sum_square(table.values())

    say(f"{corner.name}: loop at N {RATIO}, band {band}, icp {icp}: beta {gains.beta:.3f}, K_p*T {gains.kp_t:.4f}, "
        f"g {g:.3f}, K_I*T {gains.ki_t:.5f}; trim {trim} puts the injected edge {ramp * 1e9:.3f} ns after ref")
    say(f"{corner.name}: divider {divider_transitions} and detector {PFD_TRANSITIONS} stage transitions; "
        f"pumps held on {pumps['held'][0] * 1e9:+.1f} and {pumps['held'][1] * 1e9:+.1f} nA net, "
        f"injector bias {pumps['inj_current'] * 1e6:.1f} uA")
    say(f"{corner.name}: skipped reset drifts {drift * 1e12:.2f} ps; trim move chance {chance:.2e} a decision")
    say(f"{corner.name}: jitter from {noise.JITTER_BAND[0] / 1e3:.0f} kHz to {noise.JITTER_BAND[1] / 1e6:.0f} MHz "
        f"at {f0 / 1e6:.0f} MHz, rms ps (estimate from simulated sensitivities and device noise):")
    for name, value in table.items():
        say(f"{corner.name}:   {name:18s} {value * 1e12:6.3f}")
    say(f"{corner.name}:   {'root sum square':18s} {total * 1e12:6.3f}")

    record = dict(corner=corner.name, f0=f0, frequency=list(f), free={"ring": list(ring_free), "bias": list(bias_free)},
                  spectra={name: list(value) for name, value in spectra.items()},
                  table={name: value for name, value in table.items()}, total=total,
                  phase_noise_1mhz=at_1mhz, flicker_corner=corner_hz, gamma_rms=gamma_rms, gamma_dc=gamma_dc,
                  folder=str(corner.folder))
    (corner.folder / f"jitter_{corner.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return total, record


def jitter_ps(corner, params):
    """The jitter estimate in ps, with the CPU seconds of its own runs in the log."""
    before = dict(corner.cpu)
    try:
        total, _ = estimate(corner, params)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"jitter estimate failed: {error}")
    spent = sum(corner.cpu.values()) - sum(before.values())
    say(f"{corner.name}: jitter runs took {spent:.1f} CPU seconds")
    return total * 1e12


def main():
    corner = Corner("jitter")
    if len(sys.argv) != 2:
        raise SystemExit("usage: jitter.py PARAMS_JSON")
    params = model.Params.load(sys.argv[1])
    started = time.process_time()
    value = jitter_ps(corner, params)
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")
    say(f"python took {time.process_time() - started:.1f} CPU seconds")
    print(f"jitter_ps = {value:.3f}")


if __name__ == "__main__":
    main()
