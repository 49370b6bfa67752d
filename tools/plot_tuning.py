#!/usr/bin/env python3
"""Ring tuning, schematic beside extraction"""

import json
import sys
from pathlib import Path

import numpy as np


def read_table(path):
    """Controls (V) and the band table (MHz) that the ring bench wrote."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
        controls = np.asarray(record["controls"], dtype=float)
        bands = np.asarray(record["bands"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path} is not a tuning table: {error}")
    if bands.ndim != 2 or bands.shape[1] != controls.size or not np.all(bands > 0):
        raise SystemExit(f"{path} is not a tuning table: shape {bands.shape} against {controls.size} controls")
    return controls, bands


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py SCHEMATIC_JSON EXTRACTED_JSON OUT_PNG")
    views = {"schematic": read_table(Path(sys.argv[1])), "extracted layout": read_table(Path(sys.argv[2]))}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw both views on one scale
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    for axis, (view, (controls, bands)) in zip(axes, views.items()):
        for band in bands:
            axis.plot(controls, band, marker=".", linewidth=1)
        axis.axhspan(600, 1000, color="0.9")
        axis.set_xlabel("v_int (V)")
        axis.set_title(f"{view}, tt, 1.2 V, 25 C", fontsize=9)
    axes[0].set_ylabel("output frequency (MHz)")
    figure.suptitle("Ring tuning, 16 bands", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[3])
    print(f"plot_tuning: wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
