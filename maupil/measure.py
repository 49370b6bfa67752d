"""Waveform measurements for the Maupil benches."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check_wave(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, skip=0):
    """Mean frequency from a list of like edges, leaving out the first skip."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 3:
        raise MeasureError("fewer than three edges to take a frequency from")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_counts(ref_edges, out_edges):
    """Output edges in each reference cycle [ref_k, ref_k+1)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    return np.diff(np.searchsorted(out_edges, ref_edges, side="left"))


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus the reference edge.

    A positive error means that the feedback edge comes late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1) if fb_edges.size > 1 else np.zeros(ref_edges.size, int)
    if fb_edges.size > 1:
        before = fb_edges[index - 1]
        after = fb_edges[index]
        nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    else:
        nearest = np.full(ref_edges.size, fb_edges[0])
    return nearest - ref_edges


def settled(errors, window=20, spread=5e-12, drift=2e-12):
    """True when the last window errors lie within spread of their mean, and their
    two halves differ in mean by at most drift."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < window or window < 4:
        return False
    last = errors[-window:]
    if np.max(np.abs(last - last.mean())) > spread:
        return False
    half = window // 2
    return abs(last[half:].mean() - last[:half].mean()) <= drift


def lock_decision(ref_edges, out_edges, fb_edges, ratio, window=20, spread=5e-12, drift=2e-12):
    """Locked when each of the last window reference cycles holds exactly ratio
    output cycles and the phase error has settled."""
    counts = cycle_counts(ref_edges, out_edges)
    errors = phase_errors(ref_edges, fb_edges)
    if counts.size < window:
        return False
    counts_held = bool(np.all(counts[-window:] == ratio))
    return counts_held and settled(errors, window, spread, drift)


def spur_dbc(t, v, f_ref, ratio, periods=20, points_per_period=2048):
    """Larger reference sideband of the carrier at ratio * f_ref, in dBc.

    The last periods reference cycles are resampled uniformly and transformed with
    a rectangular window, so a waveform that repeats every reference cycle puts its
    carrier and sidebands on exact bins.
    """
    t, v = _check_wave(t, v)
    span = periods / f_ref
    if t[-1] - t[0] < span:
        raise MeasureError("waveform is shorter than the spur window")
    grid = t[-1] - span + np.arange(periods * points_per_period) * (span / (periods * points_per_period))
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    carrier_bin = periods * ratio
    if carrier_bin + periods >= spectrum.size:
        raise MeasureError("too few points a period for the carrier and its upper sideband")
    carrier = spectrum[carrier_bin]
    if carrier <= 0:
        raise MeasureError("no carrier at the output frequency")
    sideband = max(spectrum[carrier_bin - periods], spectrum[carrier_bin + periods])
    return 20 * np.log10(max(sideband, 1e-30) / carrier)


def average(t, v, start, stop):
    """Time average of a waveform over [start, stop], whatever its time steps."""
    t, v = _check_wave(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("averaging window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop]; current flows out of the supply."""
    return vdd * average(t, current, start, stop)


def worst(values, sense):
    """Worst of a set of figures: the smallest for sense 'min', the largest for 'max'."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite figures to take the worst of")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"sense must be min or max, not {sense!r}")


def band_overlap_pct(low, high):
    """Least overlap of adjacent bands as a share of the narrower band's width.

    low[b] and high[b] are band b's frequencies at the low and high ends of the
    control range; band b + 1 is the slower one. A gap gives a negative figure.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.size < 2 or low.shape != high.shape or np.any(high <= low):
        raise MeasureError("bands need a low and a higher high frequency each")
    overlaps = []
    for band in range(low.size - 1):
        shared = high[band + 1] - low[band]
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        overlaps.append(100 * shared / narrower)
    return worst(overlaps, "min")


def correction_per_cycle(errors, final, floor=10e-12):
    """Share of the phase error that each reference cycle removes, from the cycles
    whose error stands above floor from its final value."""
    errors = np.asarray(errors, dtype=float) - final
    ratios = []
    for now, following in zip(errors[:-1], errors[1:]):
        if abs(now) <= floor:
            break
        ratios.append(following / now)
    if len(ratios) < 2:
        raise MeasureError("too few cycles above the floor to take a correction from")
    return 1 - float(np.median(ratios))
