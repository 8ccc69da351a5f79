import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common  # noqa: E402
import loop  # noqa: E402
import corner  # noqa: E402
import model  # noqa: E402
import pwc_slots  # noqa: E402

CASES = ROOT / "tests" / "cases"


def level(bits):
    return (CASES / f"pwc_level_trim{bits}.sp").read_text()


@pytest.mark.parametrize("bits", [7, 8])
def test_pwc_level_gives_its_trim_width(bits):
    header, trims = corner.pwc_level(level(bits))
    assert corner.trim_bits(level(bits)) == bits
    assert trims == [f"trim[{bit}]" for bit in range(bits - 1, -1, -1)]
    # the counter is gone and the wrapped port list is one line
    assert header.splitlines()[0].endswith(" ".join(trims) + " dec")
    assert "xcounter" not in header.lower() and "\n+" not in header


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("trim[3] trim[2]", "trim[2] trim[3]", 1),
    lambda text: text.replace(" trim[5]", "", 1),
    lambda text: re.sub(r" trim\[\d\]", "", text, count=8),
    lambda text: text.replace("Xcounter", "* Xcounter"),
    lambda text: text.replace(".subckt pwc ", ".subckt pwc_other "),
    lambda text: "",
])
def test_pwc_level_rejects_garbled_trim_ports(edit):
    with pytest.raises(common.SimulationFailed):
        corner.pwc_level(edit(level(8)))


def test_reach_is_seven_eighths_of_the_positive_codes():
    assert model.trim_reach_codes(7) == 56
    assert model.trim_reach_codes(8) == 112
    assert model.trim_reach_codes(9) == 224


def high_frames(source):
    """Frames (of 4 ns) in which a trim bit's PWL sits high, read back from its points."""
    points = source.split("PWL(")[1].rstrip(")").split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    levels = [value != "0" for value in points[1::2]]
    return [k for k in range(len(corner.PWC_FRAMES))
            if [level for time, level in zip(times, levels) if time <= 4 * k + 1][-1]]


@pytest.mark.parametrize("bits", [7, 8])
def test_trim_sources_step_through_the_codes_in_twos_complement(bits):
    sources, drivers, nets = pwc_slots.trim_sources(corner.PWC_FRAMES, bits, buffered=True)
    assert nets == [f"trim{bit}" for bit in range(bits - 1, -1, -1)]
    assert drivers == [f"xdt{bit} src_t{bit} trim{bit} vdd 0 drive" for bit in range(bits - 1, -1, -1)]
    assert len(sources) == bits
    for bit, source in zip(range(bits - 1, -1, -1), sources):
        expected = [k for k, (_, _, code) in enumerate(corner.PWC_FRAMES) if (code % 2 ** bits) >> bit & 1]
        assert high_frames(source) == expected
    # code -16 sets every bit from 4 up, the sign bit included, and +16 only bit 4
    minus = corner.PWC_FRAMES.index((500, 500, -16))
    plus = corner.PWC_FRAMES.index((500, 500, 16))
    assert [minus in high_frames(source) for source in sources] == [True] * (bits - 4) + [False] * 4
    assert [plus in high_frames(source) for source in sources] == [False] * (bits - 5) + [True] + [False] * 4


def rtl_trim_width():
    found = re.search(r"parameter int TRIM_WIDTH = (\d+)", (ROOT / "rtl" / "datum_inject_logic.sv").read_text())
    assert found, "rtl/datum_inject_logic.sv has no TRIM_WIDTH parameter"
    return int(found[1])


@pytest.mark.parametrize("path, pattern", [
    ("model/datum_inject_model.sv", r"parameter int TRIM_WIDTH = (\d+)"),
    ("model/pwc_model.sv", r"parameter int TRIM_WIDTH = (\d+)"),
    ("tests/rtl/tb_logic.sv", r"localparam int TRIM_WIDTH = (\d+)"),
    ("bench/logic.py", r"(?m)^TRIM_WIDTH = (\d+)"),
])
def test_model_and_benches_follow_the_logic_trim_width(path, pattern):
    found = re.search(pattern, (ROOT / path).read_text())
    assert found, f"{path} states no trim width"
    assert int(found[1]) == rtl_trim_width()


def test_top_deck_carries_the_logic_trim_width():
    text = (ROOT / "spice" / "datum_inject_analog.sp").read_text()
    top = re.search(r"(?ms)^\.subckt datum_inject_analog (.*?)^\*", text)[1].replace("+", " ").split()
    pwc = re.search(r"(?m)^xpwc .*$", text)[0].split()
    width = rtl_trim_width()
    assert loop.TRIM_BITS == width
    assert [port for port in top if port.startswith("trim[")] == [f"trim[{bit}]" for bit in range(width - 1, -1, -1)]
    assert [node for node in pwc if node.startswith("trim[")] == [f"trim[{bit}]" for bit in range(width - 1, -1, -1)]
    instance = loop.TOP.format(vdd=0.7, top="datum_inject_analog",
                               trims=" ".join(f"trim{bit}" for bit in range(width - 1, -1, -1)))
    nodes = " ".join(instance.splitlines()[:3]).replace("+", " ").split()[1:-1]
    assert len(nodes) == len(top)
    assert [node for node in nodes if node.startswith("trim")] == [f"trim{bit}" for bit in range(width - 1, -1, -1)]


def test_logic_bridges_carry_every_trim_bit():
    width = rtl_trim_width()
    text = loop.logic_block(SimpleNamespace(vdd=0.7), {"band": 10, "fine": 100, "trim": -5}, release=1e-9)
    cosim = re.search(r"(?m)^a_logic \[(.*?)\] \[(.*?)\] logic$", text)
    inputs, outputs = cosim[1].split(), cosim[2].split()
    # 65 input bits and 62 output bits besides the trim
    assert len(inputs) == 66 + width and len(outputs) == 62 + width
    assert [name for name in outputs if name.startswith("q_trim")] == [f"q_trim{bit}"
                                                                        for bit in range(width - 1, -1, -1)]
    # -5 in two's complement: every bit high but bit 2
    for bit in range(width):
        source = re.search(rf"(?m)^vl_preset_trim{bit} .*$", text)[0]
        assert ("PWL" in source) == (bit != 2)


def test_trim_sources_behind_resistors():
    _, joins, _ = pwc_slots.trim_sources([(500, 500, -1)], 8, buffered=False)
    assert joins == [f"rt{bit} src_t{bit} trim{bit} 1k" for bit in range(7, -1, -1)]

