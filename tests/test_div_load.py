"""Divider load bench measurements against waves with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import div_load  # noqa: E402
from maupil import measure  # noqa: E402

VDD = 1.2


def trapezoids(time, starts, rise, high, fall):
    """Pulses from 0 to VDD with linear edges, each starting at one of starts."""
    wave = np.zeros_like(time)
    for start in starts:
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - rise - high) / fall, 0, 1)
        wave = np.maximum(wave, up - down)
    return VDD * wave


# Delay from x2

def test_delay_from_the_last_x2_edge():
    x2 = np.arange(0, 20e-9, 1e-9)
    fb = np.array([8.3e-9, 16.3e-9])
    assert div_load.delays(x2, fb) == pytest.approx([0.3e-9, 0.3e-9])


def test_unequal_delays_kept_in_order():
    x2 = np.arange(0, 20e-9, 1e-9)
    assert div_load.delays(x2, [8.2e-9, 16.6e-9]) == pytest.approx([0.2e-9, 0.6e-9])
    assert div_load.delays(x2, [8.6e-9, 16.2e-9]) == pytest.approx([0.6e-9, 0.2e-9])


def test_fb_without_x2_edge_fails():
    x2 = np.arange(5e-9, 20e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        div_load.delays(x2, [4e-9])


def test_fb_a_period_late_fails():
    x2 = np.arange(0, 5e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        div_load.delays(x2, [6.5e-9])


def test_no_fb_edge_fails():
    with pytest.raises(measure.MeasureError):
        div_load.delays(np.arange(0, 5e-9, 1e-9), [])


# Edges

def test_rise_and_fall_not_swapped():
    time = np.linspace(0, 10e-9, 20001)
    wave = trapezoids(time, [1e-9, 5e-9], 100e-12, 1e-9, 200e-12)
    assert np.mean(div_load.transitions(time, wave, VDD, "rise")) == pytest.approx(60e-12, rel=0.02)
    assert np.mean(div_load.transitions(time, wave, VDD, "fall")) == pytest.approx(120e-12, rel=0.02)


def test_edges_before_the_settling_time_left_out():
    time = np.linspace(0, 10e-9, 20001)
    wave = trapezoids(time, [1e-9], 300e-12, 1e-9, 300e-12) + trapezoids(time, [5e-9], 100e-12, 1e-9, 100e-12)
    rises = div_load.transitions(time, wave, VDD, "rise", after=4e-9)
    assert rises == pytest.approx([60e-12], rel=0.02)


def test_flat_wave_has_no_edge():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        div_load.transitions(time, np.full_like(time, VDD), VDD, "rise")


# Both outputs

def test_figures_of_fb_and_the_source():
    time = np.linspace(0, 40e-9, 80001)
    x2 = trapezoids(time, np.arange(0.5e-9, 40e-9, 1.25e-9), 50e-12, 0.575e-9, 50e-12)
    fb = trapezoids(time, np.arange(0.8e-9, 40e-9, 10e-9), 150e-12, 4e-9, 100e-12)
    source = trapezoids(time, np.arange(0.5e-9, 40e-9, 1.25e-9), 50e-12, 0.5e-9, 80e-12)
    found = div_load.figures({"time": time, "v(x2)": x2, "v(fb)": fb, "v(source)": source}, VDD, 5e-9)
    assert found["delay"] == pytest.approx(0.3e-9 + 75e-12 - 25e-12, abs=2e-12)
    assert found["fb_rise"] == pytest.approx(90e-12, rel=0.03)
    assert found["fb_fall"] == pytest.approx(60e-12, rel=0.03)
    assert found["source_rise"] == pytest.approx(30e-12, rel=0.05)
    assert found["source_fall"] == pytest.approx(48e-12, rel=0.05)


def test_too_few_fb_edges_fail():
    time = np.linspace(0, 40e-9, 8001)
    x2 = trapezoids(time, np.arange(0.5e-9, 40e-9, 1.25e-9), 50e-12, 0.575e-9, 50e-12)
    fb = trapezoids(time, [0.8e-9], 150e-12, 4e-9, 150e-12)
    with pytest.raises(measure.MeasureError):
        div_load.figures({"time": time, "v(x2)": x2, "v(fb)": fb, "v(source)": x2}, VDD, 5e-9)


@pytest.mark.parametrize("rise, fall", [(40e-12, 70e-12), (70e-12, 40e-12)])
def test_slower_edge_in_both_orders(rise, fall):
    assert div_load.slower_edge({"fb_rise": rise, "fb_fall": fall}, "fb") == 70e-12
