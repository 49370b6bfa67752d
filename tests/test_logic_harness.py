"""Logic bench helpers against the typical parameters"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from harness import fine_step, nearest_band  # noqa: E402
from maupil.model import ICP_TABLE, Params  # noqa: E402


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
