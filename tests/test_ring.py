"""Ring bench point rates and the drawn cell alone"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from maupil import spice  # noqa: E402

VDD = 1.2
EDGE = 20e-12
STEP = 1e-12


def square_wave(rise, fall, stop):
    """Output with straight edges EDGE long, centred on the given crossing times."""
    corners = [(0.0, 0.0)]
    for at, low, high in sorted([(t, 0.0, VDD) for t in rise] + [(t, VDD, 0.0) for t in fall]):
        corners += [(at - EDGE / 2, low), (at + EDGE / 2, high)]
    times, levels = zip(*corners)
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times, levels)


def ring_edges(period, duty, start, stop):
    rise = np.arange(start, stop, period)
    return rise, rise + duty * period


def write_table(path, time, clk_out, fb=None):
    fb = np.zeros_like(time) if fb is None else fb
    rows = ["time v(clk_out) v(fb) v(xosc.x2)"]
    rows += [f"{t:.12e} {v:.9e} {f:.9e} 0" for t, v, f in zip(time, clk_out, fb)]
    path.write_text("\n".join(rows) + "\n")


def fine_point(guess):
    return ring.RingPoint(0, 0.9, 0.6, guess, **ring.FINE)


def test_point_rate_of_a_known_wave(tmp_path):
    print("ring: a 1.25 GHz output at 30% duty, faster before the point settles")
    point = fine_point(1.25e9)
    early_rise, early_fall = ring_edges(0.5e-9, 0.3, 0.1e-9, 0.9e-9)
    rise, fall = ring_edges(0.8e-9, 0.3, 0.95e-9, point.stop + 1e-9)
    time, clk_out = square_wave(np.r_[early_rise, rise], np.r_[early_fall, fall], point.stop + 0.1e-9)

    # A divided copy in v(fb) must not be read
    _, fb = square_wave(*ring_edges(6.4e-9, 0.5, 0.95e-9, point.stop + 1e-9), point.stop + 0.1e-9)
    write_table(tmp_path / "tuning_1.txt", time, clk_out, fb)
    assert ring.point_rate(tmp_path / "tuning_1.txt", point, VDD) == pytest.approx(1.25e9, rel=1e-6)


def test_point_rate_of_a_slower_wave(tmp_path):
    print("ring: a 600 MHz output read at its slow margin")
    point = fine_point(600e6).slower()
    rise, fall = ring_edges(1 / 600e6, 0.55, 0.2e-9, point.stop + 2e-9)
    time, clk_out = square_wave(rise, fall, point.stop + 0.1e-9)
    write_table(tmp_path / "tuning_1.txt", time, clk_out)
    assert ring.point_rate(tmp_path / "tuning_1.txt", point, VDD) == pytest.approx(600e6, rel=1e-6)


def test_point_rate_with_too_few_edges(tmp_path):
    print("ring: a point whose window holds one period is run again")
    point = fine_point(2e9)
    rise, fall = ring_edges(2e-9, 0.5, 0.2e-9, point.stop + 2e-9)
    time, clk_out = square_wave(rise, fall, point.stop + 0.1e-9)
    write_table(tmp_path / "tuning_1.txt", time, clk_out)
    assert ring.point_rate(tmp_path / "tuning_1.txt", point, VDD) is None


@pytest.mark.parametrize("text", [None, "", "time v(clk_out)\n0 0\n1e-9 zero\n2e-9 1.2\n",
                                  "time v(fb)\n0 0\n1e-9 0\n2e-9 0\n"])
def test_point_rate_of_a_missing_or_garbled_table(tmp_path, text):
    print("ring: a missing, empty or garbled table marks the point failed")
    path = tmp_path / "tuning_1.txt"
    if text is not None:
        path.write_text(text)
    assert ring.point_rate(path, fine_point(1e9), VDD) is ring.FAILED


def test_point_rate_of_a_run_cut_short(tmp_path):
    print("ring: a run that stopped inside its window marks the point failed")
    point = fine_point(1e9)
    rise, fall = ring_edges(1e-9, 0.5, 0.2e-9, point.stop)
    time, clk_out = square_wave(rise, fall, 0.8 * point.stop)
    write_table(tmp_path / "tuning_1.txt", time, clk_out)
    assert ring.point_rate(tmp_path / "tuning_1.txt", point, VDD) is ring.FAILED


class FakeCorner:
    """Stands in for signoff's corner: each run writes the table that its points
    ask for, of a ring at the given rate, or writes what the case gives."""

    def __init__(self, folder, rate, text=None):
        self.folder, self.rate, self.text = folder, rate, text
        self.name, self.vdd, self.cpu, self.decks, self.ways = "tt", VDD, {}, [], []

    def includes(self):
        return []

    def run(self, deck, name, params, way=None):
        self.decks.append(deck)
        self.ways.append(way)
        values = dict(re.findall(r"^\.csparam (\w+) = (\S+)$", "\n".join(params), re.M))
        for index in range(int(values["points"])):
            path = self.folder / f"tuning_{int(values['first_file']) + index}.txt"
            if self.text is not None:
                path.write_text(self.text)
                continue
            stop = float(values[f"stop_{index}"])
            rise, fall = ring_edges(1 / self.rate, 0.5, 0.1e-9, stop + 1e-9)
            time, clk_out = square_wave(rise, fall, stop + 0.1e-9)
            write_table(path, time, clk_out)
        self.cpu[name] = 1.0


def test_alone_prints_the_rate_of_its_own_deck(tmp_path, monkeypatch, capsys):
    print("ring: the alone mode prints f_max of a 2.4 GHz cell from its own deck")
    monkeypatch.setattr(ring, "alone_includes", lambda: [])
    corner = FakeCorner(tmp_path, 2.4e9)
    ring.alone(corner, ring.model.Params.typical(), VDD / 2)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["f_max_mhz"]) == pytest.approx(2400.0, abs=0.01)
    assert corner.decks and set(corner.decks) == {"ring_alone"}


@pytest.mark.parametrize("text", ["", "time v(clk_out)\n0 0\n1e-9 nan\n2e-9 1.2\n"])
def test_alone_fails_without_a_table(tmp_path, monkeypatch, text):
    print("ring: the alone mode exits non-zero when its runs write nothing usable")
    monkeypatch.setattr(ring, "alone_includes", lambda: [])
    with pytest.raises(SystemExit) as stopped:
        ring.alone(FakeCorner(tmp_path, 2.4e9, text), ring.model.Params.typical(), VDD / 2)
    assert stopped.value.code not in (None, 0)


def test_alone_needs_its_surroundings(monkeypatch, tmp_path):
    print("ring: the alone deck's surroundings must be there")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError):
        ring.alone_includes()


class StoppingCorner(FakeCorner):
    """A corner whose first runs stop inside their last point, as the part given."""

    def __init__(self, folder, rate, parts):
        super().__init__(folder, rate)
        self.parts = list(parts)

    def run(self, deck, name, params, way=None):
        super().run(deck, name, params, way)
        if self.parts:
            part = self.parts.pop(0)
            values = dict(re.findall(r"^\.csparam (\w+) = (\S+)$", "\n".join(params), re.M))
            path = self.folder / f"tuning_{int(values['first_file']) + int(values['points']) - 1}.txt"
            path.write_text(path.read_text().splitlines()[0] + "\n0 0\n")
            raise spice.Unfinished(f"{name} stopped", part, way)


def test_stopped_points_run_again_the_next_way(tmp_path):
    print("ring: a point whose operating point failed, then whose transient stopped, takes the next ways")
    corner = StoppingCorner(tmp_path, 1e9, [spice.OPERATING_POINT, spice.TRANSIENT])
    points = [fine_point(1e9) for _ in range(3)]
    rates = ring.measure_points(corner, "ring_fine", points, 2000)
    assert rates == pytest.approx([1e9] * 3, rel=1e-3)
    assert corner.ways == [spice.Way(0, 0), spice.Way(1, 0), spice.Way(1, 1)]


def test_a_point_that_keeps_stopping_fails(tmp_path):
    print("ring: a point that stops every way gives no rate")
    corner = StoppingCorner(tmp_path, 1e9, [spice.TRANSIENT] * 5)
    with pytest.raises(ring.measure.MeasureError):
        ring.measure_points(corner, "ring_fine", [fine_point(1e9)] * 2, 2000)
