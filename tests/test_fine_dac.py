import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import fine_dac  # noqa: E402
import measure  # noqa: E402

UNIT = 20e-6


def sweep_log(sweep, values, extra=""):
    lines = ["Circuit: DAC sweeps with threshold mismatch"]
    for code, value in enumerate(values):
        lines += [f"point {sweep} {code}", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
        if value is not None:
            lines += ["No. of Data Rows : 1", f"vout#branch = {value:.10e}"]
    return "\n".join(lines) + "\n" + extra


# sweep log

def test_points_are_read_in_code_order():
    log = sweep_log("band", [1e-6, 2e-6, 4e-6]) + sweep_log("fine", [7e-6, 8e-6])
    assert fine_dac.read_points(log, "band", 3) == pytest.approx([1e-6, 2e-6, 4e-6])
    assert fine_dac.read_points(log, "fine", 2) == pytest.approx([7e-6, 8e-6])


def test_a_failed_operating_point_is_refused():
    with pytest.raises(ValueError, match="code 1"):
        fine_dac.read_points(sweep_log("fine", [1e-6, None, 3e-6]), "fine", 3)


def test_a_transient_operating_point_is_refused():
    fallback = "Note: Transient op started\nNote: Transient op finished successfully\n"
    log = sweep_log("fine", [1e-6, 2e-6, 3e-6], fallback)
    with pytest.raises(ValueError, match="transient"):
        fine_dac.read_points(log, "fine", 3)


@pytest.mark.parametrize("log", [
    sweep_log("fine", [1e-6, 2e-6]),
    sweep_log("fine", [1e-6, 2e-6, 3e-6]).replace("point fine 2", "point fine 1"),
    sweep_log("fine", [1e-6, 2e-6, 3e-6]).replace("= 2.0000000000e-06", "= -nan"),
    sweep_log("band", [1e-6, 2e-6, 3e-6]),
    "",
])
def test_missing_or_garbled_sweeps_are_refused(log):
    with pytest.raises(ValueError):
        fine_dac.read_points(log, "fine", 3)


# band steps

def test_band_steps_of_an_even_dac_are_one_unit():
    low, _, high, _ = measure.band_steps(UNIT * np.arange(32) + 90e-6, UNIT)
    assert low == pytest.approx(1.0)
    assert high == pytest.approx(1.0)


def test_band_steps_are_shares_of_the_nominal_step():
    low, _, high, _ = measure.band_steps(UNIT * np.arange(32), 2 * UNIT)
    assert low == pytest.approx(0.5)
    assert high == pytest.approx(0.5)


def test_band_steps_pick_the_extremes_in_either_order():
    narrow_first = UNIT * np.array([0.0, 0.5, 1.5, 2.5, 4.0])
    wide_first = UNIT * np.array([0.0, 1.5, 2.5, 3.0, 4.0])
    assert measure.band_steps(narrow_first, UNIT) == (pytest.approx(0.5), 0, pytest.approx(1.5), 3)
    assert measure.band_steps(wide_first, UNIT) == (pytest.approx(0.5), 2, pytest.approx(1.5), 0)


def test_a_band_that_falls_back_gives_a_negative_step():
    currents = UNIT * np.array([0.0, 1.0, 2.0, 3.0, 2.8, 3.8])
    low, code, _, _ = measure.band_steps(currents, UNIT)
    assert (low, code) == (pytest.approx(-0.2), 3)


@pytest.mark.parametrize("band, step", [
    ([1e-6], UNIT),
    ([1e-6, np.nan, 3e-6], UNIT),
    ([1e-6, 2e-6, 3e-6], 0.0),
    ([1e-6, 2e-6, 3e-6], -UNIT),
    ([1e-6, 2e-6, 3e-6], np.nan),
    ([[1e-6, 2e-6], [3e-6, 4e-6]], UNIT),
])
def test_band_steps_refuse_garbled_input(band, step):
    with pytest.raises(ValueError):
        measure.band_steps(band, step)


# band overlap

def even_bands(fine_units=1.43, count=32):
    low = UNIT * np.arange(count) + 90e-6
    return low, low + fine_units * UNIT


def test_overlap_of_an_even_dac_is_the_fine_range_less_one_step():
    overlap, _ = measure.band_overlap(*even_bands())
    assert overlap == pytest.approx(1 - 1 / 1.43)


def test_overlap_picks_the_widest_step_in_either_order():
    wide_first = UNIT * np.array([0.0, 2.0, 3.0, 4.0])
    wide_last = UNIT * np.array([0.0, 1.0, 2.0, 4.0])
    assert measure.band_overlap(wide_first, wide_first + 1.43 * UNIT) == (pytest.approx(1 - 2 / 1.43), 0)
    assert measure.band_overlap(wide_last, wide_last + 1.43 * UNIT) == (pytest.approx(1 - 2 / 1.43), 2)


def test_overlap_is_a_share_of_the_lower_bands_own_range():
    low = UNIT * np.array([0.0, 1.0, 2.0])
    high = low + UNIT * np.array([2.0, 1.25, 2.0])
    assert measure.band_overlap(low, high) == (pytest.approx(0.25 / 1.25), 1)


def test_a_step_wider_than_the_fine_range_is_a_gap():
    low = UNIT * np.array([0.0, 1.0, 3.0])
    overlap, code = measure.band_overlap(low, low + UNIT)
    assert (overlap, code) == (pytest.approx(-1.0), 1)


@pytest.mark.parametrize("low, high", [
    ([1e-6], [2e-6]),
    ([1e-6, 2e-6], [2e-6, 3e-6, 4e-6]),
    ([1e-6, np.inf, 3e-6], [2e-6, 3e-6, 4e-6]),
    ([1e-6, 2e-6, 3e-6], [2e-6, 2e-6, 4e-6]),
    ([1e-6, 2e-6, 3e-6], [2e-6, np.nan, 4e-6]),
])
def test_overlap_refuses_garbled_input(low, high):
    with pytest.raises(ValueError):
        measure.band_overlap(low, high)


# frequency on the nominal tuning curve

def test_the_power_law_passes_through_both_points():
    points = ((200e-6, 2.5e9), (220e-6, 2.6e9))
    assert measure.power_law_frequency(200e-6, points) == pytest.approx(2.5e9)
    assert measure.power_law_frequency(220e-6, points) == pytest.approx(2.6e9)


def test_the_power_law_follows_its_slope_past_the_points():
    # f = k sqrt(I): a quarter of the current gives half the frequency, in either order of the points
    points = ((400e-6, 4.0e9), (900e-6, 6.0e9))
    assert measure.power_law_frequency(100e-6, points) == pytest.approx(2.0e9)
    assert measure.power_law_frequency(100e-6, points[::-1]) == pytest.approx(2.0e9)


@pytest.mark.parametrize("current, points", [
    (0.0, ((200e-6, 2.5e9), (220e-6, 2.6e9))),
    (210e-6, ((200e-6, 2.5e9), (200e-6, 2.6e9))),
    (210e-6, ((200e-6, 2.6e9), (220e-6, 2.5e9))),
    (210e-6, ((200e-6, np.nan), (220e-6, 2.6e9))),
    (210e-6, ((-200e-6, 2.5e9), (220e-6, 2.6e9))),
])
def test_the_power_law_refuses_garbled_input(current, points):
    with pytest.raises(ValueError):
        measure.power_law_frequency(current, points)


# codes solved again

def test_an_even_sweep_has_no_suspect_codes():
    assert fine_dac.suspect_codes(UNIT * np.arange(256)) == []


def test_a_step_back_or_a_double_step_marks_both_codes():
    fine = UNIT * np.arange(256.0)
    fine[87] -= 4 * UNIT
    assert fine_dac.suspect_codes(fine) == [86, 87, 88]
    fine = UNIT * np.arange(256.0)
    fine[10:] += UNIT
    assert fine_dac.suspect_codes(fine) == [9, 10]
