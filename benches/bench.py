#!/usr/bin/env python3
"""Maupil benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import measure, spice  # noqa: E402

REF_HZ = 100e6
RATIO = 8
ICP = 8
SOURCE_OHMS = 200
CODE_OHMS = 1000
EDGE = 50e-12
LOAD = "200f"
CONTROL_LOW = 0.3
CONTROL_HIGH = 0.9
TUNING_POINTS = (0.3, 0.6, 0.9)
TUNING_STOP = 12e-9
TUNING_STOP_SLOW = 20e-9
TUNING_SKIP = 3e-9
TUNING_STEP = 12e-12
LOOP_STEP = 25e-12
PHASE_STEP = 200e-12
EARLY_TARGET = 10e-12
SETTLING_CYCLES = 100
SETTLING_CHECKS = 3
TRANSISTOR_CYCLES = 60
LOCK_WINDOW = 20
BRINGUP_OFFSET = 0.02
BRINGUP_CYCLES = 300
BRINGUP_SPREAD = 20e-12
TIMING_CYCLES = 6


def say(text):
    print(f"[bench] {text}", flush=True)


class Corner:
    """What signoff gives a command bench for one corner or sample."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        except (KeyError, ValueError) as error:
            raise SystemExit(f"bench needs the signoff environment: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")
        self.cells = self.netlist.read_text()
        self.cpu = {}

    def run(self, deck, name):
        say(f"{self.name}: running {name}")
        log, cpu = spice.run(deck, self.folder, name)
        self.cpu[name] = cpu
        say(f"{self.name}: {name} took {cpu:.1f} CPU seconds")
        return log


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_lines(names, value, vdd):
    """Static code inputs, each from a source through a resistance."""
    lines = []
    for name, bit in zip(names, bits(value, len(names))):
        lines.append(f"vcode_{name} {name}_s 0 dc {vdd * bit:g}")
        lines.append(f"rcode_{name} {name}_s {name} {CODE_OHMS}")
    return lines


def ref_lines(vdd, delay):
    """The reference: a clock with real edges through a source resistance."""
    period = 1 / REF_HZ
    width = period / 2 - EDGE
    return [f"vref ref_s 0 pulse(0 {vdd:g} {delay:.6e} {EDGE:g} {EDGE:g} {width:.6e} {period:.6e})",
            f"rref ref_s ref {SOURCE_OHMS}"]


BAND = ["band3", "band2", "band1", "band0"]
TRIM = ["trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
DIVIDE = ["n3", "n2", "n1", "n0"]
PUMP = ["icp3", "icp2", "icp1", "icp0"]

OSC = "xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb vdd 0 maupil_osc"
INJECTOR = ("xinjector ref inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 i_inj n_starve x0 x1 pulse late0 late1 "
            "vdd 0 injector")
# The ring's loads from the injector when it is off: the two sampler flops on x0
# and x1, and the pulse driver holding the pull-down gate low.
SAMPLERS = ["xsample0 late0 late0b 0 x0 vdd vdd 0 sg13g2_dfrbp_1",
            "xsample1 late1 late1b 0 x1 vdd vdd 0 sg13g2_dfrbp_1",
            "rpulse pulse 0 1k"]
BIAS = "xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid vdd 0 bias"
CORE = ("xcore ref clk_out fb late0 late1 n3 n2 n1 n0 band3 band2 band1 band0 "
        "trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 loop_en inj_en vdd 0 maupil_core")


def deck_head(corner, title, core=None, cells=None):
    """Title, models, cells and the core; a run may give the last two in a changed form."""
    paths = []
    for text, default, kind in ((cells, corner.netlist, "cells"), (core, ROOT / "spice/core.spice", "core")):
        if text is None:
            paths.append(default)
        else:
            paths.append(corner.folder / f"{title.split()[0]}_{kind}.spice")
            paths[-1].write_text(text)
    return [f"* Maupil {title}",
            f".include {corner.header}",
            f".include {paths[0]}",
            f".include {paths[1]}",
            "vsupply vdd 0 {vdd}",
            f"xload clk_out 0 cparasitic c={LOAD}"]


def control_head():
    # Go to source stepping early: the references and the pump followers make
    # ngspice's direct and gmin-stepped operating points slow to converge.
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            "option gminsteps=20 noopiter"]


# Open-loop oscillator deck

def tuning_deck(corner, points, title):
    """The oscillator with its loads, one transient per (band, v_int, v_prop)."""
    vdd = corner.vdd
    lines = deck_head(corner, title)
    lines += [OSC, BIAS, "vv_int v_int 0 dc 0.6", "vv_prop v_prop 0 dc 0.6"] + SAMPLERS
    lines += code_lines(BAND, 0, vdd) + code_lines(DIVIDE, RATIO, vdd) + code_lines(PUMP, ICP, vdd)
    lines += [".ic v(x0)=0"]
    lines += control_head()
    for index, (band, v_int, v_prop) in enumerate(points):
        for name, bit in zip(BAND, bits(band, 4)):
            lines.append(f"alter vcode_{name} dc = {vdd * bit:g}")
        lines.append(f"alter vv_int dc = {v_int:g}")
        lines.append(f"alter vv_prop dc = {v_prop:g}")
        # Give the slow half of the bank time for enough cycles at the slow corner
        stop = TUNING_STOP if band < 8 else TUNING_STOP_SLOW
        lines.append(f"tran 5p {stop:g} 0 {TUNING_STEP:g}")
        lines.append(f"wrdata {title}_{index:03d}.txt v(clk_out) v(fb) v(xosc.x2)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tuning(corner, points, title):
    """Output frequency at each point of an open-loop tuning run, and the delay
    from the last rising edge of x2 to each rising edge of fb."""
    corner.run(tuning_deck(corner, points, title), title)
    result = []
    delays = []
    half = corner.vdd / 2
    for index in range(len(points)):
        wave = spice.read_table(corner.folder / f"{title}_{index:03d}.txt", ["time", "v(clk_out)", "v(fb)", "v(xosc.x2)"])
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], half, "rise")
        result.append(measure.frequency(edges[edges > TUNING_SKIP]))
        fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
        x2 = measure.crossings(wave["time"], wave["v(xosc.x2)"], half, "rise")
        fb = fb[fb > TUNING_SKIP]
        before = np.searchsorted(x2, fb) - 1
        delays.append(float(np.mean(fb - x2[before])) if fb.size and np.all(before >= 0) else float("nan"))
    return np.array(result), np.array(delays)


def ring_bench(corner):
    plots = os.environ.get("MAUPIL_PLOTS")
    controls = TUNING_POINTS if plots else (CONTROL_LOW, CONTROL_HIGH)
    points = [(band, v_int, corner.vdd / 2) for band in range(16) for v_int in controls]
    points += [(band, corner.vdd / 2, corner.vdd / 2) for band in (0, 1)]
    measured = tuning(corner, points, "ring")[0] / 1e6
    freq = measured[:-2].reshape(16, len(controls))
    step = 100 * (measured[-2] / measured[-1] - 1)
    low = freq[:, 0]
    high = freq[:, -1]
    for band in range(16):
        say(f"{corner.name}: band {band:2d} " + " ".join(f"{value:7.1f}" for value in freq[band]) + " MHz")
    print(f"f_min_mhz = {measure.worst(low, 'min'):.2f}")
    print(f"f_max_mhz = {measure.worst(high, 'max'):.2f}")
    print(f"overlap_min_pct = {measure.band_overlap_pct(low, high):.2f}")
    print(f"band_width_min_pct = {measure.worst(100 * (high / low - 1), 'min'):.2f}")
    print(f"code0_step_pct = {step:.2f}")
    if plots:
        plot_tuning(Path(plots) / f"tuning_{corner.name}.png", controls, freq, corner.name)


# Pump hold check

def pump_bench(corner):
    vdd = corner.vdd
    lines = deck_head(corner, "pump hold")
    lines += [BIAS,
              "xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int",
              "xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop",
              "xring v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve vdd 0 ring",
              "xw_pulse pulse 0 cparasitic c=2f",
              "rpulse pulse 0 1k",
              "xbuf x1 clk_out vdd 0 buf",
              "xw_x2 x2 0 cparasitic c=3f"]
    lines += code_lines(PUMP, 15, vdd) + code_lines(BAND, 15, vdd)
    for name, value in (("up", 1), ("upb", 0), ("dn", 0), ("dnb", 1), ("loop_en", 0)):
        lines += code_lines([name], value, vdd)
    lines += control_head()
    lines += ["tran 20p 100n 0 50p", "wrdata pump.txt v(v_int) v(v_prop) v(v_mid)", ".endc", ".end"]
    corner.run("\n".join(lines) + "\n", "pump")
    wave = spice.read_table(corner.folder / "pump.txt", ["time", "v(v_int)", "v(v_prop)", "v(v_mid)"])
    last = wave["time"] > wave["time"][-1] - 20e-9
    offsets = [1e3 * np.max(np.abs(wave[node][last] - wave["v(v_mid)"][last])) for node in ("v(v_int)", "v(v_prop)")]
    print(f"hold_int_mv = {offsets[0]:.3f}")
    print(f"hold_prop_mv = {offsets[1]:.3f}")
    print(f"hold_mv = {measure.worst(offsets, 'max'):.3f}")


# Loop bench

def pick_band(corner, target):
    """Binary search over the band code at v_mid, then the nearer of the two
    codes around the target, as the band search does."""
    measured = {}

    def rate(band):
        if band not in measured:
            measured[band] = tuning(corner, [(band, corner.vdd / 2, corner.vdd / 2)], f"band{band:02d}")[0][0]
        return measured[band]

    low, high = 0, 15
    for _ in range(4):
        middle = (low + high) // 2
        if rate(middle) > target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
    band = min(candidates, key=lambda code: abs(rate(code) - target))
    say(f"{corner.name}: band {band} runs at {rate(band) / 1e6:.1f} MHz at v_mid")
    return band


def fit_oscillator(corner, band):
    """Tuning of the chosen band against v_int, and the proportional gain, for the
    behavioural ring."""
    v_mid = corner.vdd / 2
    controls = np.linspace(0.2, 1.0, 5)
    step = 0.1
    points = [(band, v, v_mid) for v in controls] + [(band, v_mid, v_mid - step), (band, v_mid, v_mid + step)]
    freq, delays = tuning(corner, points, "fit")
    curve = freq[:len(controls)]
    delay = delays[int(np.argmin(np.abs(controls - v_mid)))]
    if not np.isfinite(delay):
        raise SystemExit("no divider edge in the tuning run at v_mid")
    if np.any(np.diff(curve) <= 0):
        raise SystemExit("the ring's tuning is not monotonic in v_int")
    k_int = np.interp(v_mid, controls[:-1] + np.diff(controls) / 2, np.diff(curve) / np.diff(controls))
    k_prop = (freq[-1] - freq[-2]) / (2 * step)
    say(f"{corner.name}: K_int {k_int / 1e6:.0f} MHz/V, K_prop {k_prop / 1e6:.0f} MHz/V at v_mid, "
        f"divider delay {1e12 * delay:.0f} ps from x2 rising")
    return controls, curve, k_int, k_prop, delay


def settling_deck(corner, band, controls, curve, k_int, k_prop, delay, start, title="settle", behavioural=(),
                  cycles=SETTLING_CYCLES):
    """The core with the behavioural ring and divider in place of maupil_osc, and
    the blocks named in behavioural replaced by their bring-up stand-ins. The
    injector is always a stand-in here, because the behavioural ring takes no
    injection, and the stand-in keeps the injector's loads on the bias and ref."""
    vdd = corner.vdd
    osc = spice.fill((ROOT / "behav/osc.spice").read_text(), kratio=f"{k_prop / k_int:.6f}", vmid=f"{vdd / 2:g}",
                     control=" ".join(f"{v:.4f}" for v in controls),
                     frequency=" ".join(f"{f:.6e}" for f in curve), ratio=RATIO, high_cycles=RATIO // 2,
                     delay=f"{delay:.4e}", vdd=f"{vdd:g}")
    core = spice.without_subckts((ROOT / "spice/core.spice").read_text(), ["maupil_osc"]) + osc
    stand_ins = ["injector", *behavioural]
    cells = spice.without_subckts(corner.cells, stand_ins)
    cells += "".join((ROOT / f"behav/{name}.spice").read_text() for name in stand_ins)
    lines = deck_head(corner, f"{title} run with behavioural ring and divider", core=core, cells=cells)
    lines += [CORE] + ref_lines(vdd, 1e-9)
    lines += code_lines(BAND, band, vdd) + code_lines(TRIM, 0, vdd) + code_lines(DIVIDE, RATIO, vdd)
    lines += code_lines(PUMP, ICP, vdd) + code_lines(["loop_en"], 1, vdd) + code_lines(["inj_en"], 0, vdd)
    lines += [f".ic v(xcore.v_int)={start:.6f} v(xcore.v_prop)={vdd / 2:g}"]
    stop = cycles / REF_HZ
    lines += control_head()
    lines += [f"tran 50p {stop:.6e} 0 200p",
              f"wrdata {title}.txt v(xcore.v_int) v(xcore.v_prop) v(ref) v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle(corner, band, controls, curve, k_int, k_prop, delay):
    """Settling run: transistor detector, pumps and bias around the behavioural
    ring and divider, from the v_int that the fit puts at the target. Returns the
    settled v_int and v_prop."""
    start = float(np.interp(RATIO * REF_HZ, curve, controls))
    corner.run(settling_deck(corner, band, controls, curve, k_int, k_prop, delay, start), "settle")
    wave = spice.read_table(corner.folder / "settle.txt", ["time", "v(xcore.v_int)", "v(xcore.v_prop)"])
    time = wave["time"]
    period = 1 / REF_HZ
    ends = [time[-1] - k * 20 * period for k in range(SETTLING_CHECKS + 1)]
    means = [measure.average(time, wave["v(xcore.v_int)"], start, stop) for stop, start in zip(ends, ends[1:])]
    drift = max(means) - min(means)
    say(f"{corner.name}: settle run v_int {means[0]:.4f} V, drift {1e3 * drift:.3f} mV over the last {SETTLING_CHECKS * 20} cycles")
    v_prop = measure.average(time, wave["v(xcore.v_prop)"], time[-1] - period, time[-1])
    return means[0], v_prop, drift


def step_source(name, node, before, after, at, resistance=None):
    """A level that changes once, with a real edge, optionally through a resistance."""
    end = node if resistance is None else f"{node}_s"
    if at <= 0:
        lines = [f"v{name} {end} 0 dc {after:g}"]
    else:
        lines = [f"v{name} {end} 0 pwl(0 {before:g} {at:.6e} {before:g} {at + EDGE:.6e} {after:g})"]
    if resistance is not None:
        lines.append(f"r{name} {end} {node} {resistance}")
    return lines


def timing_deck(corner, band, v_int, v_prop, schedule, title, inject_from):
    """The ring, divider and injector at fixed controls, the reference running and
    the trim stepped once a reference cycle a quarter period before the falling
    edge. From cycle inject_from the injection is on and the ring is moved to its
    slowest band, which only loads the pulse, so the run takes fewer time points."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    change = 1e-9 + inject_from * period - 3 * period / 4
    lines = deck_head(corner, title)
    lines += [OSC, INJECTOR, BIAS]
    lines += step_source("v_int", "v_int", v_int, CONTROL_LOW, change)
    lines += [f"vv_prop v_prop 0 dc {v_prop:.6f}"]
    lines += ref_lines(vdd, 1e-9)
    lines += code_lines(DIVIDE, RATIO, vdd) + code_lines(PUMP, ICP, vdd)
    for name, bit in zip(BAND, bits(band, 4)):
        lines += step_source(f"code_{name}", name, vdd * bit, vdd, change, CODE_OHMS)
    for position, name in enumerate(TRIM):
        points = [f"0 {vdd * bits(schedule[0], 8)[position]:g}"]
        for cycle, code in enumerate(schedule[1:], start=1):
            at = 1e-9 + cycle * period - 3 * period / 4
            points.append(f"{at:.6e} {vdd * bits(schedule[cycle - 1], 8)[position]:g}")
            points.append(f"{at + EDGE:.6e} {vdd * bits(code, 8)[position]:g}")
        lines.append(f"vcode_{name} {name}_s 0 pwl({' '.join(points)})")
        lines.append(f"rcode_{name} {name}_s {name} {CODE_OHMS}")
    lines += step_source("code_inj_en", "inj_en", 0, vdd, change, CODE_OHMS)
    lines += [".ic v(x0)=0 v(fb)={vdd}"]
    stop = 1e-9 + len(schedule) * period
    lines += control_head()
    lines += [f"tran 5p {stop:.6e} 0 {LOOP_STEP:g}",
              f"wrdata {title}.txt v(ref) v(fb) v(x0) v(pulse)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values) / period
    return (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period) % period


def open_loop_timing(corner, band, v_int, v_prop):
    """Ring and divider timing with injection off, then the injector delay for
    each coarse code and for each fine bit alone."""
    probes = [coarse << 5 for coarse in range(8)] + [1 << bit for bit in range(5)]
    schedule = [0] * TIMING_CYCLES + probes
    corner.run(timing_deck(corner, band, v_int, v_prop, schedule, "timing", TIMING_CYCLES), "timing")
    wave = spice.read_table(corner.folder / "timing.txt", ["time", "v(ref)", "v(fb)", "v(x0)", "v(pulse)"])
    half = corner.vdd / 2
    time = wave["time"]
    period = 1 / REF_HZ
    fb = measure.crossings(time, wave["v(fb)"], half, "rise")
    x0 = measure.crossings(time, wave["v(x0)"], half, "fall")
    ref = measure.crossings(time, wave["v(ref)"], half, "rise")
    quiet = 1e-9 + TIMING_CYCLES * period - 3 * period / 4
    x0_quiet = x0[(x0 > 2e-9) & (x0 < quiet)]
    ring_period = 1 / measure.frequency(x0_quiet)
    offsets = []
    for edge in fb[(fb > 3e-9) & (fb < quiet - 2e-9)]:
        following = x0_quiet[x0_quiet > edge]
        if following.size:
            offsets.append((following[0] - edge) % ring_period)
    if len(offsets) < 2:
        raise SystemExit("too few divider edges in the open-loop run")
    x0_after_fb = circular_mean(offsets, ring_period)
    say(f"{corner.name}: open loop {1e-6 / ring_period:.2f} MHz, first fb edge at {1e9 * fb[0]:.3f} ns, "
        f"x0 falls {1e12 * x0_after_fb:.1f} ps after each fb edge (mod T)")
    measured = injector_delays(time, wave, ref, half, TIMING_CYCLES, probes)
    return fb, ring_period, x0_after_fb, trim_table(measured)


def trim_table(measured):
    """Delay of every trim code from the coarse codes and the lone fine bits, taking
    the fine bits' steps as adding up."""
    steps = [measured[1 << bit] - measured[0] for bit in range(5)]
    return {coarse << 5 | fine: measured[coarse << 5] + sum(step for bit, step in enumerate(steps) if fine >> bit & 1)
            for coarse in range(8) for fine in range(32)}


def injector_delays(time, wave, ref, half, first_cycle, codes):
    pulse = measure.crossings(time, wave["v(pulse)"], half, "rise")
    delays = {}
    for offset, code in enumerate(codes):
        start = ref[first_cycle + offset]
        found = pulse[(pulse > start) & (pulse < start + 1 / REF_HZ / 2)]
        if found.size != 1:
            raise SystemExit(f"trim code {code}: {found.size} pulses in its reference cycle")
        delays[code] = found[0] - start
    return delays


def choose_trim(delays, ring_period, x0_after_fb):
    """The code whose injected edge lands EARLY_TARGET before the ring's own x0
    falling edge, taking fb aligned with ref at lock."""
    best = None
    for code, delay in delays.items():
        lateness = (x0_after_fb - EARLY_TARGET - delay) % ring_period
        error = min(lateness, ring_period - lateness)
        signed = lateness if lateness <= ring_period / 2 else lateness - ring_period
        if best is None or error < best[1]:
            best = (code, error, signed)
    return best


def transistor_deck(corner, band, trim, v_int, v_prop, ref_delay, cycles):
    vdd = corner.vdd
    lines = deck_head(corner, "transistor loop")
    lines += [CORE] + ref_lines(vdd, ref_delay)
    lines += code_lines(BAND, band, vdd) + code_lines(TRIM, trim, vdd) + code_lines(DIVIDE, RATIO, vdd)
    lines += code_lines(PUMP, ICP, vdd) + code_lines(["loop_en"], 1, vdd) + code_lines(["inj_en"], 1, vdd)
    lines += [f".ic v(xcore.v_int)={v_int:.6f} v(xcore.v_prop)={v_prop:.6f} v(xcore.x0)=0 v(fb)={vdd}"]
    stop = ref_delay + cycles / REF_HZ
    lines += control_head()
    lines += [f"tran 5p {stop:.6e} 0 {LOOP_STEP:g}",
              "wrdata loop.txt v(ref) v(fb) v(clk_out) i(vsupply) v(xcore.v_int) v(xcore.v_prop) v(xcore.pulse)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_bench(corner):
    target = RATIO * REF_HZ
    band = pick_band(corner, target)
    controls, curve, k_int, k_prop, delay = fit_oscillator(corner, band)

    # Settle on the behavioural ring and divider
    v_int, v_prop, drift = settle(corner, band, controls, curve, k_int, k_prop, delay)
    print(f"settle_v_int = {v_int:.4f}")
    print(f"settle_drift_mv = {1e3 * drift:.3f}")

    # Measure the ring, divider and injector timing at the settled controls
    fb, ring_period, x0_after_fb, delays = open_loop_timing(corner, band, v_int, v_prop)
    correction = (target - 1 / ring_period) / k_int
    say(f"{corner.name}: transistor ring is {1e2 * (ring_period * target - 1):+.3f}% slow at the settled v_int, "
        f"so v_int moves by {1e3 * correction:+.2f} mV")
    v_int += correction
    trim, _, signed = choose_trim(delays, ring_period, x0_after_fb)
    say(f"{corner.name}: trim {trim >> 5}/{trim & 31}, injected edge {1e12 * (signed + EARLY_TARGET):.1f} ps before the ring's own")
    print(f"trim_code = {trim}")

    # Run the whole loop on transistors from the settled state, reference early by PHASE_STEP
    ref_delay = fb[0] - PHASE_STEP - EDGE / 2
    if ref_delay < 0.2e-9:
        raise SystemExit(f"first divider edge at {1e9 * fb[0]:.3f} ns leaves no room for the reference edge")
    corner.run(transistor_deck(corner, band, trim, v_int, v_prop, ref_delay, TRANSISTOR_CYCLES), "loop")
    report_loop(corner)


def bringup_bench(corner):
    """The bring-up order at one corner: the loop closed on behavioural stand-ins,
    then the detector, the pumps and the bias swapped to transistors in turn. The
    last step is the loop bench's settling run, and the loop bench goes on to the
    whole transistor loop."""
    target = RATIO * REF_HZ
    band = pick_band(corner, target)
    controls, curve, k_int, k_prop, delay = fit_oscillator(corner, band)
    start = float(np.interp(target, curve, controls)) - BRINGUP_OFFSET
    steps = [("behavioural", ["pfd", "cp_int", "cp_prop", "bias"]), ("pfd", ["cp_int", "cp_prop", "bias"]),
             ("pumps", ["bias"]), ("bias", [])]
    for name, stand_ins in steps:
        deck = settling_deck(corner, band, controls, curve, k_int, k_prop, delay, start, name, stand_ins, BRINGUP_CYCLES)
        corner.run(deck, name)
        wave = spice.read_table(corner.folder / f"{name}.txt", ["time", "v(ref)", "v(fb)", "v(xcore.v_int)"])
        half = corner.vdd / 2
        ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
        fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
        errors = measure.phase_errors(ref, fb)
        locked = measure.settled(errors, LOCK_WINDOW, BRINGUP_SPREAD, BRINGUP_SPREAD)
        say(f"{corner.name}: {name}: v_int {start:.4f} to {wave['v(xcore.v_int)'][-1]:.4f} V, "
            f"last phase errors (ps) " + " ".join(f"{1e12 * e:.0f}" for e in errors[-5:]))
        print(f"{name}_locked = {int(locked)}")
        print(f"{name}_v_int = {wave['v(xcore.v_int)'][-1]:.4f}")


def report_loop(corner):
    names = ["time", "v(ref)", "v(fb)", "v(clk_out)", "i(vsupply)", "v(xcore.v_int)"]
    wave = spice.read_table(corner.folder / "loop.txt", names)
    half = corner.vdd / 2
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ref)"], half, "rise")
    fb = measure.crossings(time, wave["v(fb)"], half, "rise")
    out = measure.crossings(time, wave["v(clk_out)"], half, "rise")
    errors = measure.phase_errors(ref, fb)
    counts = measure.cycle_counts(ref, out)
    locked = measure.lock_decision(ref, out, fb, RATIO, LOCK_WINDOW)
    say(f"{corner.name}: phase error by cycle (ps): " + " ".join(f"{1e12 * e:.0f}" for e in errors))
    say(f"{corner.name}: output cycles by reference cycle: " + " ".join(str(c) for c in counts))
    stop = ref[-1]
    start = stop - LOCK_WINDOW / REF_HZ
    power = measure.mean_power(time, -wave["i(vsupply)"], corner.vdd, start, stop)
    window = time <= stop
    spur = measure.spur_dbc(time[window], wave["v(clk_out)"][window], REF_HZ, RATIO, LOCK_WINDOW)
    print(f"locked = {int(locked)}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {1e3 * power:.3f}")
    print(f"phase_error_first_ps = {1e12 * errors[0]:.1f}")
    final = np.mean(errors[-LOCK_WINDOW:])
    print(f"phase_error_final_ps = {1e12 * final:.1f}")
    print(f"correction_per_cycle = {measure.correction_per_cycle(errors, final):.3f}")
    print(f"cpu_transistor_s = {corner.cpu['loop']:.1f}")
    print(f"cpu_blocks_s = {sum(v for k, v in corner.cpu.items() if k != 'loop'):.1f}")
    plots = os.environ.get("MAUPIL_PLOTS")
    if plots:
        plot_lock(Path(plots) / f"lock_{corner.name}.png", ref, errors, time, wave["v(xcore.v_int)"], corner.name)


# Plots

def plot_tuning(path, controls, freq, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(freq.shape[0]):
        axes.plot(controls, freq[band], marker=".", linewidth=1)
    axes.axhspan(600, 1000, color="0.9")
    axes.set_xlabel("v_int (V)")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_title(f"Ring tuning, 16 bands, schematic, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def plot_lock(path, ref, errors, time, v_int, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(1e9 * ref, 1e12 * errors, marker=".")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Transistor loop, 200 ps step, injection on, schematic, {name}", fontsize=9)
    bottom.plot(1e9 * time, v_int, linewidth=0.8)
    bottom.set_ylabel("v_int (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Maupil benches, run by signoff")
    parser.add_argument("bench", choices=["ring", "pump", "loop"])
    which = parser.parse_args().bench

    # The bring-up order reuses the loop bench's cells and runs only under make bringup
    if which == "loop" and os.environ.get("MAUPIL_BRINGUP") == "1":
        which = "bringup"
    corner = Corner()
    try:
        {"ring": ring_bench, "pump": pump_bench, "loop": loop_bench, "bringup": bringup_bench}[which](corner)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"{which} bench failed: {error}")

    # Report the bench's ngspice CPU time for the README's table
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
