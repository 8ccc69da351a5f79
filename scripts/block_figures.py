"""Block figures of the model's short transistor runs, from their measured voltages and delays."""

import math

TRIM_CODES_APART = 32


def dither_step_s(delay_low_s, delay_high_s, codes_apart=7):
    """Reference delay per dither code, from the delays at two codes."""
    for value in (delay_low_s, delay_high_s):
        if not (isinstance(value, float) and math.isfinite(value)):
            raise ValueError(f"delay {value!r} is not a number")
    step = (delay_high_s - delay_low_s) / codes_apart
    if not 0 < step < 10e-12:
        raise ValueError(f"a dither step of {step * 1e12:.3f} ps is no load DAC's")
    return step


def pwc_figures(values, vdd, width_apart_s=100e-12):
    """Slope, offset, trim step and decision sign of the PWC level.

    values holds va, vb and dec of each frame as va1, vb1, dec1 and so on: frame 1 at equal widths, frames 2
    and 3 with slot a narrower and wider by width_apart_s / 2, frames 4 and 5 at equal widths with trim
    +16 and -16. Integrators fall as they integrate, so a wider slot leaves a lower voltage.
    """
    names = [f"{kind}{frame}" for frame in range(1, 6) for kind in ("va", "vb", "dec")]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    if any(not math.isfinite(values[name]) for name in names):
        raise ValueError("a measured value is not a number")

    slope = (values["va2"] - values["va3"]) / width_apart_s
    if slope <= 0:
        raise ValueError(f"the a integrator does not fall with width (slope {slope:.3g} V/s)")
    # positive when a looks wider at equal widths
    offset = (values["vb1"] - values["va1"]) / slope
    trim_step = ((values["va4"] - values["vb4"]) - (values["va5"] - values["vb5"])) / TRIM_CODES_APART / slope
    if trim_step <= 0:
        raise ValueError(f"a higher trim code makes slot b look narrower ({trim_step * 1e12:.3f} ps a code)")

    narrower, wider = values["dec2"] > vdd / 2, values["dec3"] > vdd / 2
    if wider and not narrower:
        sign = 1
    elif narrower and not wider:
        sign = -1
    else:
        raise ValueError(f"dec is {int(narrower)} for a narrower and {int(wider)} for a wider slot a")
    return {"slope": slope, "offset": offset, "trim_step": trim_step, "sign": sign}


def window_step(offsets_s, readings, vdd, bit):
    """The offsets on either side of where a window bit turns on, from the readings after each offset.

    offsets_s are distances of the feedback edge from the reference, rising, on the bit's own side (lags for
    late, leads for ahead). Each reading is the pair (bit, other bit) in volts. The bit must read 0 up to one
    offset and 1 from the next on, with both present, and the other bit must read 0 throughout; anything else
    raises.
    """
    if len(offsets_s) != len(readings) or len(offsets_s) < 2:
        raise ValueError(f"{len(readings)} {bit} readings for {len(offsets_s)} offsets")
    if any(b <= a for a, b in zip(offsets_s, offsets_s[1:])):
        raise ValueError("the offsets do not rise")
    if any(not isinstance(pair, (tuple, list)) or len(pair) != 2 for pair in readings):
        raise ValueError(f"{bit} readings are not pairs: {readings}")
    values = [value for pair in readings for value in pair]
    if any(not vdd * 0.1 > value > -vdd * 0.1 and not vdd * 1.1 > value > vdd * 0.9 for value in values):
        raise ValueError(f"{bit} or the other window bit is not at a logic level: {readings}")
    if any(other > vdd / 2 for _, other in readings):
        raise ValueError(f"the other window bit reads 1 on the {bit} side: {readings}")
    high = [value > vdd / 2 for value, _ in readings]
    span = f"{offsets_s[0] * 1e12:.0f} to {offsets_s[-1] * 1e12:.0f} ps"
    if not any(high):
        raise ValueError(f"{bit} does not turn on within {span}")
    first = high.index(True)
    if not all(high[first:]):
        raise ValueError(f"{bit} turns on at {offsets_s[first] * 1e12:.0f} ps and off again")
    if first == 0:
        raise ValueError(f"{bit} is already on at {offsets_s[0] * 1e12:.0f} ps")
    return offsets_s[first - 1], offsets_s[first]
