import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import corner  # noqa: E402
import block_figures  # noqa: E402

VDD = 0.7
OFFSETS = [offset * 1e-12 for offset in range(100, 501, 50)]


def readings(turn_on_ps):
    """(bit, other bit) in volts after each offset, for a window that ends at turn_on_ps."""
    return [(VDD if offset * 1e12 > turn_on_ps else 0.0, 0.0) for offset in OFFSETS]


def test_step_brackets_the_window():
    assert block_figures.window_step(OFFSETS, readings(230), VDD, "late") == pytest.approx((200e-12, 250e-12))


def test_step_moves_with_the_window():
    assert block_figures.window_step(OFFSETS, readings(330), VDD, "ahead") == pytest.approx((300e-12, 350e-12))


def test_reversed_readings_fail():
    with pytest.raises(ValueError):
        block_figures.window_step(OFFSETS, [(VDD - bit, other) for bit, other in readings(230)], VDD, "late")


def test_no_turn_on_fails():
    with pytest.raises(ValueError, match="does not turn on"):
        block_figures.window_step(OFFSETS, readings(600), VDD, "late")


def test_on_from_the_first_offset_fails():
    with pytest.raises(ValueError, match="already on"):
        block_figures.window_step(OFFSETS, readings(50), VDD, "late")


def test_turning_off_again_fails():
    values = readings(230)
    values[-1] = (0.0, 0.0)
    with pytest.raises(ValueError):
        block_figures.window_step(OFFSETS, values, VDD, "late")


def test_other_bit_on_fails():
    values = readings(230)
    values[6] = (VDD, VDD)
    with pytest.raises(ValueError, match="other window bit"):
        block_figures.window_step(OFFSETS, values, VDD, "ahead")


def test_mid_level_reading_fails():
    values = readings(230)
    values[4] = (VDD / 2, 0.0)
    with pytest.raises(ValueError):
        block_figures.window_step(OFFSETS, values, VDD, "late")


def test_single_values_fail():
    with pytest.raises(ValueError):
        block_figures.window_step(OFFSETS, [bit for bit, _ in readings(230)], VDD, "late")


def test_missing_reading_fails():
    with pytest.raises(ValueError):
        block_figures.window_step(OFFSETS, readings(230)[:-1], VDD, "late")


def test_falling_offsets_fail():
    with pytest.raises(ValueError):
        block_figures.window_step(list(reversed(OFFSETS)), readings(230), VDD, "late")


class Context:
    vdd = VDD


def fake_pfd(ahead_ps, late_ps, runs=None):
    """window_run of a PFD whose ahead and late turn on past the given lead and lag."""
    def run(ctx, name, lags_ps):
        if runs is not None:
            runs.append(list(lags_ps))
        return [(VDD if lag > late_ps else 0.0, VDD if -lag > ahead_ps else 0.0) for lag in lags_ps]
    return run


@pytest.mark.parametrize("ahead_ps, late_ps, expected_ps", [
    (233.0, 171.0, (230.0, 170.0)),
    (171.0, 233.0, (170.0, 230.0)),
    (52.0, 283.0, (52.5, 280.0)),
    (118.0, 118.0, (120.0, 120.0)),
])
def test_edges_from_coarse_and_fine_runs(monkeypatch, ahead_ps, late_ps, expected_ps):
    runs = []
    monkeypatch.setattr(corner, "window_run", fake_pfd(ahead_ps, late_ps, runs))
    assert corner.window_edges(Context()) == pytest.approx(tuple(edge * 1e-12 for edge in expected_ps))
    assert len(runs) == 2 and len(runs[1]) == 10
    assert sum(lag > 0 for lag in runs[1]) == 5


def test_edges_fail_when_late_never_turns_on(monkeypatch):
    monkeypatch.setattr(corner, "window_run", fake_pfd(120.0, 1000.0))
    with pytest.raises(corner.common.SimulationFailed, match="late"):
        corner.window_edges(Context())


def test_edges_fail_when_ahead_never_turns_on(monkeypatch):
    monkeypatch.setattr(corner, "window_run", fake_pfd(1000.0, 120.0))
    with pytest.raises(corner.common.SimulationFailed, match="ahead"):
        corner.window_edges(Context())


def test_edges_fail_with_the_outputs_swapped(monkeypatch):
    pfd = fake_pfd(120.0, 160.0)
    monkeypatch.setattr(corner, "window_run", lambda ctx, name, lags_ps: [
        (ahead, late) for late, ahead in pfd(ctx, name, lags_ps)])
    with pytest.raises(corner.common.SimulationFailed):
        corner.window_edges(Context())
