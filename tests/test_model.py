"""Loop model against cases with known answers"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil.model import Params, Plant  # noqa: E402

PERIOD = 10e-9


def run(plant, cycles, band=7, trim=56, icp=8, n=8, loop_en=1, inj_en=0):
    """Step the plant, returning its cycles and the fb edges in absolute time."""
    results, edges = [], []
    for k in range(cycles):
        cycle = plant.cycle(band, trim, icp, n, loop_en, inj_en)
        results.append(cycle)
        edges += [k * PERIOD + edge for edge in cycle.fb_edges]
    return results, np.array(edges)


def rate(edges):
    return (edges.size - 1) / (edges[-1] - edges[0])


def exact_ring(params, band=7, n=8):
    """A plant whose band runs at exactly n times the reference at v_mid."""
    plant = Plant(params)
    plant.ring_scale = n * params.f_ref / params.frequency(band, params.v_mid)
    return plant


def code_for_error(params, plant, error, band=7):
    """The trim code whose injected edge sits nearest error before the ring's own edge."""
    cycle = plant.cycle(band, 0, 8, 8, 0, 0)
    own_edge = params.injector_delay[0] + cycle.static_error
    return int(np.argmin(np.abs(own_edge - np.asarray(params.injector_delay) - error)))


# Parameters

def test_typical_parameters_match_the_schematic_table():
    params = Params.typical()
    assert params.band_freq[0][-1] == pytest.approx(1659.2e6)
    assert params.band_freq[15][0] == pytest.approx(396.1e6)
    assert params.injector_delay[1 << 5] - params.injector_delay[0] == pytest.approx(0.25e-9)
    assert params.injector_delay[1] - params.injector_delay[0] == pytest.approx(10.6e-12)
    assert params.correction(100e-12) == pytest.approx(20e-12)
    assert params.correction(-100e-12) == pytest.approx(-2e-12)


def test_parameters_survive_a_round_trip(tmp_path):
    params = Params.typical()
    params.save(tmp_path / "params.json")
    assert Params.load(tmp_path / "params.json") == params


def test_garbled_parameters_fail(tmp_path):
    data = json.loads(json.dumps(Params.typical().__dict__))
    data["band_freq"] = data["band_freq"][:15]
    with pytest.raises(ValueError):
        Params(**data)
    del data["band_freq"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.load(tmp_path / "short.json")
    (tmp_path / "broken.json").write_text("{\"corner\": ")
    with pytest.raises(ValueError):
        Params.load(tmp_path / "broken.json")


# Open loop

def test_free_running_fb_rate():
    params = Params.typical()
    for band, n in ((3, 8), (12, 6)):
        print(f"free-running band {band} over {n}")
        cycles, edges = run(Plant(params), 120, band=band, n=n, loop_en=0)
        assert rate(edges) == pytest.approx(params.band_freq[band][1] / n, rel=2e-4)
        assert all(cycle.v_int == params.v_mid for cycle in cycles)


def test_samplers_read_the_ring_edge():
    params = Params.typical()
    for error, expected in ((50e-12, (1, 0)), (-50e-12, (0, 0)), (-400e-12, (0, 1))):
        plant = exact_ring(params)
        code = code_for_error(params, plant, error)
        cycle = plant.cycle(7, code, 8, 8, 0, 0)
        print(f"static error {cycle.static_error * 1e12:.1f} ps reads {cycle.late0}{cycle.late1}")
        assert cycle.static_error == pytest.approx(error, abs=6e-12)
        assert (cycle.late0, cycle.late1) == expected


# Closed loop

def test_lock_from_a_small_offset():
    params = Params.typical()
    plant = Plant(params)
    cycles, _ = run(plant, 1500)
    errors = np.array([cycle.phase_error for cycle in cycles])
    print(f"settled at {errors[-1] * 1e12:.2f} ps, v_int {cycles[-1].v_int:.4f} V")
    assert np.all(np.abs(errors[-50:] - params.detector_offset) < 0.5e-12)
    assert all(len(cycle.fb_edges) == 1 for cycle in cycles[-50:])
    assert params.frequency(7, cycles[-1].v_int) == pytest.approx(800e6, rel=2e-3)


def test_late_edge_advanced_and_early_edge_barely_moved():
    params = Params.typical()
    for error, share in ((60e-12, 0.2), (-60e-12, 0.02)):
        plant = exact_ring(params)
        code = code_for_error(params, plant, error)
        before = plant.cycle(7, code, 8, 8, 0, 1).static_error
        after = plant.cycle(7, code, 8, 8, 0, 0).static_error
        print(f"static error {before * 1e12:.1f} ps becomes {after * 1e12:.1f} ps")
        assert after == pytest.approx(before * (1 - share), abs=0.2e-12)


def test_step_response_settles_faster_with_injection():
    params = Params.typical()
    plain, injected = exact_ring(params), exact_ring(params)
    code = code_for_error(params, injected, 40e-12)
    late = [injected.cycle(7, code, 8, 8, 0, 1).static_error for _ in range(30)]
    alone = [plain.cycle(7, code, 8, 8, 0, 0).static_error for _ in range(30)]
    print(f"after 30 cycles {late[-1] * 1e12:.2f} ps with injection, {alone[-1] * 1e12:.2f} ps without")
    assert abs(late[-1]) < 0.01 * abs(late[0])
    assert alone[-1] == pytest.approx(alone[0], abs=0.1e-12)


# Knobs

def test_frequency_error_sets_the_fb_rate():
    params = Params.typical()
    plant = Plant(params)
    plant.frequency_error = 0.01
    _, edges = run(plant, 200)
    assert rate(edges) == pytest.approx(101e6, rel=1e-5)


def test_ring_scale_scales_the_ring():
    params = Params.typical()
    plant = Plant(params)
    plant.ring_scale = 1.05
    _, edges = run(plant, 120, loop_en=0)
    assert rate(edges) == pytest.approx(1.05 * params.band_freq[7][1] / 8, rel=2e-4)


def test_delay_drift_moves_fb_and_the_samplers():
    params = Params.typical()
    still, drifted = exact_ring(params), exact_ring(params)
    drifted.delay_drift = 20e-12
    for _ in range(3):
        a = still.cycle(7, 56, 8, 8, 0, 0)
        b = drifted.cycle(7, 56, 8, 8, 0, 0)
    assert b.fb_edges[0] - a.fb_edges[0] == pytest.approx(20e-12, abs=0.1e-12)
    assert b.sample_time - a.sample_time == pytest.approx(20e-12, abs=1e-15)
    assert b.static_error - a.static_error == pytest.approx(-20e-12, abs=0.1e-12)


def test_detector_extra_moves_the_lock_point():
    params = Params.typical()
    plant = Plant(params)
    plant.detector_extra = 12e-12
    cycles, _ = run(plant, 1500)
    assert cycles[-1].phase_error == pytest.approx(params.detector_offset + 12e-12, abs=0.5e-12)


def test_edge_pin_holds_the_ring_edge():
    params = Params.typical()
    for pin, late0 in ((8e-12, 1), (2e-12, 0)):
        plant = Plant(params)
        plant.edge_pin = pin
        cycles, _ = run(plant, 300, inj_en=1, trim=60)
        assert cycles[-1].static_error == pytest.approx(pin, abs=1e-15)
        assert cycles[-1].late0 == late0

        # A sampling cycle two fine steps later reads the pinned edge as passed
        sampling = plant.cycle(7, 62, 8, 8, 1, 0)
        assert sampling.static_error == pytest.approx(pin - 2 * 10.6e-12, abs=1e-15)
        assert sampling.late0 == 0


def test_bad_codes_fail():
    plant = Plant(Params.typical())
    with pytest.raises(ValueError):
        plant.cycle(16, 0, 8, 8, 1, 0)
    with pytest.raises(ValueError):
        plant.cycle(0, 256, 8, 8, 1, 0)
