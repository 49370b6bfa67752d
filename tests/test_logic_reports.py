"""Logic bench reports against inputs with known answers"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
reset = load("reset")


# Results of the cocotb cases

def test_failed_and_errored_cases_are_listed():
    passed, failed = logic.read_results(CASES / "logic_results_mixed.xml")
    assert passed == ["dr1_live_offset", "manual_mode"]
    assert failed == ["r22_dr13_fine_ends", "div_write_mid_search"]


@pytest.mark.parametrize("name", ["logic_results_empty.xml", "logic_results_garbled.xml", "missing.xml"])
def test_results_without_cases_fail(name):
    with pytest.raises(ValueError):
        logic.read_results(CASES / name)


# Worst over N keeps the sign

@pytest.mark.parametrize("values, expected", [([12.0, -30.0, 25.0], -30.0), ([-30.0, 12.0, 31.0], 31.0),
                                              ([31.0, -30.0], 31.0)])
def test_worst_is_the_largest_magnitude(values, expected):
    assert logic.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        logic.worst([])


# Reset test log

def test_unknown_outputs_are_counted_once():
    unknown, mismatches = reset.read_log((CASES / "reset_log_unknown.txt").read_text())
    assert unknown == ["manual_mode.icp", "sequencer_mode.trim"]
    assert mismatches == 2


def test_clean_reset_log():
    assert reset.read_log((CASES / "reset_log_clean.txt").read_text()) == ([], 0)


@pytest.mark.parametrize("text", [(CASES / "reset_log_cut.txt").read_text(), "", "checks done\n"])
def test_unfinished_reset_log_fails(text):
    with pytest.raises(ValueError):
        reset.read_log(text)
