"""Offset and trim figures of the PWC level from one seed's runs: its frames, its comparator search and its trim
DAC sweep."""

import dataclasses
import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODES = range(-128, 128)

# Slot widths (a, b in ps) and trim code of each frame: equal widths, then a wider by 10 ps and b narrower by
# 10 ps, then equal widths at the calibration code. The reset leaves about 0.9% of a frame's vb - va in the next,
# so the frame before the calibration keeps its difference small.
FRAMES = ((500, 500, 0), (510, 490, 0), (500, 500, 127))
WIDTH_APART_S = 20e-12
CALIBRATION_CODE = 127


@dataclasses.dataclass
class Seed:
    slope: float  # V/s of width difference
    integrator: float  # s, positive when a looks wider
    comparator: float  # s, positive when a looks wider
    trim: np.ndarray  # s of width added to b, every code from -128 to 127

    @property
    def offset(self):
        return self.integrator + self.comparator

    @property
    def steps(self):
        return np.diff(self.trim)

    @property
    def low(self):
        return float(self.trim[0])

    @property
    def high(self):
        return float(self.trim[-1])

    def worst_step(self):
        """The smallest step and the code it starts from."""
        index = int(np.argmin(self.steps))
        return float(self.steps[index]), CODES[index]

    def largest_step(self):
        index = int(np.argmax(self.steps))
        return float(self.steps[index]), CODES[index]


def read_threshold(log, vdd):
    """The comparator's threshold in inp - inn (volts) from its bisection.

    Each trial prints `trial <inp - inn> <dec>`. The first two are the ends of the bracket and must decide low
    and high at logic levels. Every later trial must sit in the middle of the bracket that the earlier ones
    leave, and the answer is the middle of the last bracket.
    """
    trials = []
    for line in log.splitlines():
        if line.startswith("trial"):
            found = re.fullmatch(rf"trial\s+({NUMBER})\s+({NUMBER})\s*", line)
            if not found:
                raise ValueError(f"comparator search: unreadable line {line!r}")
            trials.append((float(found[1]), float(found[2])))
    if len(trials) < 3:
        raise ValueError(f"comparator search: {len(trials)} trials")
    if not all(math.isfinite(value) for trial in trials for value in trial):
        raise ValueError("comparator search: a trial is not a number")

    (low, low_dec), (high, high_dec) = trials[:2]
    if not low < high:
        raise ValueError("comparator search: the bracket is empty")
    if not (low_dec < 0.1 * vdd and high_dec > 0.9 * vdd):
        raise ValueError(f"comparator search: dec is {low_dec:.3g} V at {low * 1e3:.1f} mV and {high_dec:.3g} V "
                         f"at {high * 1e3:.1f} mV, not 0 and 1")
    for difference, dec in trials[2:]:
        middle = (low + high) / 2
        # ngspice prints six digits, far finer than the last bracket
        if abs(difference - middle) > 1e-3 * (high - low):
            raise ValueError(f"comparator search: trial at {difference:.6g} V, not in the middle of the bracket")
        if dec > vdd / 2:
            high = difference
        else:
            low = difference
    return (low + high) / 2


def read_currents(log):
    """The currents sunk by the trim DAC's a and b outputs at every code, each printed after its own marker.

    A code whose operating point failed prints nothing after its marker, because each point starts from an empty
    plot, and is refused, as is the transient operating point: it returns wherever its run ends.
    """
    if re.search(r"(?m)^Note: Transient op started", log):
        raise ValueError("trim sweep: an operating point fell back to the transient operating point")
    values = {}
    for found in re.finditer(r"(?ms)^point (-?\d+)\n(.*?)(?=^point |\Z)", log):
        code = int(found[1])
        currents = []
        for side in "ab":
            value = re.search(rf"(?m)^i\(v{side}\)\s*=\s*({NUMBER})\s*$", found[2])
            if value is None:
                raise ValueError(f"trim sweep: no current on {side} at code {code}")
            currents.append(-float(value[1]))
        if code in values:
            raise ValueError(f"trim sweep: code {code} printed twice")
        values[code] = currents
    missing = [code for code in CODES if code not in values]
    if missing:
        raise ValueError(f"trim sweep: no operating point at codes {missing[:8]}")
    if len(values) != len(CODES):
        raise ValueError(f"trim sweep: {len(values)} codes instead of {len(CODES)}")
    sunk = np.array([values[code] for code in CODES])
    if not np.all(np.isfinite(sunk)):
        raise ValueError("trim sweep: a current is not a number")
    return sunk


def seed_figures(levels, threshold, sunk):
    """Slope, offset and trim curve of one seed.

    levels holds va and vb just before the strobe of each frame of FRAMES (va0, vb0, va1 and so on); threshold
    is the comparator's own threshold in inp - inn, where inp is vb; sunk holds the DAC's currents on a and b
    at every code. The DAC currents give the shape of the trim curve, and the calibration frame scales it.
    """
    names = [f"{side}{frame}" for frame in range(len(FRAMES)) for side in ("va", "vb")]
    missing = [name for name in names if name not in levels]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    if not all(math.isfinite(levels[name]) for name in names) or not math.isfinite(threshold):
        raise ValueError("a level or the threshold is not a number")
    sunk = np.asarray(sunk, dtype=float)
    if sunk.shape != (len(CODES), 2):
        raise ValueError(f"trim sweep holds {sunk.shape} currents, not {len(CODES)} codes of two")

    equal = levels["vb0"] - levels["va0"]
    apart = levels["vb1"] - levels["va1"]
    trimmed = levels["vb2"] - levels["va2"]
    slope = (apart - equal) / WIDTH_APART_S
    if not slope > 0:
        raise ValueError(f"vb - va does not rise with the width of a ({slope:.3g} V/s)")

    # a higher code sinks more on b, so b falls further and looks wider
    difference = sunk[:, 1] - sunk[:, 0]
    zero = difference[CODES.index(0)]
    span = difference[CODES.index(CALIBRATION_CODE)] - zero
    calibration = (equal - trimmed) / slope
    if not (span > 0 and calibration > 0):
        raise ValueError(f"code {CALIBRATION_CODE} does not make b look wider ({calibration * 1e12:.3g} ps, "
                         f"{span * 1e9:.3g} nA more on b)")
    return Seed(slope=slope, integrator=equal / slope, comparator=-threshold / slope,
                trim=calibration / span * (difference - zero))


def summary(nominal, seeds):
    """The bench's figures from the nominal run and the seeds."""
    if len(seeds) < 2:
        raise ValueError(f"{len(seeds)} seeds are too few for a sigma")
    offsets = np.array([seed.offset for seed in seeds])
    sigma = float(np.std(offsets, ddof=1))
    if not sigma > 0:
        raise ValueError("the offsets do not spread")
    step = (nominal.high - nominal.low) / (len(CODES) - 1)
    if not step > 0:
        raise ValueError("the nominal trim does not rise with the code")
    worst = max(offsets, key=abs)
    reach = min(min(seed.high, -seed.low) for seed in seeds)
    return {
        "offset_sigma_ps": sigma * 1e12,
        "offset_mean_ps": float(offsets.mean()) * 1e12,
        "offset_worst_ps": float(worst) * 1e12,
        "trim_step_ps": step * 1e12,
        "trim_step_largest_ps": max(seed.largest_step()[0] for seed in seeds) * 1e12,
        "trim_worst_step_codes": min(seed.worst_step()[0] for seed in seeds) / step,
        "trim_reach_sigma": reach / sigma,
    }
