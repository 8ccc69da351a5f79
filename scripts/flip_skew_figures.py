"""Kicks of the injection switch, their even/odd skew and what that skew does to the lock point."""

import math

import numpy as np

import measure

N = 16
F_REF = 250e6
F_OUT = N * F_REF


class FlipCountError(ValueError):
    """A period whose switch did not flip the expected number of times, or a flip outside every period."""

    def __init__(self, counts, expected, outside=0):
        self.counts = list(counts)
        self.expected = expected
        self.outside = outside
        stray = f", and {outside} outside every period" if outside else ""
        super().__init__(f"flips a period {self.counts}{stray}, not {expected} in each")


def group_flips(flips, references, period, count):
    """The flips of each period (reference, reference + period], which must hold `count` of them."""
    flips = np.asarray(flips, dtype=float)
    references = np.asarray(references, dtype=float)
    if references.ndim != 1 or references.size == 0 or not np.isfinite(references).all():
        raise ValueError("no reference edges, or one that is not a number")
    if flips.ndim != 1 or not np.isfinite(flips).all():
        raise ValueError("a flip time is not a number")
    counts = measure.edges_per_period(flips, references, period)
    outside = flips.size - sum(counts)
    if set(counts) != {count} or outside:
        raise FlipCountError(counts, count, outside)
    return [flips[(flips > reference) & (flips <= reference + period)] for reference in references]


def signed_charges(time, current, starts, period):
    """Charge of the current over one ring cycle from each start, counted positive over its first half and negative
    over its second, by the trapezoidal rule on the solver's own points.

    A differential kick moves the ring's phase one way while p1 - n1 rises and the other way half a cycle later, so
    the two flips of a pair, half a cycle apart, count with opposite signs. The halves are fixed to the ring's own
    phase, so the charge that the switch's capacitance takes and gives back each cycle counts the same wherever the
    flips fall.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be one-dimensional and of one length, two samples or more")
    if not (np.isfinite(time).all() and np.isfinite(current).all() and np.isfinite(starts).all()):
        raise ValueError("a sample of the record or a window start is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if starts.ndim != 1 or starts.size == 0 or not period > 0:
        raise ValueError("no windows, or a cycle that is not positive")
    if np.any(np.diff(starts) < period):
        raise ValueError("windows overlap")
    if starts[0] < time[0] or starts[-1] + period > time[-1]:
        raise ValueError("a window lies outside the record")
    running = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    start, middle, end = (np.interp(starts + share * period, time, running) for share in (0.0, 0.5, 1.0))
    return (middle - start) - (end - middle)


def harmonics(time, values, count):
    """Mean and complex amplitudes of the first `count` harmonics of one cycle sampled from time[0] to time[-1],
    as value(t) = mean + sum of Re(a_k exp(2 pi i k (t - time[0]) / cycle))."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4 * count + 2:
        raise ValueError(f"{time.size} samples are too few for {count} harmonics")
    if not (np.isfinite(time).all() and np.isfinite(values).all()) or np.any(np.diff(time) <= 0):
        raise ValueError("the cycle is not a number or its time does not rise")
    grid = time[0] + (time[-1] - time[0]) * np.arange(8 * 256) / (8 * 256)
    spectrum = np.fft.rfft(np.interp(grid, time, values)) / grid.size
    return float(spectrum[0].real), 2 * spectrum[1:count + 1]


def even_odd_skew(values):
    """Mean of the even entries less the mean of the odd ones over whole pairs of periods, signed."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or values.size % 2 or not np.isfinite(values).all():
        raise ValueError(f"an even/odd skew needs whole pairs of periods, not {values.size} entries")
    return float(np.mean(values[0::2]) - np.mean(values[1::2]))


def kick_skew(charge_skew, charge_slope):
    """Even/odd skew of the kick's time that gives an even/odd skew of its charge, from the charge's change as the
    flips move later against the ring."""
    if not (math.isfinite(charge_skew) and math.isfinite(charge_slope) and charge_slope != 0):
        raise ValueError(f"a charge skew of {charge_skew} C over a slope of {charge_slope} C/s")
    return charge_skew / charge_slope


def alternation_gain(slope):
    """Alternation of the lock point for each second of even/odd skew of the kick time, |s| / (2 - |s|).

    With the map x' = x + s (x + tau_k) of the ring's phase at the kick, a kick time that alternates by tau
    between periods settles into a phase that alternates by tau |s| / (2 - |s|), for a stable lock -2 < s < 0.
    """
    if not (math.isfinite(slope) and -2.0 < slope < 0.0):
        raise ValueError(f"a PDR slope of {slope} at the lock point gives no stable lock")
    return abs(slope) / (2.0 - abs(slope))


def width_bias_mhz(alternation):
    """Free-running offset that an even/odd alternation of the lock point reads as in the PWC, N f_ref^2 dt."""
    if not math.isfinite(alternation):
        raise ValueError(f"an alternation of {alternation} s")
    return measure.error_mhz(alternation * 1e12, N, F_REF)


def half_spur_dbc(alternation):
    """Sideband at f_out +- f_ref/2 of a lock point that alternates by |alternation| seconds."""
    return measure.alternation_sideband_dbc(abs(alternation), F_OUT)


def sensitivity(nominal, moved):
    """Root sum of squares of each instance's change from nominal, and the instances by size of change.

    moved maps an instance name to its figure with that instance alone moved.
    """
    if not moved:
        raise ValueError("no instance was moved")
    values = [nominal, *moved.values()]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("a figure of the sensitivity runs is not a number")
    changes = {name: value - nominal for name, value in moved.items()}
    ranked = sorted(changes.items(), key=lambda item: (-abs(item[1]), item[0]))
    return math.sqrt(sum(change ** 2 for change in changes.values())), ranked


def summary(nominal, seeds, sensitivity_sigma):
    """Figures from the signed alternation of the nominal run and of each seed, in seconds."""
    seeds = np.asarray(seeds, dtype=float)
    if seeds.ndim != 1 or seeds.size < 2 or not np.isfinite(seeds).all():
        raise ValueError(f"{seeds.size} seeds are too few for a sigma, or one is not a number")
    if not (math.isfinite(nominal) and math.isfinite(sensitivity_sigma) and sensitivity_sigma >= 0):
        raise ValueError("the nominal alternation or the sensitivity sigma is not a number")
    sigma = float(np.std(seeds, ddof=1))
    worst = float(np.max(np.abs(seeds)))
    bound = abs(nominal) + 4 * max(sigma, sensitivity_sigma)
    return {
        "nominal_alternation_ps": abs(nominal) * 1e12,
        "nominal_half_spur_dbc": half_spur_dbc(nominal),
        "seeds_mean_ps": float(np.mean(seeds)) * 1e12,
        "seeds_sigma_ps": sigma * 1e12,
        "sensitivity_sigma_ps": sensitivity_sigma * 1e12,
        "worst_alternation_ps": worst * 1e12,
        "worst_width_bias_mhz": width_bias_mhz(worst),
        "worst_half_spur_dbc": half_spur_dbc(worst),
        "alternation_4sigma_ps": bound * 1e12,
        "half_spur_4sigma_dbc": half_spur_dbc(bound),
    }


def _lobe_table(phases, shifts, lobe):
    phase = np.asarray(phases, dtype=float)
    shift = np.asarray(shifts, dtype=float)
    if phase.ndim != 1 or phase.shape != shift.shape or phase.size < 3:
        raise ValueError("a PDR needs three kicks or more, each with one shift")
    if not (np.isfinite(phase).all() and np.isfinite(shift).all()):
        raise ValueError("a kick's phase or shift is not a number")
    phase = phase % lobe
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("two kicks at the same phase of the lobe")
    return phase, shift


def falling_zero_deg(phases, shifts, lobe=180.0):
    """Phase within one lobe of a PDR that repeats every lobe degrees at which it falls through zero, between the
    two kicks around it, by linear interpolation; the only such zero, or a failure."""
    phase, shift = _lobe_table(phases, shifts, lobe)
    zeros = []
    for index in range(len(phase)):
        after = (index + 1) % len(phase)
        if shift[index] >= 0 > shift[after]:
            span = (phase[after] - phase[index]) % lobe
            zeros.append((phase[index] + span * shift[index] / (shift[index] - shift[after])) % lobe)
    if len(zeros) != 1:
        raise ValueError(f"the PDR falls through zero {len(zeros)} times a lobe")
    return float(zeros[0])


def slope_at(phases, shifts, at_deg, lobe=180.0):
    """Slope of a PDR that repeats every lobe degrees, at a phase: the parabola through the three kicks nearest
    to it, in degrees of shift a degree."""
    phase, shift = _lobe_table(phases, shifts, lobe)
    distance = (phase - at_deg + lobe / 2) % lobe - lobe / 2
    nearest = np.argsort(np.abs(distance), kind="stable")[:3]
    return float(np.polyfit(distance[nearest], shift[nearest], 2)[1])
