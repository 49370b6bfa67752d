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


def test_short_run_is_judged_to_its_own_end():
    # the short run's two cycles give the same steady figure as the long run
    figures = power.down_figures(down_wave(current=-4e-6, stop=power.SHORT_STOP), VDD, power.SHORT_STOP)
    assert figures["supply_ua"] == pytest.approx(4.0, rel=1e-3)
    # and a run that ends before its own stop fails
    with pytest.raises(measure.MeasureError):
        power.down_figures(down_wave(stop=power.SHORT_STOP / 2), VDD, power.SHORT_STOP)


def up_wave(bias_at=0.4e-6, mid_at=0.2e-6, ring_at=0.6e-6, stop=1.2e-6, start=0.1e-6, stops_at=None, peak=VDD):
    """A power-up run: the bias current steps to 20 uA and v_mid to half the supply,
    each at its own time, and x1 swings at 1.25 ns between 0.3 and 0.8 V until
    ring_at and from 0 to peak after."""
    time = np.linspace(0, stop, 240001)
    vdd = np.full_like(time, VDD)
    current = np.where(time < bias_at, 5e-6, 20e-6)
    v_mid = np.where(time < mid_at, 0.3, 0.6)
    high = np.sin(2 * np.pi * time / 1.25e-9) > 0
    x1 = np.where(time < ring_at, np.where(high, 0.8, 0.3), np.where(high, peak, 0.0))
    x1[time < start] = 0.0
    if stops_at is not None:
        x1[time > stops_at] = 0.0
    return {"time": time, "v(vdd)": vdd, "v(pd)": np.zeros_like(time), "i(vsense_inj)": current,
            "v(v_mid)": v_mid, "v(v_int)": v_mid, "v(x1)": x1}


def settle(wave, start=0.1e-6):
    return power.settle_figures(wave, start, 20e-6, 0.5)


def test_settling_times_of_each_part():
    figures = settle(up_wave())
    assert figures["bias_us"] == pytest.approx(0.3, abs=0.001)
    assert figures["mid_us"] == pytest.approx(0.1, abs=0.001)
    assert figures["ring_us"] == pytest.approx(0.5, abs=0.002)
    assert figures["settle_us"] == pytest.approx(0.5, abs=0.002)


def test_settling_takes_the_latest_in_either_order():
    late_bias = settle(up_wave(bias_at=0.9e-6, ring_at=0.3e-6))
    assert late_bias["settle_us"] == pytest.approx(0.8, abs=0.001)
    assert late_bias["ring_us"] == pytest.approx(0.2, abs=0.002)
    late_ring = settle(up_wave(bias_at=0.3e-6, ring_at=0.9e-6))
    assert late_ring["settle_us"] == pytest.approx(0.8, abs=0.002)
    assert late_ring["bias_us"] == pytest.approx(0.2, abs=0.001)
    late_mid = settle(up_wave(mid_at=0.95e-6, ring_at=0.3e-6))
    assert late_mid["settle_us"] == pytest.approx(0.85, abs=0.001)


def test_values_are_judged_against_the_given_final():
    wave = up_wave()
    wave["i(vsense_inj)"] = np.where(wave["time"] < 0.4e-6, 19.5e-6, 20e-6)
    assert settle(wave)["bias_us"] == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        power.settle_figures(up_wave(), 0.1e-6, 10e-6, 0.5)
    with pytest.raises(measure.MeasureError):
        power.settle_figures(up_wave(), 0.1e-6, 20e-6, 0.25)


def test_ring_that_starts_at_a_known_time():
    wave = up_wave(ring_at=0.5e-6)
    running = power.ring_running(wave["time"], wave["v(x1)"], wave["v(vdd)"], 0.1e-6)
    assert running == pytest.approx(0.5e-6, abs=2e-9)


def test_ring_with_a_pause_runs_from_its_restart():
    wave = up_wave(ring_at=0.2e-6)
    pause = (wave["time"] > 0.4e-6) & (wave["time"] < 0.55e-6)
    wave["v(x1)"][pause] = 0.0
    running = power.ring_running(wave["time"], wave["v(x1)"], wave["v(vdd)"], 0.1e-6)
    assert running == pytest.approx(0.55e-6, abs=2e-9)


def test_short_pause_keeps_the_ring_running():
    wave = up_wave(ring_at=0.2e-6)
    pause = (wave["time"] > 0.4e-6) & (wave["time"] < 0.45e-6)
    wave["v(x1)"][pause] = 0.0
    assert power.ring_running(wave["time"], wave["v(x1)"], wave["v(vdd)"], 0.1e-6) == pytest.approx(0.2e-6, abs=2e-9)


def test_ring_that_stops_or_never_swings_fully_fails():
    with pytest.raises(measure.MeasureError):
        settle(up_wave(stops_at=1.0e-6))
    with pytest.raises(measure.MeasureError):
        settle(up_wave(peak=power.SWING_HIGH * VDD * 0.99))
    with pytest.raises(measure.MeasureError):
        settle(up_wave(ring_at=2e-6))


def test_unsettled_runs_fail():
    with pytest.raises(measure.MeasureError):
        settle(up_wave(bias_at=1.15e-6))
    with pytest.raises(measure.MeasureError):
        settle(up_wave(ring_at=1.05e-6))


def test_garbled_wave_fails():
    wave = up_wave()
    wave["v(x1)"][1000] = np.nan
    with pytest.raises(measure.MeasureError):
        settle(wave)
    wave = up_wave()
    wave["i(vsense_inj)"][-5] = np.nan
    with pytest.raises(measure.MeasureError):
        settle(wave)


def test_final_values_and_vint_from_the_bias_run():
    wave = spice.read_table(CASES / "power_up_bias_known.txt", power.BIAS_COLUMNS)
    final = power.final_figures(wave, 0.9e-6)
    assert final["current_ua"] == pytest.approx(14.0)
    assert final["mid_v"] == pytest.approx(0.57)
    assert final["ratio"] == pytest.approx(0.5)
    assert final["vint_offset_mv"] == pytest.approx(-300.0)
    assert final["vint_settle_us"] == pytest.approx(7.1)


def vint_wave(tau, stop=40e-6):
    """v_int closing on v_mid from 0.4 V below with a time constant, from 0.9 us."""
    time = np.linspace(0, stop, 40001)
    gap = -0.4 * np.exp(-np.maximum(time - 0.9e-6, 0) / tau)
    mid = np.full_like(time, 0.57)
    return {"time": time, "v(vdd)": np.full_like(time, 1.14), "v(pd)": np.zeros_like(time),
            "i(vsense_inj)": np.full_like(time, 14e-6), "v(v_mid)": mid, "v(v_int)": mid + gap}


def test_vint_settles_after_its_time_constant():
    assert power.final_figures(vint_wave(3.4e-6), 0.9e-6)["vint_settle_us"] == pytest.approx(3.4 * np.log(40), abs=0.01)
    assert power.final_figures(vint_wave(1.7e-6), 0.9e-6)["vint_settle_us"] == pytest.approx(1.7 * np.log(40), abs=0.01)


def test_bad_bias_run_fails():
    with pytest.raises(measure.MeasureError):
        power.final_figures(vint_wave(12e-6), 0.9e-6)
    dead = vint_wave(1e-6)
    dead["i(vsense_inj)"] = np.full_like(dead["time"], 5e-9)
    with pytest.raises(measure.MeasureError):
        power.final_figures(dead, 0.9e-6)
    with pytest.raises(measure.MeasureError):
        power.final_figures(vint_wave(1e-6, stop=1.5e-6), 0.9e-6)


@pytest.mark.parametrize("name", ["power_up_bias_garbled.txt", "power_up_bias_missing.txt"])
def test_bad_bias_table_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name, power.BIAS_COLUMNS)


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
