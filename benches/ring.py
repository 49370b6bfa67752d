#!/usr/bin/env python3
"""Ring bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import Corner, say  # noqa: E402
from maupil import measure, spice  # noqa: E402

CONTROLS = (0.3, 0.9)
SKIP = 3e-9
FIRST_FILE = 1000


def read_point(folder, index, vdd):
    """Output frequency of one tuning point."""
    wave = spice.read_table(folder / f"ring_{FIRST_FILE + index}.txt", ["time", "v(clk_out)"])
    edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
    return measure.frequency(edges[edges > SKIP])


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

    # Run every band at both ends of v_int, and bands 0 and 1 at v_mid
    params = corner.includes() + [f".csparam vdd_level = {corner.vdd:g}"]
    try:
        corner.run("ring", "ring", params)
        measured = np.array([read_point(corner.folder, index, corner.vdd) for index in range(34)]) / 1e6
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"ring bench failed: {error}")
    freq = measured[:32].reshape(16, 2)
    for band in range(16):
        say("ring", f"{corner.name}: band {band:2d} {freq[band, 0]:7.1f} {freq[band, 1]:7.1f} MHz")

    for name, value in figures(freq, measured[32:]).items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {corner.cpu['ring']:.1f}")

    plots = os.environ.get("MAUPIL_PLOTS")
    if plots:
        plot_tuning(Path(plots) / f"tuning_{corner.name}.png", freq, corner.name)


if __name__ == "__main__":
    main()
