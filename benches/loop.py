#!/usr/bin/env python3
"""Maupil loop bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
import spe  # noqa: E402
from common import (BAND, DIVIDE, EDGE, PUMP, REF_HZ, SOURCE_OHMS, TRIM, WIDE, Corner, TuningPoint, bits,  # noqa: E402
                    code_sources, pick_bands, reference_source, run_tuning, say, side_by_side, step_source)
from maupil import measure, model, spice  # noqa: E402

RATIO = 8
ICP = 8
LOOP_STEP = 25e-12
PHASE_STEP = 50e-12
EARLY_TARGET = 10e-12
SETTLING_CYCLES = 100
SETTLING_CHECKS = 3
WINDOW = 16
SETTLE_DRIFT = 0.5e-3
TAIL = 8
BRINGUP_OFFSET = 0.02
BRINGUP_CYCLES = 300
BRINGUP_WINDOW = 20
BRINGUP_SPREAD = 20e-12
# The open-loop timing run's quiet cycles. Its first half, from 3 ns to 2 ns
# before the v_int step, must hold two fb edges at any band pick: 8 cycles give
# 28.5 ns, two fb periods down to 70 MHz. With 6 (18.5 ns) an fb period of
# 10.1 ns at ss put the second edge 6 ps past the window.
TIMING_CYCLES = 8
GAIN_STEP = 0.02
# The timing run holds each probed trim code two cycles and reads it in the
# second: the first cycle after a change ran 5 to 16 ps off the later ones
# (doc/failures/spe-residual-ss.md), and at ff the search on tables read in it
# ended two fine steps from the spe bench's (doc/failures/loop-trim-table-hold.md).
PROBE_HOLD = 2

# Transistor runs. The start run holds two reference edges. The loop runs place the
# logic's window counter so that cycles 1 and 17 are sampling cycles. The settled
# run ends on edge STEP_EDGE, which ends the second one. The step run, the same run
# up to edge STEP_AT, which ends the first, brings that edge and every later one
# PHASE_STEP early. The two run side by side, which takes 19 reference cycles of
# wall time where one run of both parts took 28.
START_EDGES = 2
SETTLED_PHASE = 14
STEP_EDGE = 18
SETTLED_EDGES = STEP_EDGE + 1
STEP_AT = 2
STEP_CYCLES = 10
RUN_MARGIN = 0.2
LOOP_WAVES = ["time", "v(ref)", "v(fb)", "v(clk_out)", "i(vsupply)", "v(xcore.v_int)", "v(xcore.pulse)",
              "v(xcore.x0)", "v(loop_en)", "v(inj_en)"]
TRANSISTOR_RUNS = ("start", "settled_loop", "step_loop")


def report(name, text):
    say("loop", f"{name}: {text}")


# Open-loop tuning

def pick_band(corner, ratio):
    """The band nearest the target at v_mid, as the logic's band search ends."""
    bands, rates = pick_bands(corner, "bringup_band", [ratio])
    band = bands[ratio]
    report(corner.name, f"band {band} runs at {rates[band] / 1e6:.1f} MHz at v_mid")
    return band, rates[band]


def measured_oscillator(params, band):
    """The chosen band's tuning, gains and divider delay from the model's block runs."""
    controls = np.asarray(params.v_points, dtype=float)
    curve = np.asarray(params.band_freq[band], dtype=float)
    if np.any(np.diff(curve) <= 0):
        raise SystemExit("the ring's tuning is not monotonic in v_int")
    k_int = float(params.gain(band, params.v_mid))
    return controls, curve, k_int, params.k_prop_ratio * k_int, params.divider_delay


def fit_oscillator(corner, band, rate):
    """Tuning of the chosen band against v_int, and the proportional gain."""
    typical = model.Params.typical()
    v_mid = corner.vdd / 2
    scale = rate / typical.frequency(band, v_mid)
    controls = np.linspace(0.2, 1.0, 5)
    step = 0.1
    points = [TuningPoint(band, v, v_mid, scale * typical.frequency(band, v), **WIDE) for v in controls]
    points += [TuningPoint(band, v_mid, v_mid + sign * step, rate, periods=model_bench.PROP_PERIODS, **WIDE)
               for sign in (-1, 1)]
    freq, waves = run_tuning(corner, "bringup_fit", points, 2000)
    curve = freq[:len(controls)]
    delays = model_bench.point_delays(corner, points, waves)
    if not delays:
        raise SystemExit("no divider edge in the tuning runs")
    delay = float(np.median(delays))
    if np.any(np.diff(curve) <= 0):
        raise SystemExit("the ring's tuning is not monotonic in v_int")
    k_int = np.interp(v_mid, controls[:-1] + np.diff(controls) / 2, np.diff(curve) / np.diff(controls))
    k_prop = (freq[-1] - freq[-2]) / (2 * step)
    report(corner.name, f"K_int {k_int / 1e6:.0f} MHz/V, K_prop {k_prop / 1e6:.0f} MHz/V at v_mid, "
           f"divider delay {1e12 * delay:.0f} ps from x2 rising")
    return controls, curve, k_int, k_prop, delay


# Settling run

def settling_params(corner, band, fit, start, cycles, icp, ratio, advance=0.0, behavioural=()):
    """The core with the behavioural ring and divider in place of maupil_osc, and
    the blocks named in behavioural replaced by their bring-up stand-ins. The
    injector is always a stand-in here, because the behavioural ring takes no
    pulse. Its measured correction, an advance a reference cycle, enters as the
    matching rise of the ring's frequency."""
    controls, curve, k_int, k_prop, delay = fit
    vdd = corner.vdd
    boosted = curve * (1 + advance * REF_HZ)
    osc = spice.fill((ROOT / "behav/osc.spice").read_text(), kratio=f"{k_prop / k_int:.6f}", vmid=f"{vdd / 2:g}",
                     control=" ".join(f"{v:.4f}" for v in controls),
                     frequency=" ".join(f"{f:.6e}" for f in boosted), ratio=ratio, high_cycles=ratio // 2,
                     delay=f"{delay:.4e}", vdd=f"{vdd:g}")
    core = spice.without_subckts((ROOT / "spice/core.spice").read_text(), ["maupil_osc"]) + osc
    stand_ins = ["injector", *behavioural]
    cells = spice.without_subckts(corner.cells, stand_ins)
    cells += "".join((ROOT / f"behav/{name}.spice").read_text() for name in stand_ins)
    params = corner.includes(cells=cells, core=core)
    params += reference_source(vdd, 1e-9)
    params += code_sources(BAND, band, vdd) + code_sources(TRIM, 0, vdd) + code_sources(DIVIDE, ratio, vdd)
    params += code_sources(PUMP, icp, vdd) + code_sources(["loop_en"], 1, vdd) + code_sources(["inj_en"], 0, vdd)
    params += [f".param v_start = {start:.6f}", f".csparam stop_time = {cycles / REF_HZ:.6e}"]
    return params


def settle(corner, band, fit, advance, icp, ratio):
    """Settling run from the v_int that the fit puts at the target. Returns the
    settled v_int, v_prop over the last cycle and at the last reference edge, the
    drift of v_int over its last cycles and the lock point."""
    controls, curve = fit[0], fit[1]
    start = float(np.interp(ratio * REF_HZ / (1 + advance * REF_HZ), curve, controls))
    corner.run("loop_settle", "settle", settling_params(corner, band, fit, start, SETTLING_CYCLES, icp, ratio, advance))
    wave = spice.read_table(corner.folder / "settle.txt", ["time", "v(xcore.v_int)", "v(xcore.v_prop)", "v(ref)", "v(fb)"])
    time = wave["time"]
    period = 1 / REF_HZ
    ends = [time[-1] - k * 20 * period for k in range(SETTLING_CHECKS + 1)]
    means = [measure.average(time, wave["v(xcore.v_int)"], start, stop) for stop, start in zip(ends, ends[1:])]
    drift = max(means) - min(means)
    report(corner.name, f"settle run v_int {means[0]:.4f} V, drift {1e3 * drift:.3f} mV over the last "
           f"{SETTLING_CHECKS * 20} cycles")
    half = corner.vdd / 2
    ref = measure.crossings(time, wave["v(ref)"], half, "rise")
    errors = measure.phase_errors(ref, measure.crossings(time, wave["v(fb)"], half, "rise"))
    lock_point = float(np.mean(errors[-20:]))
    v_prop = measure.average(time, wave["v(xcore.v_prop)"], time[-1] - period, time[-1])
    v_prop_edge = float(np.interp(ref[-1], time, wave["v(xcore.v_prop)"]))
    report(corner.name, f"settle run lock point {1e12 * lock_point:.1f} ps (fb minus ref), v_prop {1e3 * v_prop:.2f} mV "
           f"over the last cycle and {1e3 * v_prop_edge:.2f} mV at its last reference edge")
    return means[0], v_prop, v_prop_edge, drift, lock_point


def prop_start(params, v_prop_edge, ref_delay):
    """v_prop at the start of the transistor deck. No pump acts before the first
    reference edge, and R_p relaxes v_prop towards v_mid meanwhile, so it starts
    where it reaches the settling run's level at that edge."""
    first = ref_delay + EDGE / 2
    return params.v_mid + (v_prop_edge - params.v_mid) * float(np.exp(first / (params.r_prop * params.c_prop)))


# Open-loop timing

def timing_params(corner, band, icp, ratio, v_int, v_prop, schedule, inject_from):
    """The ring, divider and injector at fixed controls, the reference running and
    the trim stepped once a reference cycle a quarter period before the falling
    edge. Halfway to cycle inject_from, v_int steps up by GAIN_STEP, so the run
    gives the ring's own gain there. From cycle inject_from the injection is on and
    the ring is moved to its slowest band, which only loads the pulse, so the run
    takes fewer time points."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    change = 1e-9 + inject_from * period - 3 * period / 4
    halfway = 1e-9 + inject_from // 2 * period - 3 * period / 4
    params = corner.includes()
    params += [f"vv_int v_int 0 pwl(0 {v_int:.6f} {halfway:.6e} {v_int:.6f} {halfway + EDGE:.6e} "
               f"{v_int + GAIN_STEP:.6f} {change:.6e} {v_int + GAIN_STEP:.6f} {change + EDGE:.6e} 0.3)"]
    params += [f".param v_prop_hold = {v_prop:.6f}"]
    params += reference_source(vdd, 1e-9)
    params += code_sources(DIVIDE, ratio, vdd) + code_sources(PUMP, icp, vdd)
    for name, bit in zip(BAND, bits(band, 4)):
        params += step_source(f"code_{name}", name, vdd * bit, vdd, change, 1000)
    for position, name in enumerate(TRIM):
        points = [f"0 {vdd * bits(schedule[0], 8)[position]:g}"]
        for cycle, code in enumerate(schedule[1:], start=1):
            at = 1e-9 + cycle * period - 3 * period / 4
            points.append(f"{at:.6e} {vdd * bits(schedule[cycle - 1], 8)[position]:g}")
            points.append(f"{at + EDGE:.6e} {vdd * bits(code, 8)[position]:g}")
        params.append(f"vcode_{name} {name}_s 0 pwl({' '.join(points)})")
        params.append(f"rcode_{name} {name}_s {name} 1000")
    params += step_source("code_inj_en", "inj_en", 0, vdd, change, 1000)
    params += [f".csparam stop_time = {1e-9 + len(schedule) * period:.6e}"]
    return params


def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values) / period
    return (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period) % period


def open_loop_timing(corner, band, icp, ratio, v_int, v_prop):
    """Ring and divider timing with injection off, at v_int and GAIN_STEP above it,
    then the injector delay for each coarse code and for each fine bit alone, each
    code held PROBE_HOLD cycles and read in the last, as the spe bench's table is."""
    probes = [coarse << 5 for coarse in range(8)] + [1 << bit for bit in range(5)]
    schedule = [0] * TIMING_CYCLES + [code for code in probes for _ in range(PROBE_HOLD)]
    corner.run("loop_timing", "timing", timing_params(corner, band, icp, ratio, v_int, v_prop, schedule, TIMING_CYCLES))
    wave = spice.read_table(corner.folder / "timing.txt", ["time", "v(ref)", "v(fb)", "v(x0)", "v(pulse)"])
    half = corner.vdd / 2
    time = wave["time"]
    period = 1 / REF_HZ
    fb = measure.crossings(time, wave["v(fb)"], half, "rise")
    x0 = measure.crossings(time, wave["v(x0)"], half, "fall")
    ref = measure.crossings(time, wave["v(ref)"], half, "rise")
    halfway = 1e-9 + TIMING_CYCLES // 2 * period - 3 * period / 4
    quiet = 1e-9 + TIMING_CYCLES * period - 3 * period / 4
    x0_quiet = x0[(x0 > 2e-9) & (x0 < halfway)]
    ring_period = 1 / measure.frequency(x0_quiet)
    stepped = 1 / measure.frequency(x0[(x0 > halfway + 2e-9) & (x0 < quiet)])
    gain = (1 / stepped - 1 / ring_period) / GAIN_STEP
    offsets = []
    for edge in fb[(fb > 3e-9) & (fb < halfway - 2e-9)]:
        following = x0_quiet[x0_quiet > edge]
        if following.size:
            offsets.append((following[0] - edge) % ring_period)
    if len(offsets) < 2:
        raise SystemExit("too few divider edges in the open-loop run")
    x0_after_fb = circular_mean(offsets, ring_period)
    report(corner.name, f"open loop {1e-6 / ring_period:.2f} MHz, K_int {gain / 1e6:.0f} MHz/V there, "
           f"first fb edge at {1e9 * fb[0]:.3f} ns, x0 falls {1e12 * x0_after_fb:.1f} ps after each fb edge (mod T)")
    if gain <= 0:
        raise measure.MeasureError("the ring did not speed up when v_int rose")
    measured = injector_delays(time, wave, ref, half, TIMING_CYCLES, probes, PROBE_HOLD)
    return fb, ring_period, gain, x0_after_fb, trim_table(measured)



def trim_table(measured):
    """Delay of every trim code from the coarse codes and the lone fine bits, taking
    the fine bits' steps as adding up."""
    steps = [measured[1 << bit] - measured[0] for bit in range(5)]
    return {coarse << 5 | fine: measured[coarse << 5] + sum(step for bit, step in enumerate(steps) if fine >> bit & 1)
            for coarse in range(8) for fine in range(32)}


def injector_delays(time, wave, ref, half, first_cycle, codes, hold=1):
    """Delay from the reference edge to the pulse for each code, which starts at
    cycle first_cycle and is held for hold cycles, read in its last cycle."""
    pulse = measure.crossings(time, wave["v(pulse)"], half, "rise")
    if hold < 1 or ref.size < first_cycle + hold * len(codes):
        raise SystemExit(f"{ref.size} reference edges in the timing run, {first_cycle + hold * len(codes)} needed")
    delays = {}
    for offset, code in enumerate(codes):
        start = ref[first_cycle + hold * offset + hold - 1]
        found = pulse[(pulse > start) & (pulse < start + 1 / REF_HZ / 2)]
        if found.size != 1:
            raise SystemExit(f"trim code {code}: {found.size} pulses in its reference cycle")
        delays[code] = found[0] - start
    return delays


# Whole transistor loop

def run_logic(arguments, folder):
    """Run one entry of the logic bench's script and return its figures."""
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    (Path(folder) / f"logic_{arguments[0]}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"logic {arguments[0]} exited {done.returncode}; see {folder}/logic_{arguments[0]}.log")
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def logic_trim(corner, params, band, ratio, lock_point, x0_after_fb, ring_period, delays):
    """The trim that the logic's own search reaches on this corner's tables, at the
    loop's own lock point, with the injector delays and the ring's edge measured at
    the settled controls."""
    # Take the divider delay that puts the plant's ring edge where the timing run
    # found it, since the plant places x0's falling edge T/6 after x2 rises
    divider_delay = (ring_period / 6 - x0_after_fb) % ring_period
    own = model.Params(**{**params.__dict__, "detector_offset": lock_point, "divider_delay": divider_delay})
    path = corner.folder / "loop_params.json"
    own.save(path)
    found = run_logic(["search", str(path), "--ratio", str(ratio)], corner.folder)
    for name in ("trim_code", "band_code", "after_trim_ps"):
        if name not in found:
            raise SystemExit(f"the logic's search printed no {name}")
    if int(found["band_code"]) != band:
        raise SystemExit(f"the logic's search picked band {int(found['band_code'])}, the loop bench band {band}")
    trim = int(found["trim_code"])
    lateness = (x0_after_fb + lock_point - delays[trim]) % ring_period
    signed = lateness if lateness <= ring_period / 2 else lateness - ring_period
    report(corner.name, f"logic's trim {trim >> 5}/{trim & 31}: injected edge {1e12 * signed:.1f} ps before "
           f"the ring's own by the open-loop tables, {found['after_trim_ps']:.1f} ps by the logic bench")
    return trim, 1e-12 * found["after_trim_ps"], own


def compile_logic(corner, band, trim, icp, ratio):
    """The logic with its reset values loaded and its window counter placed for the
    settled part's sampling cycles, compiled for d_cosim."""
    target = corner.folder / "loop_logic.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/loop_logic.sv")]
    overrides = [f"-Ploop_logic.BAND={band}", f"-Ploop_logic.TRIM={trim}", f"-Ploop_logic.ICP={icp}",
                 f"-Ploop_logic.DIV={ratio}", f"-Ploop_logic.PHASE={SETTLED_PHASE}"]
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", "-o", str(target), *overrides, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed on the logic:\n{done.stdout}{done.stderr}")
    return target


def preset_codes(codes, vdd):
    """Initial levels of the code nets, both sides of their resistors. The bias
    mirrors settle for some 100 ns after a change of icp, so the operating point
    must see the codes that the logic loads rather than the bridges' zeros."""
    levels = []
    for names, value in codes:
        for name, bit in zip(names, bits(value, len(names))):
            levels += [f"v({name})={vdd * bit:g}", f"v({name}_s)={vdd * bit:g}"]
    return [".ic " + " ".join(levels)]


def preset_retimers(trim, vdd):
    """The injector's retiming flops holding inj_en high and the trim, as in a loop
    that has run. ref_clk is high before the first reference edge, so each flop's
    slave follows its master, and Q is node net5 of the kit's cell (the master's
    output is net4, the feedback nodes net6 and net2). Left to the operating
    point, inj_en came out low, and the first cycle had no pulse."""
    levels = []
    for flop, bit in [("xr8", 1)] + [(f"xr{position}", value) for position, value in zip(range(7, -1, -1), bits(trim, 8))]:
        node = f"v(xcore.xinjector.{flop}"
        high, low = f"{vdd * bit:g}", f"{vdd * (1 - bit):g}"
        levels += [f"{node}.net4)={high}", f"{node}.net5)={high}", f"{node}.net6)={low}", f"{node}.net2)={low}"]
    return [".ic " + " ".join(levels)]


def stepped_reference(vdd, delay, edges, step_edge=None, step=0.0):
    """The reference of reference_source for the given number of edges, with edge
    step_edge and every later one step early, through the source resistance."""
    period = 1 / REF_HZ
    points = ["0 0"]
    for index in range(edges):
        rise = delay + index * period - (step if step_edge is not None and index >= step_edge else 0.0)
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd:g}", f"{rise + period / 2:.6e} {vdd:g}",
                   f"{rise + period / 2 + EDGE:.6e} 0"]
    return [f"vref ref_s 0 pwl({' '.join(points)})", f"rref ref_s ref {SOURCE_OHMS}"]


def transistor_params(corner, logic, codes, v_int, v_prop, reference, stop):
    params = corner.includes()
    params += reference
    params += preset_codes(codes, corner.vdd)
    params += preset_retimers(dict((tuple(names), value) for names, value in codes)[tuple(TRIM)], corner.vdd)
    params += [f".param v_int_start = {v_int:.6f}", f".param v_prop_start = {v_prop:.6f}",
               f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=1e-12",
               f".csparam stop_time = {stop:.6e}"]
    return params


def skipped_pulses(ref, pulse_edges):
    """Reference cycles with no injection pulse: the logic's sampling cycles."""
    skipped = []
    for index, (start, stop) in enumerate(zip(ref, ref[1:])):
        if not np.any((pulse_edges > start) & (pulse_edges < stop)):
            skipped.append(index)
    return skipped


def own_edge_errors(ref, pulse_edges, x0_falls, sampling):
    """Static phase error in each sampling cycle, where the switch is held off: the
    ring's own x0 falling edge less the injected edge that the cycle before puts
    one reference period later."""
    period = float(np.median(np.diff(ref)))
    errors = []
    for index in sampling:
        if index < 1 or index + 1 >= len(ref):
            continue
        before = pulse_edges[(pulse_edges > ref[index - 1]) & (pulse_edges < ref[index])]
        if before.size != 1:
            continue
        expected = before[0] + period
        nearest = x0_falls[np.argmin(np.abs(x0_falls - expected))]
        errors.append(float(nearest - expected))
    if not errors:
        raise measure.MeasureError("no sampling cycle with a pulse in the cycle before")
    return errors


def start_drift(errors, lock_point, share):
    """Drift a cycle of fb minus ref that the ring's frequency error gives, from the
    first two cycles of a start at the lock point, and the first error's distance
    from the lock point. The loop takes back share of that distance in the first
    cycle, so that part of the change is not drift."""
    if len(errors) < 2 or not np.all(np.isfinite(errors[:2])):
        raise measure.MeasureError("the start run needs two phase errors")
    if not 0 <= share < 1:
        raise measure.MeasureError(f"a loop that takes back {share} of an error a cycle is no loop")
    placed = float(errors[0] - lock_point)
    return float(errors[1] - errors[0]) + share * placed, placed


def pulse_corrections(errors, sampling):
    """The pulse's own correction at each sampling cycle: the step of fb minus ref
    across the cycle without a pulse, less the step across the cycle before it.
    A ring that drifts by the same amount every cycle, as with no pulse at all,
    gives zero."""
    errors = np.asarray(errors, dtype=float)
    found = []
    for index in sampling:
        if 1 <= index and index + 1 < errors.size:
            found.append(float((errors[index + 1] - errors[index]) - (errors[index] - errors[index - 1])))
    if not found:
        raise measure.MeasureError("no sampling cycle with a cycle on each side")
    if not np.all(np.isfinite(found)):
        raise measure.MeasureError("a phase error around a sampling cycle is not a number")
    return found


def settled_static(static, count=2):
    """The settled static error, the mean over the sampling cycles, and the change
    from the first to the last, which a settled start keeps within a few ps."""
    static = np.asarray(static, dtype=float)
    if static.size < count:
        raise measure.MeasureError(f"{static.size} sampling cycles in the settled part, {count} needed")
    if not np.all(np.isfinite(static)):
        raise measure.MeasureError("a static error is not a number")
    return float(np.mean(static)), float(static[-1] - static[0])


def step_error_pct(transistor, modelled, step):
    """Largest difference of the two phase-error sequences after the step, each taken
    from its own lock point, as a share of the step."""
    count = min(len(transistor), len(modelled))
    if count < TAIL:
        raise measure.MeasureError(f"only {count} cycles to compare with the model")
    difference = np.asarray(transistor[:count]) - np.asarray(modelled[:count])
    return 100 * float(np.max(np.abs(difference))) / abs(step)


def corrected(errors, lock_point, counts, ratio):
    """The two-run form's transistor check: every cycle holds ratio output cycles,
    the first correction moves the error towards the lock point, and the error
    ends no farther from it than it started."""
    offsets = np.asarray(errors) - lock_point
    if len(offsets) < 2:
        raise measure.MeasureError("fewer than two phase errors")
    counted = bool(np.all(np.asarray(counts) == ratio))
    right_sign = np.sign(offsets[1] - offsets[0]) == -np.sign(offsets[0])
    held = abs(offsets[-1]) <= abs(offsets[0])
    return counted and bool(right_sign) and bool(held)


def spe_figure(corner, spe_runs, band):
    """The spe bench's nominal after-trim figure from its own detector run, its table
    and walk, and the logic's search on them."""
    if spe_runs.band != band:
        report(corner.name, f"the spe bench runs in band {spe_runs.band}, the loop in band {band}")
    offset = spe.detector(corner)
    delays, _ = spe.injector_table(corner, spe_runs.free)
    figures = spe.after_trim(corner, offset, spe_runs.divider_delay, delays, spe_runs.sampler)
    report(corner.name, f"spe figure: detector balance {1e12 * offset:.2f} ps, divider delay "
           f"{1e12 * spe_runs.divider_delay:.1f} ps, injector code 0 {1e12 * delays[0]:.1f} ps, after trim "
           f"{figures['after_trim_ps']:.2f} ps")
    return 1e-12 * figures["after_trim_ps"]


def one_cycle_share(params, band, icp, ratio, trim):
    """Share of a small phase error that the model's loop takes back in the first
    cycle at the trim."""
    probe = 10e-12
    resting = model.step_response(params, band, icp, ratio, 1, 0.0, 2, trim=trim)
    stepped = model.step_response(params, band, icp, ratio, 1, probe, 2, trim=trim)
    first, second = stepped[0] - resting[0], stepped[1] - resting[1]
    return float((first - second) / first)


def start_run(corner, logic, codes, v_int, v_prop, ref_delay, lock_point, gain, share, ratio):
    """Two reference cycles of the whole loop from the estimated start. The first
    cycle's drift corrects v_int through the ring's gain, and the first error
    moves the reference, so the next run starts settled."""
    stop = ref_delay + (START_EDGES - 1 + RUN_MARGIN) / REF_HZ
    reference = stepped_reference(corner.vdd, ref_delay, START_EDGES)
    corner.run("loop_transistor", "start", transistor_params(corner, logic, codes, v_int, v_prop, reference, stop))
    wave = spice.read_table(corner.folder / "loop.txt", ["time", "v(ref)", "v(fb)"])
    half = corner.vdd / 2
    errors = measure.phase_errors(measure.crossings(wave["time"], wave["v(ref)"], half, "rise"),
                                  measure.crossings(wave["time"], wave["v(fb)"], half, "rise"))
    drift, placed = start_drift(errors, lock_point, share)
    target = ratio * REF_HZ
    correction = drift * target * REF_HZ / gain

    # A faster ring brings the first fb edge earlier by the same share
    first = ref_delay + lock_point
    moved = ref_delay + placed - first * drift * REF_HZ
    report(corner.name, f"start run: fb minus ref {1e12 * errors[0]:.1f} and {1e12 * errors[1]:.1f} ps, so the ring "
           f"drifts {1e12 * drift:+.2f} ps a cycle ({1e6 * drift * REF_HZ:+.0f} ppm) with the loop taking back "
           f"{share:.3f} of the first error; v_int moves by {1e3 * correction:+.3f} mV and the reference by "
           f"{1e12 * (moved - ref_delay):+.1f} ps")
    return v_int + correction, moved


def injection_curve(part):
    """The injection bench's own curve, with its runs' CPU seconds."""
    bench = model_bench.injection.Bench(part)
    try:
        return model_bench.injection.bench_curve(bench)
    finally:
        part.cpu.update(bench.cpu)


def loop_bench(corner, ratio):
    target = ratio * REF_HZ

    # The spe bench's runs, the injection bench's curve and the model bench's block
    # runs side by side: the same runs as those benches make at this corner, which
    # the run store keeps once. The block runs take the other two's runs from the
    # store, and a model bench that runs beside this one makes the block runs that
    # it reaches first. The injector's delays come from the timing run below.
    if ratio == spe.RATIO:
        spe_runs, _, (params, path) = side_by_side(corner, [
            ("spe", spe.nominal_runs),
            ("injection", injection_curve),
            ("blocks", lambda part: model_bench.measure_params(part, None, ratio))])
        report(corner.name, f"sampler decision point {1e12 * spe_runs.sampler:.2f} ps, walk step "
               f"{1e12 * spe_runs.step:.2f} ps, divider delay {1e12 * spe_runs.divider_delay:.1f} ps in the spe "
               "bench's walk")
    else:
        spe_runs = None
        params, path = model_bench.measure_params(corner, None, ratio)
    band = model.pick_band(params, ratio)
    icp = model.icp_code(ratio, band)
    fit = measured_oscillator(params, band)

    # Settle on the behavioural ring and divider, with the injection's advance a cycle
    advance = float(params.correction(EARLY_TARGET))
    report(corner.name, f"injection advances the ring {1e12 * advance:.2f} ps a cycle at the early target")
    v_int, v_prop, v_prop_edge, drift, lock_point = settle(corner, band, fit, advance, icp, ratio)
    print(f"settle_v_int = {v_int:.4f}")
    print(f"settle_drift_mv = {1e3 * drift:.3f}")

    # Measure the ring, divider and injector timing at the settled controls
    fb, ring_period, gain, x0_after_fb, delays = open_loop_timing(corner, band, icp, ratio, v_int, v_prop)
    params = model.Params(**{**params.__dict__, "injector_delay": [delays[code] for code in range(256)]})
    params.save(path)
    trim, static, own = logic_trim(corner, params, band, ratio, lock_point, x0_after_fb, ring_period, delays)
    print(f"trim_code = {trim}")

    # Set v_int so the ring runs slow by the advance that the trim's static error gives,
    # since the integral path holds exactly that offset once the loop has settled
    advance = float(params.correction(static))
    free_running = target / (1 + advance * REF_HZ)
    correction = (free_running - 1 / ring_period) / gain
    report(corner.name, f"injection advances the ring {1e12 * advance:.2f} ps a cycle at the trim's "
           f"{1e12 * static:.1f} ps; transistor ring runs {1e-6 / ring_period:.2f} MHz at the settled v_int "
           f"against {free_running / 1e6:.2f} MHz wanted, so v_int moves by {1e3 * correction:+.2f} mV")
    v_int += correction

    # The timing deck starts the ring and divider from the same state, so its first
    # fb edge, scaled to the corrected frequency, is where the transistor deck's falls
    logic = compile_logic(corner, band, trim, icp, ratio)
    codes = [(BAND, band), (TRIM, trim), (PUMP, icp), (DIVIDE, ratio), (["loop_en"], 1), (["inj_en"], 1)]
    first = float(fb[0]) / (free_running * ring_period)
    report(corner.name, f"first fb edge expected at {1e9 * first:.3f} ns")
    ref_delay = first - lock_point - EDGE / 2
    if ref_delay < 0.2e-9:
        raise SystemExit(f"first divider edge at {1e9 * first:.3f} ns leaves no room for the reference edge")

    # Correct the start on the transistors themselves, because the loop deck's ring
    # ran some 400 ppm from the timing deck's at the same controls, which would hold
    # the phase some 20 ps off its lock point for the whole run
    share = one_cycle_share(own, band, icp, ratio, trim)
    v_int, ref_delay = start_run(corner, logic, codes, v_int, prop_start(params, v_prop_edge, ref_delay), ref_delay,
                                 lock_point, gain, share, ratio)
    v_prop = prop_start(params, v_prop_edge, ref_delay)

    # Two runs of the whole loop from the settled state, side by side, and the spe
    # figure beside them. The settled run holds two sampling cycles and the edge that
    # closes the second. The step run brings the reference PHASE_STEP early from
    # the edge that closes the first sampling cycle on; up to that edge the two
    # runs are the same run, so the step follows a sampling cycle in both.
    jobs = [("settled", lambda part: loop_run(part, logic, codes, v_int, v_prop, ref_delay, SETTLED_EDGES)),
            ("step", lambda part: loop_run(part, logic, codes, v_int, v_prop, ref_delay, STEP_AT + STEP_CYCLES,
                                           STEP_AT))]
    if spe_runs is not None:
        jobs.append(("spe", lambda part: spe_figure(part, spe_runs, band)))
    settled_run, step_run, *figure = side_by_side(corner, jobs)
    errors, counts, sampling, static_errors = report_loop(corner, ratio, settled_run)
    stepped, step_counts, step_sampling = report_step(corner, step_run)

    # Judge the settled part: its static error, and the pulse's own correction
    settled = [index for index in sampling if index < STEP_EDGE]
    closed, change = settled_static([error for index, error in zip(sampling, static_errors) if index < STEP_EDGE])
    pulses = pulse_corrections(errors, settled)
    own_lock = float(np.mean([errors[index] for index in settled]))
    predicted = float(params.correction(closed))
    report(corner.name, f"settled part: static error {1e12 * closed:.1f} ps, {1e12 * change:+.1f} ps from the first "
           f"sampling cycle to the second; fb minus ref {1e12 * own_lock:.1f} ps at the sampling cycles, "
           f"{1e12 * (errors[settled[-1]] - errors[settled[0]]):+.1f} ps apart; pulse's own correction "
           + " ".join(f"{1e12 * value:.2f}" for value in pulses)
           + f" ps against {1e12 * predicted:.2f} ps that the injection curve gives at the static error")
    print(f"closed_static_ps = {1e12 * closed:.2f}")
    print(f"closed_change_ps = {1e12 * change:.2f}")
    print(f"closed_fb_change_ps = {1e12 * (errors[settled[-1]] - errors[settled[0]]):.2f}")
    print(f"pulse_correction_ps = {1e12 * float(np.mean(pulses)):.2f}")
    print(f"pulse_predicted_ps = {1e12 * predicted:.2f}")
    print(f"cpu_transistor_s = {corner.cpu['start'] + corner.cpu['settled_loop'] + corner.cpu['step_loop']:.1f}")
    print(f"cpu_blocks_s = {sum(value for name, value in corner.cpu.items() if name not in TRANSISTOR_RUNS):.1f}")

    # Compare with the spe bench's nominal figure at N = 8
    if spe_runs is None:
        report(corner.name, f"the spe bench runs at N = {spe.RATIO} alone, so there is no spe figure at N = {ratio}")
    else:
        print(f"spe_after_trim_ps = {1e12 * figure[0]:.2f}")
        print(f"closed_spe_difference_ps = {1e12 * abs(closed - figure[0]):.2f}")

    # Judge lock by the runs: the settling run settled, and the transistors hold
    # the count and correct the step with the right sign
    locked = drift <= SETTLE_DRIFT and corrected(stepped, lock_point, np.append(counts, step_counts), ratio)
    print(f"locked = {int(locked)}")
    compare_model(corner, own, band, icp, ratio, trim, step_response(stepped, errors), 0.0, step_sampling)

    plots = os.environ.get("MAUPIL_PLOTS")
    if plots:
        view = "extracted ring" if "extracted by Magic" in corner.cells else "schematic"
        plot_lock(Path(plots) / f"lock_{corner.name}.png", settled_run, step_run, errors,
                  np.append(errors[:STEP_AT], stepped), f"{view}, {corner.name}")


def step_response(stepped, settled):
    """The step's own response: the step run less the settled run, cycle for cycle
    from the step. The two are the same run up to the step, so the start's own
    settling, which both carry, drops out."""
    stepped = np.asarray(stepped, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if settled.size < STEP_AT + stepped.size:
        raise measure.MeasureError(f"the settled run holds {settled.size} cycles, {STEP_AT + stepped.size} needed "
                                   "to take it from the step run")
    return stepped - settled[STEP_AT:STEP_AT + stepped.size]


def loop_run(part, logic, codes, v_int, v_prop, ref_delay, edges, step_at=None):
    """One run of the whole transistor loop over the given reference edges, the
    reference PHASE_STEP early from edge step_at on, and its waves."""
    stop = ref_delay + (edges - 1 + RUN_MARGIN) / REF_HZ
    reference = stepped_reference(part.vdd, ref_delay, edges, step_at, PHASE_STEP if step_at is not None else 0.0)
    part.run("loop_transistor", "loop", transistor_params(part, logic, codes, v_int, v_prop, reference, stop))
    wave = spice.read_table(part.folder / "loop.txt", LOOP_WAVES)
    half = part.vdd / 2
    time = wave["time"]
    edges_of = {name: measure.crossings(time, wave[f"v({name})"], half, "rise") for name in ("ref", "fb", "clk_out")}
    if edges_of["ref"].size != edges:
        raise measure.MeasureError(f"{edges_of['ref'].size} reference edges in the {part.folder.name} run, "
                                   f"{edges} expected")
    return dict(wave=wave, ref=edges_of["ref"], fb=edges_of["fb"], out=edges_of["clk_out"],
                pulses=measure.crossings(time, wave["v(xcore.pulse)"], half, "rise"),
                x0_falls=measure.crossings(time, wave["v(xcore.x0)"], half, "fall"))


def compare_model(corner, params, band, icp, ratio, trim, errors, lock_point, sampling):
    """The model from the transistor run's step: the same trim, step and cycles
    without a pulse, and the frequency error that its first cycle shows. Both
    sequences are taken from their own lock points, cycle for cycle."""
    ours = np.asarray(errors) - lock_point
    step = float(ours[0])
    if not 0 < step < 0.5 / (ratio * REF_HZ):
        raise measure.MeasureError(f"first phase error {1e12 * step:.1f} ps from the lock point is no step")
    shape = dict(trim=trim, held_off=sampling)
    resting = model.step_response(params, band, icp, ratio, 1, 0.0, 1, trim=trim)[0]
    offset = model.start_offset(params, band, icp, ratio, step, float(ours[1] - ours[0]), **shape)
    modelled = np.asarray(model.step_response(params, band, icp, ratio, 1, step, len(ours), offset=offset,
                                              **shape)) - resting
    report(corner.name, f"step of {1e12 * step:.1f} ps, start {1e6 * offset:+.0f} ppm from the first cycle; "
           "model's phase error by cycle (ps): " + " ".join(f"{1e12 * e:.0f}" for e in modelled))
    print(f"start_offset_ppm = {1e6 * offset:.0f}")
    print(f"step_error_pct = {step_error_pct(ours, modelled, step):.2f}")


def report_loop(corner, ratio, run):
    """The settled run's phase errors, output cycles, sampling cycles and static
    errors, with the spur and power over its last TAIL cycles."""
    wave, ref = run["wave"], run["ref"]
    errors = measure.phase_errors(ref, run["fb"])
    counts = measure.cycle_counts(ref, run["out"])
    sampling = skipped_pulses(ref, run["pulses"])
    report(corner.name, "settled run, phase error by cycle (ps): " + " ".join(f"{1e12 * e:.1f}" for e in errors))
    report(corner.name, "output cycles by reference cycle: " + " ".join(str(c) for c in counts))
    report(corner.name, "cycles without a pulse: " + " ".join(str(index) for index in sampling))
    report(corner.name, f"loop_en {wave['v(loop_en)'][1]:.2f} V and inj_en {wave['v(inj_en)'][1]:.2f} V "
           "at the first time point after start")
    static = own_edge_errors(ref, run["pulses"], run["x0_falls"], sampling)
    report(corner.name, "ring's own edge after the injected one in the sampling cycles (ps): "
           + " ".join(f"{1e12 * e:.1f}" for e in static))
    if len(static) != len(sampling):
        raise measure.MeasureError("a sampling cycle without a pulse in the cycle before")

    # Spur and power over the last TAIL cycles up to the edge that closes the
    # second sampling cycle
    time = wave["time"]
    stop = ref[STEP_EDGE]
    start = stop - TAIL / REF_HZ
    power = measure.mean_power(time, -wave["i(vsupply)"], corner.vdd, start, stop)
    window = time <= stop
    spur = measure.spur_dbc(time[window], wave["v(clk_out)"][window], REF_HZ, ratio, TAIL)
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {1e3 * power:.3f}")
    return errors, counts, sampling, static


def report_step(corner, run):
    """The step run's phase errors from the step on, its output cycles from there,
    and its sampling cycles counted from the step."""
    ref = run["ref"]
    errors = measure.phase_errors(ref, run["fb"])
    counts = measure.cycle_counts(ref, run["out"])
    sampling = skipped_pulses(ref, run["pulses"])
    report(corner.name, "step run, phase error by cycle (ps): " + " ".join(f"{1e12 * e:.1f}" for e in errors))
    report(corner.name, "step run, output cycles by reference cycle: " + " ".join(str(c) for c in counts))
    print(f"phase_error_step_ps = {1e12 * errors[STEP_AT]:.1f}")
    print(f"phase_error_final_ps = {1e12 * errors[-1]:.1f}")
    return errors[STEP_AT:], counts[STEP_AT:], [index - STEP_AT for index in sampling if index >= STEP_AT]


# Bring-up order

def bringup_bench(corner, ratio):
    """The bring-up order at one corner: the loop closed on behavioural stand-ins,
    then the detector, the pumps and the bias swapped to transistors in turn."""
    target = ratio * REF_HZ
    band, rate = pick_band(corner, ratio)
    fit = fit_oscillator(corner, band, rate)
    start = float(np.interp(target, fit[1], fit[0])) - BRINGUP_OFFSET
    steps = [("behavioural", ["pfd", "cp_int", "cp_prop", "bias"]), ("pfd", ["cp_int", "cp_prop", "bias"]),
             ("pumps", ["bias"]), ("bias", [])]
    for name, stand_ins in steps:
        corner.run("loop_settle", name, settling_params(corner, band, fit, start, BRINGUP_CYCLES, ICP, ratio, 0.0, stand_ins))
        wave = spice.read_table(corner.folder / "settle.txt", ["time", "v(ref)", "v(fb)", "v(xcore.v_int)"])
        half = corner.vdd / 2
        ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
        fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
        errors = measure.phase_errors(ref, fb)
        locked = measure.settled(errors, BRINGUP_WINDOW, BRINGUP_SPREAD, BRINGUP_SPREAD)
        report(corner.name, f"{name}: v_int {start:.4f} to {wave['v(xcore.v_int)'][-1]:.4f} V, "
               "last phase errors (ps) " + " ".join(f"{1e12 * e:.0f}" for e in errors[-5:]))
        print(f"{name}_locked = {int(locked)}")
        print(f"{name}_v_int = {wave['v(xcore.v_int)'][-1]:.4f}")


# Plots

def plot_lock(path, settled, step, settled_errors, step_errors, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    for run, errors, label in ((settled, settled_errors, "settled run"), (step, step_errors, "step run")):
        top.plot(1e9 * run["ref"][:len(errors)], 1e12 * np.asarray(errors), marker=".", label=label)
        bottom.plot(1e9 * run["wave"]["time"], run["wave"]["v(xcore.v_int)"], linewidth=0.8, label=label)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Transistor loop, injection on, {name}:\nsettled, and a {1e12 * PHASE_STEP:.0f} ps step "
                  "after the first sampling cycle", fontsize=9)
    top.legend(fontsize=7)
    bottom.set_ylabel("v_int (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)


def main():
    which = "bringup" if os.environ.get("MAUPIL_BRINGUP") == "1" else "loop"
    corner = Corner("loop")

    # Take N from the environment for a run by hand; CI runs the default
    text = os.environ.get("MAUPIL_RATIO", str(RATIO))
    if not text.isdigit() or int(text) not in model.RATIOS:
        raise SystemExit(f"MAUPIL_RATIO must be one of {', '.join(map(str, model.RATIOS))}, not {text!r}")
    ratio = int(text)
    report(corner.name, f"N = {ratio}")
    try:
        {"loop": loop_bench, "bringup": bringup_bench}[which](corner, ratio)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"{which} bench failed: {error}")

    # Report the bench's ngspice CPU time for the README's table
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
