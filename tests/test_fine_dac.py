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
            lines += ["No. of Data Rows : 1", f"v{sweep}_out#branch = {value:.10e}"]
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

def test_overlap_of_an_even_dac_is_the_fine_range_less_one_step():
    overlap, _ = measure.band_overlap(UNIT * np.arange(32), 1.43 * UNIT)
    assert overlap == pytest.approx(1 - 1 / 1.43)


def test_overlap_picks_the_widest_step_in_either_order():
    wide_first = UNIT * np.array([0.0, 2.0, 3.0, 4.0])
    wide_last = UNIT * np.array([0.0, 1.0, 2.0, 4.0])
    assert measure.band_overlap(wide_first, 1.43 * UNIT) == (pytest.approx(1 - 2 / 1.43), 0)
    assert measure.band_overlap(wide_last, 1.43 * UNIT) == (pytest.approx(1 - 2 / 1.43), 2)


def test_a_step_wider_than_the_fine_range_is_a_gap():
    overlap, code = measure.band_overlap(UNIT * np.array([0.0, 1.0, 3.0]), UNIT)
    assert (overlap, code) == (pytest.approx(-1.0), 1)


@pytest.mark.parametrize("band, fine_range", [
    ([1e-6], UNIT),
    ([1e-6, np.inf, 3e-6], UNIT),
    ([1e-6, 2e-6, 3e-6], 0.0),
    ([1e-6, 2e-6, 3e-6], -UNIT),
    ([1e-6, 2e-6, 3e-6], np.nan),
])
def test_overlap_refuses_garbled_input(band, fine_range):
    with pytest.raises(ValueError):
        measure.band_overlap(band, fine_range)
