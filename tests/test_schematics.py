"""Leaf schematics against their scripts"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias", "buf", "cp_int", "cp_prop", "div", "injector", "pfd", "ring"]


@pytest.mark.parametrize("cell", CELLS)
def test_script_writes_the_committed_schematic(cell, tmp_path):
    script = ROOT / "tools/schematic" / f"{cell}.py"
    assert script.is_file(), f"{script} is missing"

    # Run from another folder to show that the script finds its own way
    result = subprocess.run([sys.executable, str(script), "--out", str(tmp_path)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, f"{script.name} exited {result.returncode}\n{result.stderr}"

    written = (tmp_path / f"{cell}.sch").read_text()
    committed = (ROOT / "cells" / f"{cell}.sch").read_text()
    assert written == committed, f"{script.name} does not reproduce cells/{cell}.sch"
