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
        cycle = plant.cycle(7, 0, ICP_TABLE[8], 8, 1, 0)
    assert cycle.static_error == pytest.approx(target, abs=1e-12)


def test_room_to_the_nearer_end():
    assert [room(code) for code in (0, 1, 127, 128, 253, 255)] == [0, 1, 127, 127, 2, 0]


def rtl_icp_table(text):
    """The sequencer's ICP table by N, read from its localparam (lowest N last in the concatenation)."""
    match = re.search(r"localparam logic \[19:0\] ICP_TABLE = \{([^}]*)\};", text)
    if match is None:
        raise ValueError("no ICP_TABLE localparam")
    units = [int(value.split("'d")[1]) for value in match.group(1).split(",")]
    if len(units) != 5:
        raise ValueError("ICP_TABLE must hold five entries")
    return dict(zip(range(10, 5, -1), units))


def test_rtl_icp_table_is_the_model_design():
    text = (ROOT / "rtl" / "maupil_sequencer.sv").read_text()
    assert rtl_icp_table(text) == ICP_TABLE


def test_icp_table_reader_keeps_the_order():
    text = "localparam logic [19:0] ICP_TABLE = {4'd10, 4'd9, 4'd8, 4'd7, 4'd6};"
    assert rtl_icp_table(text) == {6: 6, 7: 7, 8: 8, 9: 9, 10: 10}


@pytest.mark.parametrize("text", ["", "localparam logic [19:0] ICP_TABLE = {4'd8, 4'd8};"])
def test_icp_table_reader_refuses_a_bad_table(text):
    with pytest.raises(ValueError):
        rtl_icp_table(text)
