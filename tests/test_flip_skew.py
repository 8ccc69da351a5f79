import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import common  # noqa: E402
import flip_skew  # noqa: E402
import flip_skew_figures as figures  # noqa: E402

PS = 1e-12


def triangle(time, start, peak, end, charge):
    """A triangular current pulse holding charge."""
    height = 2 * charge / (end - start)
    rising = height * (time - start) / (peak - start)
    falling = height * (end - time) / (end - peak)
    return np.where((time >= start) & (time <= peak), rising, np.where((time > peak) & (time <= end), falling, 0.0))


def uneven(span, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2 * PS, 0.6 * PS, size=int(span / (0.2 * PS)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= span]


# flips of each period

def test_flips_grouped_by_reference_edge():
    grouped = figures.group_flips([200e-12, 350e-12, 950e-12, 1100e-12], [0.0, 750e-12], 750e-12, 2)
    assert [list(flips / PS) for flips in grouped] == [pytest.approx([200, 350]), pytest.approx([950, 1100])]


@pytest.mark.parametrize("flips, counts", [([200, 350, 950], [2, 1]), ([200, 950, 1100, 1150], [1, 3])])
def test_a_missed_or_extra_flip_fails_with_each_period_count(flips, counts):
    with pytest.raises(figures.FlipCountError) as failure:
        figures.group_flips(np.array(flips) * PS, [0.0, 750e-12], 750e-12, 2)
    assert failure.value.counts == counts


def test_a_flip_outside_every_period_fails():
    with pytest.raises(figures.FlipCountError) as failure:
        figures.group_flips(np.array([-50, 200, 350]) * PS, [0.0], 750e-12, 2)
    assert failure.value.outside == 1


@pytest.mark.parametrize("flips, references", [([200e-12, float("nan")], [0.0]), ([200e-12], []),
                                               ([200e-12], [float("nan")])])
def test_flip_grouping_refuses_garbled_times(flips, references):
    with pytest.raises(ValueError):
        figures.group_flips(flips, references, 750e-12, 1)


# signed charge over a ring cycle

CYCLE = 250 * PS


def loading(time):
    """The current that the ring's swing drives into the switch each cycle, which returns its charge."""
    return 400e-6 * np.sin(2 * np.pi * time / CYCLE + 0.7) + 150e-6 * np.cos(4 * np.pi * time / CYCLE)


def test_first_half_counts_positive_and_second_half_negative():
    time = uneven(1000 * PS)
    current = (triangle(time, 70 * PS, 80 * PS, 110 * PS, 3e-15) + triangle(time, 180 * PS, 200 * PS, 230 * PS, 1e-15)
               + triangle(time, 570 * PS, 580 * PS, 610 * PS, 2e-15))
    charges = figures.signed_charges(time, current, [20 * PS, 520 * PS], CYCLE)
    assert charges == pytest.approx([2e-15, 2e-15], rel=1e-3)


def test_the_ring_load_counts_alike_in_every_period():
    time = uneven(1100 * PS)
    current = (loading(time) + triangle(time, 70 * PS, 80 * PS, 110 * PS, 3e-15)
               + triangle(time, 180 * PS, 200 * PS, 230 * PS, 1e-15)
               + triangle(time, 820 * PS, 830 * PS, 860 * PS, 3e-15)
               + triangle(time, 925 * PS, 945 * PS, 975 * PS, 1.5e-15))
    charges = figures.signed_charges(time, current, [20 * PS, 770 * PS], CYCLE)
    # periods three cycles apart: the load adds the same to both, and only the return kicks differ
    assert charges[0] - charges[1] == pytest.approx(0.5e-15, rel=1e-3)
    assert figures.even_odd_skew(charges) == pytest.approx(0.5e-15, rel=1e-3)


@pytest.mark.parametrize("starts", [[-10 * PS], [800 * PS], [20 * PS, 200 * PS], [], [float("nan")]])
def test_signed_charges_refuse_windows_outside_the_record_or_overlapping(starts):
    time = uneven(1000 * PS)
    with pytest.raises(ValueError):
        figures.signed_charges(time, loading(time), starts, CYCLE)


def test_signed_charges_refuse_a_garbled_record():
    time = uneven(1000 * PS)
    current = loading(time)
    broken = current.copy()
    broken[100] = float("nan")
    with pytest.raises(ValueError):
        figures.signed_charges(time, broken, [20 * PS], CYCLE)
    with pytest.raises(ValueError):
        figures.signed_charges(time[::-1], current, [20 * PS], CYCLE)
    with pytest.raises(ValueError):
        figures.signed_charges(time[:-1], current, [20 * PS], CYCLE)


# the ring's cycle as harmonics

def cycle_wave(time):
    phase = 2 * np.pi * time / CYCLE
    return 0.2 + 0.1 * np.cos(phase) + 0.05 * np.sin(2 * phase) - 0.02 * np.cos(3 * phase + 0.4)


def test_harmonics_of_a_known_cycle():
    start = 1.3e-9
    time = start + np.sort(np.concatenate(([0.0, CYCLE], np.random.default_rng(5).uniform(0, CYCLE, 2000))))
    mean, amplitudes = figures.harmonics(time, cycle_wave(time - start), 5)
    assert mean == pytest.approx(0.2, abs=1e-5)
    assert amplitudes[:3] == pytest.approx([0.1, -0.05j, -0.02 * np.exp(0.4j)], abs=2e-5)
    assert abs(amplitudes[3]) < 2e-5


def test_the_deck_source_rebuilds_the_cycle_from_its_start():
    time = np.linspace(0.0, CYCLE, 801)
    harmonic = figures.harmonics(time, cycle_wave(time), 5)
    start = 37 * PS
    expression = flip_skew.harmonic_source(harmonic, CYCLE, start).replace("\n+ ", " ")
    for at in np.array([40.0, 120.0, 333.0]) * PS:
        value = eval(expression.replace("time", repr(float(at))), {"cos": math.cos, "sin": math.sin})
        assert value == pytest.approx(cycle_wave(at - start), abs=1e-5)


@pytest.mark.parametrize("time, values", [(np.linspace(0, CYCLE, 20), np.zeros(20)),
                                          (np.linspace(0, CYCLE, 100), np.full(100, float("nan"))),
                                          (np.linspace(CYCLE, 0, 100), np.zeros(100))])
def test_harmonics_refuse_a_short_or_garbled_cycle(time, values):
    with pytest.raises(ValueError):
        figures.harmonics(time, values, 5)


# skew and what it does to the lock point

@pytest.mark.parametrize("times, expected", [([5, 3, 5, 3], 2.0), ([3, 5, 3, 5], -2.0), ([4, 1], 3.0),
                                             ([1, 4, 2, 5], -3.0)])
def test_even_odd_skew_is_signed(times, expected):
    assert figures.even_odd_skew(times) == pytest.approx(expected)


@pytest.mark.parametrize("times", [[1.0], [1.0, 2.0, 3.0], [], [1.0, float("nan")]])
def test_even_odd_skew_needs_whole_pairs(times):
    with pytest.raises(ValueError):
        figures.even_odd_skew(times)


def test_kick_skew_is_charge_skew_over_charge_slope():
    assert figures.kick_skew(-1.3733e-15, -0.7455e-15 / PS) == pytest.approx(1.842 * PS, rel=1e-3)
    assert figures.kick_skew(1.3733e-15, -0.7455e-15 / PS) == pytest.approx(-1.842 * PS, rel=1e-3)


@pytest.mark.parametrize("skew, slope", [(1e-15, 0.0), (float("nan"), 1e-3), (1e-15, float("inf"))])
def test_kick_skew_refuses_a_flat_or_garbled_slope(skew, slope):
    with pytest.raises(ValueError):
        figures.kick_skew(skew, slope)


@pytest.mark.parametrize("slope, gain", [(-1.0, 1.0), (-0.5, 1 / 3), (-1.5, 3.0)])
def test_alternation_gain(slope, gain):
    assert figures.alternation_gain(slope) == pytest.approx(gain)


@pytest.mark.parametrize("slope", [-0.3, -0.74, -1.6])
def test_alternation_gain_matches_the_iterated_lock_map(slope):
    # the ring's phase at each kick, x' = x + s (x + tau_k), with the kick time alternating by tau
    tau, x, phases = 2.0, 0.0, []
    for k in range(400):
        x = x + slope * (x + (tau / 2 if k % 2 else -tau / 2))
        phases.append(x)
    assert abs(phases[-1] - phases[-2]) == pytest.approx(tau * figures.alternation_gain(slope), rel=1e-9)


@pytest.mark.parametrize("slope", [0.0, 0.4, -2.0, -2.5, float("nan")])
def test_alternation_gain_refuses_an_unstable_lock(slope):
    with pytest.raises(ValueError):
        figures.alternation_gain(slope)


def test_width_bias_is_a_megahertz_a_picosecond():
    assert figures.width_bias_mhz(1 * PS) == pytest.approx(1.0)
    assert figures.width_bias_mhz(2.5 * PS) == pytest.approx(2.5)


def test_half_spur_of_a_signed_alternation():
    assert figures.half_spur_dbc(3.1 * PS) == pytest.approx(-32.1, abs=0.05)
    assert figures.half_spur_dbc(-3.1 * PS) == pytest.approx(-32.1, abs=0.05)
    assert figures.half_spur_dbc(1.25 * PS) == pytest.approx(-40.0, abs=0.05)


# sensitivity and summary

@pytest.mark.parametrize("moved", [{"a": 1.3, "b": 0.6, "c": 1.0}, {"c": 1.0, "b": 0.6, "a": 1.3}])
def test_sensitivity_sums_squares_and_ranks_by_size(moved):
    sigma, ranked = figures.sensitivity(1.0, moved)
    assert sigma == pytest.approx(0.5)
    assert [name for name, _ in ranked] == ["b", "a", "c"]
    assert ranked[0][1] == pytest.approx(-0.4)


@pytest.mark.parametrize("nominal, moved", [(1.0, {}), (1.0, {"a": float("nan")}), (float("nan"), {"a": 1.0}),
                                            (1.0, {"a": None})])
def test_sensitivity_refuses_missing_or_garbled_runs(nominal, moved):
    with pytest.raises(ValueError):
        figures.sensitivity(nominal, moved)


@pytest.mark.parametrize("seeds", [[1 * PS, -5 * PS, 3 * PS], [3 * PS, -5 * PS, 1 * PS]])
def test_summary_takes_the_worst_seed_by_size_in_either_order(seeds):
    result = figures.summary(0.5 * PS, seeds, 0.0)
    assert result["worst_alternation_ps"] == pytest.approx(5.0)
    assert result["worst_half_spur_dbc"] == pytest.approx(20 * math.log10(2 * 4e9 * 5e-12))
    assert result["worst_width_bias_mhz"] == pytest.approx(5.0)
    assert result["seeds_mean_ps"] == pytest.approx(-1 / 3)
    assert result["seeds_sigma_ps"] == pytest.approx(float(np.std([1, -5, 3], ddof=1)))


@pytest.mark.parametrize("sensitivity_sigma, bound_ps", [(0.1 * PS, 0.5 + 4 * 4.163332), (6 * PS, 0.5 + 24)])
def test_four_sigma_bound_takes_the_larger_sigma(sensitivity_sigma, bound_ps):
    result = figures.summary(-0.5 * PS, [1 * PS, -5 * PS, 3 * PS], sensitivity_sigma)
    assert result["alternation_4sigma_ps"] == pytest.approx(bound_ps, rel=1e-6)
    assert result["half_spur_4sigma_dbc"] == pytest.approx(20 * math.log10(2 * 4e9 * bound_ps * PS))


@pytest.mark.parametrize("nominal, seeds, sigma", [(0.0, [1 * PS], 0.0), (0.0, [1 * PS, float("nan")], 0.0),
                                                   (float("nan"), [1 * PS, 2 * PS], 0.0),
                                                   (0.0, [1 * PS, 2 * PS], -1.0)])
def test_summary_refuses_too_few_or_garbled_figures(nominal, seeds, sigma):
    with pytest.raises(ValueError):
        figures.summary(nominal, seeds, sigma)


# lock point and slope of a PDR that repeats every 180 degrees

def pdr(phases, zero=157.0, amplitude=40.0, offset=0.0):
    """A PDR falling through zero at `zero` with a slope of -2 amplitude pi / 180 degrees a degree there."""
    return offset + amplitude * np.sin(np.radians(2 * (zero - np.asarray(phases, dtype=float))))


def test_falling_zero_and_slope_of_a_known_pdr():
    phases = [0.0, 60.0, 120.0, 147.0, 167.0]
    shifts = pdr(phases)
    zero = figures.falling_zero_deg(phases, shifts)
    assert zero == pytest.approx(157.0, abs=0.2)
    # the parabola through 120, 147 and 167 degrees reads the sine's slope 2% low
    assert figures.slope_at(phases, shifts, zero) == pytest.approx(-2 * 40 * math.pi / 180, rel=0.03)


@pytest.mark.parametrize("at", [157.0, 337.0, -23.0])
def test_slope_of_a_parabola_is_exact(at):
    phases = np.array([0.0, 60.0, 150.0, 160.0, 170.0])
    distance = phases - 157.0
    shifts = np.where(abs(distance) < 20, -0.74 * distance + 0.01 * distance ** 2, 30.0)
    assert figures.slope_at(phases, shifts, at) == pytest.approx(-0.74, rel=1e-9)


def test_phases_fold_into_the_lobe():
    phases = [180.0, 240.0, 300.0, 327.0, 347.0]
    zero = figures.falling_zero_deg(phases, pdr(phases))
    assert zero == pytest.approx(157.0, abs=0.2)
    assert figures.slope_at(phases, pdr(phases), zero) < 0


def test_a_zero_near_the_lobe_edge():
    phases = [0.0, 60.0, 120.0, 168.0, 188.0]
    zero = figures.falling_zero_deg(phases, pdr(phases, zero=178.0))
    assert zero == pytest.approx(178.0, abs=0.2)
    assert figures.slope_at(phases, pdr(phases, zero=178.0), zero) == pytest.approx(-2 * 40 * math.pi / 180,
                                                                                    rel=0.03)


@pytest.mark.parametrize("phases, shifts", [
    ([0.0, 60.0, 120.0], [10.0, 20.0, 30.0]),
    ([0.0, 60.0, 120.0], [10.0, float("nan"), -3.0]),
    ([0.0, 60.0, 240.0], [10.0, -20.0, 5.0]),
    ([0.0, 60.0], [10.0, -20.0]),
    ([0.0, 30.0, 60.0, 90.0, 120.0, 150.0], [5.0, -5.0, 5.0, -5.0, 5.0, -5.0]),
])
def test_falling_zero_refuses_a_pdr_without_one_clean_zero(phases, shifts):
    with pytest.raises(ValueError):
        figures.falling_zero_deg(phases, shifts)


# the bench's transistors and their names in the block deck

BLOCKS = [".subckt ref_buffer vdd vss\nN1 a b vdd vdd pmos_lvt l=20n nfin=2\nN2 a b vss vss nmos_lvt l=20n nfin=2\n"
          "Cw1 a 0 {wire_cap}\n.ends",
          ".subckt cscs vdd vss\nN1 p q vss vss nmos_lvt l=20n nfin=64\n.ends"]


def test_transistors_of_the_block_and_their_instances():
    assert flip_skew.transistors(BLOCKS) == [("ref_buffer", "N1"), ("ref_buffer", "N2"), ("cscs", "N1")]
    assert flip_skew.instance_path("ref_buffer", "N2") == "n.xbuf.n2"
    assert flip_skew.instance_path("cscs", "N1") == "n.xcscs.n1"


@pytest.mark.parametrize("cell, device", [("dco_ring", "N1"), ("ref_buffer", "Cw1"), ("ref_buffer", "N1 x")])
def test_an_instance_outside_the_block_deck_fails(cell, device):
    with pytest.raises(common.SimulationFailed):
        flip_skew.instance_path(cell, device)
