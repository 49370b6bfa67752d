"""Static phase error bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spe  # noqa: E402
from maupil import measure  # noqa: E402

PS = 1e-12


# Detector and pump balance

def test_charge_of_a_steady_current():
    print("spe: 2 uA into the holding source for one 10 ns cycle is 20 fC")
    time = np.linspace(0, 40e-9, 4001)
    current = np.full_like(time, 2e-6)
    charges = spe.held_charges(time, current, [10e-9, 20e-9], 10e-9)
    assert charges == pytest.approx([20e-15, 20e-15], rel=1e-6)


def test_charge_keeps_its_sign():
    print("spe: a sinking pump gives a negative charge")
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time > 9.9e-9) & (time < 10.1e-9), -5e-6, 0.0)
    assert spe.held_charges(time, current, [10e-9], 10e-9)[0] == pytest.approx(-1e-15, rel=0.02)


def test_cycle_past_the_wave_fails():
    print("spe: a cycle outside the wave is refused")
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        spe.held_charges(time, np.zeros_like(time), [9e-9], 10e-9)


def test_balance_offset_on_a_line():
    print("spe: charge zero at fb 7 ps late")
    offsets = np.arange(-60, 61, 20) * PS
    charges = 8e-6 * (offsets - 7 * PS)
    assert spe.balance_offset(offsets, charges) == pytest.approx(7 * PS, abs=0.01 * PS)


def test_balance_offset_with_unequal_slopes():
    print("spe: up and dn currents unequal, zero on the dn side")
    offsets = np.arange(-60, 61, 20) * PS
    charges = np.where(offsets > 0, 9e-6 * offsets, 6e-6 * offsets) + 9e-6 * 20 * PS - 6e-6 * 20 * PS
    expected = -10 * PS
    assert spe.balance_offset(offsets, charges) == pytest.approx(expected, abs=0.01 * PS)


def test_balance_offset_needs_one_crossing():
    print("spe: no crossing, a falling crossing or two crossings are refused")
    offsets = np.arange(-40, 41, 20) * PS
    for charges in ([1, 2, 3, 4, 5], [2, 1, -1, -2, -3], [-1, 1, -1, 1, 2]):
        with pytest.raises(measure.MeasureError):
            spe.balance_offset(offsets, np.asarray(charges, dtype=float) * 1e-15)


# Injector table

def test_trim_table_adds_fine_bits():
    print("spe: code 37 is coarse 1 with fine bits 0 and 2")
    measured = {coarse << 5: 600 * PS + coarse * 250 * PS for coarse in range(8)}
    measured.update({count: 600 * PS + 10 * count * PS for count in spe.FINE})
    measured[0] = 600 * PS
    table = spe.trim_table(measured)
    assert len(table) == 256
    assert table[37] == pytest.approx(600 * PS + 250 * PS + 10 * PS + 40 * PS)
    assert table[255] == pytest.approx(600 * PS + 7 * 250 * PS + 310 * PS)


def test_trim_table_follows_a_curved_fine_delay():
    print("spe: a fine delay of 10 ps a unit plus 0.1 ps a unit squared")
    measured = {coarse << 5: 600 * PS + coarse * 250 * PS for coarse in range(8)}
    curve = {count: (10 * count + 0.1 * count ** 2) * PS for count in [0] + spe.FINE}
    measured.update({count: 600 * PS + delay for count, delay in curve.items()})
    table = spe.trim_table(measured)
    assert table[31] - table[0] == pytest.approx(curve[31])
    assert table[16] - table[15] > table[2] - table[1]
    assert table[15] - table[0] == pytest.approx(172.5 * PS, abs=2 * PS)
    measured[8] = measured[16] + PS
    with pytest.raises(measure.MeasureError):
        spe.trim_table(measured)


def test_trim_table_missing_code_fails():
    print("spe: a missing coarse code is refused")
    measured = {code: 600 * PS for code in spe.TABLE_CODES if code != 96}
    with pytest.raises(measure.MeasureError):
        spe.trim_table(measured)


def test_fine_coarse_ratio_of_the_table():
    print("spe: 310 ps of fine range over a largest coarse step of 280 ps")
    measured = {coarse << 5: 600 * PS + coarse * 250 * PS for coarse in range(8)}
    measured[224] += 30 * PS
    measured.update({count: 600 * PS + 10 * count * PS for count in spe.FINE})
    table = spe.trim_table(measured)
    assert spe.fine_coarse_ratio(table) == pytest.approx(310 / 280)
    table[31] = table[0] - PS
    with pytest.raises(measure.MeasureError):
        spe.fine_coarse_ratio(table)


def test_pulse_delays():
    print("spe: one pulse after each reference edge")
    ref = np.array([1, 11, 21]) * 1e-9
    pulse = ref + np.array([600, 850, 610]) * PS
    delays = spe.pulse_delays(ref, pulse, [0, 32, 1], 5e-9)
    assert delays == pytest.approx({0: 600 * PS, 32: 850 * PS, 1: 610 * PS})


def test_pulse_delays_missing_or_double_pulse_fails():
    print("spe: a missing or a double pulse is refused")
    ref = np.array([1, 11]) * 1e-9
    with pytest.raises(measure.MeasureError):
        spe.pulse_delays(ref, ref[:1] + 600 * PS, [0, 32], 5e-9)
    with pytest.raises(measure.MeasureError):
        spe.pulse_delays(ref, np.sort(np.concatenate([ref, ref + 100 * PS]) + 600 * PS), [0, 32], 5e-9)


# Sampler walk

def test_decision_point_midway():
    print("spe: late0 turns to 0 between 10 and 5 ps")
    errors = np.array([20, 15, 10, 5, 0, -5]) * PS
    assert spe.decision_point(errors, [1, 1, 1, 0, 0, 0]) == pytest.approx(7.5 * PS)


def test_decision_point_below_zero():
    print("spe: a decision point after the injected edge keeps its sign")
    errors = np.array([0, -5, -10, -15]) * PS
    assert spe.decision_point(errors, [1, 1, 0, 0]) == pytest.approx(-7.5 * PS)


def test_decision_point_walking_later():
    print("spe: a walk towards later ring edges gives the same point")
    errors = np.array([-5, 0, 5, 10, 15, 20]) * PS
    assert spe.decision_point(errors, [0, 0, 0, 1, 1, 1]) == pytest.approx(7.5 * PS)


def test_decision_point_from_an_uneven_walk():
    print("spe: a walk that wavers still parts the readings")
    errors = np.array([-98.1, -95.7, -98.4, -100.0, -99.5]) * PS
    assert spe.decision_point(errors, [1, 1, 0, 0, 0]) == pytest.approx(-97.25 * PS)


def test_decision_point_refuses_bad_walks():
    print("spe: no flip, a 0 above a 1 and a garbled reading are refused")
    errors = np.array([20, 15, 10, 5]) * PS
    for late in ([1, 1, 1, 1], [0, 0, 0, 0], [0, 0, 1, 1], [1, 0, 1, 0], [1, 2, 0, 0]):
        with pytest.raises(measure.MeasureError):
            spe.decision_point(errors, late)


# Divider delay

def test_edge_to_edge():
    print("spe: fb 350 ps after the latest x2 edge")
    x2 = np.arange(0, 20) * 1.25e-9
    fb = x2[[3, 11]] + 350 * PS
    assert spe.edge_to_edge(x2, fb) == pytest.approx([350 * PS, 350 * PS])
    with pytest.raises(measure.MeasureError):
        spe.edge_to_edge([5e-9], [1e-9])


# Ring period under the walk's load

def test_mean_period_in_window():
    print("spe: edges 1.3 ns apart inside the window, others ignored")
    edges = np.concatenate([np.arange(0, 10) * 1.25e-9, 20e-9 + np.arange(0, 9) * 1.3e-9])
    assert spe.mean_period(edges, 20e-9, 31e-9) == pytest.approx(1.3e-9, rel=1e-9)


def test_mean_period_of_unequal_cycles():
    print("spe: 1.2 and 1.4 ns cycles average to 1.3 ns in either order")
    for steps in ([1.2e-9, 1.4e-9] * 3, [1.4e-9, 1.2e-9] * 3):
        edges = np.concatenate([[0.0], np.cumsum(steps)])
        assert spe.mean_period(edges, 0, 10e-9) == pytest.approx(1.3e-9, rel=1e-9)


def test_mean_period_refuses_bad_edges():
    print("spe: one edge in the window or edges out of order are refused")
    with pytest.raises(measure.MeasureError):
        spe.mean_period([1e-9, 5e-9], 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        spe.mean_period([1e-9, 3e-9, 2e-9], 0, 4e-9)


# Probe points of the free run

def test_probe_points_follow_the_tuned_period():
    print("spe: aim and probe scale with the period after the settling time")
    aim, probe = spe.probe_points(800e6)
    assert aim == pytest.approx(spe.SETTLED + 0.8 * 1.25e-9)
    assert probe == pytest.approx(aim + 1.1 * 1.25e-9)
    slow_aim, slow_probe = spe.probe_points(400e6)
    assert slow_aim - spe.SETTLED == pytest.approx(2 * (aim - spe.SETTLED))
    assert slow_probe - slow_aim == pytest.approx(2 * (probe - aim))


def test_probe_points_refuse_a_missing_rate():
    print("spe: no rate or a negative rate is refused")
    for rate in (0.0, -800e6, float("nan")):
        with pytest.raises(measure.MeasureError):
            spe.probe_points(rate)


# The measured tables handed to the logic's search

def test_after_trim_hands_the_measured_tables_to_the_search(tmp_path, monkeypatch):
    import json
    from types import SimpleNamespace
    from maupil.model import Params
    corner = SimpleNamespace(name="tt", folder=tmp_path)
    handed = []
    monkeypatch.setattr(spe, "search", lambda corner, path: handed.append(path) or {"after_trim_ps": -3.0})
    delays = [0.6e-9 + code * 10e-12 for code in range(256)]
    figures = spe.after_trim(corner, 8e-12, 350e-12, delays, -35e-12)
    assert figures == {"after_trim_ps": -3.0}
    params = Params.load(handed[0])
    assert params.detector_offset == pytest.approx(8e-12)
    assert params.divider_delay == pytest.approx(350e-12)
    assert params.sampler_offset == pytest.approx(-35e-12)
    assert params.injector_delay == pytest.approx(delays)
    assert json.loads((tmp_path / "measured.json").read_text())["corner"] == "tt"


def test_after_trim_refuses_a_short_table(tmp_path, monkeypatch):
    from types import SimpleNamespace
    monkeypatch.setattr(spe, "search", lambda corner, path: pytest.fail("searched on a broken table"))
    with pytest.raises(SystemExit):
        spe.after_trim(SimpleNamespace(name="tt", folder=tmp_path), 8e-12, 350e-12, [0.6e-9] * 10, -35e-12)


def test_plant_divider_delay_puts_x0_where_the_walk_found_it():
    print("spe: plant divider delay from the ring period and x0 to fb")
    period = 1.25e-9
    assert spe.plant_divider_delay(period, 170e-12) == pytest.approx(period / 6 + 170e-12, abs=1e-15)
    assert spe.plant_divider_delay(period, -20e-12) == pytest.approx(period / 6 - 20e-12, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        spe.plant_divider_delay(0.0, 170e-12)
