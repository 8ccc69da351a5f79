import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

# eight kicks a cycle, as the loop bench takes them
KICKS = 35.48 + 45.0 * np.arange(8)
LOCK = 189.45


def _parabola_pdr(lock, slope, curvature, phases=KICKS):
    """A table whose kicks near the lock point lie on a parabola; the far ones are held at 50 degrees."""
    distance = measure.wrap_deg(phases - lock)
    shift = np.where(np.abs(distance) < 70, slope * distance + curvature * distance ** 2, 50.0)
    return phases, shift


# slope of a measured PDR at the lock point

@pytest.mark.parametrize("slope", [-1.2, -0.6, 0.8])
def test_slope_is_the_parabola_through_the_nearest_kicks(slope):
    phase, shift = _parabola_pdr(LOCK, slope, 0.004)
    assert measure.pdr_slope(phase, shift, LOCK) == pytest.approx(slope, abs=1e-9)


def test_slope_takes_the_kicks_in_any_order():
    phase, shift = _parabola_pdr(LOCK, -1.2, -0.003)
    order = np.random.default_rng(5).permutation(phase.size)
    assert measure.pdr_slope(phase[order], shift[order], LOCK) == pytest.approx(-1.2, abs=1e-9)
    assert measure.pdr_slope(phase[::-1], shift[::-1], LOCK) == pytest.approx(-1.2, abs=1e-9)


def test_slope_across_zero_degrees():
    phase, shift = _parabola_pdr(5.0, -0.9, 0.002, phases=np.arange(0.0, 360.0, 45.0) - 20.0)
    assert measure.pdr_slope(phase, shift, 5.0) == pytest.approx(-0.9, abs=1e-9)


@pytest.mark.parametrize("phase, shift", [
    ([0.0, 120.0], [1.0, -1.0]),
    ([0.0, 120.0, 240.0], [1.0, float("nan"), 0.0]),
    ([0.0, 120.0, 240.0], [1.0, -1.0]),
])
def test_slope_rejects_a_garbled_table(phase, shift):
    with pytest.raises(ValueError):
        measure.pdr_slope(phase, shift, 60.0)


# harmonic stand-in fitted to the kicks

COEFFICIENTS = (-40.3, -18.2, 5.3, 6.0)


def _harmonic_kicks(coefficients=COEFFICIENTS, lock=LOCK):
    return KICKS, measure.harmonic_pdr_deg(coefficients, KICKS - lock)


def test_harmonic_fit_returns_the_curve_that_made_the_kicks():
    phase, shift = _harmonic_kicks()
    slope = 2 * np.pi / 180 * (COEFFICIENTS[0] + 2 * COEFFICIENTS[2])
    assert measure.harmonic_pdr_fit(phase, shift, LOCK, slope) == pytest.approx(COEFFICIENTS, abs=1e-6)


def test_harmonic_fit_holds_the_lock_point_and_slope():
    phase, shift = _harmonic_kicks()
    fitted = measure.harmonic_pdr_fit(phase, shift, LOCK, -0.8)
    assert measure.harmonic_pdr_deg(fitted, 0.0) == pytest.approx(0.0, abs=1e-12)
    step = 1e-4
    derivative = (measure.harmonic_pdr_deg(fitted, step) - measure.harmonic_pdr_deg(fitted, -step)) / (2 * step)
    assert derivative == pytest.approx(-0.8, rel=1e-6)


def test_harmonic_fit_of_a_sine():
    phase = np.arange(0.0, 360.0, 15.0)
    shift = -35.0 * np.sin(np.radians(2 * (phase - 30.0)))
    fitted = measure.harmonic_pdr_fit(phase, shift, 30.0, -70.0 * np.pi / 180)
    assert fitted == pytest.approx((-35.0, 0.0, 0.0, 0.0), abs=1e-6)


@pytest.mark.parametrize("slope", [0.0, 0.5, float("nan")])
def test_harmonic_fit_needs_a_falling_lock_point(slope):
    phase, shift = _harmonic_kicks()
    with pytest.raises(ValueError):
        measure.harmonic_pdr_fit(phase, shift, LOCK, slope)


def test_harmonic_fit_needs_three_phases_of_a_lobe():
    # 0, 90, 180 and 270 degrees fall on two phases of a half-cycle lobe
    with pytest.raises(ValueError):
        measure.harmonic_pdr_fit([0.0, 90.0, 180.0, 270.0], [10.0, -10.0, 10.0, -10.0], 45.0, -1.0)


def test_harmonic_fit_refuses_a_second_falling_zero():
    phase = np.arange(0.0, 360.0, 15.0)
    shift = -30.0 * np.sin(np.radians(4 * (phase - 30.0)))
    with pytest.raises(ValueError):
        measure.harmonic_pdr_fit(phase, shift, 30.0, -4.0)


# where a ring off frequency locks

@pytest.mark.parametrize("target, expected", [(10.0, -8.30), (-10.0, 8.30), (0.0, 0.0)])
def test_lock_offset_on_a_sine(target, expected):
    assert measure.harmonic_lock_offset_deg((-35.0, 0.0, 0.0, 0.0), target) == pytest.approx(expected, abs=0.01)


def test_lock_offset_on_a_skewed_curve():
    offset = measure.harmonic_lock_offset_deg(COEFFICIENTS, 12.0)
    assert measure.harmonic_pdr_deg(COEFFICIENTS, offset) == pytest.approx(12.0, abs=1e-6)
    assert -45.0 < offset < 0.0


@pytest.mark.parametrize("target", [40.0, -40.0, float("nan")])
def test_lock_offset_outside_the_branch_fails(target):
    with pytest.raises(ValueError):
        measure.harmonic_lock_offset_deg((-35.0, 0.0, 0.0, 0.0), target)


# phase-step response

def test_step_response_follows_the_output():
    phase = [-100.0] * 20 + [-130.0, -110.0, -100.0, -97.0]
    assert measure.step_response_pct(phase, 20, 30.0) == pytest.approx([0.0, 66.667, 100.0, 110.0], abs=1e-3)


def test_step_response_holds_the_median_before_the_step():
    phase = [-100.0] * 12 + [-100.0, -101.0, -99.5, -100.0, -100.0, -99.0, -100.0, -101.5] + [-130.0, -100.0]
    assert measure.step_response_pct(phase, 20, 30.0) == pytest.approx([0.0, 100.0], abs=1e-9)
    assert measure.step_response_pct(phase, 20, 30.0, hold=1) == pytest.approx([5.0, 105.0], abs=1e-9)


def test_step_response_of_a_step_earlier():
    phase = [-100.0] * 20 + [-70.0, -85.0, -100.0]
    assert measure.step_response_pct(phase, 20, -30.0) == pytest.approx([0.0, 50.0, 100.0], abs=1e-9)


@pytest.mark.parametrize("phase, period, step", [
    ([-100.0] * 20, 20, 30.0),
    ([-100.0] * 24, 0, 30.0),
    ([-100.0] * 23 + [float("nan")], 20, 30.0),
    ([-100.0] * 24, 20, 0.0),
    ([-100.0] * 10, 4, 30.0),
])
def test_step_response_rejects_bad_input(phase, period, step):
    with pytest.raises(ValueError):
        measure.step_response_pct(phase, period, step)


@pytest.mark.parametrize("response, expected", [
    ([0.0, 66.7, 95.0, 105.0, 100.0], 2),
    ([0.0, 95.0, 100.0], 1),
    ([95.0, 0.0, 100.0], 2),
    ([0.0, 100.0, 120.0, 100.0], 3),
    ([100.0, 100.0], 0),
    ([100.0, 100.0, 50.0], None),
])
def test_settle_periods(response, expected):
    assert measure.settle_periods(response) == expected


@pytest.mark.parametrize("response", [[], [100.0, float("nan")]])
def test_settle_periods_rejects_bad_input(response):
    with pytest.raises(ValueError):
        measure.settle_periods(response)
