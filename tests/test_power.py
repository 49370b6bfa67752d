"""Power-down and power-up benches against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
from maupil import measure, spice  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 1.2


def down_wave(current=-4e-6, spike=0.0, x1_peak=0.0, fb_peak=0.0, ref=True, stop=power.DOWN_STOP,
              op_current=None, op_x2=0.0, op_clk_out=0.0):
    """A power-down transient: a steady supply current with a spike at every
    reference edge, the nodes and outputs still unless told. Its first row is the
    operating point."""
    time = np.linspace(0, stop, 20001)
    phase = (time * power.REF_HZ) % 1
    supply = np.full_like(time, current) + np.where(phase < 0.1, spike, 0.0)
    zero = np.zeros_like(time)
    wave = {"time": time, "i(vsupply)": supply, "v(ref)": VDD * (phase < 0.5) if ref else zero,
            "v(xcore.x0)": zero, "v(xcore.x1)": x1_peak * (phase < 0.5), "v(xcore.xosc.x2)": zero.copy(),
            "v(clk_out)": zero.copy(), "v(fb)": fb_peak * (phase < 0.5)}
    if op_current is not None:
        wave["i(vsupply)"][0] = op_current
    wave["v(xcore.xosc.x2)"][0] = op_x2
    wave["v(clk_out)"][0] = op_clk_out
    return wave


def test_operating_point_is_the_first_row():
    point = power.operating_point(down_wave(op_current=-3.5e-6, op_x2=-4e-3), power.OP_COLUMNS)
    assert point["i(vsupply)"] == pytest.approx(-3.5e-6)
    assert point["v(xcore.xosc.x2)"] == pytest.approx(-4e-3)
    assert point["v(xcore.x1)"] == 0.0


def test_bad_operating_point_fails():
    late = down_wave()
    late["time"] = late["time"] + 1e-9
    with pytest.raises(measure.MeasureError):
        power.operating_point(late, power.OP_COLUMNS)
    garbled = down_wave(op_current=float("nan"))
    with pytest.raises(measure.MeasureError):
        power.operating_point(garbled, power.OP_COLUMNS)
    with pytest.raises(KeyError):
        power.operating_point(down_wave(), power.OP_COLUMNS + ["v(late0)"])


def test_supply_current_is_drawn_current():
    figures = power.down_figures(down_wave(current=-4e-6), VDD)
    assert figures["supply_mean_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["supply_op_ua"] == pytest.approx(4.0)
    assert figures["supply_ua"] == pytest.approx(4.0, rel=1e-3)
    doubled = power.down_figures(down_wave(current=-8e-6), VDD)
    assert doubled["supply_mean_ua"] == pytest.approx(8.0, rel=1e-3)


def test_supply_current_counts_the_edges():
    figures = power.down_figures(down_wave(current=-1e-6, spike=-10e-6, op_current=-1e-6), VDD)
    assert figures["supply_mean_ua"] == pytest.approx(2.0, rel=0.02)


def test_supply_takes_the_larger_of_mean_and_point():
    assert power.down_figures(down_wave(current=-1e-6, op_current=-3.5e-6), VDD)["supply_ua"] == pytest.approx(3.5)
    assert power.down_figures(down_wave(current=-6e-6, op_current=-3.5e-6), VDD)["supply_ua"] == pytest.approx(6.0, rel=1e-3)


def test_nodes_take_the_largest_magnitude():
    figures = power.down_figures(down_wave(op_x2=-4e-3), VDD)
    assert figures["x2_max_mv"] == pytest.approx(4.0)
    assert figures["node_max_mv"] == pytest.approx(4.0)
    running = power.down_figures(down_wave(x1_peak=0.3, op_x2=-4e-3), VDD)
    assert running["x1_max_mv"] == pytest.approx(300.0)
    assert running["node_max_mv"] == pytest.approx(300.0)


def test_outputs_swing_and_edges():
    still = power.down_figures(down_wave(op_clk_out=1e-4), VDD)
    assert still["clk_out_swing_mv"] == pytest.approx(0.1)
    assert still["fb_edges"] == 0
    toggling = power.down_figures(down_wave(fb_peak=VDD), VDD)
    assert toggling["fb_swing_mv"] == pytest.approx(1200.0)
    assert toggling["fb_edges"] == 200
    assert toggling["output_swing_mv"] == pytest.approx(1200.0)


def test_stopped_reference_or_short_run_fails():
    with pytest.raises(measure.MeasureError):
        power.down_figures(down_wave(ref=False), VDD)
    with pytest.raises(measure.MeasureError):
        power.down_figures(down_wave(stop=0.5e-6), VDD)


def up_wave(bias_at=0.4e-6, mid_at=0.2e-6, ring_at=0.6e-6, stop=2e-6, start=0.1e-6, stops_at=None):
    """A power-up run: the bias current steps to 20 uA, v_mid to half the supply and
    the ring's period settles from 2 ns to 1.25 ns, each at its own time."""
    time = np.linspace(0, stop, 400001)
    vdd = np.full_like(time, VDD)
    current = np.where(time < bias_at, 5e-6, 20e-6)
    v_mid = np.where(time < mid_at, 0.3, 0.6)
    period = np.where(time < ring_at, 2e-9, 1.25e-9)
    phase = np.cumsum(np.gradient(time) / period)
    x1 = np.where(np.sin(2 * np.pi * phase) > 0, VDD, 0.0)
    x1[time < start] = 0.0
    if stops_at is not None:
        x1[time > stops_at] = 0.0
    return {"time": time, "v(vdd)": vdd, "v(pd)": np.zeros_like(time), "i(vsense_inj)": current,
            "v(v_mid)": v_mid, "v(v_int)": v_mid, "v(x1)": x1}


def test_settling_times_of_each_part():
    figures = power.settle_figures(up_wave(), 0.1e-6)
    assert figures["bias_us"] == pytest.approx(0.3, abs=0.001)
    assert figures["mid_us"] == pytest.approx(0.1, abs=0.001)
    assert figures["ring_us"] == pytest.approx(0.6, abs=0.001)
    assert figures["period_ps"] == pytest.approx(1250, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(20.0)


def test_settling_takes_the_latest_in_either_order():
    late_bias = power.settle_figures(up_wave(bias_at=1.0e-6, ring_at=0.3e-6), 0.1e-6)
    assert late_bias["settle_us"] == pytest.approx(0.9, abs=0.001)
    late_ring = power.settle_figures(up_wave(bias_at=0.3e-6, ring_at=1.0e-6), 0.1e-6)
    assert late_ring["settle_us"] == pytest.approx(1.0, abs=0.001)
    late_mid = power.settle_figures(up_wave(mid_at=1.2e-6), 0.1e-6)
    assert late_mid["settle_us"] == pytest.approx(1.1, abs=0.001)


def test_small_steps_count_as_settled():
    wave = up_wave()
    wave["i(vsense_inj)"] = np.where(wave["time"] < 0.4e-6, 19.5e-6, 20e-6)
    assert power.settle_figures(wave, 0.1e-6)["bias_us"] == pytest.approx(0.0)


def test_unsettled_or_stopped_runs_fail():
    with pytest.raises(measure.MeasureError):
        power.settle_figures(up_wave(bias_at=1.9e-6), 0.1e-6)
    with pytest.raises(measure.MeasureError):
        power.settle_figures(up_wave(stops_at=1.5e-6), 0.1e-6)
    with pytest.raises(measure.MeasureError):
        power.settle_figures(up_wave(ring_at=1.85e-6), 0.1e-6)


def drifting_ring(rate, stop=2e-6):
    """x1 whose period falls steadily by rate a second, from 1.25 ns."""
    time = np.linspace(0, stop, 400001)
    period = 1.25e-9 * (1 - rate * time)
    phase = np.cumsum(np.gradient(time) / period)
    return time, np.where(np.sin(2 * np.pi * phase) > 0, VDD, 0.0), np.full_like(time, VDD)


def test_slow_drift_is_steady_and_fast_drift_is_not():
    settled, period = power.ring_steady(*drifting_ring(0.5e4), 0.1e-6)
    assert settled == pytest.approx(0.1e-6)
    assert period == pytest.approx(1.25e-9 * (1 - 0.5e4 * 1.9e-6), rel=2e-3)
    with pytest.raises(measure.MeasureError):
        power.ring_steady(*drifting_ring(2e4), 0.1e-6)


def test_supply_codes_follow_the_supply():
    lines = power.supply_codes(power.BAND, 8)
    assert lines[0] == "ecode_band3 band3_s 0 vdd 0 1"
    assert lines[2] == "vcode_band2 band2_s 0 dc 0"
    assert len(lines) == 8
    assert [line.split()[0] for line in power.supply_codes(power.PUMP, 11)][::2] == [
        "ecode_icp3", "vcode_icp2", "ecode_icp1", "ecode_icp0"]


def test_carried_state_keeps_node_voltages_only():
    lines = power.carried_state(CASES / "power_up_state.txt")
    assert ".ic v(xbias.nbias)=0.45" in lines
    assert ".ic v(v_mid)=0.54" in lines
    assert not any("i_ring" in line or "vdd" in line or "#" in line or "time" in line for line in lines)
    assert len(lines) == 10


@pytest.mark.parametrize("name", ["power_up_state_cut.txt", "power_up_state_missing.txt"])
def test_bad_state_fails(name):
    with pytest.raises(spice.SimulationError):
        power.carried_state(CASES / name)
