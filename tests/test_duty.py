"""Duty cycle bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import duty  # noqa: E402
from maupil import measure, spice  # noqa: E402

CASES = ROOT / "tests/cases"


def square_edges(period, highs, start=1e-9):
    """Rising and falling edges of cycles with the given high shares."""
    rises = start + period * np.arange(len(highs) + 1)
    falls = rises[:-1] + period * np.asarray(highs)
    return rises, falls


# High time of each cycle

def test_duty_of_unequal_cycles():
    print("duty: three cycles at 40, 50 and 60 %")
    rises, falls = square_edges(1.25e-9, [0.4, 0.5, 0.6])
    shares = duty.cycle_duties(rises, falls)
    assert shares == pytest.approx([0.4, 0.5, 0.6], abs=1e-9)


def test_duty_with_edges_swapped_is_the_low_time():
    print("duty: swapping the edges gives the low share")
    rises, falls = square_edges(1e-9, [0.45, 0.45])
    swapped = duty.cycle_duties(falls, np.append(rises[1:], rises[-1] + 1e-9))
    assert swapped[0] == pytest.approx(0.55, abs=1e-9)


def test_short_injected_cycle_is_its_own_share():
    print("duty: a cycle cut short keeps its own period as the base")
    rises = np.array([0.0, 1.0, 1.9, 2.9]) * 1e-9
    falls = np.array([0.5, 1.5, 2.4]) * 1e-9
    shares = duty.cycle_duties(rises, falls)
    assert shares == pytest.approx([0.5, 0.5 / 0.9, 0.5], abs=1e-9)


def test_worst_duty_in_either_order():
    print("duty: the worst share whichever comes first")
    for order in ([0.46, 0.53], [0.53, 0.46]):
        rises, falls = square_edges(1e-9, order)
        shares = 100 * duty.cycle_duties(rises, falls)
        assert measure.worst(shares, "min") == pytest.approx(46)
        assert measure.worst(shares, "max") == pytest.approx(53)


def test_cycle_with_two_falls_fails():
    print("duty: a glitch inside a cycle is refused")
    with pytest.raises(measure.MeasureError):
        duty.cycle_duties([0.0, 1e-9], [0.3e-9, 0.6e-9])


def test_no_whole_cycle_fails():
    print("duty: one rising edge holds no cycle")
    with pytest.raises(measure.MeasureError):
        duty.cycle_duties([1e-9], [1.5e-9])


# Placing the reference edge

def test_reference_start_sign():
    print("duty: a late ring edge needs an earlier reference edge")
    late = duty.reference_start(10e-9, 40e-12, 600e-12, 25e-12)
    early = duty.reference_start(10e-9, -40e-12, 600e-12, 25e-12)
    assert late == pytest.approx(9.335e-9, abs=1e-15)
    assert early == pytest.approx(9.415e-9, abs=1e-15)


def test_first_after():
    print("duty: the first edge after a time")
    assert duty.first_after([1e-9, 2e-9, 3e-9], 1.5e-9) == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError):
        duty.first_after([1e-9], 2e-9)


# Wave files

def test_garbled_wave_fails():
    print("duty: a garbled wave file is refused")
    with pytest.raises(spice.SimulationError):
        duty.read(CASES / "duty_wave_garbled.txt", 0.6)


def test_wave_without_pulse_fails():
    print("duty: a wave file without the pulse is refused")
    with pytest.raises(spice.SimulationError):
        duty.read(CASES / "duty_wave_missing.txt", 0.6)


def test_missing_wave_fails(tmp_path):
    print("duty: a missing wave file is refused")
    with pytest.raises(spice.SimulationError):
        duty.read(tmp_path / "late.txt", 0.6)


def test_probe_leaves_room_for_the_own_edge_and_two_periods():
    print("duty: the free run's reference edge leaves a slow period after the aim and two after settling")
    for frequency in (600e6, 800e6, 1000e6):
        probe = duty.probe_time(frequency)
        assert probe >= duty.AIM + 1 / (duty.SLOW * frequency) - 1e-15
        assert probe >= duty.SETTLED + 2 / (duty.SLOW * frequency) - 1e-15
    assert duty.probe_time(800e6) == pytest.approx(1.2e-9 + 2 / (0.95 * 800e6))
    assert duty.probe_time(600e6) > duty.probe_time(800e6) > duty.probe_time(1000e6)


def test_probe_of_a_ring_at_half_the_rate_comes_later():
    print("duty: a ring at half the rate puts the probe two fast periods later")
    assert duty.probe_time(400e6) - duty.probe_time(800e6) == pytest.approx(2 / (0.95 * 800e6))


def test_probe_without_a_rate_fails():
    print("duty: no rate or a negative rate is refused")
    for frequency in (0.0, -800e6, float("nan")):
        with pytest.raises(measure.MeasureError):
            duty.probe_time(frequency)
