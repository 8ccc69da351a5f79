"""Measurements on ngspice transient output, shared by the benches."""

import math
from pathlib import Path

import numpy as np

SAMPLES_PER_CYCLE = 64


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and values must be one-dimensional")
    if t.size < 2 or v.size < 2:
        raise ValueError("need at least two samples")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but values have {v.size}")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("NaN in the waveform")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, interpolated linearly between samples."""
    t, v = _series(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_wander_ps(out_edges, ref_edges, n, periods):
    """Peak-to-peak output phase against the reference over the last periods reference edges.

    For each of those reference edges we take the nearest output edge and keep the difference.
    An output edge farther than half an output period (T_ref / 2n) means edges are missing.
    """
    out_edges = np.sort(np.asarray(out_edges, dtype=float))
    ref_edges = np.sort(np.asarray(ref_edges, dtype=float))
    if periods < 2:
        raise ValueError("the wander needs at least two reference periods")
    if ref_edges.size < max(periods, 2) or out_edges.size < 2:
        raise ValueError(f"{ref_edges.size} reference and {out_edges.size} output edges are too few")
    if np.isnan(out_edges).any() or np.isnan(ref_edges).any():
        raise ValueError("NaN in the edge lists")

    t_out = np.median(np.diff(ref_edges)) / n
    errors = []
    for edge in ref_edges[-periods:]:
        nearest = out_edges[np.argmin(np.abs(out_edges - edge))]
        if abs(nearest - edge) > t_out / 2:
            raise ValueError(f"no output edge within half an output period of the reference edge at {edge:.4e} s")
        errors.append(nearest - edge)
    return (max(errors) - min(errors)) * 1e12


def ref_spur_dbc(t, v, f_ref, f_out, periods):
    """Larger reference sideband (f_out - f_ref or f_out + f_ref) against the carrier, in dBc."""
    return sideband_dbc(t, v, f_ref, f_out, periods, f_ref)


def half_spur_dbc(t, v, f_ref, f_out, periods):
    """Larger sideband at half the reference rate (f_out - f_ref/2 or f_out + f_ref/2), in dBc: the one that
    a lock point alternating between even and odd periods puts out."""
    if periods % 2:
        raise ValueError(f"{periods} periods do not hold whole cycles of f_ref/2")
    return sideband_dbc(t, v, f_ref, f_out, periods, f_ref / 2)


def sideband_dbc(t, v, f_ref, f_out, periods, offset):
    """Larger sideband at f_out - offset or f_out + offset against the carrier, in dBc, from an FFT of the last
    periods reference periods of the record.

    The record is resampled uniformly, so every frequency of interest falls on an FFT bin and no window is
    needed; offset must be a whole number of bins (f_ref / periods).
    """
    t, v = _series(t, v)
    span = periods / f_ref
    if periods < 1 or t[-1] - t[0] < span * (1 - 1e-9):
        raise ValueError(f"the record is shorter than {periods} reference periods")
    if f_out <= f_ref:
        raise ValueError("the carrier must lie above the reference")
    bins = offset * span
    if offset <= 0 or abs(bins - round(bins)) > 1e-6:
        raise ValueError(f"an offset of {offset:.6g} Hz is not a whole number of bins of {1 / span:.6g} Hz")

    # Average over each sample interval instead of picking points: the box filter keeps the
    # harmonics of a square wave from folding onto the sidebands. An odd count that is no
    # multiple of periods also moves the remaining folded tones off the reference bins.
    count = int(math.ceil(span * f_out * SAMPLES_PER_CYCLE)) | 1
    if count % periods == 0:
        count += 2
    area = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))))
    bounds = t[-1] - span + np.arange(count + 1) * (span / count)
    samples = np.diff(np.interp(bounds, t, area)) * (count / span)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))

    resolution = 1 / span
    carrier = int(round(f_out / resolution))
    step = int(round(bins))
    if spectrum[carrier] == 0:
        raise ValueError("no carrier at f_out")
    sideband = max(spectrum[carrier - step], spectrum[carrier + step])
    return 20 * math.log10(max(sideband, 1e-300) / spectrum[carrier])


def alternation_s(offsets):
    """Difference between the mean of the even and the odd entries of a per-period phase record (seconds or
    any unit), over whole pairs of periods."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.size % 2 or np.isnan(offsets).any():
        raise ValueError(f"an alternation needs whole pairs of periods, not {offsets.size} entries")
    return float(abs(np.mean(offsets[0::2]) - np.mean(offsets[1::2])))


def persistent_alternation_s(offsets):
    """Even/odd alternation of a per-period phase record that lasts through it: the median over its inner
    periods of how far each stands from the mean of its two neighbours. A lone step or the tail of a settling
    moves only the few periods next to it, so neither reads as an alternation."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 4 or np.isnan(offsets).any():
        raise ValueError(f"a persistent alternation needs four periods or more, not {offsets.size}")
    return float(np.median(np.abs(offsets[1:-1] - (offsets[:-2] + offsets[2:]) / 2)))


def alternation_sideband_dbc(alternation, f_out):
    """Sideband at f_out +- f_ref/2 of a lock point that alternates by alternation seconds between even and odd
    periods: a square wave of phase, 20 log(2 f_out alternation)."""
    if not alternation >= 0 or f_out <= 0:
        raise ValueError(f"an alternation of {alternation} s at {f_out} Hz")
    return 20 * math.log10(max(2 * f_out * alternation, 1e-15))


def edges_per_period(edges, starts, period):
    """How many edges fall in each period (start, start + period] of the given starts."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or np.isnan(edges).any() or np.isnan(starts).any() or not period > 0:
        raise ValueError("edges per period need starts, a positive period and no NaN")
    return [int(np.sum((edges > start) & (edges <= start + period))) for start in starts]


def supply_power_mw(t, i, vdd, t0, t1):
    """Average power drawn from a supply over [t0, t1] (ngspice current: into the + terminal)."""
    t, i = _series(t, i)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4e} to {t1:.4e} s lies outside the record")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    current = np.interp(times, t, i)
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))
    return -charge * vdd / (t1 - t0) * 1e3


def wrap_deg(degrees):
    """Angles folded into [-180, 180)."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean_deg(degrees):
    """Mean direction of a set of angles, so that 359 and 1 average to 0."""
    degrees = np.asarray(degrees, dtype=float)
    if degrees.size == 0 or np.isnan(degrees).any():
        raise ValueError("the angles are empty or hold NaN")
    vector = np.mean(np.exp(1j * np.radians(degrees)))
    if abs(vector) < 1e-9:
        raise ValueError("the angles cancel, so they have no mean direction")
    return float(np.degrees(np.angle(vector)))


def _pdr_table(phase_in, shift):
    phase = np.asarray(phase_in, dtype=float)
    value = np.asarray(shift, dtype=float)
    if phase.ndim != 1 or phase.shape != value.shape or phase.size < 3:
        raise ValueError("the PDR needs at least three phases, each with one shift")
    if np.isnan(phase).any() or np.isnan(value).any():
        raise ValueError("NaN in the PDR")
    order = np.argsort(phase % 360.0)
    phase = phase[order] % 360.0
    if np.any(np.diff(phase) <= 0):
        raise ValueError("two kicks at the same phase")
    return phase, value[order]


def injection_lock_range_deg(phase_in, shift):
    """Peak-to-peak pulling and the span of shifts on stable branches of a PDR, both in degrees.

    With one kick a reference period the ring's phase at the next kick is phi + PDR(phi) + 360 fERR/f_ref,
    so a lock point needs PDR(phi) = -360 fERR/f_ref and is stable where the PDR falls with a slope between
    -2 and 0.
    """
    phase, value = _pdr_table(phase_in, shift)
    stable = _stable_shifts(phase, value)
    span = float(max(stable) - min(stable)) if stable else 0.0
    return float(value.max() - value.min()), span


def pdr_at_deg(phase_in, shift, at_deg):
    """The PDR's shift at a phase, by linear interpolation around the circle."""
    phase, value = _pdr_table(phase_in, shift)
    return float(np.interp(at_deg % 360.0, phase, value, period=360.0))


def pull_in_side(phase_in, shift, lock_deg, offset_deg):
    """+1 or -1: the side of a lock point where a start offset_deg away is pulled back harder.

    A kick that moves the phase towards the lock point is restoring, so past the lock point (side +1) the shift
    must be negative and before it (side -1) positive. Near an unstable zero the restoring shift is small.
    """
    if not 0.0 < offset_deg < 180.0:
        raise ValueError(f"start offset of {offset_deg} degrees")
    late = -pdr_at_deg(phase_in, shift, lock_deg + offset_deg)
    early = pdr_at_deg(phase_in, shift, lock_deg - offset_deg)
    return 1 if late >= early else -1


def _stable_shifts(phase, value):
    stable = []
    for index in range(len(phase)):
        after = (index + 1) % len(phase)
        step = (phase[after] - phase[index]) % 360.0
        slope = (value[after] - value[index]) / step
        if -2.0 < slope <= 0.0:
            stable.extend([value[index], value[after]])
    return stable


def lock_position_pct(phase_in, shift):
    """Where a ring at zero offset sits in the lock range, in percent from its low-frequency edge.

    The stable branches span shifts from Smin to Smax, so the ring locks for fERR from -f_ref Smax/360 to
    -f_ref Smin/360, and zero offset lies Smax / (Smax - Smin) of the way up. 50 is the centre, and a value
    outside 0 to 100 means the ring can't lock at zero offset at all.
    """
    phase, value = _pdr_table(phase_in, shift)
    stable = _stable_shifts(phase, value)
    if not stable or max(stable) == min(stable):
        raise ValueError("the PDR has no stable branch")
    return 100.0 * max(stable) / (max(stable) - min(stable))


def injection_lock_phases_deg(phase_in, shift):
    """Ring phases of the stable lock points at zero offset: the PDR's falling zeros, interpolated, in order.

    A flip pulls the nearest ring crossing of either polarity, so a PDR over one ring cycle usually has two
    falling zeros about half a cycle apart.
    """
    phase, value = _pdr_table(phase_in, shift)
    zeros = []
    for index in range(len(phase)):
        after = (index + 1) % len(phase)
        if value[index] >= 0 > value[after]:
            span = (phase[after] - phase[index]) % 360.0
            zeros.append((phase[index] + span * value[index] / (value[index] - value[after])) % 360.0)
    if not zeros:
        raise ValueError("the PDR has no falling zero, so the ring has no lock point at zero offset")
    return sorted(float(zero) for zero in zeros)


def pdr_slope(phase_in, shift, at_deg):
    """Slope of a measured PDR at a phase, in degrees of shift a degree: the parabola through the three kicks
    nearest to that phase, differentiated there."""
    phase, value = _pdr_table(phase_in, shift)
    distance = wrap_deg(phase - at_deg)
    nearest = np.argsort(np.abs(distance), kind="stable")[:3]
    return float(np.polyfit(distance[nearest], value[nearest], 2)[1])


# grid on which a fitted PDR is checked, points a lobe
PDR_GRID = 720


def harmonic_pdr_deg(coefficients, offset_deg, lobes=2):
    """Shift of a harmonic PDR at offset_deg from its lock point, in degrees.

    With x = lobes * offset and coefficients (s1, c1, s2, c2) the shift is
    s1 sin x + c1 (cos x - 1) + s2 sin 2x + c2 (cos 2x - 1), which is zero at the lock point.
    """
    s1, c1, s2, c2 = coefficients
    x = np.radians(lobes * np.asarray(offset_deg, dtype=float))
    return s1 * np.sin(x) + c1 * (np.cos(x) - 1) + s2 * np.sin(2 * x) + c2 * (np.cos(2 * x) - 1)


def harmonic_pdr_fit(phase_in, shift, lock_deg, slope, lobes=2):
    """Coefficients of a harmonic PDR (see harmonic_pdr_deg) that falls through zero at lock_deg with the given
    slope there and follows the measured kicks elsewhere, by least squares.

    The slope fixes s1 + 2 s2. The fit fails unless the curve falls through zero exactly once a lobe.
    """
    phase, value = _pdr_table(phase_in, shift)
    if not (math.isfinite(lock_deg) and math.isfinite(slope) and slope < 0):
        raise ValueError(f"lock point {lock_deg} with slope {slope}: a lock point needs a falling PDR")
    x = np.radians(lobes * (phase - lock_deg))
    fixed = slope * 180 / (np.pi * lobes)
    # unknowns s2, c1, c2, with s1 = fixed - 2 s2
    columns = np.column_stack([np.sin(2 * x) - 2 * np.sin(x), np.cos(x) - 1, np.cos(2 * x) - 1])
    solution, _, rank, _ = np.linalg.lstsq(columns, value - fixed * np.sin(x), rcond=None)
    if rank < 3:
        raise ValueError("the kicks sit at too few distinct phases of a lobe for the fit")
    s2, c1, c2 = (float(item) for item in solution)
    coefficients = (fixed - 2 * s2, c1, s2, c2)

    curve = harmonic_pdr_deg(coefficients, np.arange(PDR_GRID) * 360.0 / lobes / PDR_GRID - 180.0 / lobes, lobes)
    falling = np.count_nonzero((curve >= 0) & (np.roll(curve, -1) < 0))
    if falling != 1:
        raise ValueError(f"the fitted PDR falls through zero {falling} times a lobe")
    return coefficients


def harmonic_lock_offset_deg(coefficients, shift_deg, lobes=2):
    """Offset from the lock point at which a harmonic PDR gives shift_deg, on the falling branch through it.

    A ring fast by fERR locks where the shift is -360 fERR/f_ref.
    """
    offsets = np.arange(-PDR_GRID // 2, PDR_GRID // 2 + 1) * 360.0 / lobes / PDR_GRID
    curve = harmonic_pdr_deg(coefficients, offsets, lobes)
    middle = PDR_GRID // 2
    if not (np.isfinite(curve).all() and abs(curve[middle]) < 1e-9):
        raise ValueError("the PDR is not zero at its lock point")
    rising = np.diff(curve) > 0
    low = middle - int(np.argmax(rising[:middle][::-1])) if rising[:middle].any() else 0
    high = middle + int(np.argmax(rising[middle:])) if rising[middle:].any() else len(offsets) - 1
    if not curve[high] <= shift_deg <= curve[low]:
        raise ValueError(f"a shift of {shift_deg:.2f} degrees lies outside the falling branch "
                         f"({curve[high]:.2f} to {curve[low]:.2f})")
    # the branch falls from low to high, so bisect on it
    left, right = offsets[low], offsets[high]
    for _ in range(60):
        centre = (left + right) / 2
        if harmonic_pdr_deg(coefficients, centre, lobes) > shift_deg:
            left = centre
        else:
            right = centre
    return float((left + right) / 2)


def step_response_pct(phase_ps, step_period, step_ps, hold=8):
    """Output phase from a reference step on, as a share of the step in percent, a value for each period from
    step_period to the end.

    phase_ps holds the delay from each reference edge to the output edge, the reference moving step_ps later
    at step_period: 0% while the output keeps to the old grid, 100% once it has followed the step. The phase
    held before the step is the median of the hold periods ahead of it, so one dithered period does not set it.
    """
    phase = np.asarray(phase_ps, dtype=float)
    if phase.ndim != 1 or not 0 < hold <= step_period < phase.size or not np.isfinite(phase).all():
        raise ValueError(f"{phase.size} phases for a step at period {step_period} after {hold} held, or a phase "
                         "not a number")
    if not (math.isfinite(step_ps) and step_ps != 0):
        raise ValueError(f"a step of {step_ps} ps")
    held = np.median(phase[step_period - hold:step_period])
    return 100 * (phase[step_period:] + step_ps - held) / step_ps


def settle_periods(response_pct, tolerance_pct=10.0):
    """Periods from the step until the response stays within 100 +- tolerance_pct to its end; None if it is
    still outside in the last period."""
    response = np.asarray(response_pct, dtype=float)
    if response.ndim != 1 or response.size == 0 or not np.isfinite(response).all():
        raise ValueError("the step response is empty or not a number")
    outside = np.flatnonzero(np.abs(response - 100) > tolerance_pct)
    if outside.size == 0:
        return 0
    return None if outside[-1] == response.size - 1 else int(outside[-1] + 1)


def edge_sideband_dbc(edges, n, harmonic=1):
    """Sideband of a clock at harmonic/n of its own rate, estimated from its edge times (narrowband PM).

    Edge deviations from a straight line are taken as phase in radians, and the sideband is half the
    amplitude of their component at that rate. The record must hold whole periods of the sideband.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 2 * n or np.isnan(edges).any():
        raise ValueError(f"{edges.size} edges are too few for a sideband at 1/{n} of the clock")
    if (edges.size * harmonic) % n:
        raise ValueError(f"{edges.size} edges do not hold whole periods of 1/{n} of the clock")
    count = np.arange(edges.size)
    fit = np.polyfit(count, edges, 1)
    deviation = 2 * np.pi * (edges - np.polyval(fit, count)) / fit[0]
    amplitude = 2 * np.abs(np.mean(deviation * np.exp(-2j * np.pi * harmonic * count / n)))
    return float(20 * np.log10(max(amplitude / 2, 1e-15)))


def width_per_mhz_ps(n, f_ref):
    """PWC width change per MHz of free-running error, in ps."""
    return 1e12 * 1e6 / (n * f_ref**2)


def error_mhz(width_ps, n, f_ref):
    """Free-running error in MHz that gives a width change of width_ps."""
    return width_ps / width_per_mhz_ps(n, f_ref)


def read_ngspice_table(path):
    """Time and value columns of a wrdata file.

    wrdata writes a time column before every vector unless wr_singlescale is set, so
    repeated copies of the time column are dropped. A header line of vector names is skipped.
    """
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data")
    width = len(lines[0])
    if width < 2 or any(len(row) != width for row in lines):
        raise ValueError(f"{path}: rows of unequal width or a single column")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: not numeric") from error
    if np.isnan(table).any():
        raise ValueError(f"{path}: NaN in the data")

    t = table[:, 0]
    if width % 2 == 0 and width > 2 and all(np.array_equal(table[:, k], t) for k in range(2, width, 2)):
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    if t.size > 1 and not np.all(np.diff(t) > 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return t, values


def read_ngspice_raw(path):
    """Vector names and a table of one row a time point from a binary raw file of real vectors.

    ngspice writes a text header that ends with the line 'Binary:', then one float64 a vector for each
    point, point after point.
    """
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    end = data.find(marker)
    if end < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:end].decode("ascii", errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    if fields.get("Flags", "").lower() != "real":
        raise ValueError(f"{path}: not a table of real vectors")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = header.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header without vector or point count") from error
    rows = [line.split() for line in header[first:first + count]]
    if len(rows) != count or any(len(row) < 3 or row[0] != str(k) for k, row in enumerate(rows)):
        raise ValueError(f"{path}: vector list does not match its count")
    body = data[end + len(marker):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if np.isnan(table).any():
        raise ValueError(f"{path}: NaN in the data")
    if points > 1 and not np.all(np.diff(table[:, 0]) > 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return [row[1] for row in rows], table


def _numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def oscillation_mode(edges, reference_period, tolerance=0.01):
    """'fundamental' when the periods between edges all lie within tolerance of reference_period.

    A ring with fewer than three edges has stopped; any other set of periods is a second mode.
    """
    if not reference_period > 0:
        raise ValueError("the reference period must be positive")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.isnan(edges).any():
        raise ValueError("edges must be a one-dimensional list of times")
    if edges.size < 3:
        return "stopped"
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("edge times are not increasing")
    if np.all(np.abs(periods / reference_period - 1.0) <= tolerance):
        return "fundamental"
    return "other"


def worst_step_lsb(currents):
    """Smallest step of a DAC's output over its codes, in units of its mean step.

    Returns (worst step, code below it). A DAC whose output does not rise from the first code to
    the last has no positive mean step and is refused.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 3:
        raise ValueError("need the output at three codes or more")
    if np.isnan(currents).any():
        raise ValueError("NaN in the DAC output")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if not lsb > 0:
        raise ValueError("the DAC output does not rise over its codes")
    steps = np.diff(currents) / lsb
    code = int(np.argmin(steps))
    return float(steps[code]), code


def band_steps(band, nominal_step):
    """Smallest and largest step between adjacent bands as shares of the nominal step.

    Returns (smallest, band below it, largest, band below it).
    """
    band = np.asarray(band, dtype=float)
    if band.ndim != 1 or band.size < 2:
        raise ValueError("need the current of two bands or more")
    if not np.isfinite(band).all() or not np.isfinite(nominal_step) or not nominal_step > 0:
        raise ValueError("band currents and the nominal step must be finite, the step positive")
    shares = np.diff(band) / nominal_step
    low, high = int(np.argmin(shares)), int(np.argmax(shares))
    return float(shares[low]), low, float(shares[high]), high


def band_overlap(low, high):
    """Worst overlap of adjacent bands as a share of the lower band's own fine range, and that band.

    low and high hold each band's output at the lowest and the highest fine code. Bands k and k + 1 overlap by
    high[k] - low[k + 1], so a step wider than band k's fine range leaves a gap, a negative overlap.
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise ValueError("need the lowest and highest output of two bands or more, as many of each")
    if not (np.isfinite(low).all() and np.isfinite(high).all()):
        raise ValueError("band outputs must be finite")
    ranges = high - low
    if not (ranges > 0).all():
        raise ValueError("a band's output does not rise over its fine range")
    overlaps = (high[:-1] - low[1:]) / ranges[:-1]
    band = int(np.argmin(overlaps))
    return float(overlaps[band]), band


def power_law_frequency(current, points):
    """Frequency at current on the power law through two (current, frequency) points of a tuning curve."""
    (current_a, frequency_a), (current_b, frequency_b) = points
    values = np.array([current, current_a, frequency_a, current_b, frequency_b], dtype=float)
    if not (np.isfinite(values).all() and (values > 0).all()):
        raise ValueError("currents and frequencies must be finite and positive")
    if current_a == current_b or (frequency_b - frequency_a) / (current_b - current_a) <= 0:
        raise ValueError("the two points do not make a rising tuning curve")
    slope = np.log(frequency_b / frequency_a) / np.log(current_b / current_a)
    return float(frequency_a * (current / current_a) ** slope)


def phase_shift_deg(free_edges, edges):
    """Phase of each edge against the free-running edge train of the same start, in degrees (advance positive).

    Each edge is placed between the two free edges around it, so a frequency that still drifts in both runs
    alike drops out.
    """
    free = np.asarray(free_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if free.ndim != 1 or edges.ndim != 1 or free.size < 2 or edges.size < 1:
        raise ValueError("need two free edges or more and one edge or more")
    if np.isnan(free).any() or np.isnan(edges).any():
        raise ValueError("NaN in the edge times")
    if np.any(np.diff(free) <= 0):
        raise ValueError("free edge times are not increasing")
    if edges.min() < free[0] or edges.max() >= free[-1]:
        raise ValueError("an edge lies outside the free-running record")
    after = np.searchsorted(free, edges, side="right")
    before = free[after - 1]
    delay = (edges - before) / (free[after] - before)
    return wrap_deg(-360.0 * delay)


def delay_after(triggers, edges, spread=2e-12):
    """Delay of each edge after the last trigger before it, and their mean; edges with no trigger before them
    are left out, and a spread past `spread` raises."""
    triggers, edges = np.asarray(triggers, float), np.asarray(edges, float)
    if triggers.ndim != 1 or edges.ndim != 1 or np.any(np.diff(triggers) <= 0):
        raise ValueError("triggers must rise")
    kept = edges[edges > triggers[0]] if len(triggers) else edges[:0]
    if len(kept) == 0:
        raise ValueError("no edge follows a trigger")
    delays = kept - triggers[np.searchsorted(triggers, kept, side="left") - 1]
    if np.ptp(delays) > spread:
        raise ValueError(f"delays spread over {np.ptp(delays) * 1e12:.2f} ps")
    return float(np.mean(delays))
