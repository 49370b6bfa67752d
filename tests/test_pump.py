"""Pump bench measurements against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from maupil import measure, spice  # noqa: E402

CASES = ROOT / "tests/cases"


def test_hold_offsets_in_the_last_window():
    time = np.linspace(0, 100e-9, 1001)
    v_mid = np.full_like(time, 0.6)
    v_int = v_mid + np.where(time > 75e-9, 3e-3, 50e-3)
    v_prop = v_mid - np.where(time > 75e-9, 1e-3, 50e-3)
    offsets = pump.hold_offsets(time, v_int, v_prop, v_mid)
    assert offsets == pytest.approx([3e-3, 1e-3])


def test_short_hold_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        pump.hold_offsets(time, time, time, time)


def test_pulse_schedule_settles_on_the_first_offset():
    schedule = pump.pulse_schedule((-20e-12, 0.0, 20e-12), cycles=2, settling=1)
    assert schedule == [-20e-12, -20e-12, -20e-12, 0.0, 0.0, 20e-12, 20e-12]


def test_pulse_schedule_settles_for_two_cycles_by_default():
    schedule = pump.pulse_schedule((40e-12, -40e-12), cycles=1)
    assert schedule == [40e-12, 40e-12, 40e-12, -40e-12]


def test_fb_source_moves_by_the_offset():
    lines = pump.pulse_sources(1.2, [0.0, 40e-12])
    assert lines[2].startswith("vfb fb_s 0 pwl(")
    times = [float(word) for word in lines[2].split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[5] - times[1] == pytest.approx(1 / pump.REF_HZ + 40e-12)


def test_pfd_enable_is_low_until_the_release():
    lines = pump.pfd_enable(1.14, release=1e-9)
    assert lines[0].startswith("vpfd_en pfd_en_s 0 pwl(")
    values = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    assert values[0:4] == [0.0, 0.0, 1e-9, 0.0]
    assert values[-1] == pytest.approx(1.14)
    assert 1e-9 < values[-2] < pump.START


def test_cycle_charge_of_a_known_pulse():
    # an up pulse of 32 uA for 100 ps reads as -32 uA in the sensing source
    period = 1 / pump.REF_HZ
    time = np.linspace(0, 3 * period, 30001)
    current = np.where((time > 1.2 * period) & (time < 1.2 * period + 100e-12), -32e-6, 0.0)
    charges = pump.cycle_charges(time, current, [period, 2 * period - 0.1 * period])
    assert charges == pytest.approx([3.2e-15, 0.0], abs=0.02e-15)


def test_offset_charges_leave_out_the_settling_cycle():
    schedule = pump.pulse_schedule((-20e-12, 20e-12), cycles=2, settling=1)
    charges = [9.0, 1.0, 3.0, 5.0, 7.0]
    assert pump.offset_charges(charges, schedule, (-20e-12, 20e-12), settling=1) == pytest.approx([2.0, 6.0])


def test_offset_charges_leave_out_every_settling_cycle():
    schedule = pump.pulse_schedule((20e-12, -20e-12), cycles=1)
    charges = [-40.0, 9.0, 1.0, 3.0]
    assert pump.offset_charges(charges, schedule, (20e-12, -20e-12)) == pytest.approx([1.0, 3.0])
    assert pump.offset_charges(charges, schedule, (-20e-12, 20e-12)) == pytest.approx([3.0, 1.0])


def test_offset_charges_reject_short_and_nan_input():
    schedule = pump.pulse_schedule((-20e-12, 20e-12), cycles=1)
    with pytest.raises(measure.MeasureError):
        pump.offset_charges([1.0, 2.0, 3.0], schedule, (-20e-12, 20e-12))
    with pytest.raises(measure.MeasureError):
        pump.offset_charges([1.0, 2.0, np.nan, 2.0], schedule, (-20e-12, 20e-12))


def test_side_slopes_split_at_zero():
    offsets = np.array([-40e-12, -20e-12, 0.0, 20e-12, 40e-12])
    charges = np.where(offsets < 0, 10e-6 * offsets, 30e-6 * offsets) + 1e-15
    early, late = pump.side_slopes(offsets, charges)
    assert early == pytest.approx(10e-6)
    assert late == pytest.approx(30e-6)


def test_side_slopes_need_two_points_a_side():
    with pytest.raises(measure.MeasureError):
        pump.side_slopes([-20e-12, 20e-12, 40e-12], [0.0, 1e-15, 2e-15])


def test_balance_in_either_order():
    assert pump.balance_pct(30e-6, 10e-6) == pytest.approx(100.0)
    assert pump.balance_pct(10e-6, 30e-6) == pytest.approx(100.0)
    assert pump.balance_pct(33e-6, 30e-6) == pytest.approx(200 * 3 / 63)


def test_balance_rejects_a_reversed_slope():
    with pytest.raises(measure.MeasureError):
        pump.balance_pct(-10e-6, 30e-6)
    with pytest.raises(measure.MeasureError):
        pump.balance_pct(30e-6, 0.0)


def test_missing_pulse_table_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "pump_pulse_missing.txt", ["time", "v(ref)", "i(vsense_int)", "i(vsense_prop)"])
