import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import model_runs  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

F_OUT = 4.0e9
AMPLITUDE = 20.0
LOCK = 60.0
POINTS = 48


def corner():
    """A round corner: 4.0 GHz at band 16, fine 128, and a PDR of -20 sin(2 (phi - 60)) degrees."""
    params = {"ref_hz": 250e6, "dco_freq_hz": F_OUT, "dco_band": 16, "dco_fine": 128, "dco_kdco_hz": 0.5e6,
              "dco_band_codes": 160, "dco_power": 2, "dco_start_cycles": 0.0, "inj_flip_delay_s": 50e-12,
              "pfd_dither_step_s": 0.8e-12, "pfd_late_window_s": 120e-12, "pfd_ahead_window_s": 120e-12,
              "pfd_ref_delay_s": 0.0,
              "div_delay_s": 0.0, "pwc_offset_s": 0.0, "pwc_trim_step_s": 0.8e-12, "pwc_sign": 1,
              "inj_pdr_points": POINTS}
    for index in range(POINTS):
        phase = 360.0 * index / POINTS
        params[f"inj_pdr_phase_{index}"] = phase
        params[f"inj_pdr_shift_{index}"] = -AMPLITUDE * math.sin(math.radians(2 * (phase - LOCK)))
    return params


@pytest.mark.parametrize("start", [30.0, -30.0])
def test_first_kick_removes_what_the_pdr_says(tmp_path, start):
    # at zero offset the first flip leaves start + PDR(lock + start) of the error
    codes = {"band": 16, "fine": 128, "frequency": F_OUT}
    replayed = model_runs.replay(corner(), codes, start, 10, tmp_path, LOCK)
    left = start - AMPLITUDE * math.sin(math.radians(2 * start))
    assert replayed["first_kick_share"] == pytest.approx(1 - left / start, abs=0.01)
    # the ring ahead of its lock point puts the output edge early
    assert math.copysign(1, replayed["phase_ps"][0]) == -math.copysign(1, start)
    # The FTL's first steps move the fine code through the MASH by up to one code for a period, about 0.5 ps,
    # and the median of the last eight periods takes some of that.
    assert replayed["phase_ps"][0] == pytest.approx(-start / 360 / F_OUT * 1e12, abs=0.3)
    assert max(abs(phase) for phase in replayed["phase_ps"][4:]) < 1.0


@pytest.mark.parametrize("sign", [1, -1])
def test_decision_sign_sets_the_way_the_trim_runs(tmp_path, sign):
    params = dict(corner(), pwc_sign=sign, pwc_offset_s=20 * 0.8e-12, case_first_edge_s=1e-9,
                  case_release_s=0.5e-6, case_stop_s=30e-6, case_hold_s=0.5e-6, case_report_periods=0,
                  case_expect_cal_fail=0, case_start_track=0, case_nsel=1, case_preset_band=16,
                  case_preset_fine=128, case_preset_trim=0)
    vvp = model_runs.build(tmp_path)
    run = model_runs.run_case(vvp, tmp_path, f"sign{sign:+d}", params)
    if sign == 1:
        assert run["lock_time"] is not None
        assert abs(run["end"]["trim"] - 20) <= 2
        assert run["failures"] == 0
    else:
        assert run["lock_time"] is None
        assert run["trim_bits"] == 8
        assert run["end"]["trim"] == -2 ** (run["trim_bits"] - 1)
        assert any("cal_fail" in line for line in run["failures_listed"])


@pytest.mark.parametrize("side", [1, -1])
def test_trim_cancels_the_largest_offset_of_the_cold_start(tmp_path, side):
    # the offset the model bench's cold starts carry for the logic's trim, reached by the binary search
    reach = model.trim_reach_codes(8)
    params = dict(corner(), pwc_offset_s=side * reach * 0.8e-12, case_first_edge_s=1e-9,
                  case_release_s=0.5e-6, case_stop_s=30e-6, case_hold_s=0.5e-6, case_report_periods=0,
                  case_expect_cal_fail=0, case_start_track=0, case_nsel=1, case_preset_band=16,
                  case_preset_fine=128, case_preset_trim=0)
    vvp = model_runs.build(tmp_path)
    run = model_runs.run_case(vvp, tmp_path, f"reach{side:+d}", params)
    assert reach == 112 and run["trim_bits"] == 8
    assert run["lock_time"] is not None and run["failures"] == 0
    assert abs(run["end"]["trim"] - side * reach) <= 2
    # TRIM (state 3) lasts a few dozen periods, well inside its budget
    times = [time for time, _ in run["states"]]
    states = [state for _, state in run["states"]]
    trim_time = times[states.index(4)] - times[states.index(3)]
    assert 0 < trim_time < 160 * 4e-9


@pytest.mark.parametrize("delay, lag", [(0.0, 8.33e-12), (100e-12, -16.67e-12)])
def test_lock_lag_follows_the_divider_delay(tmp_path, delay, lag):
    # ACQUIRE puts the feedback edge on the reference and injection then pulls the ring edge to the nearer
    # lock phase, 60 or 240 degrees, 50 ps after the reference: 8.33 ps behind it or 116.67 ps ahead. The
    # divider's delay moves the counted ring edge 100 ps earlier, which lands it nearer the second.
    params = dict(corner(), div_delay_s=delay, pwc_offset_s=20 * 0.8e-12, case_first_edge_s=1e-9,
                  case_release_s=0.5e-6, case_stop_s=30e-6, case_hold_s=0.5e-6, case_report_periods=0,
                  case_expect_cal_fail=0, case_start_track=0, case_nsel=1, case_preset_band=16,
                  case_preset_fine=128, case_preset_trim=0)
    vvp = model_runs.build(tmp_path)
    run = model_runs.run_case(vvp, tmp_path, "lag", params)
    assert run["lock_time"] is not None and run["failures"] == 0
    assert run["lock_lag"] == pytest.approx(lag, abs=1.5e-12)
