"""Measurement code against signals with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from maupil import measure, spice  # noqa: E402

CASES = ROOT / "tests/cases"


def square(frequency, stop, delay=0.0, duty=0.5, step=1e-12, vdd=1.2):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, vdd, 0.0)


# Edges and frequency

def test_frequency_of_a_sine():
    time = np.linspace(0, 50e-9, 200001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * 800e6 * time)
    edges = measure.crossings(time, wave, 0.6, "rise")
    assert measure.frequency(edges) == pytest.approx(800e6, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time, wave = square(100e6, 50e-9, delay=1e-9, duty=0.3)
    rise = measure.crossings(time, wave, 0.6, "rise")
    fall = measure.crossings(time, wave, 0.6, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(4e-9, abs=2e-12)


def test_bad_edge_name_fails():
    time, wave = square(100e6, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave, 0.6, "both")


def test_garbled_wave_fails():
    time, wave = square(100e6, 20e-9)
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], wave, 0.6)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])


# Counts, phase error and the lock decision

def test_cycle_counts_find_a_missing_cycle():
    ref = np.arange(10) * 10e-9
    out = np.arange(80) * 1.25e-9 + 0.1e-9
    assert list(measure.cycle_counts(ref, out)) == [8] * 9
    out = np.delete(out, 30)
    counts = measure.cycle_counts(ref, out)
    assert counts[3] == 7 and sum(counts == 8) == 8


def test_phase_error_sign():
    ref = np.arange(10) * 10e-9 + 1e-9
    late = measure.phase_errors(ref, ref + 50e-12)
    early = measure.phase_errors(ref, ref - 50e-12)
    assert np.allclose(late, 50e-12) and np.allclose(early, -50e-12)


def test_phase_error_takes_the_nearest_edge():
    ref = np.array([10e-9, 20e-9])
    fb = np.array([9.9e-9, 15e-9, 20.3e-9])
    assert np.allclose(measure.phase_errors(ref, fb), [-0.1e-9, 0.3e-9])


def locked_edges(cycles=40, error=None):
    ref = np.arange(cycles) * 10e-9 + 1e-9
    error = np.zeros(cycles) if error is None else error
    fb = ref + error
    out = np.concatenate([fb[k] + np.arange(8) * 1.25e-9 for k in range(cycles)])
    return ref, np.sort(out), fb


def test_lock_decision_holds_for_a_settled_loop():
    ref, out, fb = locked_edges(error=200e-12 * 0.7 ** np.arange(40))
    assert measure.lock_decision(ref, out, fb, 8)


def test_lock_decision_refuses_a_wrong_count():
    ref, out, fb = locked_edges()
    out = np.sort(np.append(out, ref[35] + 5e-9 + 0.1e-9))
    assert not measure.lock_decision(ref, out, fb, 8)
    assert not measure.lock_decision(*locked_edges(), 16)


def test_lock_decision_refuses_an_unsettled_error():
    ref, out, fb = locked_edges(error=200e-12 * 0.97 ** np.arange(40))
    assert not measure.lock_decision(ref, out, fb, 8)
    ramp = np.linspace(0, 30e-12, 40)
    assert not measure.lock_decision(*locked_edges(error=ramp), 8)
    assert not measure.lock_decision(*locked_edges(error=-ramp), 8)


def test_lock_decision_needs_a_whole_window():
    assert not measure.lock_decision(*locked_edges(cycles=15), 8)


# Spur

def tones(lower, upper, cycles=40):
    time = np.linspace(0, cycles * 10e-9, cycles * 4096 + 1)
    carrier = np.sin(2 * np.pi * 800e6 * time)
    return time, carrier + lower * np.sin(2 * np.pi * 700e6 * time) + upper * np.sin(2 * np.pi * 900e6 * time)


def test_spur_of_known_sidebands_in_both_orders():
    assert measure.spur_dbc(*tones(0.01, 0.03), 100e6, 8) == pytest.approx(20 * np.log10(0.03), abs=0.05)
    assert measure.spur_dbc(*tones(0.03, 0.01), 100e6, 8) == pytest.approx(20 * np.log10(0.03), abs=0.05)


def test_spur_of_phase_modulation():
    time = np.linspace(0, 400e-9, 40 * 4096 + 1)
    wave = np.sin(2 * np.pi * 800e6 * time + 0.02 * np.sin(2 * np.pi * 100e6 * time))
    assert measure.spur_dbc(time, wave, 100e6, 8) == pytest.approx(-40.0, abs=0.1)


def test_spur_needs_a_whole_window():
    time, wave = tones(0.01, 0.01, cycles=10)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, wave, 100e6, 8, periods=20)


# Power, worst and bands

def test_mean_power():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where((time * 100e6) % 1 < 0.5, 2e-3, 0.0)
    assert measure.mean_power(time, current, 1.2, 20e-9, 80e-9) == pytest.approx(1.2e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 1.2, 50e-9, 150e-9)


def test_average_ignores_the_time_steps():
    time = np.concatenate([np.linspace(0, 5e-9, 1001), np.linspace(5.01e-9, 10e-9, 11)])
    wave = np.where(time < 5e-9, 1.0, 0.0)
    assert measure.average(time, wave, 0, 10e-9) == pytest.approx(0.5, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.average(time, wave, 0, 20e-9)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0], "min") == 1.0
    assert measure.worst([1.0, 3.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


def test_band_overlap():
    assert measure.band_overlap_pct([100, 80], [150, 120]) == pytest.approx(50.0)
    assert measure.band_overlap_pct([100, 80, 60], [150, 120, 85]) == pytest.approx(20.0)
    assert measure.band_overlap_pct([100, 60, 40], [150, 105, 100]) == pytest.approx(100 * 5 / 45)
    assert measure.band_overlap_pct([100, 60, 80], [150, 85, 120]) == pytest.approx(-60.0)
    assert measure.band_overlap_pct([100, 80], [150, 90]) < 0
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([100, 80], [90, 120])


# Trim choice

def test_circular_mean_wraps():
    assert loop.circular_mean([1.2e-9, 0.1e-9], 1.25e-9) == pytest.approx(0.025e-9, abs=1e-13)
    assert loop.circular_mean([0.3e-9, 0.5e-9], 1.25e-9) == pytest.approx(0.4e-9, abs=1e-13)


# Simulator output

def test_read_table_of_a_written_file():
    table = spice.read_table(CASES / "wrdata_good.txt", ["time", "v(clk_out)"])
    assert table["time"][-1] == pytest.approx(2e-11)
    assert table["v(clk_out)"][1] == pytest.approx(0.6)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_empty.txt", "absent.txt"])
def test_read_table_refuses_bad_output(name):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name, ["time", "v(clk_out)"])


def test_read_table_refuses_a_missing_column():
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "wrdata_good.txt", ["time", "v(fb)"])


def test_failed_run_is_an_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken deck\nxmissing a b nosuchcell\n.control\nrun\n.endc\n.end\n", tmp_path, "broken")


def test_template_slots():
    assert spice.fill("a @X@ b", x=1) == "a 1 b"
    with pytest.raises(spice.SimulationError):
        spice.fill("a @X@ @Y@", x=1)
    with pytest.raises(spice.SimulationError):
        spice.fill("a", x=1)


def test_subcircuit_removal():
    text = ".subckt ring a b\nr1 a b 1\n.ends ring\n.subckt div c\nr2 c 0 1\n.ends\n"
    kept = spice.without_subckts(text, ["ring"])
    assert "ring" not in kept and ".subckt div" in kept
    with pytest.raises(spice.SimulationError):
        spice.without_subckts(text, ["buf"])


def test_correction_per_cycle():
    errors = 3e-12 + 200e-12 * 0.65 ** np.arange(20)
    assert measure.correction_per_cycle(errors, 3e-12) == pytest.approx(0.35, abs=1e-9)
    assert measure.correction_per_cycle(-errors + 6e-12, 3e-12) == pytest.approx(0.35, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.correction_per_cycle(np.full(20, 3e-12), 3e-12)


def test_trim_table_adds_the_fine_steps():
    measured = {coarse << 5: 0.3e-9 + 0.25e-9 * coarse for coarse in range(8)}
    measured.update({1 << bit: 0.3e-9 + 10e-12 * (1 << bit) for bit in range(5)})
    table = loop.trim_table(measured)
    assert len(table) == 256
    assert table[0] == pytest.approx(0.3e-9)
    assert table[3 << 5 | 21] == pytest.approx(0.3e-9 + 0.75e-9 + 210e-12)
    assert table[255] == pytest.approx(0.3e-9 + 1.75e-9 + 310e-12)
