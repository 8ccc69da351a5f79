import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common  # noqa: E402
import loop  # noqa: E402


def test_snapshot_keeps_the_shared_blocks_and_fb_clk():
    names = ["time", "v(xdut.p1)", "v(xdut.xdco.vbias)", "v(fb_clk)", "v(band3)", "i(vdd)",
             "v(n.xdut.xdco.xring.n1#di)", "v(xdut.xcounter_input.out)", "v(ref_in)"]
    row = [7e-9, 0.12, 0.396, 0.7, 0.7, -1e-4, 0.11, 0.3, 0.0]
    state = loop.snapshot(names, row)
    assert state == {"xdut.p1": 0.12, "xdut.xdco.vbias": 0.396, "fb_clk": 0.7}


def test_snapshot_without_the_dco_fails():
    with pytest.raises(common.SimulationFailed):
        loop.snapshot(["time", "v(xdut.p1)", "v(fb_clk)"], [0.0, 0.1, 0.7])


def test_initial_conditions_keep_every_node_and_value():
    values = {f"xdut.n{k}": k / 100 for k in range(40)}
    lines = common.initial_conditions(values).splitlines()
    assert len(lines) == 3 and all(line.startswith(".ic ") for line in lines)
    items = " ".join(line[4:] for line in lines).split()
    assert items[0] == "v(xdut.n0)=0" and items[39] == "v(xdut.n39)=0.39"
    assert len(items) == 40
