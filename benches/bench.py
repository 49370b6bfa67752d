#!/usr/bin/env python3
"""Maupil benches"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import measure, spice  # noqa: E402

REF_HZ = 100e6
RATIO = 8
ICP = 8
SOURCE_OHMS = 200
CODE_OHMS = 1000
EDGE = 50e-12
LOAD = "200f"
CONTROL_LOW = 0.3
CONTROL_HIGH = 0.9
TUNING_POINTS = (0.3, 0.6, 0.9)
TUNING_STOP = 12e-9
TUNING_STOP_SLOW = 20e-9
TUNING_SKIP = 3e-9
TUNING_STEP = 12e-12
LOOP_STEP = 25e-12
PHASE_STEP = 200e-12
EARLY_TARGET = 10e-12
SETTLING_CYCLES = 100
SETTLING_CHECKS = 3
TRANSISTOR_CYCLES = 60
LOCK_WINDOW = 20
BRINGUP_OFFSET = 0.02
BRINGUP_CYCLES = 300
BRINGUP_SPREAD = 20e-12
TIMING_CYCLES = 6


def say(text):
    print(f"[bench] {text}", flush=True)


class Corner:
    """What signoff gives a command bench for one corner or sample."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        except (KeyError, ValueError) as error:
            raise SystemExit(f"bench needs the signoff environment: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")
        self.cells = self.netlist.read_text()
        self.cpu = {}

    def run(self, deck, name):
        say(f"{self.name}: running {name}")
        log, cpu = spice.run(deck, self.folder, name)
        self.cpu[name] = cpu
        say(f"{self.name}: {name} took {cpu:.1f} CPU seconds")
        return log


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_lines(names, value, vdd):
    """Static code inputs, each from a source through a resistance."""
    lines = []
    for name, bit in zip(names, bits(value, len(names))):
        lines.append(f"vcode_{name} {name}_s 0 dc {vdd * bit:g}")
        lines.append(f"rcode_{name} {name}_s {name} {CODE_OHMS}")
    return lines


BAND = ["band3", "band2", "band1", "band0"]
TRIM = ["trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
DIVIDE = ["n3", "n2", "n1", "n0"]
PUMP = ["icp3", "icp2", "icp1", "icp0"]

BIAS = "xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid vdd 0 bias"

def deck_head(corner, title, core=None, cells=None):
    """Title, models, cells and the core; a run may give the last two in a changed form."""
    paths = []
    for text, default, kind in ((cells, corner.netlist, "cells"), (core, ROOT / "spice/core.spice", "core")):
        if text is None:
            paths.append(default)
        else:
            paths.append(corner.folder / f"{title.split()[0]}_{kind}.spice")
            paths[-1].write_text(text)
    return [f"* Maupil {title}",
            f".include {corner.header}",
            f".include {paths[0]}",
            f".include {paths[1]}",
            "vsupply vdd 0 {vdd}",
            f"xload clk_out 0 cparasitic c={LOAD}"]


def control_head():
    # Go to source stepping early: the references and the pump followers make
    # ngspice's direct and gmin-stepped operating points slow to converge.
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            "option gminsteps=20 noopiter"]


# Pump hold check

def pump_bench(corner):
    vdd = corner.vdd
    lines = deck_head(corner, "pump hold")
    lines += [BIAS,
              "xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int",
              "xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop",
              "xring v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 vdd 0 ring",
              "xw_pulse pulse 0 cparasitic c=2f",
              "rpulse pulse 0 1k",
              "xbuf x1 clk_out vdd 0 buf",
              "xw_x2 x2 0 cparasitic c=3f"]
    lines += code_lines(PUMP, 15, vdd) + code_lines(BAND, 15, vdd)
    for name, value in (("up", 1), ("upb", 0), ("dn", 0), ("dnb", 1), ("loop_en", 0)):
        lines += code_lines([name], value, vdd)
    lines += control_head()
    lines += ["tran 20p 100n 0 50p", "wrdata pump.txt v(v_int) v(v_prop) v(v_mid)", ".endc", ".end"]
    corner.run("\n".join(lines) + "\n", "pump")
    wave = spice.read_table(corner.folder / "pump.txt", ["time", "v(v_int)", "v(v_prop)", "v(v_mid)"])
    last = wave["time"] > wave["time"][-1] - 20e-9
    offsets = [1e3 * np.max(np.abs(wave[node][last] - wave["v(v_mid)"][last])) for node in ("v(v_int)", "v(v_prop)")]
    print(f"hold_int_mv = {offsets[0]:.3f}")
    print(f"hold_prop_mv = {offsets[1]:.3f}")
    print(f"hold_mv = {measure.worst(offsets, 'max'):.3f}")


def main():
    corner = Corner()
    try:
        pump_bench(corner)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pump bench failed: {error}")

    # Report the bench's ngspice CPU time for the README's table
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
