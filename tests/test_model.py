"""Loop model against cases with known answers"""

import functools
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import model  # noqa: E402
from maupil.model import Params, Plant, phase_sidebands  # noqa: E402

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


def test_older_parameter_file_takes_the_early_target(tmp_path):
    print("model: a parameter file without a trim residual loads with the early target")
    data = json.loads(json.dumps(Params.typical().__dict__))
    del data["trim_residual"]
    (tmp_path / "old.json").write_text(json.dumps(data))
    assert Params.load(tmp_path / "old.json").trim_residual == model.EARLY_TARGET
    data["trim_residual"] = float("nan")
    with pytest.raises(ValueError):
        Params(**data)


def kinked(residual):
    """Dense curve of slope 0.1 below zero error and 0.02 above, at a given residual."""
    errors = np.arange(-35e-12, 56e-12, 6e-12)
    curve = [[float(error), float(4e-12 + (0.1 if error < 0 else 0.02) * error)] for error in errors]
    return Params(**{**Params.typical().__dict__, "beta_curve": curve, "trim_residual": residual})


def test_beta_taken_at_the_trim_residual():
    print("model: beta is the curve's local slope at the trim's residual")
    assert model.beta_slope(kinked(-20e-12)) == pytest.approx(0.1)
    assert model.beta_slope(kinked(25e-12)) == pytest.approx(0.02)
    assert model.beta_slope(kinked(25e-12), -20e-12) == pytest.approx(0.1)
    assert 0.02 < model.beta_slope(kinked(0.0)) < 0.1


def test_beta_on_a_sparse_curve_uses_the_three_nearest_points():
    params = Params(**{**Params.typical().__dict__, "trim_residual": 50e-12})
    assert model.beta_slope(params) == pytest.approx(0.11)


def test_loop_gains_follow_the_trim_residual():
    print("model: the injection mode's beta moves with the residual, the other mode has none")
    band = model.pick_band(kinked(0.0), 8)
    early = model.loop_gains(kinked(-20e-12), band, 10, 8, 1)
    late = model.loop_gains(kinked(25e-12), band, 10, 8, 1)
    assert early.beta == pytest.approx(0.1)
    assert late.beta == pytest.approx(0.02)
    assert model.loop_gains(kinked(-20e-12), band, 10, 8, 0).beta == 0.0


def test_lock_run_figures_are_read():
    print("model bench: lock time, wake time and static errors from the logic's lock run")
    bench = bench_module()
    lock_us, wake_us, residuals = bench.lock_figures((ROOT / "tests/cases/logic_lock_known.txt").read_text())
    assert lock_us == pytest.approx(20.22)
    assert wake_us == pytest.approx(26.35)
    assert residuals[8] == pytest.approx(7.35e-12)
    assert residuals[6] == pytest.approx(-14.1e-12)
    assert sorted(residuals) == [6, 7, 8, 9, 10]
    for name in ("logic_lock_garbled.txt", "logic_lock_missing.txt", "logic_wake_garbled.txt",
                 "logic_wake_missing.txt", "logic_wake_nan.txt"):
        with pytest.raises(ValueError):
            bench.lock_figures((ROOT / "tests/cases" / name).read_text())


# Open loop

def test_free_running_fb_rate():
    params = Params.typical()
    for band, n in ((3, 8), (12, 6)):
        print(f"free-running band {band} over {n}")
        cycles, edges = run(Plant(params), 120, band=band, n=n, loop_en=0)
        assert rate(edges) == pytest.approx(params.band_freq[band][1] / n, rel=2e-4)
        assert all(cycle.v_int == params.v_mid for cycle in cycles)


def test_power_down_parks_the_ring():
    params = Params.typical()
    plant = Plant(params)
    run(plant, 200, band=3, loop_en=1)
    print("power-down: no fb or sampler edges, v_int held, then the free-running rate again")
    held = plant.v_int
    for loop_en in (1, 0):
        for _ in range(50):
            cycle = plant.cycle(3, 56, 8, 8, loop_en, 0, pd=1)
            assert cycle.fb_edges == [] and (cycle.late0, cycle.late1) == (0, 0)
            assert cycle.v_int == (held if loop_en else params.v_mid)
    cycles, edges = run(plant, 120, band=3, loop_en=0)
    assert rate(edges) == pytest.approx(params.band_freq[3][1] / 8, rel=2e-4)


def test_floor_settles_after_power_down():
    params = Params.typical()
    plant = Plant(params)
    plant.floor_tau = model.FLOOR_TAU
    for _ in range(20):
        plant.cycle(3, 56, 8, 8, 0, 0, pd=1)

    # Count fb edges in the first time constant, 1/e of the free-running count, and in the sixth
    _, early = run(plant, 135, band=3, loop_en=0)
    run(plant, 540, band=3, loop_en=0)
    _, late = run(plant, 135, band=3, loop_en=0)
    free = params.band_freq[3][1] / 8 * model.FLOOR_TAU
    print(f"floor: {early.size} fb edges in the first 1.35 us, {late.size} in the sixth, {free:.1f} free-running")
    assert early.size == pytest.approx(free * np.exp(-1), abs=2)
    assert late.size == pytest.approx(free, abs=2)
    assert plant.floor > 0.98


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


# Sampled loop

def pure_gains(beta=0.0, kp_t=0.0, ki_t=0.0, decay=0.0):
    return model.LoopGains(kp_t=kp_t, ki_t=ki_t, beta=beta, decay=decay, km_t=0.0, decay_mid=0.0, v_lock=0.6,
                           gain=5e8)


def test_injection_alone_gives_the_first_order_bandwidth():
    for g in (0.12, 0.25):
        cosine = (1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g))
        expected = np.arccos(cosine) / (2 * np.pi) * 100e6
        crossing = np.arccos(1 - g ** 2 / 2)
        bandwidth, margin = model.gain_figures(pure_gains(beta=g), 100e6)
        print(f"g = {g}: {bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
        assert bandwidth == pytest.approx(expected, rel=2e-3)
        assert margin == pytest.approx(90 - np.degrees(crossing) / 2, abs=0.1)


def test_weak_proportional_path_rings():
    _, weak = model.gain_figures(pure_gains(kp_t=0.01, ki_t=0.0035), 100e6)
    _, strong = model.gain_figures(pure_gains(kp_t=0.07, ki_t=0.003), 100e6)
    print(f"margin {weak:.1f} deg at K_p*T 0.01, {strong:.1f} deg at 0.07")
    assert weak < 15 < 45 < strong


def test_unstable_loop_has_no_margin():
    assert model.gain_figures(pure_gains(beta=2.5), 100e6)[1] == 0.0
    assert model.gain_figures(pure_gains(ki_t=0.05), 100e6)[1] == 0.0


def test_band_search_picks_the_nearest_band():
    params = Params.typical()
    assert [model.pick_band(params, n) for n in model.RATIOS] == [11, 9, 7, 5, 4]


def test_summary_takes_the_worst_over_n():
    params = Params.typical()
    table = {n: (4,) * model.BANDS for n in model.RATIOS}
    table[8] = (1,) * model.BANDS
    summary = model.loop_summary(params, table)
    bandwidths = [row["bandwidth"] for row in summary["rows"]]
    assert summary["bw_min"] == min(bandwidths) < summary["bw_max"] == max(bandwidths)
    weak = [row for row in summary["rows"] if row["n"] == 8 and row["inj_en"] == 0][0]
    assert summary["bw_min"] == weak["bandwidth"]


def test_icp_design_ignores_the_order_of_corners():
    fast = Params.typical()
    slow = Params(**{**fast.__dict__, "corner": "slow", "i_int_unit": 0.6e-6, "i_prop_unit": 2e-6})
    assert model.design_icp([fast, slow]) == model.design_icp([slow, fast])
    assert model.design_icp([slow])[8] > model.design_icp([fast])[8]


def recorded(name):
    """Model bench parameters of one corner, recorded for the ICP table's design."""
    return Params.load(ROOT / "tests/cases/icp_design" / f"params_{name}.json")


@functools.lru_cache(maxsize=None)
def designed(names, least=model.ICP_LEAST):
    """The ICP table designed from the recorded corners named, in that order."""
    return model.design_icp_table([recorded(name) for name in names], least)


def test_icp_table_takes_each_corner_at_its_band():
    slow, fast = recorded("ss"), recorded("ff")
    table = designed(("ss", "ff"), 1)
    for n in model.RATIOS:
        low, high = model.pick_band(slow, n), model.pick_band(fast, n)
        print(f"N {n}: bands {low} and {high}, codes {table[n]}")
        assert low < high
        assert table[n][low] == model.best_icp([slow], n)
        assert table[n][high] == model.best_icp([fast], n)
        assert set(table[n][:low + 1]) == {table[n][low]} and set(table[n][high:]) == {table[n][high]}
        inside = table[n][low:high + 1]
        assert list(inside) == sorted(inside)


def test_icp_table_interpolates_between_bands():
    slow, fast = recorded("ss"), recorded("ff")
    table = designed(("ss", "ff"), 1)
    n = 8
    low, high = model.pick_band(slow, n), model.pick_band(fast, n)
    a, b = table[n][low], table[n][high]
    assert b - a >= 3
    for band in range(low + 1, high):
        assert table[n][band] == int(np.floor(a + (b - a) * (band - low) / (high - low) + 0.5))


def test_icp_table_holds_its_least_code():
    table = designed(("ss", "ff"))
    free = designed(("ss", "ff"), 1)
    held = 0
    for n in model.RATIOS:
        band = model.pick_band(recorded("ss"), n)
        assert min(table[n]) == model.ICP_LEAST
        assert table[n][band] == max(free[n][band], model.ICP_LEAST)
        held += free[n][band] < model.ICP_LEAST
    # the least code binds at ss for some N
    assert held > 0


def test_icp_table_ignores_the_order_of_corners():
    assert designed(("ss", "ff")) == designed(("ff", "ss"))


def test_icp_table_needs_a_corner():
    with pytest.raises(ValueError):
        model.design_icp_table([])


@pytest.mark.parametrize("n, band", [(5, 0), (11, 0), (8, -1), (8, 16)])
def test_icp_code_refuses_a_code_outside_the_table(n, band):
    with pytest.raises(ValueError):
        model.icp_code(n, band)


def test_icp_table_is_the_design_from_its_parameters():
    """The committed table is what tools/icp_table.py makes from its recorded parameters."""
    assert designed(("tt", "ss", "ff")) == model.ICP_TABLE
    for params in map(recorded, ("tt", "ss", "ff")):
        summary = model.loop_summary(params)
        print(f"{params.corner}: {summary['bw_min'] / 1e6:.2f} to {summary['bw_max'] / 1e6:.2f} MHz, "
              f"{summary['pm_min']:.1f} deg")
        assert summary["pm_min"] >= model.DESIGN_MARGIN
        assert model.DESIGN_BANDWIDTH[0] <= summary["bw_min"] <= summary["bw_max"] <= model.DESIGN_BANDWIDTH[1]


def test_step_response_starts_at_the_step():
    params = Params.typical()
    errors = model.step_response(params, 7, 8, 8, 1, 200e-12, 40)
    print("step response (ps): " + " ".join(f"{1e12 * error:.0f}" for error in errors))
    assert errors[0] == pytest.approx(200e-12 + params.detector_offset, abs=10e-12)
    assert abs(errors[-1] - params.detector_offset) < 5e-12


def test_step_response_start_offset_moves_fb_by_the_share():
    params = Params.typical()
    errors = model.step_response(params, 7, 8, 8, 0, 0.0, 2, settle=300, offset=1e-3)
    change = errors[1] - errors[0]
    print(f"0.1% fast ring: fb moves {change * 1e12:.2f} ps in the first cycle")
    assert change == pytest.approx(-1e-3 * PERIOD, abs=2e-12)


def test_step_response_held_off_cycles_correct_less():
    params = Params.typical()
    plain = model.step_response(params, 7, 8, 8, 1, 100e-12, 5, settle=300)
    held = model.step_response(params, 7, 8, 8, 1, 100e-12, 5, settle=300, held_off=(0, 1, 2))
    print("step response (ps) " + " ".join(f"{1e12 * e:.1f}" for e in plain)
          + ", pulse held off in cycles 0 to 2 " + " ".join(f"{1e12 * e:.1f}" for e in held))
    assert held[0] == pytest.approx(plain[0], abs=0.5e-12)
    assert held[3] > plain[3] + 5e-12


def test_step_response_refuses_a_trim_out_of_range():
    with pytest.raises(ValueError):
        model.step_response(Params.typical(), 7, 8, 8, 1, 50e-12, 3, settle=10, trim=256)


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_start_offset_recovers_the_frequency_error(offset):
    params = Params.typical()
    shape = dict(settle=300, held_off=(0,))
    errors = model.step_response(params, 7, 8, 8, 1, 60e-12, 2, offset=offset, **shape)
    found = model.start_offset(params, 7, 8, 8, 60e-12, errors[1] - errors[0], **shape)
    print(f"start offset {1e6 * offset:+.0f} ppm, found {1e6 * found:+.1f} ppm")
    assert found == pytest.approx(offset, rel=0.05)


def test_start_offset_needs_a_number():
    with pytest.raises(ValueError):
        model.start_offset(Params.typical(), 7, 8, 8, 60e-12, float("nan"))


# Model bench measurements

def bench_module():
    sys.path.insert(0, str(ROOT / "benches"))
    import importlib
    return importlib.import_module("model")


def test_filter_split_recovers_both_nodes():
    bench = bench_module()
    omega = 2 * np.pi * 10e6
    filter_impedance = 1 / (1 / 4e3 + 1j * omega * 3e-12)
    mid_impedance = 1 / (1 / 16e3 + 1j * omega * 6.1e-12)
    current = 1 / (filter_impedance + mid_impedance)
    values = bench.split_filter(current, mid_impedance * current, omega)
    assert values == pytest.approx((4e3, 3e-12, 16e3, 6.1e-12), rel=1e-9)
    with pytest.raises(ValueError):
        bench.split_filter(-current, mid_impedance * current, omega)


def test_lock_point_from_charges():
    bench = bench_module()
    offsets = [-50e-12, -30e-12, -10e-12, 10e-12]
    charges = [11e-6 * (offset + 5.7e-12) for offset in offsets]
    zero, slope = bench.lock_point(offsets, charges, 8e-6)
    assert zero == pytest.approx(-5.7e-12, abs=1e-15)
    assert slope == pytest.approx(11e-6)
    assert bench.lock_point(offsets[::-1], charges[::-1], 8e-6)[0] == pytest.approx(zero)
    with pytest.raises(ValueError):
        bench.lock_point(offsets, [-charge for charge in charges], 8e-6)
    with pytest.raises(ValueError):
        bench.lock_point(offsets, charges, 5e-6)
    with pytest.raises(ValueError):
        bench.lock_point(offsets, charges, 1e-3)
    with pytest.raises(ValueError):
        bench.lock_point(offsets, charges[:3], 8e-6)


def test_trim_table_adds_the_fine_bits():
    bench = bench_module()
    coarse = [0.6e-9 + 0.25e-9 * code for code in range(8)]
    fine = [10e-12 * (1 << bit) for bit in range(5)]
    table = bench.trim_table(coarse, fine)
    assert table[0] == pytest.approx(0.6e-9)
    assert table[3 << 5 | 21] == pytest.approx(0.6e-9 + 0.75e-9 + 210e-12)
    with pytest.raises(ValueError):
        bench.trim_table(coarse[::-1], fine)
    with pytest.raises(ValueError):
        bench.trim_table(coarse, fine[:4])


def test_window_rates_and_divider_delay():
    bench = bench_module()
    windows = [(0, 0.6, 0.6, 1e-9, 10e-9), (1, 0.6, 0.6, 1e-9, 10e-9)]
    edges = np.concatenate([np.arange(0, 10e-9, 1 / 800e6), 10e-9 + np.arange(0, 10e-9, 1 / 600e6)])
    rates = bench.window_rates(edges, [0.0, 10e-9], windows)
    assert rates == pytest.approx([800e6, 600e6], rel=1e-9)
    with pytest.raises(ValueError):
        bench.window_rates(edges[:3], [0.0, 10e-9], windows)
    x2 = np.arange(0, 20e-9, 1.25e-9)
    delays = bench.divider_delays(x2, x2[[2, 10]] + 350e-12)
    assert delays == pytest.approx([350e-12, 350e-12])


def test_one_frequency_table_is_read_and_garbled_fails(tmp_path):
    bench = bench_module()
    good = tmp_path / "ac.txt"
    good.write_text(" frequency real(i(vv_int)) frequency imag(i(vv_int))\n 1e7 -2.5e-6 1e7 -1.25e-3\n")
    row = bench.read_ac(good, ["real(i(vv_int))", "imag(i(vv_int))"])
    assert row["imag(i(vv_int))"] == pytest.approx(-1.25e-3)
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency real(i(vv_int))\n 1e7 nonsense\n")
    with pytest.raises(RuntimeError):
        bench.read_ac(bad, ["real(i(vv_int))"])
    with pytest.raises(RuntimeError):
        bench.read_ac(good, ["real(i(vv_prop))"])
    with pytest.raises(RuntimeError):
        bench.read_ac(tmp_path / "missing.txt", ["real(i(vv_int))"])


def test_side_slopes_find_a_lopsided_pump():
    bench = bench_module()
    offsets = [-60e-12, -30e-12, 0.0, 30e-12, 60e-12]
    charges = [(2e-6 if offset < 0 else 30e-6) * offset for offset in offsets]
    early, late = bench.side_slopes(offsets, charges)
    assert early == pytest.approx(2e-6) and late == pytest.approx(30e-6)
    assert bench.side_slopes(offsets[::-1], charges[::-1]) == pytest.approx((early, late))
    with pytest.raises(ValueError):
        bench.side_slopes(offsets[2:], charges[2:])


# Fine range against the coarse step

def ratio_delays(steps, tops):
    delays, total = {}, 0.6e-9
    for code in range(8):
        delays[code << 5] = total
        if code < 7:
            total += steps[code]
    for code, span in tops.items():
        delays[code << 5 | 31] = delays[code << 5] + span
    return delays


def test_fine_coarse_ratio_takes_the_least_range_over_the_largest_step():
    print("model: fine range 300 ps against a largest coarse step of 260 ps")
    steps = [250e-12] * 7
    steps[4] = 260e-12
    ratio, measured, tops = model.fine_coarse_ratio(ratio_delays(steps, {0: 300e-12, 7: 330e-12}))
    assert ratio == pytest.approx(300 / 260)
    assert measured == pytest.approx(steps)
    assert tops[7] == pytest.approx(330e-12)

    # Either end may hold the shorter range, and any step may be the largest
    swapped = model.fine_coarse_ratio(ratio_delays(steps[::-1], {0: 330e-12, 7: 300e-12}))[0]
    assert swapped == pytest.approx(300 / 260)
    halved = model.fine_coarse_ratio(ratio_delays(steps, {0: 150e-12, 7: 330e-12}))[0]
    assert halved == pytest.approx(150 / 260)


def test_fine_coarse_ratio_refuses_missing_or_garbled_delays():
    print("model: a missing coarse code, no fine range, a gap or a falling delay is refused")
    good = ratio_delays([250e-12] * 7, {0: 300e-12})
    with pytest.raises(ValueError):
        model.fine_coarse_ratio({code: delay for code, delay in good.items() if code != 96})
    with pytest.raises(ValueError):
        model.fine_coarse_ratio({code: delay for code, delay in good.items() if code != 31})
    with pytest.raises(ValueError):
        model.fine_coarse_ratio({**good, 160: float("nan")})
    with pytest.raises(ValueError):
        model.fine_coarse_ratio({**good, 64: good[32] - 1e-12})
    with pytest.raises(ValueError):
        model.fine_coarse_ratio({**good, 31: good[0] - 1e-12})


def modulated_clock(carrier, rate, amplitudes, span, steps=5000):
    """Cycle counts of a clock whose phase carries sines at multiples of rate, in cycles."""
    times = np.linspace(0.0, span, steps + 1)
    turns = carrier * times
    for multiple, amplitude in amplitudes.items():
        turns = turns + amplitude * np.sin(2 * np.pi * multiple * rate * times)
    return times, turns


def test_phase_sidebands_of_known_modulation():
    """Sines of 2 and 0.5 milli-cycles give 20*log10(pi*A) at their own multiples."""
    rate, span = 100e6 / 16, 4 * 16 / 100e6
    times, turns = modulated_clock(800e6, rate, {1: 2e-3, 3: 0.5e-3}, span)
    levels = phase_sidebands(times, turns, 800e6, 64, 64)
    assert levels[4] == pytest.approx(20 * np.log10(np.pi * 2e-3), abs=0.1)
    assert levels[12] == pytest.approx(20 * np.log10(np.pi * 0.5e-3), abs=0.1)
    assert max(levels[8], levels[16], levels[2]) < levels[12] - 40


def test_phase_sidebands_drop_a_frequency_offset():
    span = 4 * 16 / 100e6
    times, turns = modulated_clock(800.1e6, 100e6 / 16, {1: 1e-3}, span)
    levels = phase_sidebands(times, turns, 800e6, 64, 64)
    assert levels[4] == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.3)


@pytest.mark.parametrize("times, turns", [([0.0], [0.0]), ([0.0, 1e-9], [0.0]), ([1e-9, 0.0, 2e-9], [0, 1, 2]),
                                          ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 2.0]), ([1e-9, 1e-9], [0, 1])])
def test_phase_sidebands_refuse_a_garbled_trace(times, turns):
    with pytest.raises(ValueError):
        phase_sidebands(times, turns, 800e6, 64, 64)


def test_sampling_cycle_makes_the_sixteenth_family():
    params = recorded("tt")
    band = model.pick_band(params, 8)
    skipped = model.sampling_sidebands(params, band, 9, 8)
    every = model.sampling_sidebands(params, band, 9, 8, skip=False)
    print(f"first sideband {skipped[1]:.1f} dBc with the skip, {every[1]:.1f} dBc without")
    assert -70 < skipped[1] < -30
    assert every[1] < skipped[1] - 30
    assert abs(every[16] - skipped[16]) < 6


@pytest.mark.parametrize("order", [1, -1])
def test_sampling_spur_keeps_the_largest_of_the_family(monkeypatch, order):
    levels = {1: -52.0, 2: -47.5, 3: -60.0, 16: -41.0, 17: -70.0}
    items = list(levels.items())[::order]
    monkeypatch.setattr(model, "sampling_sidebands", lambda *args, **kwargs: dict(items))
    spur = model.sampling_spur(recorded("tt"))
    assert (spur["worst_multiple"], spur["worst_dbc"], spur["reference_dbc"]) == (2, -47.5, -41.0)


def test_tuning_is_fitted_again_after_a_change():
    params = Params.typical()
    before = params.frequency(8, 0.6)
    params.band_freq = [[2 * value for value in row] for row in params.band_freq]
    assert params.frequency(8, 0.6) == pytest.approx(2 * before)
