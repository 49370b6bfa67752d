"""Injection bench measurements against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import injection  # noqa: E402
from maupil import measure  # noqa: E402

PERIOD = 1.25e-9


def ring_with_pulses(errors, corrections, cycles=6, phase=0.3e-9):
    """Ring falls of period PERIOD, each pulse placed errors[i] before the ring's own
    edge (positive: ring late) and advancing every later edge by corrections[i]."""
    marks = [3 + index * cycles for index in range(len(errors))]
    falls = []
    for edge in range(len(errors) * cycles + cycles):
        shift = sum(correction for mark, correction in zip(marks, corrections) if mark <= edge)
        falls.append(phase + edge * PERIOD - shift)
    pulses = [phase + mark * PERIOD - sum(corrections[:index]) - error
              for index, (mark, error) in enumerate(zip(marks, errors))]
    return np.array(falls), np.array(pulses)


def test_wrap_and_phase():
    assert injection.wrap(1.3e-9, PERIOD) == pytest.approx(0.05e-9)
    assert injection.wrap(-0.7e-9, PERIOD) == pytest.approx(0.55e-9)
    edges = 0.3e-9 + PERIOD * np.arange(5)
    assert injection.ring_phase(edges, PERIOD) == pytest.approx(0.3e-9)


def test_phase_across_the_wrap():
    edges = np.array([-0.01e-9, PERIOD + 0.01e-9, 2 * PERIOD - 0.01e-9, 3 * PERIOD + 0.01e-9])
    assert injection.wrap(injection.ring_phase(edges, PERIOD), PERIOD) == pytest.approx(0.0, abs=1e-15)


def test_pairs_give_error_sign_and_correction():
    falls, pulses = ring_with_pulses([-40e-12, -32e-12, -30e-12], [2e-12, 8e-12, 5e-12])
    pairs = injection.injection_pairs(falls, pulses, PERIOD)
    assert [error for error, _ in pairs] == pytest.approx([-40e-12, -32e-12, -30e-12], abs=1e-15)
    assert [correction for _, correction in pairs] == pytest.approx([2e-12, 8e-12, 5e-12], abs=1e-15)


def test_late_ring_reads_positive():
    falls, pulses = ring_with_pulses([50e-12, 80e-12], [10e-12, 10e-12])
    pairs = injection.injection_pairs(falls, pulses, PERIOD)
    assert pairs[0][0] == pytest.approx(50e-12, abs=1e-15)
    assert pairs[1][0] == pytest.approx(80e-12, abs=1e-15)
    assert pairs[1][1] == pytest.approx(10e-12, abs=1e-15)


def test_missing_or_unordered_pulses_fail():
    falls, pulses = ring_with_pulses([10e-12, 10e-12], [1e-12, 1e-12])
    with pytest.raises(measure.MeasureError):
        injection.injection_pairs(falls, [], PERIOD)
    with pytest.raises(measure.MeasureError):
        injection.injection_pairs(falls, pulses[::-1], PERIOD)
    with pytest.raises(measure.MeasureError):
        injection.injection_pairs(falls[:3], pulses, PERIOD)


def test_slope_of_a_known_line():
    errors = np.linspace(-60e-12, 100e-12, 9)
    pairs = [[error, 5e-12 + (0.08 if error > 0 else 0.02) * error] for error in errors]
    late, offset = injection.slope(pairs, (0.0, 110e-12))
    early, _ = injection.slope(pairs, (-70e-12, 0.0))
    assert late == pytest.approx(0.08)
    assert offset == pytest.approx(5e-12)
    assert early == pytest.approx(0.02)
    late_reversed, _ = injection.slope(pairs[::-1], (0.0, 110e-12))
    assert late_reversed == pytest.approx(0.08)


def test_slope_needs_points():
    with pytest.raises(measure.MeasureError):
        injection.slope([[10e-12, 1e-12], [20e-12, 2e-12]], (0.0, 110e-12))


def test_runt_and_double_pulses_are_counted():
    vdd = 1.2
    time = np.arange(0, 30e-9, 5e-12)
    pulse = np.zeros_like(time)
    pulse[(time > 1e-9) & (time < 1.1e-9)] = vdd
    pulse[(time > 11e-9) & (time < 11.05e-9)] = 0.5 * vdd
    pulse[(time > 21e-9) & (time < 21.1e-9)] = vdd
    pulse[(time > 21.3e-9) & (time < 21.4e-9)] = vdd
    counts = injection.pulses_per_cycle(time, pulse, [0.5e-9, 10.5e-9, 20.5e-9], vdd)
    assert counts == [(1, 1), (1, 0), (2, 2)]
    assert injection.bad_cycles(counts) == 2
    assert injection.bad_cycles(counts[:1]) == 0


# Delay probes and the free ring ahead of the first pulse

def test_probe_delays_by_code():
    print("injection: delays of the probed codes, first cycle left out")
    ref = 1e-9 + 10e-9 * np.arange(4)
    pulses = np.array([ref[1] + 0.6e-9, ref[2] + 1.35e-9, ref[3] + 2.38e-9])
    delays = injection.probe_delays(ref, pulses, (0, 0, 96, 224), 10e-9)
    assert delays == pytest.approx({0: 0.6e-9, 96: 1.35e-9, 224: 2.38e-9}, abs=1e-15)


def test_probe_delays_refuse_a_missing_or_double_pulse():
    print("injection: a cycle without its one pulse is refused")
    ref = 1e-9 + 10e-9 * np.arange(3)
    with pytest.raises(measure.MeasureError):
        injection.probe_delays(ref, np.array([ref[1] + 0.6e-9]), (0, 0, 31), 10e-9)
    with pytest.raises(measure.MeasureError):
        injection.probe_delays(ref, np.array([ref[1] + 0.6e-9, ref[1] + 0.9e-9, ref[2] + 0.6e-9]), (0, 0, 31), 10e-9)
    with pytest.raises(measure.MeasureError):
        injection.probe_delays(ref[:2], np.array([ref[1] + 0.6e-9]), (0, 0, 31), 10e-9)


def test_free_falls_stop_half_a_period_ahead_of_the_pulse():
    print("injection: ring edges before the first pulse")
    falls = 0.2e-9 + PERIOD * np.arange(12)
    pulse = falls[9] - 0.3e-9
    early = injection.free_falls(falls, [pulse, pulse + 10e-9])
    assert early[0] > injection.SETTLE
    assert early[-1] == pytest.approx(falls[8])
    with pytest.raises(measure.MeasureError):
        injection.free_falls(falls, [])
    with pytest.raises(measure.MeasureError):
        injection.free_falls(falls, [falls[2]])


def test_next_edge_from_the_phase():
    print("injection: the next ring edge after a time, from earlier edges")
    falls = 0.3e-9 + PERIOD * np.arange(4)
    assert injection.next_edge(falls, PERIOD, 11.0e-9) == pytest.approx(0.3e-9 + 9 * PERIOD)
    assert injection.next_edge(falls, PERIOD, 0.3e-9 + 9 * PERIOD + 1e-12) == pytest.approx(0.3e-9 + 10 * PERIOD)


def test_sweep_period_ignores_the_phase_steps():
    print("injection: the ring's period between pulses, whatever the corrections")
    falls, pulses = ring_with_pulses([-40e-12, 30e-12, 60e-12], [1e-12, 6e-12, 9e-12])
    assert injection.sweep_period(falls, pulses, 1.1 * PERIOD) == pytest.approx(PERIOD, rel=1e-9)
    assert injection.sweep_period(falls, pulses, 0.9 * PERIOD) == pytest.approx(PERIOD, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        injection.sweep_period(falls[:6], pulses, PERIOD)
