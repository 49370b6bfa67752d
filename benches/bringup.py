#!/usr/bin/env python3
"""Maupil bring-up bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from logic import cpu_seconds, read_results, simulate  # noqa: E402
from maupil.bringup import CASES, failed_checks, read_case, summary  # noqa: E402

MODULE = "bringup_cases"


def say(text):
    print(f"[bringup] {text}", flush=True)


def build(base):
    """Build the program into the run's own folder, since signoff runs the bench at every corner at once."""
    program = base / "maupil_bringup"
    program.unlink(missing_ok=True)
    say(f"building {program}")
    done = subprocess.run(["make", "-s", "bringup-code", f"BRINGUP_PROGRAM={program}"], cwd=ROOT)
    if done.returncode != 0 or not program.is_file():
        raise SystemExit("bring-up program did not build")
    return program


def run_case(base, name, program):
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{name}.json"
    result_path.unlink(missing_ok=True)
    try:
        results = simulate(folder, MODULE, environment={"MAUPIL_BRINGUP_PROGRAM": str(program)}, testcase=name)
        _, crashed = read_results(results)
        if crashed:
            raise ValueError(f"the simulation failed (see {folder / 'sim.log'})")
        return read_case(result_path)
    except Exception as error:
        raise SystemExit(f"bring-up case {name} could not run: {error}")


def main():
    parser = argparse.ArgumentParser(description="Maupil bring-up bench")
    parser.add_argument("--case", choices=CASES, action="append", help="run this case alone, while designing")
    arguments = parser.parse_args()
    names = arguments.case or CASES

    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bringup_bench"))
    base.mkdir(parents=True, exist_ok=True)
    program = build(base)
    results = []
    for name in names:
        say(f"{name}: running in {base / name}")
        result = run_case(base, name, program)
        failed = failed_checks(result)
        verdict = "pass" if not failed else f"FAIL ({'; '.join(failed)})"
        say(f"{name}: {verdict}, exit {result['exit_code']} after {result['cycles']} cycles and "
            f"{result['requests']} requests: {result['report']}")
        results.append(result)

    if arguments.case:
        print(f"cpu_s = {cpu_seconds():.1f}")
        return
    try:
        failures, locked = summary(results)
    except ValueError as error:
        raise SystemExit(f"bring-up results unreadable: {error}")
    print(f"failures = {failures}")
    print(f"locked = {locked}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
