#!/usr/bin/env python3
"""Maupil injection bench"""

import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import BAND, CODE_OHMS, DIVIDE, EDGE, PUMP, TRIM, Corner, bits  # noqa: E402
from maupil import measure, spice  # noqa: E402

DECK = ROOT / "benches/injection.cir"
TARGET_HZ = 800e6
RATIO = 8
ICP = 8
REF_PERIOD = 10e-9
REF_DELAY = 1e-9
STEP = 25e-12
SETTLE = 3e-9
FREE_STOP = 10e-9
GAIN_STEP = 0.05
# Trim codes of the retiming run, one a reference cycle: full swings, then the
# coarse and fine hand-overs at both ends of a fine range
TRIM_SCHEDULE = (0, 0, 255, 0, 63, 64, 32, 31, 0)
BASE_TRIM = 0
CHANGE_AFTER_FALL = 100e-12
FIRST_ERROR = -70e-12
ERROR_STEP = 30e-12
PULSES = 7
RING_CYCLES_PER_PULSE = 6
SKIP_EDGES = 2
LATE_WINDOW = (0.0, 80e-12)
EARLY_WINDOW = (-80e-12, 0.0)


def say(text):
    print(f"[injection] {text}", flush=True)


# Measurements

def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def ring_phase(edges, period):
    """Circular mean of like edges modulo the period, in [0, period)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise measure.MeasureError("fewer than two ring edges to take a phase from")
    angle = 2 * np.pi * edges / period
    return float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period) % period


def injection_pairs(falls, pulses, period, skip=SKIP_EDGES):
    """For each injected edge, the ring's own falling edge of x0 minus the injected
    edge (positive when the ring is late), and the advance of the ring's later
    edges that the pulse gave. The ring's own phase comes from its edges between
    the previous pulse and this one, and the advanced phase from the edges after
    this pulse, each group leaving out the first skip edges after a pulse."""
    falls = np.asarray(falls, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size < 1:
        raise measure.MeasureError("no injected edges")
    if np.any(np.diff(pulses) <= 0):
        raise measure.MeasureError("injected edges out of order")
    pairs = []
    for index, pulse in enumerate(pulses):
        start = pulses[index - 1] + (skip + 0.5) * period if index else falls[0] - period / 2
        stop = pulses[index + 1] - period / 2 if index + 1 < pulses.size else np.inf
        before = falls[(falls > start) & (falls < pulse - period / 2)]
        after = falls[(falls > pulse + (skip - 0.5) * period) & (falls < stop)]
        if before.size < 2 or after.size < 2:
            raise measure.MeasureError(f"too few ring edges around injected edge {index}")
        own = ring_phase(before, period)
        error = float(wrap(own - pulse, period))
        correction = float(wrap(own - ring_phase(after, period), period))
        pairs.append([error, correction])
    return pairs


def slope(pairs, window):
    """Straight-line fit of correction against error over the pairs whose error lies
    in window: the small-signal share of the error removed a pulse, and the
    correction at zero error."""
    low, high = window
    chosen = [(error, correction) for error, correction in pairs if low <= error <= high]
    if len(chosen) < 3:
        raise measure.MeasureError(f"fewer than three points with an error from {1e12 * low:.0f} to {1e12 * high:.0f} ps")
    errors, corrections = np.array(chosen).T
    if np.ptp(errors) < 20e-12:
        raise measure.MeasureError("the errors in the window span less than 20 ps")
    gain, offset = np.polyfit(errors, corrections, 1)
    return float(gain), float(offset)


def pulses_per_cycle(time, pulse, ref_rises, vdd):
    """Pulses that reach 0.1 vdd and pulses that reach 0.9 vdd in each reference
    cycle. A clean cycle has exactly one of each; a runt shows as a low count
    above the high one, and a double pulse as two."""
    low = measure.crossings(time, pulse, 0.1 * vdd, "rise")
    high = measure.crossings(time, pulse, 0.9 * vdd, "rise")
    bounds = np.append(np.asarray(ref_rises, dtype=float), np.inf)
    counts = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        counts.append((int(np.sum((low >= start) & (low < stop))), int(np.sum((high >= start) & (high < stop)))))
    return counts


def bad_cycles(counts):
    return sum(1 for low, high in counts if low != 1 or high != 1)


def probe_delays(ref_rises, pulses, schedule, ref_period):
    """Delay from each reference edge to its pulse, by the code of its cycle. The
    first cycle only retimes the enable and is left out."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if ref_rises.size < len(schedule):
        raise measure.MeasureError(f"{ref_rises.size} reference edges, {len(schedule)} expected")
    delays = {}
    for cycle in range(1, len(schedule)):
        found = pulses[(pulses > ref_rises[cycle]) & (pulses < ref_rises[cycle] + ref_period / 2)]
        if found.size != 1:
            raise measure.MeasureError(f"trim code {schedule[cycle]}: {found.size} pulses in its reference cycle")
        delays[schedule[cycle]] = float(found[0] - ref_rises[cycle])
    return delays


def free_falls(falls, pulses, skip=SETTLE):
    """The ring's falling edges after skip and half a period ahead of the first pulse."""
    falls = np.asarray(falls, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size == 0:
        raise measure.MeasureError("no injected pulse")
    early = falls[(falls > skip) & (falls < pulses[0])]
    if early.size < 3:
        raise measure.MeasureError(f"{early.size} ring edges ahead of the first pulse")
    period = float(np.mean(np.diff(early)))
    return early[early < pulses[0] - period / 2]


def sweep_period(falls, pulses, period, skip=SKIP_EDGES):
    """Mean period of the ring's edges between pulses, from the first pulse on,
    leaving out the first skip edges after each pulse."""
    falls = np.asarray(falls, dtype=float)
    bounds = np.append(np.asarray(pulses, dtype=float), np.inf)
    steps = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        group = falls[(falls > start + (skip - 0.5) * period) & (falls < stop - period / 2)]
        steps.extend(np.diff(group))
    if len(steps) < 3:
        raise measure.MeasureError(f"{len(steps)} ring periods clear of the pulses, three or more needed")
    return float(np.mean(steps))


def next_edge(falls, period, after):
    """The first edge after a time, from the phase of like edges a period apart."""
    phase = ring_phase(falls, period)
    return after + (phase - after) % period


# Decks

def code_lines(names, values, vdd):
    lines = []
    for name, value in zip(names, values):
        lines.append(f"vcode_{name} {name}_s 0 dc {vdd * value:g}")
        lines.append(f"rcode_{name} {name}_s {name} {CODE_OHMS}")
    return lines


def trim_lines(schedule, vdd, ref_delay, ref_period, change=CHANGE_AFTER_FALL):
    """Trim codes, each changed at change after the falling edge of ref ahead of its cycle."""
    lines = []
    for position, name in enumerate(TRIM):
        points = [f"0 {vdd * bits(schedule[0], 8)[position]:g}"]
        for cycle in range(1, len(schedule)):
            at = ref_delay + (cycle - 0.5) * ref_period + change
            points.append(f"{at:.6e} {vdd * bits(schedule[cycle - 1], 8)[position]:g}")
            points.append(f"{at + EDGE:.6e} {vdd * bits(schedule[cycle], 8)[position]:g}")
        lines.append(f"vcode_{name} {name}_s 0 pwl({' '.join(points)})")
        lines.append(f"rcode_{name} {name}_s {name} {CODE_OHMS}")
    return lines


def run_deck(corner, name, band, control_int=None, control_prop=None, inject=False, enable=False,
             schedule=(BASE_TRIM,), ref_delay=REF_DELAY, ref_period=REF_PERIOD, stop=FREE_STOP,
             change=CHANGE_AFTER_FALL):
    """Write the parameter file, run the deck once and read its waves."""
    vdd = corner.vdd
    v_mid = vdd / 2
    control_int = v_mid if control_int is None else control_int
    control_prop = v_mid if control_prop is None else control_prop
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* injection bench parameters",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'spice/core.spice'}",
             f".param link_ohms={'1m' if inject else '1e12'} hold_ohms={'1e12' if inject else '1m'}",
             f".param control_int={control_int:.6f} control_prop={control_prop:.6f}",
             f".param ref_delay={ref_delay:.6e} ref_period={ref_period:.6e}"]
    lines += code_lines(BAND, bits(band, 4), vdd) + code_lines(DIVIDE, bits(RATIO, 4), vdd)
    lines += code_lines(PUMP, bits(ICP, 4), vdd) + code_lines(["inj_en"], [int(enable)], vdd)
    lines += trim_lines(list(schedule), vdd, ref_delay, ref_period, change)
    lines += [f".csparam stop_time={stop:.6e} max_step={STEP:g}"]
    (folder / "injection_params.spice").write_text("\n".join(lines) + "\n")
    shutil.copyfile(DECK, folder / "injection.cir")
    _, cpu = spice.run((folder / "injection.cir").read_text(), folder, name)
    wave = spice.read_table(folder / "injection.txt", ["time", "v(ref)", "v(pulse)", "v(x0)"])
    (folder / "injection.txt").rename(folder / f"{name}.txt")
    return wave, cpu


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def run(self, name, **kwargs):
        wave, cpu = run_deck(self.corner, name, **kwargs)
        self.cpu[name] = cpu
        say(f"{name} took {cpu:.1f} CPU seconds")
        return wave

    def falls(self, wave):
        return measure.crossings(wave["time"], wave["v(x0)"], self.corner.vdd / 2, "fall")

    def frequency(self, band, control_int=None, control_prop=None, name=None):
        # Hold ref low, so the injector stays still and the run is short
        wave = self.run(name or f"free_band{band:02d}", band=band, control_int=control_int, control_prop=control_prop,
                        ref_delay=1.0)
        falls = self.falls(wave)
        return measure.frequency(falls[falls > SETTLE])

    def pick_band(self):
        """Binary search for the band nearest the target at v_mid, as the band search does."""
        rates = {}

        def rate(band):
            if band not in rates:
                rates[band] = self.frequency(band)
            return rates[band]

        low, high = 0, 15
        while low < high:
            middle = (low + high) // 2
            if rate(middle) > TARGET_HZ:
                low = middle + 1
            else:
                high = middle
        band = min((code for code in (low - 1, low) if 0 <= code <= 15), key=lambda code: abs(rate(code) - TARGET_HZ))
        return band, rate(band)

    def gains(self, band):
        v_mid = self.corner.vdd / 2
        rates = [self.frequency(band, control_int=v_mid + sign * GAIN_STEP, name=f"gain_int{index}")
                 for index, sign in enumerate((-1, 1))]
        k_int = (rates[1] - rates[0]) / (2 * GAIN_STEP)
        rates = [self.frequency(band, control_prop=v_mid + sign * GAIN_STEP, name=f"gain_prop{index}")
                 for index, sign in enumerate((-1, 1))]
        k_prop = (rates[1] - rates[0]) / (2 * GAIN_STEP)
        return k_int, k_prop

    def retiming(self, band):
        """Free ring with the injector running and the switch open, the trim stepped
        every cycle: the ring's period and phase, the injector's delay and pulse
        width at the base code, and the count of unclean pulses."""
        vdd = self.corner.vdd
        stop = REF_DELAY + len(TRIM_SCHEDULE) * REF_PERIOD
        wave = self.run("retime", band=band, enable=True, schedule=TRIM_SCHEDULE, stop=stop)
        time = wave["time"]
        falls = self.falls(wave)
        falls = falls[falls > SETTLE]
        period = 1 / measure.frequency(falls)
        ref_rises = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
        counts = pulses_per_cycle(time, wave["v(pulse)"], ref_rises, vdd)
        say("pulses by cycle (to 0.1 and 0.9 vdd): " + " ".join(f"{low}/{high}" for low, high in counts))

        # Skip the first cycle, in which the enable is only being retimed
        counts = counts[1:]
        rises = measure.crossings(time, wave["v(pulse)"], vdd / 2, "rise")
        drops = measure.crossings(time, wave["v(pulse)"], vdd / 2, "fall")
        last = rises[rises > ref_rises[-1]]
        if last.size != 1:
            raise measure.MeasureError("no single pulse in the last reference cycle")
        delay = last[0] - (REF_DELAY + (len(TRIM_SCHEDULE) - 1) * REF_PERIOD)
        ends = drops[drops > last[0]]
        if ends.size == 0:
            raise measure.MeasureError("the last pulse does not end")
        width = ends[0] - last[0]
        return period, falls, delay, width, bad_cycles(counts)

    def trim_delays(self, band, probes):
        """Injected ring with the trim stepped once a reference cycle: the delay from
        ref rising to the pulse at each probed code, the ring's own falling edges of
        x0 ahead of the first pulse, and the lag of ref behind its source."""
        vdd = self.corner.vdd
        schedule = (BASE_TRIM, *probes)
        stop = REF_DELAY + len(schedule) * REF_PERIOD
        wave = self.run("trims", band=band, inject=True, enable=True, schedule=schedule, stop=stop,
                        change=-REF_PERIOD / 4)
        ref_rises = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
        pulses = measure.crossings(wave["time"], wave["v(pulse)"], vdd / 2, "rise")
        if ref_rises.size < 2:
            raise measure.MeasureError("fewer than two reference edges in the trim run")
        lag = float(ref_rises[1] - (REF_DELAY + REF_PERIOD))
        return probe_delays(ref_rises, pulses, schedule, REF_PERIOD), free_falls(self.falls(wave), pulses), lag

    def sweep(self, band, period, falls, delay):
        """Pulses placed so the ring's error starts near FIRST_ERROR and grows by
        about ERROR_STEP a pulse, less each pulse's own correction."""
        ref_period = RING_CYCLES_PER_PULSE * period - ERROR_STEP
        # The first reference edge only retimes the enable and makes no pulse
        own = next_edge(falls, period, 4e-9 + ref_period)
        first_pulse = own - FIRST_ERROR
        ref_delay = first_pulse - delay - ref_period
        stop = first_pulse + (PULSES - 1) * ref_period + (RING_CYCLES_PER_PULSE - 0.5) * period
        wave = self.run("sweep", band=band, inject=True, enable=True, ref_delay=ref_delay, ref_period=ref_period,
                        stop=stop)
        pulses = measure.crossings(wave["time"], wave["v(pulse)"], self.corner.vdd / 2, "rise")
        if pulses.size != PULSES:
            raise measure.MeasureError(f"{pulses.size} injected pulses in the sweep, {PULSES} expected")

        # Take the ring's period from the sweep itself. The reference edges move it
        # by a few tenths of a picosecond, and an error of that size offsets every
        # correction by a picosecond or two.
        falls = self.falls(wave)
        return injection_pairs(falls, pulses, sweep_period(falls, pulses, period))


def beta_curve(bench, band, falls, delay):
    """Correction against the ring's error for one injected pulse, on transistors,
    from the free ring's falling edges of x0 and the delay from the reference
    source to the pulse at the base code: [[error_s, correction_s], ...], sorted by
    error."""
    falls = np.asarray(falls, dtype=float)
    period = 1 / measure.frequency(falls)
    return sorted(bench.sweep(band, period, falls, delay))


def main():
    corner = Corner("injection")
    bench = Bench(corner)
    try:
        band, rate = bench.pick_band()
        say(f"{corner.name}: band {band} runs at {rate / 1e6:.1f} MHz at v_mid")
        k_int, k_prop = bench.gains(band)
        period, falls, delay, width, bad = bench.retiming(band)
        say(f"{corner.name}: ring {1e-6 / period:.1f} MHz, injector delay {1e12 * delay:.1f} ps at trim {BASE_TRIM}, "
            f"pulse {1e12 * width:.1f} ps wide")
        pairs = sorted(bench.sweep(band, period, falls, delay))
        for error, correction in pairs:
            say(f"{corner.name}: error {1e12 * error:+7.1f} ps, correction {1e12 * correction:+6.2f} ps")
        late, offset = slope(pairs, LATE_WINDOW)
        early, _ = slope(pairs, EARLY_WINDOW)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"injection bench failed: {error}")

    print(f"band = {band}")
    print(f"f_band_mhz = {rate / 1e6:.2f}")
    print(f"k_int_mhz_per_v = {k_int / 1e6:.1f}")
    print(f"k_prop_mhz_per_v = {k_prop / 1e6:.1f}")
    print(f"pulse_width_ps = {1e12 * width:.1f}")
    print(f"width_per_stage_delay = {width / (period / 6):.3f}")
    print(f"injector_delay_ps = {1e12 * delay:.1f}")
    print(f"unclean_pulses = {bad}")
    print(f"beta_late = {late:.4f}")
    print(f"beta_early = {early:.4f}")
    print(f"correction_zero_ps = {1e12 * offset:.2f}")
    for index, (error, correction) in enumerate(pairs):
        print(f"curve_{index}_error_ps = {1e12 * error:.2f}")
        print(f"curve_{index}_correction_ps = {1e12 * correction:.3f}")
    print(f"cpu_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
