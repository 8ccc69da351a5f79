#!/usr/bin/env python3
"""Fine and band DAC over threshold mismatch: DC current of every code into vring for each seed."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

sys.path.insert(0, str(common.ROOT / "scripts"))
import measure  # noqa: E402

# Every transistor of the bias and both DACs gets its own threshold offset through BSIM-CMG's
# instance parameter DELVTRAND, drawn with a 10 mV sigma from a fixed seed.
SEEDS = range(1, 17)
SIGMA_V = 0.010
# The bias and fine DAC come first, so their draws are the same as before the band DAC joined.
CELLS = ("dco_bias", "dco_fine_dac", "dco_band_dac")
WIDTHS = {"fine": 8, "band": 5}
FINE_CODES = 2 ** WIDTHS["fine"]
BAND_CODES = 2 ** WIDTHS["band"]
# vring near the 4 GHz code, where the fine DAC works
VRING_FRACTION = 0.57
BIAS_NODES = ("drive", "vbias", "xbias.gate_n", "xbias.sense")


def leaves(netlist):
    """The text of the bias and both DAC subcircuits."""
    blocks = []
    for cell in CELLS:
        found = re.search(rf"(?msi)^\.subckt {cell} .*?^\.ends", netlist)
        if not found:
            raise common.SimulationFailed(f"the netlist holds no {cell}")
        blocks.append(found[0])
    return blocks


def with_mismatch(blocks, seed):
    """The subcircuits with a drawn DELVTRAND on every transistor line."""
    draw = np.random.default_rng(seed)
    lines, devices = [], 0
    for block in blocks:
        for line in block.splitlines():
            if line[:1].upper() == "N" and re.search(r"\s[np]mos_\w+\s", line):
                line = f"{line} delvtrand={draw.normal(0.0, SIGMA_V):.6g}"
                devices += 1
            lines.append(line)
    if devices == 0:
        raise common.SimulationFailed("no transistor found in the bias and the DACs")
    return "\n".join(lines), devices


def circuit(ctx, cells, vring, sweep=None):
    """The bias with the swept DAC, or with no DAC when sweep is None."""
    lines = [f".include {ctx.header}", cells,
             "* At the default reltol the operating point's error is about half an LSB on the standing current.",
             ".options rshunt=1e9 reltol=1e-6 abstol=1e-15 vntol=1e-9",
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 vbias drive dco_bias"]
    if sweep == "fine":
        bits = " ".join(f"fine{bit}" for bit in reversed(range(8)))
        lines.append(f"xfine vdd 0 drive {bits} fine_out dco_fine_dac")
    elif sweep == "band":
        bits = " ".join(f"band{bit}" for bit in reversed(range(5)))
        lines.append(f"xband vdd vbias {bits} band_out dco_band_dac")
    if sweep is not None:
        lines.append(f"v{sweep}_out {sweep}_out 0 {vring:.4f}")
        lines += [f"v{sweep}{bit} {sweep}{bit} 0 0" for bit in range(WIDTHS[sweep])]
    return "\n".join(lines) + "\n"


def bias_deck(ctx, cells, vring):
    return f"""bias levels for the DAC sweeps
{circuit(ctx, cells, vring)}
.control
op
print {" ".join(BIAS_NODES)}
.endc
.end
"""


def sweep_deck(ctx, cells, vring, bias, sweep):
    """Every code of one DAC, one operating point each."""
    steps = []
    for code in range(2 ** WIDTHS[sweep]):
        steps += [f"alter v{sweep}{bit} {ctx.vdd if (code >> bit) & 1 else 0}" for bit in range(WIDTHS[sweep])]
        steps += ["destroy all", f"echo point {sweep} {code}", "op", f"print v{sweep}_out#branch"]
    nodeset = " ".join(f"v({node})={level:.6f}" for node, level in bias.items())
    return f"""{sweep} DAC sweep with threshold mismatch
{circuit(ctx, cells, vring, sweep)}
* Start every code from the nominal bias levels. From an all-zero start the bias needs gmin stepping, and at
* ff, -40 C a few codes of some seeds end in NaN there.
.nodeset {nodeset}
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
        value = re.search(rf"(?m)^v{sweep}_out#branch\s*=\s*({common.NUMBER})\s*$", found[2])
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


def run_seed(ctx, cells, folder, name, vring, bias):
    currents = []
    for sweep in WIDTHS:
        log = common.ngspice(sweep_deck(ctx, cells, vring, bias, sweep), folder, f"{name}_{sweep}")
        try:
            currents.append(read_points(log, sweep, 2 ** WIDTHS[sweep]))
        except ValueError as error:
            raise common.SimulationFailed(f"{name}: {error}") from error
    return currents


def main():
    ctx = common.context(name="fine_dac")
    blocks = leaves(ctx.netlist.read_text())
    folder = ctx.folder / "fine_dac"
    vring = VRING_FRACTION * ctx.vdd
    nominal_cells = "\n".join(blocks)

    log = common.ngspice(bias_deck(ctx, nominal_cells, vring), folder, "bias")
    bias = {}
    for node in BIAS_NODES:
        found = re.search(rf"(?m)^{re.escape(node)}\s*=\s*({common.NUMBER})\s*$", log)
        if not found:
            raise common.SimulationFailed(f"bias: no level of {node}")
        bias[node] = float(found[1])

    fine, band = run_seed(ctx, nominal_cells, folder, "nominal", vring, bias)
    nominal_step, _ = measure.worst_step_lsb(fine)
    fine_range = fine[-1] - fine[0]
    unit = (band[-1] - band[0]) / (BAND_CODES - 1)
    nominal_overlap, _ = measure.band_overlap(band, fine_range)

    worst, seeds_monotonic, gains = None, 0, []
    smallest, largest, overlap, bands_monotonic = None, None, None, 0
    for seed in SEEDS:
        cells, devices = with_mismatch(blocks, seed)
        fine_seed, band_seed = run_seed(ctx, cells, folder, f"seed{seed:02d}", vring, bias)
        step, code = measure.worst_step_lsb(fine_seed)
        range_seed = fine_seed[-1] - fine_seed[0]
        gains.append(range_seed / fine_range)
        seeds_monotonic += step > 0
        worst = step if worst is None else min(worst, step)

        low, low_band, high, high_band = measure.band_steps(band_seed, unit)
        gap, gap_band = measure.band_overlap(band_seed, range_seed)
        bands_monotonic += low > 0
        smallest = low if smallest is None else min(smallest, low)
        largest = high if largest is None else max(largest, high)
        overlap = gap if overlap is None else min(overlap, gap)
        print(f"# seed {seed:2d}: {devices} devices, fine worst step {step:.3f} LSB at {code} to {code + 1}, "
              f"fine range {1e6 * range_seed:.2f} uA, band steps {low:.3f} ({low_band} to {low_band + 1}) "
              f"to {high:.3f} ({high_band} to {high_band + 1}) of a unit, worst overlap {100 * gap:.1f}% "
              f"({gap_band} to {gap_band + 1})", file=sys.stderr)

    figures = {
        "fine_lsb_na": 1e9 * fine_range / (FINE_CODES - 1),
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
        "band_worst_overlap_pct": 100.0 * overlap,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {common.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"fine_dac: {error}")
