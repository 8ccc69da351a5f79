import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 250e6


# crossings

def test_crossings_of_a_triangle_are_exact():
    t = np.arange(0, 41) * 1e-12
    v = np.abs(((t / 10e-12) % 2) - 1)  # 1 at t = 0, 0 at 10 ps, 1 at 20 ps
    rising = measure.crossings(t, v, 0.25)
    falling = measure.crossings(t, v, 0.25, rising=False)
    assert rising == pytest.approx([12.5e-12, 32.5e-12], abs=1e-18)
    assert falling == pytest.approx([7.5e-12, 27.5e-12], abs=1e-18)


def test_crossings_interpolate_between_coarse_samples():
    t = np.linspace(0, 2e-9, 301)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    expected = (2 * np.pi - 0.3) / (2 * np.pi * 1e9)
    assert measure.crossings(t, v, 0.0)[0] == pytest.approx(expected, abs=0.05e-12)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_reject_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


# phase wander

def _edges(shifts_ps, n=16, lead=4):
    """Reference edges and n output edges a period, the output moved by one shift each period."""
    t_ref = 1 / F_REF
    ref = np.arange(lead + len(shifts_ps)) * t_ref
    shifts = np.concatenate((np.zeros(lead), shifts_ps)) * 1e-12
    out = (ref[:, None] + shifts[:, None] + np.arange(n) * t_ref / n).ravel()
    return out, ref


@pytest.mark.parametrize("shifts, expected", [
    ([0, 3, -2, 1], 5.0),
    ([0, -2, 3, 1], 5.0),
    ([1, 1, -6, 0], 7.0),
])
def test_phase_wander_is_max_minus_min(shifts, expected):
    out, ref = _edges(shifts)
    assert measure.phase_wander_ps(out, ref, 16, len(shifts)) == pytest.approx(expected, abs=1e-6)


def test_phase_wander_uses_only_the_last_periods():
    out, ref = _edges([40, 0, 2, 1, 0])
    assert measure.phase_wander_ps(out, ref, 16, 4) == pytest.approx(2.0, abs=1e-6)


def test_phase_wander_fails_on_too_few_edges():
    out, ref = _edges([0, 1])
    with pytest.raises(ValueError):
        measure.phase_wander_ps(out, ref[:1], 16, 4)
    with pytest.raises(ValueError):
        measure.phase_wander_ps(out[:1], ref, 16, 2)


def test_phase_wander_fails_when_output_edges_are_missing():
    out, ref = _edges([0, 0, 0, 0])
    kept = out[out < ref[-2] - 100e-12]
    with pytest.raises(ValueError):
        measure.phase_wander_ps(kept, ref, 16, 4)


# reference spur

def _phase_modulated(m, square=False, n=16, periods=8, f_sideband=F_REF):
    f_out = n * F_REF
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.6e-12, 1.0e-12, size=int(periods / F_REF / 0.8e-12) + 100)
    t = np.cumsum(steps)
    v = np.sin(2 * np.pi * f_out * t + m * np.sin(2 * np.pi * f_sideband * t))
    if square:
        v = 0.7 * (v > 0)
    return t, v, f_out


@pytest.mark.parametrize("square", [False, True])
def test_ref_spur_of_phase_modulation(square):
    m = 0.02
    t, v, f_out = _phase_modulated(m, square)
    expected = 20 * math.log10(m / 2)  # -40 dBc
    assert measure.ref_spur_dbc(t, v, F_REF, f_out, 8) == pytest.approx(expected, abs=0.3)


def test_ref_spur_ignores_a_tone_off_the_reference():
    t, v, f_out = _phase_modulated(0.2, f_sideband=2 * F_REF)
    assert measure.ref_spur_dbc(t, v, F_REF, f_out, 8) < -80


@pytest.mark.parametrize("lower, upper", [(0.02, 0.005), (0.005, 0.02)])
def test_ref_spur_takes_the_larger_sideband(lower, upper):
    f_out = 16 * F_REF
    t = np.linspace(0, 8 / F_REF, 200001)
    v = (np.sin(2 * np.pi * f_out * t) + lower * np.sin(2 * np.pi * (f_out - F_REF) * t)
         + upper * np.sin(2 * np.pi * (f_out + F_REF) * t))
    assert measure.ref_spur_dbc(t, v, F_REF, f_out, 8) == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_ref_spur_fails_on_a_short_record():
    t, v, f_out = _phase_modulated(0.02, periods=4)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(t, v, F_REF, f_out, 8)


# supply power

def test_supply_power_sign_and_window():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, -1e-3, -3e-3)  # a supply sourcing current reads negative
    assert measure.supply_power_mw(t, i, 0.7, 0, 4e-9) == pytest.approx(0.7, rel=1e-9)
    assert measure.supply_power_mw(t, i, 0.7, 6e-9, 10e-9) == pytest.approx(2.1, rel=1e-9)
    assert measure.supply_power_mw(t, -i, 0.7, 0, 4e-9) == pytest.approx(-0.7, rel=1e-9)


def test_supply_power_averages_over_time_not_samples():
    # 4 mA sampled densely for 1 ns, then 2 mA with two samples: 3 mW at 1 V over 2 ns
    t = np.concatenate((np.linspace(0, 1e-9, 1001), [1.000001e-9, 2e-9]))
    i = np.concatenate((np.full(1001, -4e-3), [-2e-3, -2e-3]))
    assert measure.supply_power_mw(t, i, 1.0, 0, 2e-9) == pytest.approx(3.0, rel=1e-4)


def test_supply_power_rejects_a_window_outside_the_record():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.supply_power_mw(t, -np.ones(11), 0.7, 0.5e-9, 2e-9)


# width conversion

@pytest.mark.parametrize("n, expected", [(14, 1.142857), (16, 1.0), (18, 0.888889)])
def test_width_per_mhz(n, expected):
    assert measure.width_per_mhz_ps(n, F_REF) == pytest.approx(expected, rel=1e-6)
    assert measure.error_mhz(2 * expected, n, F_REF) == pytest.approx(2.0, rel=1e-5)


# wrdata tables

def test_read_wrdata_with_repeated_time_columns():
    t, values = measure.read_ngspice_table(CASES / "wrdata_two_vectors.txt")
    assert values.shape == (t.size, 2)
    assert t[0] == 0 and np.all(np.diff(t) > 0)
    assert values[-1, 0] == pytest.approx(0.7, abs=1e-3)
    assert values[-1, 1] == pytest.approx(-0.7, abs=1e-3)


def test_read_single_scale_table(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    t, values = measure.read_ngspice_table(path)
    assert t.tolist() == [0, 1e-12, 2e-12]
    assert values[:, 1].tolist() == [2, 4, 6]


@pytest.mark.parametrize("text", ["", "\n\n", "0 1\n1 abc\n", "0 1 2\n1 2\n", "0 1\n1 nan\n", "0 1\n0 2\n", "0\n1\n"])
def test_read_rejects_garbled_tables(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_ngspice_table(path)


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_ngspice_table(tmp_path / "absent.txt")


# angles and the injection PDR

def test_wrap_folds_into_half_open_range():
    assert measure.wrap_deg([190.0, -190.0, 180.0, 540.0]) == pytest.approx([-170.0, 170.0, -180.0, 180.0 - 360.0])


@pytest.mark.parametrize("angles, expected", [
    ([350.0, 10.0], 0.0),
    ([10.0, 350.0], 0.0),
    ([20.0, 40.0], 30.0),
    ([170.0, -170.0], 180.0),
])
def test_circular_mean(angles, expected):
    assert measure.wrap_deg(measure.circular_mean_deg(angles) - expected) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("angles", [[], [0.0, 180.0], [10.0, float("nan")]])
def test_circular_mean_rejects_bad_input(angles):
    with pytest.raises(ValueError):
        measure.circular_mean_deg(angles)


def _sine_pdr(amplitude, lock, points=24, harmonic=1):
    phase = np.arange(points) * 360.0 / points
    return phase, -amplitude * np.sin(np.radians(harmonic * (phase - lock)))


def test_lock_range_of_a_sine_pdr():
    phase, shift = _sine_pdr(50.0, 30.0)
    ppp, span = measure.injection_lock_range_deg(phase, shift)
    assert ppp == pytest.approx(100.0, abs=1.0)
    assert span == pytest.approx(100.0, abs=1.0)


def test_lock_range_leaves_out_steep_branches():
    # falls at -3 degrees a degree, so every kick overshoots and no point is stable
    phase = np.arange(0.0, 360.0, 15.0)
    shift = np.where(phase < 180.0, -3.0 * phase + 270.0, 3.0 * (phase - 180.0) - 270.0)
    ppp, span = measure.injection_lock_range_deg(phase, shift)
    assert ppp == pytest.approx(540.0)
    assert span == 0.0


@pytest.mark.parametrize("lock", [30.0, 200.0])
def test_lock_phase_is_the_falling_zero(lock):
    phase, shift = _sine_pdr(50.0, lock)
    assert measure.injection_lock_phases_deg(phase, shift) == pytest.approx([lock], abs=1.0)
    # a PDR of the other sign locks half a cycle away
    assert measure.injection_lock_phases_deg(phase, -shift) == pytest.approx([(lock + 180.0) % 360.0], abs=1.0)


def test_lock_phases_in_any_order_and_both_polarities():
    phase, shift = _sine_pdr(40.0, 30.0, harmonic=2)
    order = np.random.default_rng(3).permutation(phase.size)
    assert measure.injection_lock_phases_deg(phase[order], shift[order]) == pytest.approx([30.0, 210.0], abs=1.0)


@pytest.mark.parametrize("phase, shift", [
    ([0.0, 120.0], [1.0, -1.0]),
    ([0.0, 120.0, 240.0], [1.0, -1.0]),
    ([0.0, 120.0, 240.0], [1.0, float("nan"), 0.0]),
    ([0.0, 120.0, 120.0], [1.0, -1.0, 0.0]),
])
def test_pdr_rejects_bad_input(phase, shift):
    with pytest.raises(ValueError):
        measure.injection_lock_range_deg(phase, shift)
    with pytest.raises(ValueError):
        measure.injection_lock_phases_deg(phase, shift)


def test_pdr_without_a_falling_zero_fails():
    with pytest.raises(ValueError):
        measure.injection_lock_phases_deg([0.0, 120.0, 240.0], [5.0, 6.0, 7.0])


# sideband from edge times

def _pm_edges(beta, n=16, periods=8, harmonic=1, period=250e-12):
    count = np.arange(n * periods)
    phase = beta * np.cos(2 * np.pi * harmonic * count / n + 0.4)
    return count * period + phase / (2 * np.pi) * period


@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.002, -60.0), (0.04, 20 * math.log10(0.02))])
def test_edge_sideband_of_known_modulation(beta, expected):
    assert measure.edge_sideband_dbc(_pm_edges(beta), 16) == pytest.approx(expected, abs=0.05)


def test_edge_sideband_tells_the_rates_apart():
    edges = _pm_edges(0.02, harmonic=1)
    assert measure.edge_sideband_dbc(edges, 16) == pytest.approx(-40.0, abs=0.05)
    assert measure.edge_sideband_dbc(edges, 32) < -80.0
    half = _pm_edges(0.02, n=32, periods=4)
    assert measure.edge_sideband_dbc(half, 32) == pytest.approx(-40.0, abs=0.05)
    assert measure.edge_sideband_dbc(half, 16) < -80.0


@pytest.mark.parametrize("edges", [np.arange(20) * 250e-12, np.arange(100) * 250e-12,
                                   np.append(np.arange(127) * 250e-12, float("nan"))])
def test_edge_sideband_rejects_partial_records(edges):
    with pytest.raises(ValueError):
        measure.edge_sideband_dbc(edges, 16)


# oscillation mode

def test_oscillation_mode_accepts_the_reference_period():
    edges = 1e-9 + 250e-12 * np.arange(8)
    assert measure.oscillation_mode(edges, 250e-12) == "fundamental"


def test_oscillation_mode_rejects_a_period_off_by_two_percent():
    edges = 1e-9 + 255e-12 * np.arange(8)
    assert measure.oscillation_mode(edges, 250e-12) == "other"
    assert measure.oscillation_mode(1e-9 + 250e-12 * np.arange(8), 255e-12) == "other"


def test_oscillation_mode_rejects_a_wobbling_period():
    periods = np.array([240, 260, 240, 260, 240, 260]) * 1e-12
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert measure.oscillation_mode(edges, 250e-12) == "other"


def test_oscillation_mode_of_a_halted_ring():
    assert measure.oscillation_mode([1e-9, 1.25e-9], 250e-12) == "stopped"
    assert measure.oscillation_mode([], 250e-12) == "stopped"


def test_oscillation_mode_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.oscillation_mode([1e-9, np.nan, 1.5e-9], 250e-12)
    with pytest.raises(ValueError):
        measure.oscillation_mode([1.5e-9, 1.25e-9, 1e-9], 250e-12)
    with pytest.raises(ValueError):
        measure.oscillation_mode([0, 1e-10, 2e-10], 0.0)


# DAC steps

def test_worst_step_of_a_linear_dac_is_one_lsb():
    step, _ = measure.worst_step_lsb(0.1e-6 * np.arange(256) + 20e-6)
    assert step == pytest.approx(1.0)


def test_worst_step_finds_a_major_carry_that_falls_back():
    currents = np.arange(256, dtype=float)
    currents[128:] -= 3.0  # the MSB is 3 LSB short, so 127 to 128 steps back by 2 LSB
    step, code = measure.worst_step_lsb(currents)
    assert code == 127
    assert step == pytest.approx(-2.0 * 255 / 252)


def test_worst_step_picks_the_smallest_step_in_either_order():
    low_first = np.array([0.0, 0.5, 2.0, 3.0, 4.0])
    low_last = np.array([0.0, 1.0, 2.0, 3.5, 4.0])
    assert measure.worst_step_lsb(low_first) == (pytest.approx(0.5), 0)
    assert measure.worst_step_lsb(low_last) == (pytest.approx(0.5), 3)


def test_worst_step_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.worst_step_lsb([1.0, 2.0])
    with pytest.raises(ValueError):
        measure.worst_step_lsb([1.0, np.nan, 3.0])
    with pytest.raises(ValueError):
        measure.worst_step_lsb([3.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        measure.worst_step_lsb([[1.0, 2.0, 3.0]])


# where zero offset sits in the lock range

def test_lock_position_of_a_centred_pdr_is_fifty():
    phase, shift = _sine_pdr(50.0, 30.0)
    assert measure.lock_position_pct(phase, shift) == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("offset, expected", [(20.0, 70.0), (-20.0, 30.0)])
def test_lock_position_follows_the_pdr_offset(offset, expected):
    # a PDR from -30 to +70 degrees puts zero offset 70% of the way up from the low edge
    phase, shift = _sine_pdr(50.0, 30.0)
    assert measure.lock_position_pct(phase, shift + offset) == pytest.approx(expected, abs=0.5)


def test_lock_position_outside_the_range():
    phase, shift = _sine_pdr(20.0, 30.0)
    assert measure.lock_position_pct(phase, shift + 30.0) == pytest.approx(125.0, abs=0.5)


def test_lock_position_refuses_a_pdr_without_a_stable_branch():
    phase = np.arange(0.0, 360.0, 15.0)
    shift = np.where(phase < 180.0, -3.0 * phase + 270.0, 3.0 * (phase - 180.0) - 270.0)
    with pytest.raises(ValueError):
        measure.lock_position_pct(phase, shift)
    with pytest.raises(ValueError):
        measure.lock_position_pct([0.0, 120.0, 240.0], [1.0, float("nan"), 0.0])


# phase against the free-running edges

@pytest.mark.parametrize("delay_ps, expected", [(10.0, -14.4), (-10.0, 14.4), (0.0, 0.0)])
def test_phase_shift_sign_and_size(delay_ps, expected):
    free = 1e-9 + 250e-12 * np.arange(12)
    edges = free[4:8] + delay_ps * 1e-12
    assert measure.phase_shift_deg(free, edges) == pytest.approx([expected] * 4, abs=1e-6)


def test_phase_shift_ignores_a_drift_shared_by_both_runs():
    periods = 250e-12 * (1.0 + 0.002 * np.arange(20))  # the free ring still slows down
    free = np.concatenate(([1e-9], 1e-9 + np.cumsum(periods)))
    edges = free[10:15] - 0.05 * periods[9:14]  # advanced by 5% of the period each edge falls in
    assert measure.phase_shift_deg(free, edges) == pytest.approx([18.0] * 5, abs=1e-6)


def test_phase_shift_refuses_edges_outside_the_record():
    free = 1e-9 + 250e-12 * np.arange(8)
    with pytest.raises(ValueError):
        measure.phase_shift_deg(free, [free[-1] + 1e-12])
    with pytest.raises(ValueError):
        measure.phase_shift_deg(free, [free[0] - 1e-12])
    with pytest.raises(ValueError):
        measure.phase_shift_deg(free, [np.nan])
    with pytest.raises(ValueError):
        measure.phase_shift_deg(free[::-1], [free[3]])


def test_pdr_at_deg_interpolates_around_the_circle():
    phase = [0.0, 90.0, 180.0, 270.0]
    shift = [0.0, 10.0, 0.0, -10.0]
    assert measure.pdr_at_deg(phase, shift, 45.0) == pytest.approx(5.0)
    # between the last point and 360
    assert measure.pdr_at_deg(phase, shift, 315.0) == pytest.approx(-5.0)
    assert measure.pdr_at_deg(phase, shift, -45.0) == pytest.approx(-5.0)


def test_pull_in_side_picks_the_side_away_from_a_near_unstable_zero():
    # lock point at 200 (falling zero); unstable (rising) zero only 35 degrees above it
    phase = [110.0, 160.0, 200.0, 235.0, 290.0, 340.0, 20.0, 55.0]
    shift = [60.0, 35.0, 0.0, -5.0, 60.0, 35.0, 0.0, -5.0]
    assert measure.pull_in_side(phase, shift, 200.0, 30.0) == -1
    # the mirror image: the near unstable zero below the lock point
    mirrored_phase = [(400.0 - value) % 360.0 for value in phase]
    mirrored_shift = [-value for value in shift]
    assert measure.pull_in_side(mirrored_phase, mirrored_shift, 200.0, 30.0) == 1


def test_pull_in_side_refuses_a_bad_offset_or_table():
    with pytest.raises(ValueError):
        measure.pull_in_side([0.0, 90.0, 180.0], [1.0, 0.0, -1.0], 90.0, 0.0)
    with pytest.raises(ValueError):
        measure.pull_in_side([0.0, 90.0], [1.0, 0.0], 90.0, 30.0)


# binary raw files

def raw_bytes(names, rows, flags="real", points=None, count=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_read_raw_gives_names_and_rows(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(a)", "v(xdut.b)"], [[0, 0.1, 0.7], [1e-12, 0.2, 0.6], [3e-12, 0.3, 0.5]]))
    names, table = measure.read_ngspice_raw(path)
    assert names == ["time", "v(a)", "v(xdut.b)"]
    assert table.shape == (3, 3)
    assert table[2].tolist() == [3e-12, 0.3, 0.5]
    assert table[:, 2].tolist() == [0.7, 0.6, 0.5]


@pytest.mark.parametrize("change", ["no binary", "complex", "short", "count", "nan", "time"])
def test_read_raw_rejects_garbled_files(tmp_path, change):
    names, rows = ["time", "v(a)"], [[0, 0.1], [1e-12, 0.2]]
    data = raw_bytes(names, rows)
    if change == "no binary":
        data = data.replace(b"Binary:\n", b"Values:\n")
    elif change == "complex":
        data = raw_bytes(names, rows, flags="complex")
    elif change == "short":
        data = data[:-8]
    elif change == "count":
        data = raw_bytes(names, rows, count=3)
    elif change == "nan":
        data = raw_bytes(names, [[0, 0.1], [1e-12, float("nan")]])
    elif change == "time":
        data = raw_bytes(names, [[1e-12, 0.1], [0, 0.2]])
    path = tmp_path / "bad.raw"
    path.write_bytes(data)
    with pytest.raises(ValueError):
        measure.read_ngspice_raw(path)


def test_read_raw_of_an_ngspice_run(tmp_path):
    # an RC charging from a step: 1 - exp(-t / RC) at the end of the run
    (tmp_path / "rc.sp").write_text("rc charge\nv1 a 0 PWL(0 0 1p 1)\nr1 a xb.n 1k\nc1 xb.n 0 1p\n"
                                    ".tran 10p 2n 0 10p\n.control\nset filetype=binary\nrun\nwrite rc.raw\n"
                                    ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    names, table = measure.read_ngspice_raw(tmp_path / "rc.raw")
    assert names[0] == "time" and "v(xb.n)" in names
    assert table[-1, 0] == pytest.approx(2e-9)
    assert table[-1, names.index("v(xb.n)")] == pytest.approx(1 - math.exp(-2), abs=2e-3)


def test_read_raw_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_ngspice_raw(tmp_path / "absent.raw")


def test_delay_after_the_last_trigger():
    triggers = np.arange(0, 40) * 250e-12
    edges = np.array([4e-9 + 80e-12, 8e-9 + 80.5e-12])
    assert measure.delay_after(triggers, edges) == pytest.approx(80.25e-12, abs=1e-15)
    # an edge before the first trigger is left out
    assert measure.delay_after(triggers + 1e-9, [0.5e-9, *edges]) == pytest.approx(80.25e-12, abs=1e-15)


def test_delay_after_takes_the_trigger_before_not_after():
    triggers = np.array([0.0, 250e-12, 500e-12])
    assert measure.delay_after(triggers, [260e-12]) == pytest.approx(10e-12)
    assert measure.delay_after(triggers, [490e-12]) == pytest.approx(240e-12)


@pytest.mark.parametrize("triggers, edges", [([0.0, 1e-9], []), ([1e-9, 0.0], [2e-9]), ([1e-9], [0.5e-9]),
                                             ([0.0, 250e-12, 500e-12], [260e-12, 520e-12])])
def test_delay_after_fails_on_nothing_to_read_or_a_spread(triggers, edges):
    with pytest.raises(ValueError):
        measure.delay_after(triggers, edges)


# the sideband at half the reference rate

def _alternating_clock(skew, f_out=16 * F_REF, periods=8, samples=64):
    """A clock whose edges sit skew/2 late in even reference periods and skew/2 early in odd ones."""
    cycles = periods * 16
    t = np.arange(cycles * samples + 1) / (f_out * samples)
    period_index = np.floor(t * F_REF).astype(int)
    shift = np.where(period_index % 2 == 0, skew / 2, -skew / 2)
    v = np.sin(2 * np.pi * f_out * (t - shift))
    return t, v, f_out


@pytest.mark.parametrize("skew", [1.44e-12, 3.1e-12])
def test_half_spur_of_a_square_alternation(skew):
    t, v, f_out = _alternating_clock(skew)
    # phase steps of +-pi f_out skew: the fundamental is 4/pi of that, and each sideband takes half
    expected = 20 * math.log10(4 / math.pi * math.pi * f_out * skew / 2)
    assert measure.half_spur_dbc(t, v, F_REF, f_out, 8) == pytest.approx(expected, abs=0.5)
    assert measure.alternation_sideband_dbc(skew, f_out) == pytest.approx(expected, abs=0.1)


def test_half_spur_doubles_with_the_skew():
    low = measure.half_spur_dbc(*_alternating_clock(1e-12)[:2], F_REF, 4e9, 8)
    high = measure.half_spur_dbc(*_alternating_clock(2e-12)[:2], F_REF, 4e9, 8)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_half_spur_does_not_read_the_reference_spur():
    t, v, f_out = _phase_modulated(0.02)
    assert measure.half_spur_dbc(t, v, F_REF, f_out, 8) < -80
    t, v, f_out = _alternating_clock(2e-12)
    assert measure.ref_spur_dbc(t, v, F_REF, f_out, 8) < -80


def test_half_spur_needs_whole_pairs_of_periods():
    t, v, f_out = _alternating_clock(2e-12, periods=8)
    with pytest.raises(ValueError):
        measure.half_spur_dbc(t, v, F_REF, f_out, 7)
    with pytest.raises(ValueError):
        measure.sideband_dbc(t, v, F_REF, f_out, 8, F_REF / 3)


@pytest.mark.parametrize("offsets, expected", [([1.0, 3.0, 1.0, 3.0], 2.0), ([3.0, 1.0, 3.0, 1.0], 2.0),
                                                ([2.0, 2.0, 2.0, 2.0], 0.0)])
def test_alternation_of_even_and_odd_periods(offsets, expected):
    assert measure.alternation_s(offsets) == pytest.approx(expected)


@pytest.mark.parametrize("offsets", [[1.0, 2.0, 3.0], [1.0], [1.0, float("nan")], []])
def test_alternation_rejects_a_broken_record(offsets):
    with pytest.raises(ValueError):
        measure.alternation_s(offsets)


def test_alternation_sideband_formula():
    # 3.1 ps at 4.0 GHz reaches the specification's -32 dBc
    assert measure.alternation_sideband_dbc(3.1e-12, 4e9) == pytest.approx(-32.1, abs=0.1)
    assert measure.alternation_sideband_dbc(1.25e-12, 4e9) == pytest.approx(-40.0, abs=0.1)
    with pytest.raises(ValueError):
        measure.alternation_sideband_dbc(-1e-12, 4e9)


# edges counted a period

def test_edges_per_period_counts_each_window():
    edges = np.concatenate([np.arange(16) * 0.25 + 0.1, np.arange(15) * 0.26 + 4.1])
    assert measure.edges_per_period(edges, [0.0, 4.0], 4.0) == [16, 15]


def test_edges_per_period_catches_a_ring_locked_off_n():
    # 16.5 ring cycles a period read 16 and 17 in turn, never 16 throughout
    edges = np.arange(66) * (4.0 / 16.5)
    assert set(measure.edges_per_period(edges, [0.0, 4.0, 8.0, 12.0], 4.0)) == {16, 17}


@pytest.mark.parametrize("edges, starts, period", [([1.0], [], 1.0), ([1.0], [0.0], 0.0), ([float("nan")], [0.0], 1.0)])
def test_edges_per_period_rejects_bad_input(edges, starts, period):
    with pytest.raises(ValueError):
        measure.edges_per_period(edges, starts, period)


@pytest.mark.parametrize("start", [0.5, -0.5])
def test_persistent_alternation_of_a_square_wave(start):
    offsets = [start if k % 2 == 0 else -start for k in range(8)]
    assert measure.persistent_alternation_s(offsets) == pytest.approx(1.0)


def test_persistent_alternation_ignores_a_step_and_a_ramp():
    assert measure.persistent_alternation_s([0, 0, 0, 0, 0, 0, 0.8, 0.8]) == pytest.approx(0.0)
    assert measure.persistent_alternation_s(np.arange(8) * 0.3) == pytest.approx(0.0, abs=1e-12)
    settling = [0.4, -0.06, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert measure.persistent_alternation_s(settling) < 0.1


@pytest.mark.parametrize("offsets", [[1.0, 2.0, 3.0], [0.0, float("nan"), 1.0, 2.0]])
def test_persistent_alternation_rejects_a_short_or_broken_record(offsets):
    with pytest.raises(ValueError):
        measure.persistent_alternation_s(offsets)
