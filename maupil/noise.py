"""Maupil jitter estimate"""

from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError

GRID = 256
JITTER_BAND = (10e3, 50e6)


# Impulse sensitivity

def debounced(rise, fall, least):
    """Rising and falling crossings without glitches. Two neighbouring crossings of
    opposite sense closer than least are dropped together, so a kick that pushes a
    node back across the level in mid-transition leaves only its final crossing."""
    rise, fall = (np.asarray(values, dtype=float) for values in (rise, fall))
    if rise.ndim != 1 or fall.ndim != 1:
        raise MeasureError("debouncing needs one-dimensional crossing times")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("debouncing got a time that is not a number")
    if not least > 0:
        raise MeasureError("debouncing needs a positive spacing")
    events = sorted([(time, 1) for time in rise] + [(time, -1) for time in fall])
    kept = []
    for time, sense in events:
        if kept and kept[-1][1] != sense and time - kept[-1][0] < least:
            kept.pop()
            continue
        kept.append((time, sense))
    return (np.array([time for time, sense in kept if sense > 0]),
            np.array([time for time, sense in kept if sense < 0]))


def kick_advances(rise, fall, kicks, period, settle=1.2):
    """Advance of the ring's edges caused by each kick, and each kick's phase after x0 rising.

    Both edge trains are fitted at once: a common period with a slow drift, an
    offset for each train, and a step for each kick. Edges inside the settling
    window after a kick are left out. A positive advance is an earlier edge.
    """
    rise, fall, kicks = (np.asarray(values, dtype=float) for values in (rise, fall, kicks))
    if rise.ndim != 1 or fall.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise MeasureError("kick fit needs one-dimensional edge and kick times")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall)) and np.all(np.isfinite(kicks))):
        raise MeasureError("kick fit got a time that is not a number")
    if np.any(np.diff(kicks) <= 0) or np.any(np.diff(rise) <= 0) or np.any(np.diff(fall) <= 0):
        raise MeasureError("kick and edge times must rise")
    if not period > 0:
        raise MeasureError("kick fit needs a positive period")

    # Keep the edges clear of every kick's settling window
    rows, times = [], []
    span = max(rise.size, fall.size)
    for train, edges in enumerate((rise, fall)):
        for index, time in enumerate(edges):
            since = time - kicks
            if np.any((since > 0) & (since <= settle * period)):
                continue
            drift = (index / span) ** 2
            row = [1.0 - train, float(train), index * period, drift * period]
            row += list(-(since > 0).astype(float))
            rows.append(row)
            times.append(time)

    # Require a settled edge of both trains after each kick
    for edges in (rise, fall):
        if not np.any(edges < kicks[0]):
            raise MeasureError("no edge before the first kick")
        for start, stop in zip(kicks, np.append(kicks[1:], np.inf)):
            if not np.any((edges > start + settle * period) & (edges < stop)):
                raise MeasureError("a kick has no settled edge after it; space the kicks further apart")

    rows, times = np.array(rows), np.array(times)
    solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
    offset, step, drift = solution[0], solution[2] * period, solution[3] * period
    advances = solution[4:]
    if not 0.5 < step / period < 2:
        raise MeasureError(f"fitted period {step:.4e} s is far from the expected {period:.4e} s")
    residual = times - rows @ solution
    phases = []
    for index, kick in enumerate(kicks):
        shift = np.sum(advances[:index])
        count = np.floor((kick - offset + shift) / step)
        last = offset + count * step + drift * (count / span) ** 2 - shift
        phases.append(((kick - last) / step) % 1.0)
    return np.array(phases), advances, float(step), float(np.sqrt(np.mean(residual ** 2)))


def isf(advances, charge, period, q_max):
    """Impulse sensitivity 2 pi (dt / T) (q_max / dq) of each kick of charge dq."""
    charge = np.asarray(charge, dtype=float)
    if np.any(charge == 0) or period <= 0 or q_max <= 0:
        raise MeasureError("the ISF needs a nonzero kick, a period and q_max")
    return 2 * np.pi * np.asarray(advances, dtype=float) / period * q_max / charge


def periodic(phases, values, grid=GRID):
    """Values on a uniform phase grid, linear between the given phases and wrapping at 1."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("a cycle needs three or more finite points")
    order = np.argsort(phases)
    x = np.concatenate((phases[order] - 1, phases[order], phases[order] + 1))
    y = np.tile(values[order], 3)
    return np.interp((np.arange(grid) + 0.5) / grid, x, y)


def cycle_folds(kick_phases, sensitivity, noise_phases, white, flicker):
    """Cycle means of h^2 B and of h sqrt(A), for a noise current A/f + B that varies along
    the cycle and an edge sensitivity h in seconds of advance per coulomb."""
    h = periodic(kick_phases, sensitivity)
    b = periodic(noise_phases, white)
    a = periodic(noise_phases, flicker)
    if np.any(b < 0) or np.any(a < 0):
        raise MeasureError("a noise density is negative")
    return float(np.mean(h * h * b)), float(np.mean(h * np.sqrt(a)))


# Noise spectra

def read_noise(path, names=("frequency", "onoise_spectrum"), rows=3):
    """A .noise or .ac table written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise MeasureError(f"{path} holds fewer than {rows} points")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a short row or a value that is not finite")
    return {name: data[:, header.index(name)] for name in names}


def split_noise(frequency, density, low=1e3, high=300e6):
    """Flicker coefficient A and white level B of a density A/f + B, in the density's
    units squared. The fit weighs every point by its own level."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float) ** 2
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise MeasureError("the noise fit needs four or more points in its band")
    f, s = frequency[inside], density[inside]
    if np.any(s <= 0):
        raise MeasureError("a noise density is not positive")
    design = np.column_stack((1 / f, np.ones_like(f))) / s[:, None]
    target = np.ones_like(f)
    a, b = np.linalg.lstsq(design, target, rcond=None)[0]

    # Refit with one term alone where the pair gives a negative term
    if a < 0 or b < 0:
        fits = []
        for column in (0, 1):
            value = max(float(design[:, column] @ target / (design[:, column] @ design[:, column])), 0.0)
            coefficients = [0.0, 0.0]
            coefficients[column] = value
            fits.append((np.sum((design @ coefficients - target) ** 2), coefficients))
        a, b = min(fits, key=lambda fit: fit[0])[1]
    return float(a), float(b)


# Timing noise of each source, one-sided in s^2/Hz

def ring_timing(frequency, f0, stages, white_fold, flicker_fold):
    """Free-running timing noise of the ring's edges from its folded node noise."""
    f = np.asarray(frequency, dtype=float)
    return stages * (white_fold + flicker_fold ** 2 / f) / (2 * np.pi * f) ** 2


def phase_noise_dbc(frequency, timing, f0):
    """Single-sideband phase noise L(f) of a timing noise at a carrier f0."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(timing) / 2)


def flicker_corner(white_fold, flicker_fold):
    """Offset where the ring's 1/f^3 part meets its 1/f^2 part."""
    if white_fold <= 0:
        raise MeasureError("the ring has no white noise to set a corner against")
    return flicker_fold ** 2 / white_fold


def control_timing(frequency, voltage_flicker, voltage_white, gain, f0):
    """Timing noise of the ring's edges from a noise voltage at a control input of gain Hz/V."""
    f = np.asarray(frequency, dtype=float)
    return gain ** 2 * (voltage_flicker / f + voltage_white) / (f0 * 2 * np.pi * f) ** 2


def window_timing(frequency, current_flicker, current_white, window, current, f_ref):
    """Timing noise of an edge set by charge that a current delivers in a window once a
    reference cycle. White noise folds in from every harmonic; flicker does not."""
    f = np.asarray(frequency, dtype=float)
    if current <= 0 or window <= 0:
        raise MeasureError("a timing window needs a positive current and width")
    return (current_white * window / f_ref + current_flicker / f * window ** 2) / current ** 2


def edge_timing(frequency, variance, flicker, f_ref):
    """Timing noise of an edge once a reference cycle with a white variance and a flicker
    coefficient (s^2, so flicker/f in s^2/Hz)."""
    f = np.asarray(frequency, dtype=float)
    return 2 * variance / f_ref + flicker / f


# Sampled loop with injection on

def loop_paths(params, band, icp, n, frequency):
    """Open-loop gain of each correction path at z = exp(j 2 pi f T): the pull-down, the
    proportional filter with the v_mid node, and the integral path."""
    gains = model.loop_gains(params, band, icp, n, 1)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / params.f_ref)
    parts = {}
    for name, kept in (("injection", dict(kp_t=0.0, km_t=0.0, ki_t=0.0)),
                       ("proportional", dict(beta=0.0, ki_t=0.0)),
                       ("integral", dict(beta=0.0, kp_t=0.0, km_t=0.0))):
        numerator, denominator = model._loop_polynomials(replace(gains, **kept))
        parts[name] = np.polyval(numerator, z) / np.polyval(denominator, z)
    return parts, gains


def transfers(params, band, icp, n, frequency):
    """Squared transfer to the output edge of a timing noise entering at the ring, at the
    injected edge, at each pump and at the detector."""
    parts, gains = loop_paths(params, band, icp, n, frequency)
    total = sum(parts.values())
    closed = 1 + total
    return {"ring": np.abs(1 / closed) ** 2,
            "injection": np.abs(parts["injection"] / closed) ** 2,
            "proportional": np.abs(parts["proportional"] / closed) ** 2,
            "integral": np.abs(parts["integral"] / closed) ** 2,
            "detector": np.abs((parts["proportional"] + parts["integral"]) / closed) ** 2}, gains


# Integration

def integrated_rms(frequency, density, low=JITTER_BAND[0], high=JITTER_BAND[1]):
    """Root of the integral of a one-sided density from low to high, exact for a density
    that follows a power law between its points."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("integration needs rising frequencies and one density for each")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise MeasureError("a density is negative or not a number")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the density spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.unique(np.concatenate(([low, high], f[(f > low) & (f < high)])))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("root sum square needs finite, non-negative terms")
    return float(np.sqrt(np.sum(values ** 2)))
