#!/usr/bin/env python3
"""Maupil loop filter bench: the model bench's pump block alone.

It runs the one short deck (benches/model_pump.cir) from which the model takes
both pumps' unit currents and the filter's R_p, C_p and C_i, and prints them, so
a change to the filter or the pumps shows in seconds instead of in the whole
model bench's run.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import Corner  # noqa: E402
from maupil import measure, spice  # noqa: E402
import model  # noqa: E402


def main():
    corner = Corner("filter")
    try:
        pumps = model.pumps(corner)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"filter bench failed: {error}")
    print(f"r_prop_kohm = {pumps['r_prop'] / 1e3:.3f}")
    print(f"c_prop_pf = {pumps['c_prop'] * 1e12:.3f}")
    print(f"c_int_pf = {pumps['c_int'] * 1e12:.3f}")
    print(f"i_int_unit_ua = {pumps['i_int_unit'] * 1e6:.3f}")
    print(f"i_prop_unit_ua = {pumps['i_prop_unit'] * 1e6:.3f}")
    # The proportional step of v_prop a unit of pump current gives, I_p R_p
    print(f"prop_step_mv = {pumps['i_prop_unit'] * pumps['r_prop'] * 1e3:.3f}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
