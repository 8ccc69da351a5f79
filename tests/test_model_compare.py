import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_compare  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_model_log_reads_events_and_figures():
    run = model_compare.parse_model_log((CASES / "model_cold_start.log").read_text())
    assert [state for _, state in run["states"]] == [0, 1, 2, 3, 4]
    assert run["lock_time"] == pytest.approx(8.036512e-6)
    assert run["lock"] == {"band": 30, "fine": 169, "trim": 0}
    assert run["end"]["frequency"] == pytest.approx(4.000128e9)
    assert run["gains"] == pytest.approx((0.296875, 0.00390625))
    assert run["failures"] == 0
    assert run["trim_bits"] == 8
    assert len(run["periods"]) == 3
    assert run["periods"][2] == pytest.approx((9.0e-9, -3.5e-12))
    assert run["lock_lag"] == pytest.approx(-10.234e-12)


def test_model_log_without_trim_width():
    text = (CASES / "model_cold_start.log").read_text().replace("trim_bits 8\n", "")
    assert model_compare.parse_model_log(text)["trim_bits"] is None


def test_model_log_without_lock_lag():
    text = (CASES / "model_cold_start.log").read_text().replace("lock_lag -1.023400e-11\n", "")
    assert model_compare.parse_model_log(text)["lock_lag"] is None


def test_model_log_lock_lag_keeps_its_sign():
    text = (CASES / "model_cold_start.log").read_text().replace("lock_lag -1.023400e-11", "lock_lag 2.6e-11")
    assert model_compare.parse_model_log(text)["lock_lag"] == pytest.approx(26e-12)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("failures 0", "failures 1"),
    lambda text: text.replace("failures 0\n", ""),
    lambda text: text.replace("lock_time 8.036512e-06", "lock_time 8.0.3"),
    lambda text: text.replace("period 1 ", "period 2 "),
    lambda text: text.replace("lock 8.036512e-06 band 30 fine 169 trim 0\n", ""),
    lambda text: text + "strange line\n",
    lambda text: text.replace("trim_bits 8", "trim_bits eight"),
    lambda text: text.replace("lock_lag -1.023400e-11", "lock_lag -10.2 ps"),
    lambda text: text.replace("lock_lag -1.023400e-11", "lock_lag"),
    # a lag from a run that never locked
    lambda text: text.replace("lock 8.036512e-06 band 30 fine 169 trim 0\n", "").replace(
        "lock_time 8.036512e-06\n", "no_lock\n"),
    lambda text: "",
])
def test_model_log_rejects_garbled_output(edit):
    text = edit((CASES / "model_cold_start.log").read_text())
    with pytest.raises(ValueError):
        model_compare.parse_model_log(text)


def test_model_log_counts_listed_failures():
    text = (CASES / "model_cold_start.log").read_text().replace(
        "failures 0", "assert_failed 1.0e-06 lock fell after it was asserted\nfailures 1")
    run = model_compare.parse_model_log(text)
    assert run["failures_listed"] == ["lock fell after it was asserted"]


def test_centred_phase_folds_and_centres():
    period = 250.0
    # settled at 100 ps, but two of the settled edges were read one output period away
    offsets = [130.0, 110.0, 102.0, 100.0, -150.0, 100.0, 350.0, 100.0]
    phases = model_compare.centred_phase_ps(offsets, period, 5)
    assert phases == pytest.approx([30.0, 10.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0])


def test_centred_phase_rejects_short_or_bad_input():
    with pytest.raises(ValueError):
        model_compare.centred_phase_ps([1.0, 2.0], 250.0, 5)
    with pytest.raises(ValueError):
        model_compare.centred_phase_ps([1.0, np.nan, 3.0], 250.0, 2)
    with pytest.raises(ValueError):
        model_compare.centred_phase_ps([1.0, 2.0, 3.0], 0.0, 2)


def test_first_kick_share_is_the_fraction_removed():
    assert model_compare.first_kick_share([20.0, 5.0, 1.0]) == pytest.approx(0.75)
    assert model_compare.first_kick_share([-20.0, -5.0]) == pytest.approx(0.75)
    # an overshoot removes more than the error
    assert model_compare.first_kick_share([20.0, -4.0]) == pytest.approx(1.2)
    # a kick the wrong way gives a negative share
    assert model_compare.first_kick_share([20.0, 30.0]) == pytest.approx(-0.5)


def test_first_kick_share_rejects_bad_input():
    with pytest.raises(ValueError):
        model_compare.first_kick_share([20.0])
    with pytest.raises(ValueError):
        model_compare.first_kick_share([0.0, 1.0])


def test_model_error_takes_the_largest_difference_in_either_order():
    model = [21.0, 6.0, 1.0, 0.0]
    transistor = [21.0, 2.0, 0.5, 0.0]
    assert model_compare.model_error_pct(model, transistor, 21.0) == pytest.approx(400 / 21)
    assert model_compare.model_error_pct(transistor, model, -21.0) == pytest.approx(400 / 21)
    assert model_compare.model_error_pct(model, model, 21.0) == 0.0


@pytest.mark.parametrize("model, transistor, start", [
    ([1.0, 2.0], [1.0], 21.0),
    ([], [], 21.0),
    ([1.0, np.nan], [1.0, 2.0], 21.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
])
def test_model_error_rejects_bad_input(model, transistor, start):
    with pytest.raises(ValueError):
        model_compare.model_error_pct(model, transistor, start)


def sine_pdr(lock_deg, ppp_deg, points=24):
    """Falling zeros at lock_deg and lock_deg + 180, slope -ppp * pi / 180 there."""
    phases = [360.0 * k / points for k in range(points)]
    return [(phase, -ppp_deg / 2 * np.sin(np.radians(2 * (phase - lock_deg)))) for phase in phases]


def test_settled_phase_at_zero_offset_is_the_lock_phase():
    pdr = sine_pdr(60.0, 80.0)
    assert model_compare.settled_phase_deg(pdr, 60.0, 0.0, 250e6) == pytest.approx(60.0, abs=0.5)
    assert model_compare.settled_phase_deg(pdr, 235.0, 0.0, 250e6) == pytest.approx(240.0, abs=0.5)


def test_settled_phase_moves_with_the_offset_either_way():
    pdr = sine_pdr(60.0, 80.0, points=72)
    # a ring 2 MHz fast needs PDR = -2.88 degrees, which the falling branch gives after the zero
    expected = 60.0 + np.degrees(np.arcsin(2.88 / 40.0)) / 2
    fast = model_compare.settled_phase_deg(pdr, 60.0, 2e6, 250e6)
    slow = model_compare.settled_phase_deg(pdr, 60.0, -2e6, 250e6)
    assert fast == pytest.approx(expected, abs=0.1)
    assert slow == pytest.approx(120.0 - expected, abs=0.1)


def test_settled_phase_fails_outside_the_lock_range():
    with pytest.raises(ValueError):
        model_compare.settled_phase_deg(sine_pdr(60.0, 80.0), 60.0, 80e6, 250e6)
    with pytest.raises(ValueError):
        model_compare.settled_phase_deg(sine_pdr(60.0, 80.0), float("nan"), 0.0, 250e6)
