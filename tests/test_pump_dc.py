"""Pump match bench against known answers"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump_dc  # noqa: E402
from maupil import measure, spice  # noqa: E402

CASES = ROOT / "tests/cases"
KNOWN = CASES / "pump_dc_known"


def test_currents_from_forced_sweeps():
    idle = np.array([-2e-6, 0.0, 2e-6])
    up = idle - np.array([10e-6, 10e-6, 9e-6])
    dn = idle + np.array([10e-6, 11e-6, 10e-6])
    source, sink = pump_dc.pump_currents(idle, up, dn)
    assert source == pytest.approx([10e-6, 10e-6, 9e-6])
    assert sink == pytest.approx([10e-6, 11e-6, 10e-6])


def test_swapped_up_and_dn_fail():
    idle = np.zeros(3)
    with pytest.raises(measure.MeasureError):
        pump_dc.pump_currents(idle, idle + 10e-6, idle - 10e-6)


def test_mismatch_sign_and_size():
    assert pump_dc.mismatch_pct([11e-6], [9e-6]) == pytest.approx(20.0)
    assert pump_dc.mismatch_pct([9e-6], [11e-6]) == pytest.approx(-20.0)
    assert pump_dc.mismatch_pct([20e-6], [10e-6]) == pytest.approx(200 / 3)


def test_mismatch_takes_the_worst_in_either_order():
    source = np.array([10e-6, 10.2e-6, 10e-6, 10e-6])
    sink = np.array([9e-6, 10e-6, 10e-6, 10.5e-6])
    expected = 200 * 1 / 19
    assert pump_dc.mismatch_pct(source, sink) == pytest.approx(expected)
    assert pump_dc.mismatch_pct(source[::-1], sink[::-1]) == pytest.approx(expected)
    assert pump_dc.mismatch_pct(sink, source) == pytest.approx(-expected)
    assert pump_dc.mismatch_pct(sink[::-1], source[::-1]) == pytest.approx(-expected)


def test_unit_current_at_v_mid():
    control = np.array([0.3, 0.6, 0.9])
    source = np.array([30e-6, 32e-6, 28e-6])
    sink = np.array([33e-6, 32e-6, 31e-6])
    assert pump_dc.unit_current(control, source, sink, 0.6, 8) == pytest.approx(4e-6)


def test_known_mismatch_from_sweep_files():
    worst, units = pump_dc.match_figures(KNOWN, 0.6)
    assert worst[("int", 8)] == pytest.approx(200 * 0.4 / 15.6)
    assert worst[("prop", 8)] == pytest.approx(-200 * 2 / 62)
    assert worst[("int", 15)] == pytest.approx(-200 * 0.3 / 30.3)
    assert worst[("prop", 15)] == pytest.approx(200 * 1.2 / 121.2)
    assert units["int"] == pytest.approx(1e-6)
    assert units["prop"] == pytest.approx(4e-6)


def test_missing_sweep_fails(tmp_path):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    (tmp_path / "pump_dc_15_dn.txt").unlink()
    with pytest.raises(spice.SimulationError):
        pump_dc.match_figures(tmp_path, 0.6)


def test_garbled_sweep_fails(tmp_path):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    shutil.copyfile(CASES / "pump_sweep_garbled.txt", tmp_path / "pump_dc_8_up.txt")
    with pytest.raises(spice.SimulationError):
        pump_dc.match_figures(tmp_path, 0.6)
    shutil.copyfile(CASES / "pump_sweep_missing.txt", tmp_path / "pump_dc_8_up.txt")
    with pytest.raises(spice.SimulationError):
        pump_dc.match_figures(tmp_path, 0.6)


def test_cut_sweep_fails(tmp_path):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    for state in pump_dc.STATES:
        path = tmp_path / f"pump_dc_8_{state}.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:13]) + "\n")
    with pytest.raises(measure.MeasureError):
        pump_dc.match_figures(tmp_path, 0.6)


def test_unequal_sweeps_fail(tmp_path):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "pump_dc_15_up.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError):
        pump_dc.match_figures(tmp_path, 0.6)


def test_empty_and_nan_sweeps_fail():
    with pytest.raises(measure.MeasureError):
        pump_dc.pump_currents([], [], [])
    with pytest.raises(measure.MeasureError):
        pump_dc.pump_currents([0.0, np.nan], [-1e-6, -1e-6], [1e-6, 1e-6])
    with pytest.raises(measure.MeasureError):
        pump_dc.mismatch_pct([], [])
