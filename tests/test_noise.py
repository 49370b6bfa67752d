"""Jitter estimate against cases with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import noise  # noqa: E402
from maupil.measure import MeasureError  # noqa: E402
from maupil.model import Params  # noqa: E402

CASES = ROOT / "tests/cases"
PERIOD = 1.25e-9
CHARGE = 2e-15
Q_MAX = 100e-15


def gamma(phase):
    return np.cos(2 * np.pi * phase) + 0.3


def kicked_edges(kicks, signs, settle=1.2):
    """Edge trains of a ring with the ISF above, kicked at the given times. Edges inside
    a kick's settling window carry half its shift, as a ring still settling might."""
    phases, advances = [], []
    for kick, sign in zip(kicks, signs):
        phase = ((kick + sum(advances)) / PERIOD) % 1.0
        phases.append(phase)
        advances.append(gamma(phase) * PERIOD / (2 * np.pi) * sign * CHARGE / Q_MAX)
    phases, advances = np.array(phases), np.array(advances)
    trains = []
    for offset in (0.0, PERIOD / 2):
        edges = np.arange(200) * PERIOD + offset
        shifted = edges.copy()
        for kick, advance in zip(kicks, advances):
            since = edges - kick
            shifted -= np.where(since > settle * PERIOD, advance, np.where(since > 0, advance / 2, 0.0))
        trains.append(shifted)
    return trains, phases, advances


def kicks_and_signs(count=20):
    kicks = PERIOD * (3.1 + 2.382 * np.arange(count))
    return kicks, np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def test_kick_reader_finds_the_isf():
    print("reading a synthetic kick table with a known ISF")
    kicks, signs = kicks_and_signs()
    (rise, fall), phases, advances = kicked_edges(kicks, signs)
    found_phases, found, period, residual = noise.kick_advances(rise, fall, kicks, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 10e-15
    assert np.allclose(found_phases, phases, atol=1e-3)
    assert np.allclose(found, advances, rtol=1e-3, atol=1e-16)
    values = noise.isf(found, signs * CHARGE, period, Q_MAX)
    assert np.allclose(values, gamma(phases), atol=1e-3)

    # A rising edge advances for charge in, so the ISF is positive near phase zero
    nearest = int(np.argmin(np.minimum(phases, 1 - phases)))
    assert values[nearest] > 1.0


def test_kick_reader_catches_a_factor_and_a_sign():
    kicks, signs = kicks_and_signs()
    (rise, fall), phases, _ = kicked_edges(kicks, signs)
    _, found, period, _ = noise.kick_advances(rise, fall, kicks, PERIOD)
    right = noise.isf(found, signs * CHARGE, period, Q_MAX)
    halved = noise.isf(found, signs * 2 * CHARGE, period, Q_MAX)
    flipped = noise.isf(found, -signs * CHARGE, period, Q_MAX)
    assert np.allclose(right, gamma(phases), atol=1e-3)
    assert not np.allclose(halved, gamma(phases), atol=0.1)
    assert not np.allclose(flipped, gamma(phases), atol=0.1)
    print("ISF rms", np.sqrt(np.mean(right ** 2)), "dc", np.mean(right))


def test_kick_reader_refuses_crowded_kicks():
    kicks = PERIOD * (3.1 + 1.1 * np.arange(10))
    edges = np.arange(40) * PERIOD
    with pytest.raises(MeasureError):
        noise.kick_advances(edges, edges + PERIOD / 2, kicks, PERIOD)


def test_kick_reader_refuses_garbled_times():
    kicks, signs = kicks_and_signs()
    (rise, fall), _, _ = kicked_edges(kicks, signs)
    rise[5] = np.nan
    with pytest.raises(MeasureError):
        noise.kick_advances(rise, fall, kicks, PERIOD)


def test_debounce_keeps_the_final_crossing_of_a_glitch():
    print("debouncing a fall that a kick pushed back across the level")
    rise = np.array([0.0, 1.0, 2.0, 2.52]) * PERIOD
    fall = np.array([0.5, 1.5, 2.5, 2.53]) * PERIOD
    clean_rise, clean_fall = noise.debounced(rise, fall, 0.1 * PERIOD)
    assert np.allclose(clean_rise, np.array([0.0, 1.0, 2.0]) * PERIOD)
    assert np.allclose(clean_fall, np.array([0.5, 1.5, 2.53]) * PERIOD)


def test_debounce_keeps_the_final_crossing_of_a_rising_glitch():
    rise = np.array([0.0, 1.0, 1.02]) * PERIOD
    fall = np.array([0.5, 1.01, 1.5]) * PERIOD
    clean_rise, clean_fall = noise.debounced(rise, fall, 0.1 * PERIOD)
    assert np.allclose(clean_rise, np.array([0.0, 1.02]) * PERIOD)
    assert np.allclose(clean_fall, np.array([0.5, 1.5]) * PERIOD)


def test_debounce_leaves_clean_edges_and_refuses_garbled_times():
    rise = np.arange(6) * PERIOD
    fall = rise + PERIOD / 2
    clean_rise, clean_fall = noise.debounced(rise, fall, 0.1 * PERIOD)
    assert np.array_equal(clean_rise, rise) and np.array_equal(clean_fall, fall)
    fall[2] = np.nan
    with pytest.raises(MeasureError):
        noise.debounced(rise, fall, 0.1 * PERIOD)
    with pytest.raises(MeasureError):
        noise.debounced(rise, rise + PERIOD / 2, 0.0)


def test_cycle_folds_on_known_shapes():
    phases = (np.arange(16) + 0.5) / 16
    sensitivity = np.full(16, 2.0)
    white, flicker = noise.cycle_folds(phases, sensitivity, phases, np.full(16, 3.0), np.full(16, 4.0))
    assert white == pytest.approx(12.0)
    assert flicker == pytest.approx(4.0)

    # A sensitivity that changes sign over the cycle folds flicker to nothing
    odd = np.cos(2 * np.pi * phases)
    _, flicker = noise.cycle_folds(phases, odd, phases, np.ones(16), np.ones(16))
    assert abs(flicker) < 1e-3


def test_integration_of_a_flat_density():
    frequency = np.logspace(3, 9, 25)
    level = 1e-30
    expected = np.sqrt(level * (50e6 - 10e3))
    assert noise.integrated_rms(frequency, np.full(25, level)) == pytest.approx(expected, rel=1e-9)


def test_integration_of_a_falling_density():
    frequency = np.logspace(3, 9, 13)
    scale = 1e-18
    expected = np.sqrt(scale * (1 / 10e3 - 1 / 50e6))
    assert noise.integrated_rms(frequency, scale / frequency ** 2) == pytest.approx(expected, rel=1e-9)


def test_integration_refuses_a_short_band_and_bad_values():
    frequency = np.logspace(5, 9, 9)
    with pytest.raises(MeasureError):
        noise.integrated_rms(frequency, np.ones(9))
    frequency = np.logspace(3, 9, 9)
    with pytest.raises(MeasureError):
        noise.integrated_rms(frequency, np.array([1.0] * 8 + [np.nan]))
    with pytest.raises(MeasureError):
        noise.integrated_rms(frequency, np.array([1.0] * 8 + [-1.0]))


def test_noise_table_splits_flicker_and_white():
    print("fitting a noise table written as ngspice writes one")
    table = noise.read_noise(CASES / "jitter_noise.txt")
    flicker, white = noise.split_noise(table["frequency"], table["onoise_spectrum"])
    assert flicker == pytest.approx(1e-16, rel=1e-3)
    assert white == pytest.approx(1e-24, rel=1e-3)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_missing.txt", "jitter_noise_absent.txt"])
def test_noise_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        noise.read_noise(CASES / name)


def test_ring_noise_follows_the_sensitivity():
    f = np.array([1e5, 1e6])
    timing = noise.ring_timing(f, 800e6, 3, 1e-10, 0.0)
    assert timing[0] / timing[1] == pytest.approx(100.0)
    assert noise.flicker_corner(1e-10, 1e-2) == pytest.approx(1e6)
    doubled = noise.phase_noise_dbc(f, 2 * timing, 800e6) - noise.phase_noise_dbc(f, timing, 800e6)
    assert np.allclose(doubled, 10 * np.log10(2))


def test_loop_passes_the_ring_high_and_the_reference_low():
    params = Params.typical()
    f = np.array([10e3, 1e6, 45e6])
    paths, gains = noise.transfers(params, 8, 10, 8, f)
    assert paths["ring"][0] < 1e-2 < paths["ring"][2]
    assert paths["detector"][0] > 0.9
    assert paths["detector"][2] < 0.1 and paths["injection"][2] < 0.1

    # The integral path takes the injected edge's slow drift back to the reference
    assert paths["injection"][0] < paths["injection"][1]
    assert gains.beta > 0


def test_window_timing_scales_with_current():
    f = np.array([1e6])
    one = noise.window_timing(f, 0.0, 1e-24, 200e-12, 10e-6, 100e6)
    two = noise.window_timing(f, 0.0, 1e-24, 200e-12, 20e-6, 100e6)
    assert one[0] == pytest.approx(4 * two[0])
    assert one[0] == pytest.approx(1e-24 * 200e-12 / 100e6 / 1e-10)
