#!/usr/bin/env python3
"""Maupil pulse bench: the injection bench's band pick and probe alone.

It runs the injection bench's free-band runs and its probe, one injected pulse at
the base trim code after a reference edge that only retimes the enable, and
prints the pulse's width at the switch and the injector's delay. A pulse that
never reaches the switch shows in about a minute a corner, where the injection
bench's whole sweep takes some minutes.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import Corner  # noqa: E402
from maupil import measure, spice  # noqa: E402
import injection  # noqa: E402


def main():
    corner = Corner("pulse")
    bench = injection.Bench(corner)
    try:
        band, rate = bench.pick_band()
        line, lag, width = bench.probe(band)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pulse bench failed: {error}")
    injection.say(f"{corner.name}: band {band} at {rate / 1e6:.1f} MHz, delay line {1e12 * line:.1f} ps from the "
                  f"reference source, injected edge {1e12 * lag:.1f} ps later, pulse {1e12 * width:.1f} ps wide")
    print(f"band = {band}")
    print(f"width_ps = {1e12 * width:.1f}")
    print(f"width_per_stage_delay = {width * rate * 6:.3f}")
    print(f"injector_delay_ps = {1e12 * (line + lag):.1f}")
    print(f"cpu_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
