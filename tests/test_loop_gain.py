import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import loop_gain  # noqa: E402

F_REF = 250e6
F_OUT = 4e9
STEP = 0.75e-12


def proportional_answer(kp, kdco, latency):
    """Exact crossover and margin of L = g kp z^-1 / (1 - z^-1) z^-latency, with |1 - z^-1| = 2 sin(pi f / f_ref)."""
    g = loop_gain.dither_gain_per_s(STEP) * kdco / (F_OUT * F_REF)
    f_c = F_REF / math.pi * math.asin(g * kp / 2)
    margin = 90.0 - 180.0 * f_c / F_REF - 360.0 * latency * f_c / F_REF
    return f_c, margin


def test_dither_gain_is_one_over_four_steps():
    assert loop_gain.dither_gain_per_s(0.75e-12) == pytest.approx(1 / 3e-12)


@pytest.mark.parametrize("latency", [0, 1, 2])
def test_proportional_loop_matches_its_exact_answer(latency):
    f_c, margin = loop_gain.crossover(0.3, 0.0, 0.5e6, STEP, F_OUT, F_REF, latency)
    expected_f, expected_margin = proportional_answer(0.3, 0.5e6, latency)
    assert f_c == pytest.approx(expected_f, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-3)
    # about 2 MHz and nearly 90 degrees less the delay
    assert 1.9e6 < f_c < 2.1e6


def test_doubling_kdco_nearly_doubles_the_crossover():
    low, _ = loop_gain.crossover(0.3, 0.0, 0.25e6, STEP, F_OUT, F_REF)
    high, _ = loop_gain.crossover(0.3, 0.0, 0.5e6, STEP, F_OUT, F_REF)
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_integral_path_costs_its_zero_angle():
    # the zero at Ki f_ref / (2 pi Kp) = f_c / 4 takes atan(1/4) off the proportional margin
    f_p, margin_p = loop_gain.crossover(0.3, 0.0, 0.5e6, STEP, F_OUT, F_REF)
    ki = 0.3 * 2 * math.pi * f_p / 4 / F_REF
    f_c, margin = loop_gain.crossover(0.3, ki, 0.5e6, STEP, F_OUT, F_REF)
    assert f_c == pytest.approx(f_p, rel=0.05)
    assert margin == pytest.approx(margin_p - math.degrees(math.atan(0.25)), abs=1.0)


def test_swapped_gains_give_a_different_loop():
    # Kp and Ki in the wrong order is a loop with far too much integral gain
    f_right, margin_right = loop_gain.crossover(0.3, 0.004, 0.5e6, STEP, F_OUT, F_REF)
    f_wrong, margin_wrong = loop_gain.crossover(0.004, 0.3, 0.5e6, STEP, F_OUT, F_REF)
    assert margin_right > 60
    assert margin_wrong < 10
    assert f_wrong != pytest.approx(f_right, rel=0.2)


@pytest.mark.parametrize("kwargs", [
    dict(kdco_hz=0.0),
    dict(kdco_hz=-0.5e6),
    dict(kdco_hz=float("nan")),
    dict(dither_step_s=0.0),
    dict(kp=-0.3),
    dict(ki=-0.01),
    dict(latency=1.5),
    dict(kdco_hz="0.5e6"),
])
def test_garbled_inputs_fail(kwargs):
    args = dict(kp=0.3, ki=0.004, kdco_hz=0.5e6, dither_step_s=STEP, f_out=F_OUT, f_ref=F_REF, latency=1) | kwargs
    with pytest.raises(ValueError):
        loop_gain.crossover(**args)


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(ValueError):
        loop_gain.crossover(1e-9, 0.0, 1.0, STEP, F_OUT, F_REF)
