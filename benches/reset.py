#!/usr/bin/env python3
"""Maupil logic reset test"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "benches" / "reset.sv"


def say(text):
    print(f"[reset] {text}", flush=True)


def read_log(text):
    """Unknown output ports and preset mismatches from the test's log."""
    if "checks done" not in text:
        raise ValueError("the reset test did not finish its checks")
    unknown = sorted(set(re.findall(r"^unknown (\S+)$", text, re.MULTILINE)))
    match = re.search(r"^preset_mismatches (\d+)$", text, re.MULTILINE)
    if match is None:
        raise ValueError("the reset test printed no preset result")
    return unknown, int(match.group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    say("compiling the RTL and the test in Icarus")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), "-s", "reset_tb", str(BENCH),
                            *map(str, RTL)], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr)
        sys.exit("reset test: compile failed")
    say("running")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    try:
        unknown, mismatches = read_log(run.stdout)
    except ValueError as error:
        print(run.stdout + run.stderr)
        sys.exit(f"reset test: {error}")
    for name in unknown:
        say(f"unknown after reset: {name}")
    say(f"preset codes wrong on {mismatches} checks of the manual-mode start")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {len(unknown)}")
    print(f"preset_mismatches = {mismatches}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    main()
