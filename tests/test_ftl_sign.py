import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402


def test_fast_ring_takes_a_lower_trim_and_expects_ones():
    assert loop.trim_imbalance(1.2e6, 4) == (-4, 1)


def test_slow_ring_takes_a_higher_trim_and_expects_zeros():
    assert loop.trim_imbalance(-0.3e6, 3) == (3, 0)


def test_imbalance_under_two_steps_fails():
    with pytest.raises(ValueError):
        loop.trim_imbalance(1e6, 1)


@pytest.mark.parametrize("decisions, expected, agreeing", [([1, 1, 0, 1], 1, 3), ([0, 0, 0, 1], 0, 3),
                                                           ([1, 1, 1], 1, 3)])
def test_majority_agreeing(decisions, expected, agreeing):
    assert loop.decision_check(decisions, expected) == agreeing


@pytest.mark.parametrize("decisions, expected", [([1, 0, 0, 0], 1), ([0, 0, 0, 1], 1), ([1, 1, 0, 0], 0)])
def test_wrong_majority_or_tie_fails(decisions, expected):
    with pytest.raises(ValueError):
        loop.decision_check(decisions, expected)


@pytest.mark.parametrize("decisions, expected", [([], 1), ([1, 2, 1], 1), ([1, 1], None)])
def test_garbled_decisions_fail(decisions, expected):
    with pytest.raises(ValueError):
        loop.decision_check(decisions, expected)
