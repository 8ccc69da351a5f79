"""The specification's mismatch as the benches draw it: a 10 mV sigma threshold offset on every transistor instance.

Every transistor line of the named leaves gets BSIM-CMG's instance parameter DELVTRAND, drawn from a fixed seed. A
multi-fin instance is one transistor and gets one draw, so only units drawn as separate instances average.
"""

import re

import numpy as np

import common

SEEDS = range(1, 17)
SIGMA_V = 0.010


def leaves(netlist, cells):
    """The text of each named subcircuit of a netlist, in the order given."""
    blocks = []
    for cell in cells:
        found = re.search(rf"(?msi)^\.subckt {cell} .*?^\.ends", netlist)
        if not found:
            raise common.SimulationFailed(f"the netlist holds no {cell}")
        blocks.append(found[0])
    return blocks


def with_mismatch(blocks, seed):
    """The subcircuits with a drawn DELVTRAND on every transistor line, and how many were drawn; seed None leaves
    them nominal."""
    if seed is None:
        return list(blocks), 0
    draw = np.random.default_rng(seed)
    drawn, devices = [], 0
    for block in blocks:
        lines = []
        for line in block.splitlines():
            if line[:1].upper() == "N" and re.search(r"\s[np]mos_\w+\s", line):
                line = f"{line} delvtrand={draw.normal(0.0, SIGMA_V):.6g}"
                devices += 1
            lines.append(line)
        drawn.append("\n".join(lines))
    if devices == 0:
        raise common.SimulationFailed("no transistor found in the leaves")
    return drawn, devices
