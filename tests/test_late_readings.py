import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common  # noqa: E402
import loop  # noqa: E402

VDD = 0.7
T_REF = 4e-9


def record(lag_s, late_from):
    """Ten reference edges, fb lag_s behind each and one more after them; late rises 80 ps after fb edge
    late_from."""
    refs = 1e-9 + T_REF * np.arange(10)
    fb = 1e-9 + T_REF * np.arange(11) + lag_s
    t = np.arange(0, 45e-9, 1e-12)
    late = np.zeros_like(t)
    if late_from is not None:
        late[t > fb[late_from] + 80e-12] = VDD
    return t, late, fb, refs


def test_locked_fb_ahead_reads_no_late_and_a_negative_lag():
    t, late, fb, refs = record(-10e-12, None)
    readings, lags = loop.slip_bit_readings(t, late, fb, refs, 8, VDD)
    assert readings == [0] * 8
    assert lags == pytest.approx([-10e-12] * 8, abs=1e-15)


def test_slipped_fb_reads_late_from_the_slip_on():
    t, late, fb, refs = record(240e-12, 6)
    readings, lags = loop.slip_bit_readings(t, late, fb, refs, 8, VDD)
    assert readings == [0, 0, 0, 0, 1, 1, 1, 1]
    assert lags == pytest.approx([240e-12] * 8, abs=1e-15)


def test_too_few_reference_edges_fail():
    t, late, fb, refs = record(100e-12, None)
    with pytest.raises(common.SimulationFailed):
        loop.slip_bit_readings(t, late, fb, refs[:5], 8, VDD)


def test_edge_near_the_end_is_read_at_the_end():
    t, late, fb, refs = record(100e-12, 9)
    keep = t < fb[9] + 0.5e-9
    readings, _ = loop.slip_bit_readings(t[keep], late[keep], fb, refs, 8, VDD)
    assert readings == [0, 0, 0, 0, 0, 0, 0, 1]


def test_edge_too_near_the_end_is_left_out():
    t, late, fb, refs = record(100e-12, 9)
    keep = t < fb[9] + 0.1e-9
    readings, lags = loop.slip_bit_readings(t[keep], late[keep], fb, refs, 8, VDD)
    assert readings == [0] * 7 and len(lags) == 7


def test_no_edge_in_the_last_periods_fails():
    t, late, fb, refs = record(100e-12, None)
    with pytest.raises(common.SimulationFailed):
        loop.slip_bit_readings(t, late, fb[:2], refs, 8, VDD)


def test_mismatched_record_fails():
    t, late, fb, refs = record(100e-12, None)
    with pytest.raises(common.SimulationFailed):
        loop.slip_bit_readings(t, late[:-1], fb, refs, 8, VDD)
