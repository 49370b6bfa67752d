#!/usr/bin/env python3
"""Maupil logic flow bench"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "maupil.sdc"
TIMING = ROOT / "benches" / "flow_timing.tcl"
STAGE = Path("ihp-sg13g2") / "maupil" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The flow's rows come late in the sign-off's order, so in CI it runs in the
# tail, where most cores are idle: in the CI run of commit 4407d02 it started
# 1734 s into the 1989 s of the specification part and ended it, on 2 threads
CORES = os.environ.get("MAUPIL_FLOW_CORES", "4")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def say(text):
    print(f"[flow] {text}", flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise ValueError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_route_report(text):
    """Violations in the detailed router's DRC report; every line must be part of one."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif count and re.match(r"(srcs:|congestion information:|comment:|bbox = \()", stripped):
            continue
        else:
            raise ValueError(f"route report: unexpected line {stripped!r}")
    return count


def read_route_log(text):
    """Violations after the detailed router's last iteration, from its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)$", text, re.MULTILINE)
    if not counts:
        raise ValueError("route log: no violation count")
    if "Design has unrouted nets" in text:
        raise ValueError("route log: unrouted nets")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise ValueError(f"route log: violation count {last!r}")
    return int(last)


def read_session(text):
    """Figures of one timing session of flow_timing.tcl."""
    for marker in ("check_setup done", "timing done"):
        if marker not in text:
            raise ValueError(f"timing session: {marker!r} missing, the session stopped early")
    errors = [line for line in text.splitlines() if re.match(r"\s*(\[ERROR|Error)", line)]
    if errors:
        raise ValueError(f"timing session: {errors[0]}")
    figures = {}

    def once(pattern, name):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"timing session: {len(found)} lines for {name}, one expected")
        return found[0]

    figures["setup_slack_ns"] = number(once(r"^worst slack max (\S+)$", "setup slack"), "setup slack")
    figures["hold_slack_ns"] = number(once(r"^worst slack min (\S+)$", "hold slack"), "hold slack")

    # OpenSTA gives an unconstrained design a slack of about 1e30
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) > 1e3:
            raise ValueError(f"timing session: {name} of {figures[name]:g} ns, no path was timed")

    # Anything check_setup prints is a hole in the constraints
    between = text.split("worst slack min", 1)[1].split("check_setup done", 1)[0].splitlines()[1:]
    holes = [line for line in between if line.strip()]
    if holes:
        raise ValueError(f"timing session: check_setup reports {holes[0].strip()!r}")

    cells, area, core = once(r"^design cells (\S+) area_um2 (\S+) core_area_um2 (\S+)$", "the design's size")
    figures["cells"] = int(number(cells, "cells"))
    figures["area_um2"] = number(area, "area")
    figures["core_area_um2"] = number(core, "core area")

    late, early = once(r"^derate late (\S+) early (\S+) over ", "the derate")
    figures["derate_late"] = number(late, "late derate")
    figures["derate_early"] = number(early, "early derate")

    antenna = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text)
    if len(antenna) > 1:
        raise ValueError("timing session: more than one antenna check")
    if antenna:
        figures["antenna_violations"] = int(number(antenna[0], "antenna violations"))
    return figures


def derate_pct(late, early):
    """The smaller of the late and early derates that the timer applied, in percent."""
    if late <= 0 or early <= 0:
        raise ValueError(f"derate factors {late} and {early} must be positive")

    # OpenSTA keeps delays in single precision, so the measured ratio is good
    # to about 1e-6. Round to 0.01% to drop that and nothing else.
    return round(100 * min(late - 1, 1 - early), 2)


def run_flow(work):
    """Run flow/run.sh into work; return its wall and CPU seconds."""
    log_path = work / "flow.log"
    say(f"running the OpenROAD flow with {CORES} cores, log in {log_path}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    environment = dict(os.environ, NUM_CORES=CORES)
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(FLOW_SCRIPT), str(work)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=environment)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                say(f"stage {stage.group(2)}")
        code = process.wait()
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        print("".join(log_path.read_text().splitlines(keepends=True)[-40:]))
        sys.exit(f"flow: the flow script failed with code {code}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def run_timing(work, corner, antenna):
    """One openroad session on the final layout with one corner's Liberty."""
    results = work / "results" / STAGE
    reports = work / "timing" / corner
    reports.mkdir(parents=True, exist_ok=True)
    environment = dict(
        os.environ,
        MAUPIL_LIB=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]),
        MAUPIL_ODB=str(results / "6_final.odb"),
        MAUPIL_SPEF=str(results / "6_final.spef"),
        MAUPIL_SDC=str(SDC),
        MAUPIL_REPORTS=str(reports),
        MAUPIL_ANTENNA="1" if antenna else "0",
    )
    for key in ("MAUPIL_LIB", "MAUPIL_ODB", "MAUPIL_SPEF"):
        if not Path(environment[key]).is_file():
            sys.exit(f"flow: {environment[key]} is missing")
    say(f"timing at the {corner} corner")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)],
                         capture_output=True, text=True, env=environment)
    (reports / "session.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout[-3000:] + run.stderr[-3000:])
        sys.exit(f"flow: the {corner} timing session failed with code {run.returncode}")
    try:
        return read_session(run.stdout)
    except ValueError as error:
        sys.exit(f"flow: {corner}: {error} (see {reports / 'session.log'})")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        sys.exit("flow: FLOW_HOME is not set")
    wall, cpu = run_flow(work)
    say(f"flow finished in {wall:.0f} s wall, {cpu:.0f} s CPU")

    # Read the router's final report and log
    try:
        report = read_route_report(read_file(work / "reports" / STAGE / "5_route_drc.rpt"))
        logged = read_route_log(read_file(work / "logs" / STAGE / "5_2_route.log"))
    except ValueError as error:
        sys.exit(f"flow: {error}")
    if report != logged:
        sys.exit(f"flow: the route report has {report} violations and the router's log {logged}")
    say(f"detailed routing ends with {report} violations")

    # Time the final layout one corner at a time
    slow = run_timing(work, "slow", antenna=True)
    fast = run_timing(work, "fast", antenna=False)
    if "antenna_violations" not in slow:
        sys.exit("flow: the antenna check printed no result")
    derates = [derate_pct(figures["derate_late"], figures["derate_early"]) for figures in (slow, fast)]
    for corner, figures in (("slow", slow), ("fast", fast)):
        say(f"{corner}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns, "
            f"derate late {figures['derate_late']:.4f} early {figures['derate_early']:.4f}")

    print(f"route_violations = {report}")
    print(f"antenna_violations = {slow['antenna_violations']}")
    print(f"derate_pct = {min(derates):.2f}")
    print(f"setup_slack_slow_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_slack_ns']:.4f}")
    print(f"cells = {slow['cells']}")
    print(f"area_um2 = {slow['area_um2']:.1f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
