#!/usr/bin/env python3
"""Maupil divider load bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import measure, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from common import DIVIDE, EDGE, REF_HZ, Corner, code_sources  # noqa: E402

RATIO = 8
FIRST = 0.5e-9
SKIP_CYCLES = 1
CYCLES = 4
STEP_MAX = 5e-12
LOW, HIGH = 0.2, 0.8


def say(text):
    print(f"[div_load] {text}", flush=True)


def delays(x2, fb):
    """Time from the last rising edge of x2 to each rising edge of fb. Every fb edge
    must follow an x2 edge by less than an x2 period."""
    x2, fb = np.asarray(x2, dtype=float), np.asarray(fb, dtype=float)
    if fb.size == 0:
        raise measure.MeasureError("no fb edge to time")
    period = float(np.median(np.diff(x2))) if x2.size >= 2 else 0.0
    found = []
    for edge in fb:
        before = x2[x2 < edge]
        if before.size == 0 or not 0 < edge - before[-1] < period:
            raise measure.MeasureError(f"the fb edge at {edge:.4e} s follows no x2 edge within a period")
        found.append(edge - before[-1])
    return np.array(found)


def transitions(time, wave, vdd, sense, after=0.0):
    """Durations of the 20 to 80% rise or 80 to 20% fall of every full edge after a time."""
    low, high = LOW * vdd, HIGH * vdd
    start, end = (low, high) if sense == "rise" else (high, low)
    starts = measure.crossings(time, wave, start, sense)
    ends = measure.crossings(time, wave, end, sense)
    found = []
    for finish in ends[ends > after]:
        began = starts[starts < finish]
        if began.size:
            found.append(finish - began[-1])
    if not found:
        raise measure.MeasureError(f"no full {sense} edge after {after:.4e} s")
    return np.array(found)


def figures(wave, vdd, settle):
    """Delay of fb from x2, in seconds, and the mean rise and fall of fb and of the
    detector benches' fb source after the settling time."""
    time = wave["time"]
    half = vdd / 2
    x2 = measure.crossings(time, wave["v(x2)"], half, "rise")
    fb = measure.crossings(time, wave["v(fb)"], half, "rise")
    fb = fb[fb > settle]
    if fb.size < CYCLES - SKIP_CYCLES:
        raise measure.MeasureError(f"{fb.size} rising edges of fb after {settle:.3e} s")
    found = {"delay": float(np.mean(delays(x2, fb)))}
    for name in ("fb", "source"):
        for sense in ("rise", "fall"):
            found[f"{name}_{sense}"] = float(np.mean(transitions(time, wave[f"v({name})"], vdd, sense, settle)))
    return found


def slower_edge(found, name):
    """The slower of an output's rise and fall."""
    return max(found[f"{name}_rise"], found[f"{name}_fall"])


def main():
    corner = Corner("div_load")
    vdd = corner.vdd
    period = 1 / (RATIO * REF_HZ)
    settle = FIRST + SKIP_CYCLES * RATIO * period
    stop = FIRST + (CYCLES + 0.3) * RATIO * period
    params = corner.includes()
    params += [f".param edge={EDGE:g} x2_first={FIRST:g} x2_period={period:.6e} x2_high={period / 2 - EDGE:.6e}",
               f".csparam stop={stop:.6e} step_max={STEP_MAX:g}"]
    params += code_sources(DIVIDE, RATIO, vdd)
    try:
        corner.run("div_load", "div_load", params)
        wave = spice.read_table(corner.folder / "div_load.txt", ["time", "v(x2)", "v(fb)", "v(source)"])
        found = figures(wave, vdd, settle)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"div_load bench failed: {error}")

    say(f"{corner.name}: fb {1e12 * found['delay']:.1f} ps from x2, rise {1e12 * found['fb_rise']:.1f} ps, "
        f"fall {1e12 * found['fb_fall']:.1f} ps; detector benches' source rise {1e12 * found['source_rise']:.1f} ps, "
        f"fall {1e12 * found['source_fall']:.1f} ps (20 to 80%)")
    print(f"fb_delay_ps = {1e12 * found['delay']:.1f}")
    print(f"fb_rise_ps = {1e12 * found['fb_rise']:.1f}")
    print(f"fb_fall_ps = {1e12 * found['fb_fall']:.1f}")
    print(f"fb_edge_ps = {1e12 * slower_edge(found, 'fb'):.1f}")
    print(f"source_edge_ps = {1e12 * slower_edge(found, 'source'):.1f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
