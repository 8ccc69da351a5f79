#!/usr/bin/env python3
"""Fine DAC over threshold mismatch: DC sweep of every code for each seed."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

sys.path.insert(0, str(common.ROOT / "scripts"))
import measure  # noqa: E402

# Every transistor of the bias and the fine DAC gets its own threshold offset through BSIM-CMG's
# instance parameter DELVTRAND, drawn with a 10 mV sigma from a fixed seed.
SEEDS = range(1, 17)
SIGMA_V = 0.010
CELLS = ("dco_bias", "dco_fine_dac")
CODES = 256
# vring near the 4 GHz code, where the fine DAC works
VRING_FRACTION = 0.57


def leaves(netlist):
    """The text of the bias and fine DAC subcircuits."""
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
        raise common.SimulationFailed("no transistor found in the bias and fine DAC")
    return "\n".join(lines), devices


def deck(ctx, cells, vring):
    sweep = []
    for code in range(CODES):
        sweep += [f"alter vfine{bit} {ctx.vdd if (code >> bit) & 1 else 0}" for bit in range(8)]
        sweep += ["op", "print vring#branch"]
    sources = "\n".join(f"vfine{bit} fine{bit} 0 0" for bit in range(8))
    bits = " ".join(f"fine{bit}" for bit in reversed(range(8)))
    return f"""fine DAC sweep with threshold mismatch
.include {ctx.header}
{cells}
* At the default reltol the operating point's own error is about half an LSB on top of the standing current.
* gmin of 0.1 nS adds the same few pA to every code and lets more codes converge at ff, -40 C.
.options rshunt=1e9 gmin=1e-10 reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd vdd 0 {{vdd}}
xbias vdd 0 vbias drive dco_bias
xfine vdd 0 drive {bits} out dco_fine_dac
vring out 0 {vring:.4f}
{sources}
.control
{chr(10).join(sweep)}
.endc
.end
"""


def sweep(ctx, cells, folder, name):
    log = common.ngspice(deck(ctx, cells, VRING_FRACTION * ctx.vdd), folder, name)
    values = [float(value) for value in re.findall(rf"(?m)^vring#branch\s*=\s*({common.NUMBER})", log)]
    if len(values) != CODES:
        raise common.SimulationFailed(f"{name}: {len(values)} operating points instead of {CODES}")
    return np.array(values)


def main():
    ctx = common.context(name="fine_dac")
    blocks = leaves(ctx.netlist.read_text())
    folder = ctx.folder / "fine_dac"

    nominal = sweep(ctx, "\n".join(blocks), folder, "nominal")
    nominal_step, _ = measure.worst_step_lsb(nominal)

    worst, seeds_monotonic, gains = None, 0, []
    for seed in SEEDS:
        cells, devices = with_mismatch(blocks, seed)
        currents = sweep(ctx, cells, folder, f"seed{seed:02d}")
        step, code = measure.worst_step_lsb(currents)
        gains.append((currents[-1] - currents[0]) / (nominal[-1] - nominal[0]))
        print(f"# seed {seed:2d}: {devices} devices, worst step {step:.3f} LSB at code {code} to {code + 1}, "
              f"range {1e6 * (currents[-1] - currents[0]):.2f} uA", file=sys.stderr)
        seeds_monotonic += step > 0
        worst = step if worst is None else min(worst, step)

    figures = {
        "fine_lsb_na": 1e9 * (nominal[-1] - nominal[0]) / (CODES - 1),
        "fine_nominal_worst_step_lsb": nominal_step,
        "fine_worst_step_lsb": worst,
        "fine_monotonic_seeds": seeds_monotonic,
        "fine_range_spread_pct": 100.0 * (max(gains) - min(gains)) / 2,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {common.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"fine_dac: {error}")
