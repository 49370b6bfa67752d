"""Figures of the ring and loop benches against known answers"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import loop  # noqa: E402
import model as model_bench  # noqa: E402
import ring  # noqa: E402
from maupil import measure  # noqa: E402


# Ring bench

def band_table():
    low = np.array([1000.0 * 0.9 ** band for band in range(16)])
    return np.column_stack([low, 1.5 * low])


def test_ring_figures_of_a_known_table():
    freq = band_table()
    found = ring.figures(freq, np.array([1100.0, 1000.0]))
    assert found["f_min_mhz"] == pytest.approx(1000.0 * 0.9 ** 15)
    assert found["f_max_mhz"] == pytest.approx(1500.0)
    assert found["band_width_min_pct"] == pytest.approx(50.0)
    assert found["code0_step_pct"] == pytest.approx(10.0)


def test_ring_step_takes_band_zero_over_band_one():
    # A slower band 0 gives a negative step, so a swapped pair shows
    found = ring.figures(band_table(), np.array([1000.0, 1100.0]))
    assert found["code0_step_pct"] == pytest.approx(100 * (1000 / 1100 - 1))


def test_ring_narrowest_band_in_either_order():
    freq = band_table()
    freq[3, 1] = 1.2 * freq[3, 0]
    assert ring.figures(freq, np.array([1.0, 1.0]))["band_width_min_pct"] == pytest.approx(20.0)
    flipped = freq[::-1].copy()
    assert ring.figures(flipped, np.array([1.0, 1.0]))["band_width_min_pct"] == pytest.approx(20.0)


def test_ring_window_rate_from_both_senses():
    print("ring: the rate of rising and falling edges together")
    period = 1 / 800e6
    rise = 2e-9 + period * np.arange(3)
    fall = rise + 0.4 * period
    assert ring.window_rate([rise, fall], 2) == pytest.approx(800e6, rel=1e-12)
    assert ring.window_rate([rise[:2], fall[:2]], 2) == pytest.approx(800e6, rel=1e-12)
    assert ring.window_rate([2 * rise, 2 * fall], 2) == pytest.approx(400e6, rel=1e-12)


def test_ring_window_rate_needs_edges_of_each_sense():
    period = 1 / 800e6
    rise = period * np.arange(3)
    assert ring.window_rate([rise, rise[:1] + period / 2], 2) is None
    assert ring.window_rate([rise[:1], rise + period / 2], 2) is None
    assert ring.window_rate([np.array([]), np.array([])], 2) is None
    with pytest.raises(ValueError):
        ring.window_rate([rise, rise], 1)


def test_ring_point_runs_slower_at_its_margin():
    point = ring.RingPoint(15, 0.3, 0.6, 400e6, **ring.FINE)
    slower = point.slower()
    assert slower.guess == pytest.approx(400e6 * ring.FINE["slow"])
    assert slower.stop > point.stop
    assert point.step <= ring.LONGEST_STEP and slower.step <= ring.LONGEST_STEP


# Loop bench, the two-run form's transistor check

def test_corrected_when_the_step_shrinks_either_way():
    for sign in (1, -1):
        errors = -20e-12 + sign * 50e-12 * 0.8 ** np.arange(12)
        assert loop.corrected(errors, -20e-12, [8] * 12, 8)


def test_not_corrected_with_the_wrong_sign():
    errors = -20e-12 + 50e-12 * 1.1 ** np.arange(12)
    assert not loop.corrected(errors, -20e-12, [8] * 12, 8)


def test_not_corrected_when_the_error_grows():
    errors = -20e-12 + 50e-12 * np.concatenate(([1.0], 0.9 - 0.2 * np.arange(11)))
    assert not loop.corrected(errors, -20e-12, [8] * 12, 8)


def test_corrected_with_an_overshoot_smaller_than_the_step():
    errors = -20e-12 + np.array([50, 40, 20, 0, -15, -25, -30, -30]) * 1e-12
    assert loop.corrected(errors, -20e-12, [8] * 8, 8)


def test_not_corrected_with_a_slipped_cycle():
    errors = -20e-12 + 50e-12 * 0.8 ** np.arange(12)
    assert not loop.corrected(errors, -20e-12, [8] * 6 + [9] + [8] * 5, 8)


# Sampling cycles and the model comparison

def test_cycles_without_a_pulse_are_found():
    ref = np.arange(10) * 10e-9
    pulses = np.array([k * 10e-9 + 1e-9 for k in range(9) if k not in (2, 6)])
    assert loop.skipped_pulses(ref, pulses) == [2, 6]


def test_step_error_of_matching_responses_is_zero():
    response = 50e-12 * 0.8 ** np.arange(16)
    assert loop.step_error_pct(response, response, 50e-12) == pytest.approx(0, abs=1e-9)


def test_step_error_catches_a_slower_model_either_way():
    fast = 50e-12 * 0.6 ** np.arange(16)
    slow = 50e-12 * 0.8 ** np.arange(16)
    expected = 100 * np.max(np.abs(fast - slow)) / 50e-12
    assert loop.step_error_pct(fast, slow, 50e-12) == pytest.approx(expected, rel=1e-6)
    assert loop.step_error_pct(slow, fast, 50e-12) == pytest.approx(expected, rel=1e-6)
    assert expected > 10


def test_step_error_catches_a_sign_error():
    response = 50e-12 * 0.8 ** np.arange(16)
    assert loop.step_error_pct(response, -response, 50e-12) == pytest.approx(200, rel=1e-6)


def test_step_error_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct(np.zeros(5), np.zeros(5), 50e-12)


def test_own_edge_error_in_a_sampling_cycle():
    ref = np.arange(6) * 10e-9
    pulses = np.array([k * 10e-9 + 1.0e-9 for k in range(6) if k != 3])
    # The ring's own edge comes 15 ps after where the pulse would have been
    falls = np.array([3 * 10e-9 + 1.0e-9 + 15e-12, 3 * 10e-9 + 2.25e-9])
    assert loop.own_edge_errors(ref, pulses, falls, [3]) == [pytest.approx(15e-12, abs=1e-15)]
    early = np.array([3 * 10e-9 + 1.0e-9 - 20e-12])
    assert loop.own_edge_errors(ref, pulses, early, [3]) == [pytest.approx(-20e-12, abs=1e-15)]


def test_own_edge_error_needs_a_pulse_before():
    with pytest.raises(measure.MeasureError):
        loop.own_edge_errors(np.arange(6) * 10e-9, np.array([]), np.array([1e-9]), [3])


# The settled part of the transistor run

def loop_errors(cycles, drift, sampling, jump, share=0.2, start=0.0):
    """fb minus ref of a loop that takes back share of its error a cycle, with the
    ring drifting by drift a cycle and each sampling cycle adding jump."""
    errors = [start]
    for index in range(cycles - 1):
        errors.append(errors[-1] * (1 - share) + drift + (jump if index in sampling else 0.0))
    return np.array(errors)


@pytest.mark.parametrize("drift", [3e-12, -3e-12])
def test_start_drift_of_a_start_at_the_lock_point(drift):
    errors = -2e-12 + loop_errors(3, drift, [], 0.0)
    found, placed = loop.start_drift(errors, -2e-12, 0.2)
    assert found == pytest.approx(drift, abs=1e-16)
    assert placed == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("placed", [4e-12, -4e-12])
def test_start_drift_leaves_out_the_loop_taking_back_a_misplaced_start(placed):
    errors = -2e-12 + loop_errors(3, 1.5e-12, [], 0.0, share=0.25, start=placed)
    found, misplaced = loop.start_drift(errors, -2e-12, 0.25)
    assert found == pytest.approx(1.5e-12, abs=1e-16)
    assert misplaced == pytest.approx(placed, abs=1e-16)


def test_start_drift_needs_two_errors_and_a_loop():
    with pytest.raises(measure.MeasureError):
        loop.start_drift([1e-12], 0.0, 0.2)
    with pytest.raises(measure.MeasureError):
        loop.start_drift([1e-12, float("nan")], 0.0, 0.2)
    with pytest.raises(measure.MeasureError):
        loop.start_drift([1e-12, 2e-12], 0.0, 1.0)


@pytest.mark.parametrize("jump", [4e-12, -2.5e-12])
def test_pulse_correction_is_the_jump_of_a_skipped_pulse(jump):
    errors = loop_errors(20, 0.0, [1, 17], jump)
    found = loop.pulse_corrections(errors, [1, 17])
    # the first jump has nearly died away by the second sampling cycle
    assert found == [pytest.approx(jump, rel=0.01)] * 2
    assert found[0] == pytest.approx(jump, abs=1e-16)


def test_pulse_correction_of_a_dead_pulse_is_near_zero():
    # With no pulse the pumps alone hold the ring: it drifts every cycle alike,
    # and the proportional path takes back a tenth of the error
    errors = loop_errors(20, 3e-12, [], 0.0, share=0.1)
    found = loop.pulse_corrections(errors, [1, 17])
    assert max(abs(value) for value in found) < 0.35e-12
    assert loop.pulse_corrections(loop_errors(20, 3e-12, [], 0.0, share=0.0), [1, 17]) == [
        pytest.approx(0, abs=1e-16)] * 2


def test_pulse_correction_needs_a_cycle_on_each_side():
    with pytest.raises(measure.MeasureError):
        loop.pulse_corrections(np.zeros(5), [0, 4])
    with pytest.raises(measure.MeasureError):
        loop.pulse_corrections(np.zeros(5), [])
    with pytest.raises(measure.MeasureError):
        loop.pulse_corrections(np.array([0.0, np.nan, 0.0]), [1])


def test_settled_static_in_either_order():
    assert loop.settled_static([-14e-12, -11e-12]) == (pytest.approx(-12.5e-12), pytest.approx(3e-12))
    assert loop.settled_static([9e-12, 4e-12]) == (pytest.approx(6.5e-12), pytest.approx(-5e-12))


def test_settled_static_needs_two_sampling_cycles():
    with pytest.raises(measure.MeasureError):
        loop.settled_static([-14e-12])
    with pytest.raises(measure.MeasureError):
        loop.settled_static([-14e-12, float("nan")])


@pytest.mark.parametrize("edge_level", [0.5994, 0.6007])
def test_prop_start_relaxes_to_the_settled_level_at_the_first_edge(edge_level):
    params = SimpleNamespace(v_mid=0.6, r_prop=8e3, c_prop=1.5e-12)
    ref_delay = 11e-9
    start = loop.prop_start(params, edge_level, ref_delay)
    first = ref_delay + common.EDGE / 2
    reached = params.v_mid + (start - params.v_mid) * np.exp(-first / (params.r_prop * params.c_prop))
    assert reached == pytest.approx(edge_level, abs=1e-12)
    assert abs(start - params.v_mid) == pytest.approx(abs(edge_level - params.v_mid) * np.exp(first / 12e-9), rel=1e-9)


def reference_rises(lines, vdd):
    """Mid-swing rising crossings of the reference PWL."""
    text = lines[0]
    values = [float(value) for value in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    return measure.crossings(times, levels, vdd / 2, "rise")


def test_stepped_reference_brings_its_later_edges_early():
    lines = loop.stepped_reference(1.2, 1.5e-9, 6, 4, 50e-12)
    rises = reference_rises(lines, 1.2)
    expected = 1.5e-9 + common.EDGE / 2 + np.arange(6) * 10e-9 - np.where(np.arange(6) >= 4, 50e-12, 0.0)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert lines[1].split()[1:] == ["ref_s", "ref", str(common.SOURCE_OHMS)]


def test_stepped_reference_without_a_step_is_the_plain_reference():
    rises = reference_rises(loop.stepped_reference(1.2, 2e-9, 3), 1.2)
    assert rises == pytest.approx(2e-9 + common.EDGE / 2 + np.arange(3) * 10e-9, abs=1e-15)


def test_model_takes_the_spe_walk_in_its_own_band_and_a_short_one_elsewhere(monkeypatch):
    print("model: the samplers from the spe bench's walk when its band is the model's, else from a short walk")
    for spe_band, expected, short_calls in ((5, -35e-12, []), (6, -20e-12, [5])):
        calls = []
        runs = SimpleNamespace(band=spe_band, sampler=-35e-12)
        monkeypatch.setattr(model_bench.spe, "nominal_runs", lambda corner: runs)
        monkeypatch.setattr(model_bench.spe, "sampler_offset",
                            lambda corner, band, rate: calls.append(band) or -20e-12)
        assert model_bench.take_sampler(None, 5, 8, 800e6) == expected
        assert calls == short_calls


def test_preset_codes_put_each_bit_on_both_sides():
    line = loop.preset_codes([(["band1", "band0"], 2), (["loop_en"], 1)], 1.2)[0]
    assert line.startswith(".ic ")
    assert "v(band1)=1.2" in line and "v(band1_s)=1.2" in line
    assert "v(band0)=0" in line and "v(band0_s)=0" in line
    assert "v(loop_en)=1.2" in line


# Open-loop tuning points

def test_tuning_point_times_its_window_from_the_guess():
    print("tuning: a point's settling, stop and step from its frequency guess")
    point = common.TuningPoint(3, 0.3, 0.6, 1e9, slow=0.75, fast=1.25)
    assert point.settle == pytest.approx(0.3e-9 + 1.5e-9)
    assert point.stop == pytest.approx(point.settle + 3.3e-9 / 0.75)
    assert point.step == pytest.approx(1 / (50 * 1.25e9))
    slower = common.TuningPoint(3, 0.3, 0.6, 0.5e9, slow=0.75, fast=1.25)
    assert slower.stop - slower.settle == pytest.approx(2 * (point.stop - point.settle))
    with pytest.raises(ValueError):
        common.TuningPoint(3, 0.3, 0.6, 0.0)
    with pytest.raises(ValueError):
        common.TuningPoint(3, 0.3, 0.6, 1e9, slow=1.2)


def test_window_rate_of_a_point():
    print("tuning: the rate after the settling time, and too few edges")
    point = common.TuningPoint(0, 0.6, 0.6, 800e6)
    edges = np.concatenate([[0.1e-9, 0.9e-9], 1.4e-9 + np.arange(12) / 800e6])
    assert common.window_rates(edges, [0.0], [point.window()])[0] == pytest.approx(800e6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        common.window_rates(edges[:4], [0.0], [point.window()])


# Injector delay table of the model bench

def test_probe_table_from_three_coarse_codes_and_the_fine_span():
    print("model: trim table from coarse codes 0, 3 and 7 and code 31")
    coarse = [0.6e-9 + 0.25e-9 * code + 2e-12 * code ** 2 for code in range(8)]
    delays = {0: coarse[0], 96: coarse[3], 224: coarse[7], 31: coarse[0] + 31 * 10.5e-12}
    table, fitted, fine = model_bench.probe_table(delays)
    assert fitted == pytest.approx(coarse, abs=1e-15)
    assert fine == pytest.approx([10.5e-12 * (1 << bit) for bit in range(5)])
    assert table[5 << 5 | 9] == pytest.approx(coarse[5] + 9 * 10.5e-12)
    assert model_bench.probe_table(dict(reversed(list(delays.items()))))[0] == pytest.approx(table)


def test_probe_table_refuses_a_missing_code_or_a_falling_delay():
    print("model: a missing probe or a delay that falls with the code is refused")
    delays = {0: 0.6e-9, 96: 1.35e-9, 224: 2.38e-9, 31: 0.93e-9}
    with pytest.raises(measure.MeasureError):
        model_bench.probe_table({code: delay for code, delay in delays.items() if code != 96})
    with pytest.raises(measure.MeasureError):
        model_bench.probe_table({**delays, 31: 0.5e-9})


# Band search on the measured tuning

def falling_rates(codes):
    return {code: 1200e6 * 0.94 ** code for code in codes}


def test_nearest_band_with_both_neighbours_run():
    print("band search: the nearest band is sure once the neighbour on the target's side is run")
    rates = falling_rates(range(16))
    target = 800e6
    expected = min(range(16), key=lambda code: abs(rates[code] - target))
    assert common.nearest_band(rates, target) == (expected, None)
    assert common.nearest_band({code: rates[code] for code in (expected - 1, expected, expected + 1)}, target) \
        == (expected, None)


def test_nearest_band_asks_for_the_neighbour_on_the_target_side():
    print("band search: a slower target asks for the next code, a faster one for the one before")
    rates = falling_rates([5])
    assert common.nearest_band(rates, 0.9 * rates[5]) == (5, 6)
    assert common.nearest_band(rates, 1.1 * rates[5]) == (5, 4)
    assert common.nearest_band(falling_rates([0]), 2e9) == (0, None)
    assert common.nearest_band(falling_rates([15]), 1e6) == (15, None)


def test_nearest_band_refuses_rates_that_rise_or_are_missing():
    print("band search: rates rising with the code, no rates or a garbled rate are refused")
    rising = {code: 500e6 * 1.06 ** code for code in (4, 5, 6)}
    for rates in (rising, {}, {4: float("nan"), 5: 700e6}, {16: 700e6}):
        with pytest.raises(measure.MeasureError):
            common.nearest_band(rates, 800e6)


# Bands of a ring without wire loads at tt, whose bank is a larger share of each
# stage's load than the typical table's (MHz at v_mid)
UNLOADED = [2414.3, 2028.6, 1728.7, 1496.4, 1297.6, 1153.3, 1033.4, 935.6, 844.9, 776.7, 717.8, 667.1,
            619.5, 581.0, 546.7, 516.3]


def test_band_estimate_follows_the_nearest_measured_band():
    print("band search: an unmeasured band is scaled by its nearest measured neighbour")
    typical = common.model.Params.typical()
    rates = {7: 935.6e6, 15: 516.3e6}
    assert common.band_estimate(typical, rates, 7, 0.6) == 935.6e6
    assert common.band_estimate(typical, rates, 6, 0.6) == pytest.approx(830.0e6 * 935.6 / 780.7, rel=1e-9)
    assert common.band_estimate(typical, rates, 14, 0.6) == pytest.approx(530.1e6 * 516.3 / 509.4, rel=1e-9)


@pytest.mark.parametrize("scale", [1.0, 0.5])
def test_band_search_on_a_tuning_of_another_shape(monkeypatch, scale):
    print(f"band search: the bands of an unloaded ring at {scale} of its rate, in few runs")
    table = [scale * rate * 1e6 for rate in UNLOADED]
    runs = []

    def tuning(corner, name, points, first_file=1000):
        runs.append([point.band for point in points])
        return np.array([table[point.band] for point in points]), None

    monkeypatch.setattr(common, "run_tuning", tuning)
    corner = type("Corner", (), {"vdd": 1.2})()
    picks, rates = common.pick_bands(corner, "search", (6, 8, 10))
    expected = {ratio: min(range(16), key=lambda band: abs(table[band] - ratio * common.REF_HZ))
                for ratio in (6, 8, 10)}
    assert picks == expected
    assert len(runs) <= 3 and all(rates[band] == table[band] for band in rates)


# Shared parameter file

class FakeCorner:
    def __init__(self, folder):
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.folder = folder


def test_parameter_file_lists_includes_values_and_sources(tmp_path):
    print("parameter file: includes first, each value as .param and .csparam, then the sources")
    common.parameter_file(FakeCorner(tmp_path), "deck", {"stop": 2.5e-9, "v_hold": 0.6}, ["vx x 0 dc 1"])
    lines = (tmp_path / "deck_params.spice").read_text().splitlines()
    assert lines[0] == "* deck parameters"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert lines[3].endswith("spice/core.spice")
    assert lines[4:8] == [".param stop=2.5e-09", ".csparam stop=2.5e-09", ".param v_hold=0.6", ".csparam v_hold=0.6"]
    assert lines[8:] == ["vx x 0 dc 1"]


def test_model_takes_the_injection_benchs_curve_in_its_own_band_and_sweeps_elsewhere(monkeypatch):
    print("model: the beta curve from the injection bench's runs when its band is the model's, else swept in it")
    own, swept = [[-10e-12, 4e-12], [10e-12, 2e-12]], [[0.0, 3e-12]]
    monkeypatch.setattr(model_bench.injection, "bench_curve", lambda bench, picked: (5, 8e8, 0.0, 0.0, 0.0, own))
    monkeypatch.setattr(model_bench.injection, "beta_curve", lambda bench, band, falls, delay: swept)
    for picked, expected in ((5, own), (6, swept)):
        bench = SimpleNamespace(corner=SimpleNamespace(name="tt"), pick_band=lambda: (picked, 8e8))
        assert model_bench.injection_curve(bench, 5, [], 1e-9) == expected


def test_side_by_side_gives_each_job_its_own_folder_and_raises_a_failure(tmp_path):
    print("side_by_side: results in order, a folder a job, CPU under the job's name, a failure raised")
    corner = SimpleNamespace(folder=tmp_path, cpu={"first": 1.0})

    def job(value):
        def run(part):
            part.cpu["deck"] = value
            (part.folder / "out.txt").write_text(str(value))
            return value
        return run

    assert common.side_by_side(corner, [("a", job(3.0)), ("b", job(5.0))]) == [3.0, 5.0]
    assert (tmp_path / "a/out.txt").read_text() == "3.0" and (tmp_path / "b/out.txt").read_text() == "5.0"
    assert corner.cpu == {"first": 1.0, "a_deck": 3.0, "b_deck": 5.0}

    def fails(part):
        raise SystemExit("a run failed")

    with pytest.raises(SystemExit, match="a run failed"):
        common.side_by_side(corner, [("c", job(1.0)), ("d", fails)])
    assert corner.cpu["c_deck"] == 1.0


def test_step_response_takes_the_settled_run_out_cycle_for_cycle():
    print("loop: the step's own response is the step run less the settled run from the step on")
    settled = [7e-12, 8e-12, 13e-12, 14e-12, 12e-12, 10e-12]
    stepped = [63e-12, 50e-12, 30e-12]
    response = loop.step_response(stepped, settled)
    assert response == pytest.approx([50e-12, 36e-12, 18e-12], abs=1e-15)
    with pytest.raises(measure.MeasureError):
        loop.step_response(stepped + [1e-12, 2e-12], settled)


# Bands that the model bench sweeps along v_int

FF_AT_MID = [1894.9e6, 1705.6e6, 1557.2e6, 1434.4e6, 1281.8e6, 1199.9e6, 1117.7e6, 1061.4e6,
             986.6e6, 925.2e6, 875.3e6, 830.0e6, 787.8e6, 750.0e6, 720.0e6, 695.1e6]


def test_swept_bands_take_both_of_two_nearly_equal_bands():
    # N = 9 lies 25.2 MHz from band 9 and 24.7 MHz from band 10 (ff, node capacitors restored)
    assert model_bench.swept_bands(FF_AT_MID, [9], 100e6) == [9, 10]


def test_swept_bands_take_the_nearest_alone_when_it_is_clearly_nearer():
    # N = 10 lies 13.4 MHz from band 8 and 61.4 MHz from band 7, with 75 MHz between them
    assert model_bench.swept_bands(FF_AT_MID, [10], 100e6) == [8]


@pytest.mark.parametrize("step", [+1, -1])
def test_swept_bands_find_the_neighbour_on_either_side(step):
    bands = [1000e6 - 50e6 * band for band in range(4)]
    # a target 1% of the spacing nearer band 1 than its neighbour 1 + step
    target = (bands[1] + bands[1 + step]) / 2 + 0.01 * (bands[1] - bands[1 + step])
    assert model_bench.swept_bands(bands, [1], target) == sorted({1, 1 + step})
    # far from the middle: band 1 alone
    assert model_bench.swept_bands(bands, [1], bands[1] + 0.1 * (bands[1 + step] - bands[1])) == [1]


@pytest.mark.parametrize("at_mid", [[], [900e6], [900e6, float("nan")], [900e6, -1.0]])
def test_swept_bands_refuse_a_garbled_table(at_mid):
    with pytest.raises(measure.MeasureError):
        model_bench.swept_bands(at_mid, [9], 100e6)


# Injector delays of the loop bench's timing run

def timing_wave(delays, hold, first_cycle=2, first_error=10e-12):
    """Reference edges every 10 ns from 1 ns, and a pulse in every cycle from
    first_cycle on: each code's delay, held for hold cycles, with its first cycle
    first_error late."""
    period = 1 / loop.REF_HZ
    ref = 1e-9 + period * np.arange(first_cycle + hold * len(delays) + 1)
    edges = []
    for index, delay in enumerate(delays):
        for cycle in range(hold):
            at = ref[first_cycle + hold * index + cycle] + delay + (first_error if cycle == 0 else 0.0)
            edges.append(at)
    time = np.arange(0, ref[-1] + period, 1e-12)
    pulse = np.zeros_like(time)
    for at in edges:
        pulse[(time >= at) & (time < at + 200e-12)] = 1.2
    return time, {"v(pulse)": pulse}, ref


def test_injector_delays_read_each_code_in_its_last_held_cycle():
    delays = [400e-12, 620e-12, 410e-12]
    time, wave, ref = timing_wave(delays, 2)
    found = loop.injector_delays(time, wave, ref, 0.6, 2, [0, 32, 1], hold=2)
    assert [found[code] for code in (0, 32, 1)] == pytest.approx(delays, abs=2e-12)
    # read in the first cycle, every code comes out first_error late
    early = loop.injector_delays(time, wave, ref, 0.6, 2, [0, 32, 1], hold=1)
    assert early[0] == pytest.approx(delays[0] + 10e-12, abs=2e-12)


def test_injector_delays_need_every_code_cycle_and_a_pulse():
    time, wave, ref = timing_wave([400e-12, 620e-12], 2)
    with pytest.raises(SystemExit):
        loop.injector_delays(time, wave, ref[:4], 0.6, 2, [0, 32], hold=2)
    wave["v(pulse)"][:] = 0.0
    with pytest.raises(SystemExit):
        loop.injector_delays(time, wave, ref, 0.6, 2, [0, 32], hold=2)
