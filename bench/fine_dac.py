#!/usr/bin/env python3
"""Band and fine DAC over threshold mismatch: DC current of every code into vring for each seed."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import dco  # noqa: E402
import mismatch  # noqa: E402

sys.path.insert(0, str(common.ROOT / "scripts"))
import measure  # noqa: E402

# Every transistor instance of the bias and both DACs, as drawn, gets its own threshold offset
# (bench/mismatch.py); the units that the design averages are drawn as separate instances.
CELLS = ("dco_bias", "dco_fine_dac", "dco_band_dac")
FINE_CODES = 256
BAND_CODES = 32
FINE_TOP = FINE_CODES - 1
# the fine sweep runs in a middle band
FINE_BAND = 16
# vring near the 4 GHz code
VRING_FRACTION = 0.57
# a fine step outside these shares of the mean step is solved again
SUSPECT_STEP = (0.5, 1.5)

# Each seed's bottom and top code are read as frequencies on the nominal tuning curve, through the power law of
# the two nominal codes at each end.
TARGETS_HZ = (3.5e9, 4.5e9)
BOTTOM_CODES = ((0, 0), (1, 0))
TOP_CODES = ((BAND_CODES - 2, FINE_TOP), (BAND_CODES - 1, FINE_TOP))


def circuit(ctx, cells, vring):
    bits = " ".join(f"band{bit}" for bit in reversed(range(5)))
    fine = " ".join(f"fine{bit}" for bit in reversed(range(8)))
    lines = [f".include {ctx.header}", cells,
             "* At the default reltol the operating point's error is about half an LSB on the standing current.",
             ".options rshunt=1e9 reltol=1e-6 abstol=1e-15 vntol=1e-9",
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 vbias drive dco_bias",
             f"xband 0 {bits} legs dco_band_dac",
             f"xfine vdd 0 drive {fine} legs vring dco_fine_dac",
             f"vout vring 0 {vring:.4f}"]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(5)]
    lines += [f"vfine{bit} fine{bit} 0 0" for bit in range(8)]
    return "\n".join(lines) + "\n"


def codes():
    """The fine sweep in a middle band, then every band at both fine ends."""
    fine = [(FINE_BAND, code) for code in range(FINE_CODES)]
    bands = [(band, end) for end in (0, FINE_TOP) for band in range(BAND_CODES)]
    return fine + bands


def sweep_deck(ctx, cells, vring, points, careful=False):
    """One operating point a code, each from an empty plot and an all-zero start, by gmin stepping alone when
    careful."""
    steps = []
    for index, (band, fine) in enumerate(points):
        steps += [f"alter vband{bit} {ctx.vdd if (band >> bit) & 1 else 0}" for bit in range(5)]
        steps += [f"alter vfine{bit} {ctx.vdd if (fine >> bit) & 1 else 0}" for bit in range(8)]
        steps += ["destroy all", f"echo point dac {index}", "op", "print vout#branch"]
    careful = ".options noopiter" if careful else ""
    return f"""band and fine DAC sweep with threshold mismatch
{circuit(ctx, cells, vring)}
{careful}
.control
{chr(10).join(steps)}
.endc
.end
"""


def read_points(log, sweep, count):
    """The current of every code of one sweep, each printed after its own marker.

    A code whose operating point failed prints nothing after its marker, because every point starts from an
    empty plot, and is refused. The transient operating point is refused too: it returns wherever its fixed
    run time ends, settled or not.
    """
    if re.search(r"(?m)^Note: Transient op started", log):
        raise ValueError(f"{sweep}: an operating point fell back to the transient operating point")
    values = {}
    for found in re.finditer(rf"(?ms)^point {sweep} (\d+)\n(.*?)(?=^point |\Z)", log):
        value = re.search(rf"(?m)^vout#branch\s*=\s*({common.NUMBER})\s*$", found[2])
        code = int(found[1])
        if value is None:
            raise ValueError(f"{sweep}: no operating point at code {code}")
        if code in values:
            raise ValueError(f"{sweep}: code {code} printed twice")
        values[code] = float(value[1])
    missing = [code for code in range(count) if code not in values]
    if missing:
        raise ValueError(f"{sweep}: no operating point at codes {missing[:8]}")
    if len(values) != count:
        raise ValueError(f"{sweep}: {len(values)} codes instead of {count}")
    return np.array([values[code] for code in range(count)])


def run_seed(ctx, cells, folder, name, vring):
    """Fine sweep, band currents at fine 0 and at fine 255, bottom and top code.

    Every code is solved from an all-zero start, where Newton's method converges directly and about ten times
    faster than from the nominal levels as a .nodeset, which need gmin stepping at every code. A code that does
    not solve fails the bench.
    """
    points = codes()
    log = common.ngspice(sweep_deck(ctx, cells, vring, points), folder, name)
    try:
        currents = read_points(log, "dac", len(points))
    except ValueError as error:
        raise common.SimulationFailed(f"{name}: {error}") from error
    currents = checked(ctx, cells, folder, name, vring, points, currents)
    fine = currents[:FINE_CODES]
    low = currents[FINE_CODES:FINE_CODES + BAND_CODES]
    high = currents[FINE_CODES + BAND_CODES:]
    return {"fine": fine, "low": low, "high": high, "bottom": low[0], "top": high[-1]}


def suspect_codes(fine, low=SUSPECT_STEP[0], high=SUSPECT_STEP[1]):
    """Fine codes on either side of a step outside low to high mean steps."""
    steps = np.diff(fine) / ((fine[-1] - fine[0]) / (len(fine) - 1))
    codes = set()
    for code in np.flatnonzero((steps < low) | (steps > high)):
        codes.update((int(code), int(code) + 1))
    return sorted(codes)


def checked(ctx, cells, folder, name, vring, points, currents):
    """The sweep with every suspect fine code solved again by gmin stepping alone.

    Newton's method from an all-zero start now and then stops on a point where one device's internal drain node
    sits apart from its identical neighbours (an output unit 0.3% off its siblings at ff, -40 C, which made a
    step of -3.3 LSB), while gmin stepping reaches the point that its neighbours lie on.
    """
    again = suspect_codes(currents[:FINE_CODES])
    if not again:
        return currents
    subset = [points[index] for index in again]
    log = common.ngspice(sweep_deck(ctx, cells, vring, subset, careful=True), folder, f"{name}_again")
    try:
        values = read_points(log, "dac", len(subset))
    except ValueError as error:
        raise common.SimulationFailed(f"{name}, suspect codes solved again: {error}") from error
    currents = currents.copy()
    currents[again] = values
    print(f"# {name}: fine codes {again} solved again by gmin stepping", file=sys.stderr)
    return currents


def tuning_ends(ctx, nominal):
    """Two (current, frequency) points of the nominal tuning curve at each end of the range."""
    folder = ctx.folder / "ring"
    ends = []
    for pair in (BOTTOM_CODES, TOP_CODES):
        runs = common.concurrently(*(lambda code=code: dco.frequency(ctx, *code, folder) for code in pair))
        points = []
        for (band, fine), frequency in zip(pair, runs):
            current = nominal["low"][band] if fine == 0 else nominal["high"][band]
            points.append((current, frequency))
        ends.append(points)
    return ends


def main():
    ctx = common.context(name="fine_dac")
    netlist = ctx.netlist.read_text()
    blocks = mismatch.leaves(netlist, CELLS)
    folder = ctx.folder / "fine_dac"
    vring = VRING_FRACTION * ctx.vdd
    nominal_cells = "\n".join(blocks)

    nominal = run_seed(ctx, nominal_cells, folder, "nominal", vring)
    nominal_step, _ = measure.worst_step_lsb(nominal["fine"])
    fine_range = nominal["fine"][-1] - nominal["fine"][0]
    unit = (nominal["low"][-1] - nominal["low"][0]) / (BAND_CODES - 1)
    nominal_overlap, _ = measure.band_overlap(nominal["low"], nominal["high"])
    bottom_points, top_points = tuning_ends(ctx, nominal)

    worst, seeds_monotonic, gains = None, 0, []
    smallest, largest, overlap, bands_monotonic = None, None, None, 0
    bottoms, tops, bottom_hz, top_hz = [], [], [], []
    for seed in mismatch.SEEDS:
        drawn, devices = mismatch.with_mismatch(blocks, seed)
        cells = "\n".join(drawn)
        result = run_seed(ctx, cells, folder, f"seed{seed:02d}", vring)
        step, code = measure.worst_step_lsb(result["fine"])
        range_seed = result["fine"][-1] - result["fine"][0]
        gains.append(range_seed / fine_range)
        seeds_monotonic += step > 0
        worst = step if worst is None else min(worst, step)

        low, low_band, high, high_band = measure.band_steps(result["low"], unit)
        gap, gap_band = measure.band_overlap(result["low"], result["high"])
        bands_monotonic += low > 0
        smallest = low if smallest is None else min(smallest, low)
        largest = high if largest is None else max(largest, high)
        overlap = gap if overlap is None else min(overlap, gap)

        bottoms.append(result["bottom"] / nominal["bottom"])
        tops.append(result["top"] / nominal["top"])
        bottom_hz.append(measure.power_law_frequency(result["bottom"], bottom_points))
        top_hz.append(measure.power_law_frequency(result["top"], top_points))
        print(f"# seed {seed:2d}: {devices} devices, fine worst step {step:.3f} LSB at {code} to {code + 1}, "
              f"fine range {1e6 * range_seed:.2f} uA, band steps {low:.3f} ({low_band} to {low_band + 1}) "
              f"to {high:.3f} ({high_band} to {high_band + 1}) of a unit, worst overlap {100 * gap:.1f}% "
              f"({gap_band} to {gap_band + 1}), bottom code {1e6 * result['bottom']:.1f} uA "
              f"({bottom_hz[-1] / 1e9:.4f} GHz), top code {1e6 * result['top']:.1f} uA "
              f"({top_hz[-1] / 1e9:.4f} GHz)", file=sys.stderr)

    bottom_worst, top_worst = max(bottom_hz), min(top_hz)
    figures = {
        "fine_lsb_na": 1e9 * fine_range / FINE_TOP,
        "fine_nominal_worst_step_lsb": nominal_step,
        "fine_worst_step_lsb": worst,
        "fine_monotonic_seeds": seeds_monotonic,
        "fine_range_spread_pct": 100.0 * (max(gains) - min(gains)) / 2,
        "band_unit_ua": 1e6 * unit,
        "band_fine_range_units": fine_range / unit,
        "band_nominal_overlap_pct": 100.0 * nominal_overlap,
        "band_smallest_step_pct": 100.0 * smallest,
        "band_largest_step_pct": 100.0 * largest,
        "band_monotonic_seeds": bands_monotonic,
        "band_overlap_worst_pct": 100.0 * overlap,
        "bottom_current_low_pct": 100.0 * (min(bottoms) - 1),
        "bottom_current_high_pct": 100.0 * (max(bottoms) - 1),
        "top_current_low_pct": 100.0 * (min(tops) - 1),
        "top_current_high_pct": 100.0 * (max(tops) - 1),
        "nominal_bottom_ghz": bottom_points[0][1] / 1e9,
        "nominal_top_ghz": top_points[1][1] / 1e9,
        "range_bottom_worst_ghz": bottom_worst / 1e9,
        "range_top_worst_ghz": top_worst / 1e9,
        "range_margin_worst_mhz": min(TARGETS_HZ[0] - bottom_worst, top_worst - TARGETS_HZ[1]) / 1e6,
    }
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"fine_dac: {error}")
