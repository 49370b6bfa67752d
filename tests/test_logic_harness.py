"""Logic bench helpers against the typical parameters"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from harness import fine_step, nearest_band  # noqa: E402
from maupil.model import Params  # noqa: E402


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
