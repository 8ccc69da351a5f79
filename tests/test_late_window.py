import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import corner  # noqa: E402
import block_figures  # noqa: E402

VDD = 0.7
LAGS = [lag * 1e-12 for lag in range(100, 501, 50)]


def readings(turn_on_ps):
    """late in volts after each lag, for a window that ends at turn_on_ps."""
    return [VDD if lag * 1e12 > turn_on_ps else 0.0 for lag in LAGS]


def test_step_brackets_the_window():
    assert block_figures.late_step(LAGS, readings(230), VDD) == pytest.approx((200e-12, 250e-12))


def test_step_moves_with_the_window():
    assert block_figures.late_step(LAGS, readings(330), VDD) == pytest.approx((300e-12, 350e-12))


def test_reversed_readings_fail():
    with pytest.raises(ValueError):
        block_figures.late_step(LAGS, [VDD - value for value in readings(230)], VDD)


def test_no_turn_on_fails():
    with pytest.raises(ValueError):
        block_figures.late_step(LAGS, readings(600), VDD)


def test_on_from_the_first_lag_fails():
    with pytest.raises(ValueError):
        block_figures.late_step(LAGS, readings(50), VDD)


def test_turning_off_again_fails():
    values = readings(230)
    values[-1] = 0.0
    with pytest.raises(ValueError):
        block_figures.late_step(LAGS, values, VDD)


def test_mid_level_reading_fails():
    values = readings(230)
    values[4] = VDD / 2
    with pytest.raises(ValueError):
        block_figures.late_step(LAGS, values, VDD)


def test_missing_reading_fails():
    with pytest.raises(ValueError):
        block_figures.late_step(LAGS, readings(230)[:-1], VDD)


def test_falling_lags_fail():
    with pytest.raises(ValueError):
        block_figures.late_step(list(reversed(LAGS)), readings(230), VDD)


class Context:
    vdd = VDD


@pytest.mark.parametrize("window_ps, expected_ps", [(233.0, 230.0), (171.0, 170.0), (318.0, 320.0)])
def test_window_from_coarse_and_fine_runs(monkeypatch, window_ps, expected_ps):
    runs = []

    def fake_run(ctx, name, lags_ps):
        runs.append(list(lags_ps))
        return [VDD if lag > window_ps else 0.0 for lag in lags_ps]

    monkeypatch.setattr(corner, "late_run", fake_run)
    assert corner.late_window(Context()) == pytest.approx(expected_ps * 1e-12)
    assert len(runs) == 2 and len(runs[1]) == 5


def test_window_fails_when_late_never_turns_on(monkeypatch):
    monkeypatch.setattr(corner, "late_run", lambda ctx, name, lags_ps: [0.0] * len(lags_ps))
    with pytest.raises(corner.common.SimulationFailed):
        corner.late_window(Context())
