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
from maupil import measure, runcache, spice  # noqa: E402

DECK = ROOT / "benches/injection.cir"
WAVES = ["time", "v(ref)", "v(pulse)", "v(x0)", "v(xinjector.edge)", "v(xinjector.sample_edge)"]
TARGET_HZ = 800e6
RATIO = 8
ICP = 8
REF_PERIOD = 10e-9
REF_DELAY = 1e-9
STEP = 25e-12
SETTLE = 3e-9
FREE_STOP = 7e-9
FREE_SKIP = 1.5e-9
BASE_TRIM = 0
CHANGE_AFTER_FALL = 100e-12

# Sweep targets. Before the coarse run has measured any, each pulse is taken to
# advance the ring by PRIOR_CORRECTION.
FIRST_ERROR = -35e-12
ERROR_STEP = 6e-12
PULSES = 15
COARSE_EVERY = 3
FILL_RUNS = 2
MAX_GAP = 8e-12
PRIOR_CORRECTION = 5e-12
RING_CYCLES_PER_PULSE = 4
SKIP_EDGES = 1
GROUP_EDGES = 4

# The ring's period still drifts by a picosecond in its first 8 ns from the
# operating point, so every run's first pulse comes after that
FIRST_PULSE = 10e-9

# A first reference edge only retimes the enable, so each run's first pulse
# follows the second edge
RETIME_LEAD = 4e-9
RETIME_HIGH = 1e-9
PROBE_FIRST = 0.3e-9
PROBE_STOP = 1.6e-9
CUTTER_WINDOW = 0.4e-9

# Time steps of at most FINE_STEP from FINE_FROM to FINE_TO about each planned
# injected edge. With the deck's 25 ps steps alone, the correction of a 110 ps
# pulse at ff moved by up to 0.5 ps.
FINE_STEP = 10e-12
FINE_FROM = -50e-12
FINE_TO = 250e-12

# Least slope over the trim's residual and its mismatch spread
SLOPE_LOW = -25e-12
SLOPE_HIGH = 40e-12
SLOPE_WINDOW = 24e-12
SLOPE_POINTS = 3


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


def injection_pairs(falls, pulses, period, skip=SKIP_EDGES, edges=GROUP_EDGES):
    """For each injected edge, the ring's own falling edge of x0 minus the injected
    edge (positive when the ring is late), and the advance of the ring's later
    edges that the pulse gave.

    The last edges before the pulse and the first after it, each group leaving
    out the first skip edges after a pulse and holding at most edges edges, are
    fitted together by a line in the edge count with a step at the pulse. The
    line's slope is the ring's own period there, so a ring whose period still
    drifts from its start gives no offset, and the step is the advance.
    """
    falls = np.asarray(falls, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size < 1:
        raise measure.MeasureError("no injected edges")
    if np.any(np.diff(pulses) <= 0):
        raise measure.MeasureError("injected edges out of order")
    pairs = []
    for index, pulse in enumerate(pulses):
        start = pulses[index - 1] + (skip + 0.5) * period if index else -np.inf
        stop = pulses[index + 1] - period / 2 if index + 1 < pulses.size else np.inf
        before = falls[(falls > start) & (falls < pulse - period / 2)][-edges:]
        after = falls[(falls > pulse + (skip - 0.5) * period) & (falls < stop)][:edges]
        if before.size < 2 or after.size < 2:
            raise measure.MeasureError(f"too few ring edges around injected edge {index}")
        times = np.concatenate([before, after])
        count = np.round((times - before[0]) / period)
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        basis = np.column_stack([np.ones(times.size), count, step])
        (origin, own_period, advance), *_ = np.linalg.lstsq(basis, times, rcond=None)
        own = origin + own_period * np.round((pulse - origin) / own_period)
        pairs.append([float(own - pulse), float(-advance)])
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
    """Mean period of the ring's edges before and between pulses, leaving out the
    first skip edges after each pulse."""
    falls = np.asarray(falls, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    steps = list(np.diff(falls[falls < pulses[0] - period / 2])) if pulses.size else []
    bounds = np.append(pulses, np.inf)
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


def reference_lines(rises, vdd, highs):
    """The reference source, rising at the given times and high for the given times."""
    rises = np.asarray(rises, dtype=float)
    highs = np.broadcast_to(np.asarray(highs, dtype=float), rises.shape)
    if rises.size == 0:
        return ["vref ref_s 0 dc 0"]
    falls = rises + highs
    if rises[0] <= 0 or np.any(highs <= EDGE) or np.any(rises[1:] <= falls[:-1] + EDGE):
        raise measure.MeasureError("reference edges must be positive, ascending and apart")
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd:g}", f"{fall:.6e} {vdd:g}", f"{fall + EDGE:.6e} 0"]
    return [f"vref ref_s 0 pwl({' '.join(points)})"]


def fine_lines(times):
    """A source with a corner every FINE_STEP around each given time, which holds
    the time step there to FINE_STEP."""
    if len(times) == 0:
        return []
    points = ["0 0"]
    steps = round((FINE_TO - FINE_FROM) / FINE_STEP)
    for time in sorted(times):
        for index in range(steps):
            points.append(f"{time + FINE_FROM + index * FINE_STEP:.6e} {1e-6 * (index % 2):g}")
    return [f"vfine fine 0 pwl({' '.join(points)})"]


def periodic(ref_delay, ref_period, stop):
    return np.arange(ref_delay, stop, ref_period) if ref_delay < stop else np.array([])


def run_deck(corner, name, band, control_int=None, control_prop=None, inject=False, enable=False,
             schedule=(BASE_TRIM,), ref_delay=REF_DELAY, ref_period=REF_PERIOD, stop=FREE_STOP,
             change=CHANGE_AFTER_FALL, ref_rises=None, ref_highs=None, fine=()):
    """Write the parameter file, run the deck once and read its waves. The reference
    rises every ref_period from ref_delay, high for half of it, or at ref_rises and
    for ref_highs where they are given."""
    vdd = corner.vdd
    v_mid = vdd / 2
    control_int = v_mid if control_int is None else control_int
    control_prop = v_mid if control_prop is None else control_prop
    rises = periodic(ref_delay, ref_period, stop) if ref_rises is None else ref_rises
    highs = ref_period / 2 if ref_highs is None else ref_highs
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* injection bench parameters",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'spice/core.spice'}",
             f".param link_ohms={'1m' if inject else '1e12'} hold_ohms={'1e12' if inject else '1m'}",
             f".param control_int={control_int:.6f} control_prop={control_prop:.6f}"]
    lines += reference_lines(rises, vdd, highs)
    lines += code_lines(BAND, bits(band, 4), vdd) + code_lines(DIVIDE, bits(RATIO, 4), vdd)
    lines += code_lines(PUMP, bits(ICP, 4), vdd) + code_lines(["inj_en"], [int(enable)], vdd)
    lines += trim_lines(list(schedule), vdd, ref_delay, ref_period, change)
    lines += fine_lines(fine)
    lines += [f".csparam stop_time={stop:.6e} max_step={STEP:g}"]
    (folder / "injection_params.spice").write_text("\n".join(lines) + "\n")
    shutil.copyfile(DECK, folder / "injection.cir")
    _, cpu = spice.run((folder / "injection.cir").read_text(), folder, name)
    wave = spice.read_table(folder / "injection.txt", WAVES)
    (folder / "injection.txt").rename(folder / f"{name}.txt")
    return wave, cpu


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}
        self.free = {}

    def run(self, name, **kwargs):
        wave, cpu = run_deck(self.corner, name, **kwargs)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        say(runcache.took(self.corner.folder, name, cpu))
        return wave

    def falls(self, wave):
        return measure.crossings(wave["time"], wave["v(x0)"], self.corner.vdd / 2, "fall")

    def frequency(self, band):
        """The band's rate at v_mid with ref held low, so the injector stays still
        and the run is short. A slow band that shows too few edges runs again for
        twice as long."""
        for stop in (FREE_STOP, 2 * FREE_STOP):
            falls = self.falls(self.run(f"free_band{band:02d}", band=band, ref_delay=1.0, stop=stop))

            # The first ring period is short by 1% and the next ones by 0.1%, which is
            # no matter for the band, but the sweep is placed on the later edges alone
            if np.sum(falls > SETTLE) >= 3:
                self.free[band] = falls[falls > SETTLE]
                return measure.frequency(falls[falls > FREE_SKIP])
        raise measure.MeasureError(f"band {band} gives {falls.size} ring edges in {1e9 * stop:.0f} ns")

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

    def probe(self, band):
        """One injected pulse at the base code after a reference edge that only retimes
        the enable: the delay from the reference source to the delay line's edge, the
        delay on to the injected edge, and the pulse width (zero without a pulse)."""
        vdd = self.corner.vdd
        rises = [PROBE_FIRST, PROBE_FIRST + RETIME_LEAD]
        wave = self.run("probe", band=band, inject=True, enable=True, ref_rises=rises,
                        ref_highs=[RETIME_HIGH, PROBE_STOP], stop=rises[-1] + PROBE_STOP)
        line, lag, pulsed = injected_edges(wave, rises[1:], vdd)
        width = 0.0
        if pulsed:
            rise = line[0] + lag
            drops = measure.crossings(wave["time"], wave["v(pulse)"], vdd / 2, "fall")
            ends = drops[drops > rise]
            if ends.size == 0:
                raise measure.MeasureError("the probe's pulse does not end")
            width = float(ends[0] - rise)
        return float(line[0] - rises[1]), lag, width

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

    def sweep_run(self, name, band, period, falls, delay, targets, predict, bias):
        """One run of the sweep: pulses placed for the target errors from the free
        ring's edges, every RING_CYCLES_PER_PULSE periods, with the predicted
        corrections of the earlier pulses and the placement bias taken out. Returns
        the pairs, the ring's period between pulses and the count of cycles without
        one clean pulse."""
        vdd = self.corner.vdd
        start = max(FIRST_PULSE, delay + RETIME_LEAD + 1e-9)
        own = next_edge(falls, 1 / measure.frequency(falls), start)
        pulses = place_pulses(own, period, targets, predict) + bias
        rises = np.concatenate([[pulses[0] - delay - RETIME_LEAD], pulses - delay])

        # End every reference cycle in the interval that the fits leave out, so its
        # falling edge, which clocks the retiming flops, moves no fitted ring edge
        highs = np.full(rises.size, delay + (SKIP_EDGES - 0.5) * period)
        highs[0] = RETIME_HIGH
        stop = pulses[-1] + (RING_CYCLES_PER_PULSE - 0.5) * period
        wave = self.run(name, band=band, inject=True, enable=True, ref_rises=rises, ref_highs=highs, stop=stop,
                        fine=pulses)
        line, lag, pulsed = injected_edges(wave, rises[1:], vdd)
        if not pulsed:
            say(f"{name}: no pulse reached the switch, so the injected edges are timed from the delay line "
                "and the cutter's replica")
        injected = line + lag
        counts = pulses_per_cycle(wave["time"], wave["v(pulse)"], rises[1:], vdd)

        # Fit the first pulse's own phase on edges clear of the retiming edge
        ring = self.falls(wave)
        ring = ring[ring > max(SETTLE, rises[0] + RETIME_HIGH + period / 2)]
        own_period = sweep_period(ring, injected, period)
        return injection_pairs(ring, injected, own_period), own_period, bad_cycles(counts)

    def sweep(self, band, period, falls, delay):
        """The correction of one pulse against the ring's error, at errors from
        FIRST_ERROR in ERROR_STEP steps. A coarse run takes every COARSE_EVERY-th
        target, and a second run the targets that it left more than half a step
        from a measured error, placed from the corrections that the first measured
        and its bias. Up to FILL_RUNS runs then fill every gap wider than MAX_GAP."""
        grid = FIRST_ERROR + ERROR_STEP * np.arange(PULSES)
        pairs, bias, self.unclean = [], 0.0, 0
        for index in range(2 + FILL_RUNS):
            if index == 0:
                targets = grid[::COARSE_EVERY]
            elif index == 1:
                targets = unmet_targets(pairs, grid, ERROR_STEP / 2)
            else:
                targets = gap_targets(pairs, grid[0], grid[-1], MAX_GAP, ERROR_STEP)
                if targets:
                    say("filling at " + " ".join(f"{1e12 * target:+.1f}" for target in targets) + " ps")
            if len(targets) == 0:
                continue
            predict = predictor(pairs) if pairs else lambda error: PRIOR_CORRECTION
            found, period, bad = self.sweep_run(f"sweep{index}", band, period, falls, delay, targets, predict, bias)
            if index == 0:
                bias = found[0][0] - targets[0]
            pairs += found
            self.unclean += bad
        return pairs


# Placement

def place_pulses(own, period, targets, predict, cycles=RING_CYCLES_PER_PULSE):
    """Injected edge times for the target errors, from the ring's own edge at own and
    every cycles periods after it, less the advance that predict gives each earlier pulse."""
    times, advance = [], 0.0
    for index, target in enumerate(targets):
        times.append(own + index * cycles * period - advance - target)
        advance += predict(target)
    return np.array(times)


def predictor(pairs):
    """Correction against error from the pairs measured so far, held flat beyond them."""
    if len(pairs) < 2:
        raise measure.MeasureError("two measured pairs are needed to predict the correction")
    errors, corrections = np.array(sorted(pairs)).T
    return lambda error: float(np.interp(error, errors, corrections))


def unmet_targets(pairs, targets, distance):
    """The targets farther than distance from every measured error."""
    errors = np.array([error for error, _ in pairs], dtype=float)
    return [float(target) for target in targets if errors.size == 0 or np.min(np.abs(errors - target)) > distance]


def gap_targets(pairs, low, high, widest, step):
    """Targets that split every gap wider than widest between the measured errors,
    low and high counted as measured, into parts of at most step."""
    errors = np.sort(np.array([low, high] + [error for error, _ in pairs if low < error < high], dtype=float))
    wanted = []
    for start, stop in zip(errors[:-1], errors[1:]):
        if stop - start > widest:
            parts = int(np.ceil((stop - start) / step))
            wanted += [float(start + (stop - start) * part / parts) for part in range(1, parts)]
    return wanted


def injected_edges(wave, rises, vdd):
    """The delay line's edge after each reference rise, the mean delay on from it to
    the pulse, and whether any pulse came. Without a pulse the delay is taken to the
    cutter's replica, so a pulse path held off still gives the injected edges."""
    time = wave["time"]
    lines = measure.crossings(time, wave["v(xinjector.edge)"], vdd / 2, "rise")
    pulses = measure.crossings(time, wave["v(pulse)"], vdd / 2, "rise")
    replicas = measure.crossings(time, wave["v(xinjector.sample_edge)"], vdd / 2, "rise")
    line = []
    for rise in rises:
        found = lines[(lines > rise) & (lines < rise + REF_PERIOD / 2)]
        if found.size == 0:
            raise measure.MeasureError(f"no delay line edge after the reference edge at {1e9 * rise:.3f} ns")
        line.append(found[0])
    line = np.array(line)
    lags = following(line, pulses, CUTTER_WINDOW)
    if lags.size:
        return line, float(np.mean(lags)), True
    lags = following(line, replicas, CUTTER_WINDOW)
    if lags.size < line.size:
        raise measure.MeasureError("the cutter's replica missed a delay line edge")
    return line, float(np.mean(lags)), False


def following(starts, ends, window):
    """For each start, the time to the first end within window after it, where there is one."""
    lags = []
    for start in starts:
        found = ends[(ends > start) & (ends < start + window)]
        if found.size:
            lags.append(found[0] - start)
    return np.array(lags)


# Least slope

def least_slope(pairs, low=SLOPE_LOW, high=SLOPE_HIGH, width=SLOPE_WINDOW, least_points=SLOPE_POINTS):
    """Least slope of the correction against the error from low to high.

    A straight line is fitted to the points of every window width wide whose
    centre lies from low to high, in 1 ps steps of the centre, and the least of
    the slopes is returned with its window's centre. The window is 24 ps wide,
    four points at the sweep's 6 ps spacing: the measured points scatter by about
    0.12 ps rms about a smooth curve (tt), which a 15 ps window of two or three
    points turns into 0.02 to 0.03 of slope, while a correction that stays flat
    or falls over 20 ps still gives a least slope under 0.03. Every window must
    hold least_points points or more, spread over a third of its width, so a
    curve that is too sparse or does not reach width/2 beyond both ends fails
    rather than giving a figure.
    """
    curve = np.asarray(pairs, dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 2 or not np.all(np.isfinite(curve)):
        raise measure.MeasureError("the curve must be finite [error, correction] pairs")
    if not low < high or width <= 0:
        raise measure.MeasureError("the slope range and window are empty")
    least = None
    for centre in np.arange(low, high + 0.5e-12, 1e-12):
        value, _ = window_line(curve, centre, width, least_points)
        if least is None or value < least[0]:
            least = (value, float(centre))
    return least


def window_fit(pairs, centre, width=SLOPE_WINDOW, least_points=SLOPE_POINTS):
    """Straight line through the points of the window width wide about centre, as
    least_slope fits it: its slope and its correction at the centre. The window
    must hold least_points points or more, spread over a third of its width."""
    curve = np.asarray(pairs, dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 2 or not np.all(np.isfinite(curve)):
        raise measure.MeasureError("the curve must be finite [error, correction] pairs")
    return window_line(curve, centre, width, least_points)


def window_line(curve, centre, width, least_points):
    """window_fit on a curve already checked to be finite [error, correction] pairs."""
    inside = np.abs(curve[:, 0] - centre) <= width / 2
    if inside.sum() < least_points or np.ptp(curve[inside, 0]) < width / 3:
        raise measure.MeasureError(f"{inside.sum()} points within {1e12 * width / 2:.1f} ps of "
                                   f"{1e12 * centre:+.0f} ps, {least_points} or more spanning a third of "
                                   "the window needed")
    gain, offset = np.polyfit(curve[inside, 0] - centre, curve[inside, 1], 1)
    return float(gain), float(offset)


def beta_curve(bench, band, falls, delay):
    """Correction against the ring's error for one injected pulse, on transistors,
    from the free ring's falling edges of x0 and the delay from the reference
    source to the injected edge at the base code: [[error_s, correction_s], ...],
    sorted by error."""
    falls = np.asarray(falls, dtype=float)
    period = 1 / measure.frequency(falls)
    return sorted(bench.sweep(band, period, falls, delay))


def bench_curve(bench, picked=None):
    """The bench's own band pick, probe and sweep: the band, its rate, the delay
    line's delay, the lag on to the injected edge, the pulse width and the curve.
    A caller that has made the band pick gives it as (band, rate). The model bench
    takes the same runs, which the run store keeps once."""
    band, rate = picked or bench.pick_band()
    say(f"{bench.corner.name}: band {band} runs at {rate / 1e6:.1f} MHz at v_mid")
    line, lag, width = bench.probe(band)
    say(f"{bench.corner.name}: delay line {1e12 * line:.1f} ps from the reference source at trim {BASE_TRIM}, "
        f"injected edge {1e12 * lag:.1f} ps later, pulse {1e12 * width:.1f} ps wide")
    return band, rate, line, lag, width, beta_curve(bench, band, bench.free[band], line + lag)


def main():
    corner = Corner("injection")
    bench = Bench(corner)
    try:
        band, rate, line, lag, width, pairs = bench_curve(bench)
        period = 1 / rate
        for error, correction in pairs:
            say(f"{corner.name}: error {1e12 * error:+7.1f} ps, correction {1e12 * correction:+6.2f} ps")
        least, centre = least_slope(pairs)
        # The correction at zero error, from least_slope's own window there: a
        # fixed +/-15 ps window held too few distinct errors for a fit when the
        # pulses fell unevenly about zero, and the bench then gave no figure.
        _, offset = window_fit(pairs, 0.0)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"injection bench failed: {error}")
    say(f"{corner.name}: least slope {least:.4f} in the window centred at {1e12 * centre:+.0f} ps")

    print(f"slope_min = {least:.4f}")
    print(f"slope_min_at_ps = {1e12 * centre:.1f}")
    print(f"correction_zero_ps = {1e12 * offset:.2f}")
    print(f"band = {band}")
    print(f"f_band_mhz = {rate / 1e6:.2f}")
    print(f"pulse_width_ps = {1e12 * width:.1f}")
    print(f"width_per_stage_delay = {width / (period / 6):.3f}")
    print(f"injector_delay_ps = {1e12 * (line + lag):.1f}")
    print(f"unclean_pulses = {bench.unclean}")
    for index, (error, correction) in enumerate(pairs):
        print(f"curve_{index}_error_ps = {1e12 * error:.2f}")
        print(f"curve_{index}_correction_ps = {1e12 * correction:.3f}")
    print(f"cpu_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
