"""Open-loop gain, crossover and phase margin of the bang-bang PI loop in ACQUIRE's final gear."""

import math

import numpy as np

DITHER_CODES = 8


def dither_gain_per_s(step_s):
    """Averaged gain of the detector with the dither on, in (mean of +-1) per second of phase error.

    The eight dither codes move the reference edge in equal steps, so the mean of early (as +-1) climbs
    by 2/8 at every step and the slope is 1/(4 step). That is the 1/a of a uniform spread of +-4 steps,
    not of the +-3.5 steps between the outer codes.
    """
    _positive("dither step", step_s)
    return 2.0 / (DITHER_CODES * step_s)


def open_loop(f_hz, kp, ki, kdco_hz, dither_step_s, f_out, f_ref, latency=1):
    """Open-loop gain at f_hz of the loop sampled once a reference period.

    The code is Kp e + Ki sum(e), the DCO moves Kdco per step, and the feedback edge moves by
    Kdco u / (f_out f_ref) a period. latency is the whole periods from the detector's decision to the
    code that acts on the ring.
    """
    for name, value in (("Kp", kp), ("Kdco", kdco_hz), ("f_out", f_out), ("f_ref", f_ref)):
        _positive(name, value)
    if not math.isfinite(ki) or ki < 0:
        raise ValueError(f"Ki must be finite and not negative, not {ki}")
    if latency < 0 or int(latency) != latency:
        raise ValueError(f"latency must be a whole number of periods, not {latency}")
    f = np.asarray(f_hz, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0) or np.any(f >= f_ref / 2):
        raise ValueError("frequencies must lie between 0 and f_ref / 2")

    z_inverse = np.exp(-2j * np.pi * f / f_ref)
    accumulate = 1.0 / (1.0 - z_inverse)
    gain = dither_gain_per_s(dither_step_s) * kdco_hz / (f_out * f_ref)
    return gain * (kp + ki * accumulate) * z_inverse * accumulate * z_inverse ** latency


def crossover(kp, ki, kdco_hz, dither_step_s, f_out, f_ref, latency=1):
    """Crossover frequency (|L| = 1) in Hz and the phase margin there in degrees.

    The gain falls monotonically for these loops, so the first crossing of a fine log grid is refined
    by bisection. A loop whose gain never reaches 1 below f_ref / 2, or starts below 1, raises.
    """
    grid = np.logspace(math.log10(f_ref * 1e-7), math.log10(f_ref * 0.499), 4000)
    magnitude = np.abs(open_loop(grid, kp, ki, kdco_hz, dither_step_s, f_out, f_ref, latency))
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open-loop gain does not cross 1 between f_ref 1e-7 and f_ref / 2")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, kp, ki, kdco_hz, dither_step_s, f_out, f_ref, latency)) >= 1.0:
            low = middle
        else:
            high = middle
    f_c = math.sqrt(low * high)

    # Phase by factors, so no wrapping: the accumulator and the PI zero each lie within -90 to 0 degrees,
    # and the delays are exact.
    theta = 2 * math.pi * f_c / f_ref
    accumulate = 1.0 / (1.0 - np.exp(-1j * theta))
    phase = np.angle(accumulate) + np.angle(kp + ki * accumulate) - theta * (1 + latency)
    return f_c, 180.0 + math.degrees(phase)


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")
