"""Logic bench helpers against the typical parameters"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from harness import edge_offset, fine_step, narrow_params, nearest_band, room  # noqa: E402
from maupil.model import ICP_TABLE, Params, Plant  # noqa: E402


def test_fine_step_of_the_typical_injector():
    assert fine_step(Params.typical(), 3) == pytest.approx(10.6e-12, rel=1e-6)


@pytest.mark.parametrize("ratio, band", [(8, 7), (10, 4), (6, 11)])
def test_nearest_band(ratio, band):
    chosen, distances = nearest_band(Params.typical(), ratio)
    assert chosen == band
    assert distances[chosen] == min(distances)


def test_nearest_band_follows_the_ring_scale():
    chosen, _ = nearest_band(Params.typical(), 10, scale=0.68)
    assert chosen == 0


@pytest.mark.parametrize("ratio, step", [(10, 5.11e-12), (6, 8.52e-12)])
def test_narrow_injector_holds_one_period_and_half_a_step(ratio, step):
    params = narrow_params(ratio)
    delays = params.injector_delay
    assert fine_step(params, 0) == pytest.approx(step, abs=0.01e-12)
    assert delays[-1] - delays[0] == pytest.approx(1 / (ratio * 100e6) + step / 2, abs=0.01e-12)
    assert delays[0] == Params.typical().injector_delay[0]
    assert fine_step(params, 7) == pytest.approx(fine_step(params, 0))


@pytest.mark.parametrize("ratio", [0, 5, 11, None])
def test_narrow_injector_refuses_a_ratio_outside_the_range(ratio):
    with pytest.raises(ValueError):
        narrow_params(ratio)


@pytest.mark.parametrize("target", [8e-12, -150e-12])
def test_edge_offset_places_the_edge(target):
    params = Params.typical()
    print(f"placing the edge {target * 1e12:.0f} ps from code 0")
    plant = Plant(params)
    plant.detector_extra = edge_offset(params, 8, target, cycles=800)
    assert plant.detector_extra <= 300e-12
    for _ in range(800):
        cycle = plant.cycle(7, 0, ICP_TABLE[8][7], 8, 1, 0)
    assert cycle.static_error == pytest.approx(target, abs=1e-12)


def test_room_to_the_nearer_end():
    assert [room(code) for code in (0, 1, 127, 128, 253, 255)] == [0, 1, 127, 127, 2, 0]


def rtl_icp_table(text):
    """The sequencer's ICP table by N and band, read from its localparams (band 15 first in each)."""
    table = {}
    for n in range(6, 11):
        match = re.search(rf"localparam logic \[63:0\] ICP_N{n} = \{{([^}}]*)\}};", text)
        if match is None:
            raise ValueError(f"no ICP_N{n} localparam")
        units = [int(value.split("'d")[1]) for value in match.group(1).split(",")]
        if len(units) != 16:
            raise ValueError(f"ICP_N{n} must hold 16 entries")
        table[n] = tuple(reversed(units))
    return table


def sv_row(n, codes):
    units = ", ".join(f"4'd{code}" for code in codes)
    return f"localparam logic [63:0] ICP_N{n} = {{{units}}};"


def test_rtl_icp_table_is_the_model_table():
    text = (ROOT / "rtl" / "maupil_sequencer.sv").read_text()
    assert rtl_icp_table(text) == ICP_TABLE


def test_icp_table_reader_keeps_the_order():
    text = "\n".join(sv_row(n, range(15, -1, -1)) for n in range(6, 11))
    assert rtl_icp_table(text) == {n: tuple(range(16)) for n in range(6, 11)}


@pytest.mark.parametrize("text", ["", sv_row(6, [8] * 16),
                                  "\n".join(sv_row(n, [8] * (15 if n == 9 else 16)) for n in range(6, 11))])
def test_icp_table_reader_refuses_a_bad_table(text):
    with pytest.raises(ValueError):
        rtl_icp_table(text)
