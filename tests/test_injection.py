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
        injection.sweep_period(falls[:5], pulses, PERIOD)
    alone, pulse = ring_with_pulses([20e-12], [4e-12], cycles=5)
    assert injection.sweep_period(alone, pulse, PERIOD) == pytest.approx(PERIOD, rel=1e-9)


def test_pairs_follow_a_drifting_period():
    print("injection: a ring still speeding up gives no offset to the correction")
    errors, corrections = [-20e-12, 0.0, 25e-12], [3e-12, 4.5e-12, 6e-12]
    marks = [4 + index * 5 for index in range(3)]
    falls, time = [], 0.2e-9
    for edge in range(20):
        step = sum(correction for mark, correction in zip(marks, corrections) if mark == edge)
        time += PERIOD - 0.3e-12 * (20 - edge) / 20 - step
        falls.append(time)
    falls = np.array(falls)
    pulses = [falls[mark] + corrections[index] - errors[index] for index, mark in enumerate(marks)]
    pairs = injection.injection_pairs(falls, pulses, PERIOD, edges=3)
    assert [error for error, _ in pairs] == pytest.approx(errors, abs=0.1e-12)
    assert [correction for _, correction in pairs] == pytest.approx(corrections, abs=0.1e-12)


# Least slope

SLOPE_ERRORS = np.arange(-35e-12, 52e-12, 6e-12)


def line(slope, offset=4e-12, errors=SLOPE_ERRORS):
    return [[float(error), float(offset + slope * error)] for error in errors]


def test_least_slope_of_a_straight_line():
    print("injection: a straight line gives its own slope")
    least, _ = injection.least_slope(line(0.08))
    assert least == pytest.approx(0.08)
    least, _ = injection.least_slope(line(0.04)[::-1])
    assert least == pytest.approx(0.04)
    least, _ = injection.least_slope(line(-0.05))
    assert least == pytest.approx(-0.05)


def flattened(pairs, start, width, slope, base=0.08):
    """Pairs on a line of slope base, with the slope from start to start + width changed to slope."""
    changed = []
    for error, correction in pairs:
        inside = min(max(error - start, 0.0), width)
        changed.append([error, correction - inside * (base - slope)])
    return changed


def test_least_slope_finds_a_dip():
    print("injection: a correction that falls, or stays flat, over 20 ps is caught there")
    least, centre = injection.least_slope(flattened(line(0.08), 0.0, 20e-12, -0.05))
    assert least < -0.02
    assert 0.0 <= centre <= 20e-12
    least, centre = injection.least_slope(flattened(line(0.08), -20e-12, 20e-12, 0.0))
    assert least < 0.01
    assert -20e-12 <= centre <= 0.0


NOISE = 0.12e-12


def test_least_slope_holds_under_measured_noise():
    print(f"injection: {1e12 * NOISE:.2f} ps rms on every point neither fails a sound curve nor hides a flat one")
    rng = np.random.default_rng(7)
    sound, flat = [], []
    for _ in range(50):
        errors = SLOPE_ERRORS + rng.normal(0, 1e-12, SLOPE_ERRORS.size)
        jitter = [[error, correction + rng.normal(0, NOISE)] for error, correction in line(0.07, errors=errors)]
        sound.append(injection.least_slope(jitter)[0])
        flat.append(injection.least_slope(flattened(jitter, 0.0, 20e-12, 0.0, base=0.07))[0])
    print(f"least slope of a 0.07 line: {min(sound):.4f} to {max(sound):.4f}, "
          f"flat for 20 ps: {min(flat):.4f} to {max(flat):.4f}")
    assert min(sound) > 0.03
    assert max(flat) < 0.03


def test_least_slope_fails_without_points():
    print("injection: a sparse, short, empty or garbled curve gives no figure")
    with pytest.raises(measure.MeasureError):
        injection.least_slope([pair for pair in line(0.08) if not 0.0 < pair[0] < 20e-12])
    with pytest.raises(measure.MeasureError):
        injection.least_slope(line(0.08, errors=np.arange(-35e-12, 30e-12, 6e-12)))
    with pytest.raises(measure.MeasureError):
        injection.least_slope(line(0.08, errors=np.arange(-20e-12, 52e-12, 6e-12)))
    with pytest.raises(measure.MeasureError):
        injection.least_slope([])
    with pytest.raises(measure.MeasureError):
        injection.least_slope([[0.0, float("nan")]] + line(0.08))
    with pytest.raises(measure.MeasureError):
        injection.least_slope([[0.0, 1.0, 2.0]])


def test_gap_and_unmet_targets_fill_the_sweep():
    print("injection: a gap in the sweep gets targets that split it, and met targets are not run again")
    assert injection.gap_targets(line(0.08), -35e-12, 49e-12, 8e-12, 6e-12) == []
    holed = [pair for pair in line(0.08) if not 0.0 < pair[0] < 20e-12]
    wanted = injection.gap_targets(holed, -35e-12, 49e-12, 8e-12, 6e-12)
    assert wanted == pytest.approx([1e-12, 7e-12, 13e-12, 19e-12])
    injection.least_slope(holed + line(0.08, errors=np.array(wanted)))
    assert injection.gap_targets([], -12e-12, 12e-12, 8e-12, 6e-12) == pytest.approx([-6e-12, 0.0, 6e-12])
    assert injection.unmet_targets([[-34e-12, 0.0], [2e-12, 0.0]], [-35e-12, -29e-12, 1e-12, 7e-12], 3e-12) == \
        pytest.approx([-29e-12, 7e-12])
    assert injection.unmet_targets([], [1e-12], 3e-12) == [1e-12]


def test_least_slope_refuses_bunched_points():
    print("injection: three points within 6 ps do not make a window")
    bunched = [pair for pair in line(0.08) if not -5e-12 < pair[0] < 25e-12] + line(0.08, errors=np.array([9e-12, 11e-12, 13e-12]))
    with pytest.raises(measure.MeasureError):
        injection.least_slope(bunched)


# Placement and the injected edges

def test_pulses_placed_for_their_targets():
    print("injection: each pulse sits its target before the ring's own edge, less the earlier advances")
    times = injection.place_pulses(1e-9, PERIOD, [-10e-12, 20e-12, 0.0], lambda error: 5e-12, cycles=5)
    assert times == pytest.approx([1.01e-9, 1e-9 + 5 * PERIOD - 25e-12, 1e-9 + 10 * PERIOD - 10e-12], abs=1e-16)


def test_predictor_interpolates_and_holds():
    predict = injection.predictor([[10e-12, 5e-12], [-10e-12, 3e-12]])
    assert predict(0.0) == pytest.approx(4e-12)
    assert predict(50e-12) == pytest.approx(5e-12)
    with pytest.raises(measure.MeasureError):
        injection.predictor([[0.0, 1e-12]])


def edge_wave(lines, pulses, replicas, vdd=1.2, stop=30e-9):
    """Square edges 100 ps wide at the given times on the three nodes."""
    time = np.arange(0, stop, 2e-12)
    wave = {"time": time}
    for name, starts in (("v(xinjector.edge)", lines), ("v(pulse)", pulses), ("v(xinjector.sample_edge)", replicas)):
        level = np.zeros_like(time)
        for start in starts:
            level[(time >= start) & (time < start + 100e-12)] = vdd
        wave[name] = level
    return wave


def test_injected_edges_from_the_pulse_or_its_replica():
    print("injection: injected edges from the pulse, or from the replica when no pulse comes")
    rises = [2e-9, 12e-9]
    lines = [2.5e-9, 12.5e-9]
    wave = edge_wave(lines, [2.59e-9, 12.58e-9], [2.57e-9, 12.57e-9])
    line, lag, pulsed = injection.injected_edges(wave, rises, 1.2)
    assert line == pytest.approx(lines, abs=2e-12)
    assert lag == pytest.approx(85e-12, abs=2e-12)
    assert pulsed
    line, lag, pulsed = injection.injected_edges(edge_wave(lines, [], [2.57e-9, 12.57e-9]), rises, 1.2)
    assert lag == pytest.approx(70e-12, abs=2e-12)
    assert not pulsed
    with pytest.raises(measure.MeasureError):
        injection.injected_edges(edge_wave(lines[:1], [], [2.57e-9]), rises, 1.2)
    with pytest.raises(measure.MeasureError):
        injection.injected_edges(edge_wave(lines, [], [2.57e-9]), rises, 1.2)


def test_reference_source_edges():
    print("injection: the reference rises where asked and stays high as long as asked")
    text = injection.reference_lines([1e-9, 5e-9], 1.2, [2e-9, 1e-9])[0]
    points = [float(value) for value in text[text.index("(") + 1:-1].split()]
    times, levels = points[0::2], points[1::2]
    assert times == pytest.approx([0, 1e-9, 1.05e-9, 3e-9, 3.05e-9, 5e-9, 5.05e-9, 6e-9, 6.05e-9])
    assert levels == [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0]
    assert injection.reference_lines([], 1.2, 5e-9) == ["vref ref_s 0 dc 0"]
    with pytest.raises(measure.MeasureError):
        injection.reference_lines([5e-9, 1e-9], 1.2, 1e-9)
    with pytest.raises(measure.MeasureError):
        injection.reference_lines([1e-9, 2e-9], 1.2, 1.5e-9)


def test_fine_steps_around_each_edge():
    print("injection: a corner every fine step around each planned edge, none elsewhere")
    text = injection.fine_lines([2e-9, 1e-9])[0]
    times = [float(value) for value in text[text.index("(") + 1:-1].split()[0::2]]
    around = [time for time in times if time > 0]
    steps = round((injection.FINE_TO - injection.FINE_FROM) / injection.FINE_STEP)
    assert len(around) == 2 * steps
    assert around[0] == pytest.approx(1e-9 + injection.FINE_FROM)
    assert np.all(np.diff(around) > 0)
    assert max(np.diff(around[:steps])) == pytest.approx(injection.FINE_STEP)
    assert injection.fine_lines([]) == []


def test_window_fit_gives_the_correction_at_the_centre():
    print("injection: the window fit gives the line's slope and its value at the centre")
    gain, at_zero = injection.window_fit(line(0.08, offset=4e-12), 0.0)
    assert gain == pytest.approx(0.08)
    assert at_zero == pytest.approx(4e-12)
    gain, at_ten = injection.window_fit(line(-0.05, offset=-3e-12)[::-1], 10e-12)
    assert gain == pytest.approx(-0.05)
    assert at_ten == pytest.approx(-3e-12 - 0.05 * 10e-12)
    # Points bunched on one side of zero, as the arm-phase fault left them at ss,
    # still give a fit where the window holds three spread points
    bunched = [[e, 1e-12 + 0.01 * e] for e in (-12e-12, -5e-12, 6.2e-12, 7.8e-12, 10.7e-12)]
    assert injection.window_fit(bunched, 0.0)[1] == pytest.approx(1e-12)


def test_window_fit_refuses_a_sparse_or_garbled_window():
    print("injection: too few points, or a garbled curve, give no fit")
    with pytest.raises(injection.measure.MeasureError):
        injection.window_fit([[10e-12, 1e-12], [11e-12, 1e-12], [12e-12, 1e-12]], 0.0)
    with pytest.raises(injection.measure.MeasureError):
        injection.window_fit([[0.0, float("nan")]] * 4, 0.0)
    with pytest.raises(injection.measure.MeasureError):
        injection.window_fit([1e-12, 2e-12, 3e-12], 0.0)
