#!/usr/bin/env python3
"""Ring bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import Corner, TuningPoint, run_tuning, say  # noqa: E402
from maupil import measure, model, spice  # noqa: E402

CONTROLS = (0.3, 0.9)

# Margins on the typical table until bands 0 and 1 have scaled it to the corner
WIDE = dict(slow=0.6, fast=1.5)
SCALED = dict(slow=0.75, fast=1.25)


def band_points(typical, scale, v_mid):
    """Every band at both ends of v_int, in the order that the table is filled."""
    return [TuningPoint(band, control, v_mid, scale * typical.frequency(band, control), **SCALED)
            for band in range(16) for control in CONTROLS]


def figures(freq, steps):
    """Rows of the ring bench from the band table (MHz) and the two v_mid points."""
    low, high = freq[:, 0], freq[:, -1]
    return {"f_min_mhz": measure.worst(low, "min"),
            "f_max_mhz": measure.worst(high, "max"),
            "overlap_min_pct": measure.band_overlap_pct(low, high),
            "band_width_min_pct": measure.worst(100 * (high / low - 1), "min"),
            "code0_step_pct": 100 * (steps[0] / steps[1] - 1)}


def plot_tuning(path, freq, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(freq.shape[0]):
        axes.plot(CONTROLS, freq[band], marker=".", linewidth=1)
    axes.axhspan(600, 1000, color="0.9")
    axes.set_xlabel("v_int (V)")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_title(f"Ring tuning, 16 bands, schematic, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    corner = Corner("ring")

    # Run bands 0 and 1 at v_mid, then every band at both ends of v_int with the
    # typical table scaled by what those two gave
    typical = model.Params.typical()
    v_mid = corner.vdd / 2
    try:
        points = [TuningPoint(band, v_mid, v_mid, typical.frequency(band, v_mid), **WIDE) for band in (0, 1)]
        steps, _ = run_tuning(corner, "ring_mid", points, 1000)
        scale = float(np.mean([steps[band] / typical.frequency(band, v_mid) for band in (0, 1)]))
        say("ring", f"{corner.name}: bands 0 and 1 run at {scale:.3f} of the typical table at v_mid")
        ends, _ = run_tuning(corner, "ring_ends", band_points(typical, scale, v_mid), 2000)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"ring bench failed: {error}")
    steps = steps / 1e6
    freq = ends.reshape(16, 2) / 1e6
    for band in range(16):
        say("ring", f"{corner.name}: band {band:2d} {freq[band, 0]:7.1f} {freq[band, 1]:7.1f} MHz")

    for name, value in figures(freq, steps).items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")

    plots = os.environ.get("MAUPIL_PLOTS")
    if plots:
        plot_tuning(Path(plots) / f"tuning_{corner.name}.png", freq, corner.name)


if __name__ == "__main__":
    main()
