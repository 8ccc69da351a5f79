import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from loop import half_spur_difference_db  # noqa: E402


@pytest.mark.parametrize("model, transistor", [(-40.0, -43.0), (-43.0, -40.0)])
def test_difference_either_way(model, transistor):
    assert half_spur_difference_db(model, transistor) == pytest.approx(3.0)


def test_both_under_the_floor_agree():
    assert half_spur_difference_db(-95.0, -72.0) == 0.0


def test_one_under_the_floor_counts_from_the_floor():
    assert half_spur_difference_db(-120.0, -50.0) == pytest.approx(10.0)
    assert half_spur_difference_db(-50.0, -120.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistor", [(math.nan, -40.0), (-40.0, math.inf)])
def test_garbled_sideband_fails(model, transistor):
    with pytest.raises(ValueError):
        half_spur_difference_db(model, transistor)
