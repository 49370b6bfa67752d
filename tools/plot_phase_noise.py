#!/usr/bin/env python3
"""Phase noise by source"""

import json
import sys
from pathlib import Path

import numpy as np


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py JITTER_JSON OUT_PNG")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"{source} is missing")
    record = json.loads(source.read_text())
    try:
        f0 = float(record["f0"])
        frequency = np.asarray(record["frequency"], dtype=float)
        spectra = {name: np.asarray(value, dtype=float) for name, value in record["spectra"].items()}
        free = {name: np.asarray(value, dtype=float) for name, value in record["free"].items()}
        table = record["table"]
        total = float(record["total"])
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{source} is not a jitter record: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw each source as it reaches the output, and the free-running ring and bias
    def dbc(timing):
        return 10 * np.log10(np.maximum((2 * np.pi * f0) ** 2 * timing / 2, 1e-30))

    print(f"plotting {len(spectra)} sources from {source}")
    figure, axes = plt.subplots(figsize=(8.4, 4.2), dpi=90)
    axes.semilogx(frequency, dbc(sum(spectra.values())), color="0.7", linewidth=4,
                  label=f"sum ({total * 1e12:.2f} ps rms with skipped reset and trim)")
    for (name, timing), style in zip(free.items(), ("k--", "k:")):
        axes.semilogx(frequency, dbc(timing), style, linewidth=1, label=f"{name}, free running")
    for name, timing in spectra.items():
        axes.semilogx(frequency, dbc(timing), linewidth=1.2, label=f"{name} ({table[name] * 1e12:.2f} ps)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-160, -40)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {f0 / 1e6:.0f} MHz, {record['corner']}, model estimate, "
                   f"run {Path(record['folder']).parents[2].name}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
