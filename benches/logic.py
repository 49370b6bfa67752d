#!/usr/bin/env python3
"""Maupil logic bench"""

import argparse
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "maupil_logic"
CASES = "cases"
ENTRIES = "entries"


def say(text):
    print(f"[logic] {text}", flush=True)


def work_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_results(path):
    """Names of the passed and failed cases in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no results file")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: unreadable results: {error}") from error
    passed, failed = [], []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"{path}: a test case without a name")
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
        else:
            passed.append(name)
    if not passed and not failed:
        raise ValueError(f"{path}: no test case ran")
    return passed, failed


def simulate(folder, module, parameters=None, environment=None, testcase=None):
    """Build the RTL for Icarus and run one cocotb module; return the results file."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, parameters=parameters or {},
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    # Put the cases on the simulator's path; the runner makes its PYTHONPATH from sys.path
    cases = str(ROOT / "tests" / "logic")
    if cases not in sys.path:
        sys.path.insert(0, cases)
    env = {"MAUPIL_LOGIC_OUT": str(folder)}
    env.update(environment or {})
    return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                       extra_env=env, results_xml=str(folder / "results.xml"), testcase=testcase,
                       log_file=folder / "sim.log")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def bench(only=None):
    folder = work_folder("cases")
    summary_path = folder / "cal_fail.json"
    summary_path.unlink(missing_ok=True)
    say(f"running the cases in {folder}")
    try:
        results = simulate(folder, CASES, testcase=only)
        passed, failed = read_results(results)
    except Exception as error:
        raise SystemExit(f"logic bench could not run: {error}")
    flagged = 0
    if summary_path.is_file():
        flagged = int(json.loads(summary_path.read_text()).get("cal_fail_flagged", 0))
    for name in passed:
        say(f"pass {name}")
    for name in failed:
        say(f"FAIL {name}")
    print(f"failures = {len(failed)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def entry(kind, params_path, ratios):
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise SystemExit(f"no parameter file {params_path}")
    figures = []
    for ratio in ratios:
        folder = work_folder(f"{kind}_n{ratio}")
        say(f"{kind} at N = {ratio}")
        try:
            results = simulate(folder, ENTRIES, parameters={"DIV_RESET": ratio},
                               environment={"MAUPIL_PARAMS": str(params_path), "MAUPIL_ENTRY": kind},
                               testcase=kind)
            passed, failed = read_results(results)
            figure = json.loads((folder / f"{kind}.json").read_text())
        except Exception as error:
            raise SystemExit(f"logic {kind} run could not run at N = {ratio}: {error}")
        if failed or not figure.get("locked"):
            raise SystemExit(f"the RTL did not reach LOCKED at N = {ratio}")
        if kind == "lock" and "wake_us" not in figure:
            raise SystemExit(f"the RTL did not reach LOCKED after power-down at N = {ratio}")
        say(" ".join(f"{name} {value}" for name, value in figure.items()))
        figures.append(figure)
    return figures


def worst(values):
    """Largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def main():
    parser = argparse.ArgumentParser(description="Maupil logic bench")
    parser.add_argument("entry", nargs="?", choices=["lock", "search"])
    parser.add_argument("params", nargs="?")
    parser.add_argument("--n", action="store_true", help="search at N = 6 and 10 as well")
    parser.add_argument("--ratio", type=int, default=8, choices=range(6, 11), help="N of a single search")
    parser.add_argument("--case", help="run this case alone, while designing")
    arguments = parser.parse_args()
    if arguments.entry is None:
        bench(arguments.case)
        return
    if arguments.params is None:
        parser.error("give a parameter file")
    if arguments.entry == "lock":
        figures = entry("lock", arguments.params, range(6, 11))
        print(f"lock_us = {max(figure['lock_us'] for figure in figures):.3f}")
        print(f"wake_us = {max(figure['wake_us'] for figure in figures):.3f}")
        for ratio, figure in zip(range(6, 11), figures):
            print(f"after_trim_ps_n{ratio} = {figure['after_trim_ps']:.2f}")
    else:
        ratios = [6, 8, 10] if arguments.n else [arguments.ratio]
        figures = entry("search", arguments.params, ratios)
        print(f"after_trim_ps = {worst(figure['after_trim_ps'] for figure in figures):.2f}")
        print(f"before_trim_ps = {worst(figure['before_trim_ps'] for figure in figures):.2f}")

        # Give the codes that a single search ends on, for the loop bench's start
        if len(figures) == 1:
            print(f"band_code = {figures[0]['band']}")
            print(f"trim_code = {figures[0]['trim']}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
