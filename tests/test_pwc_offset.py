import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import mismatch  # noqa: E402
import pwc_offset  # noqa: E402
import pwc_offset_figures as figures  # noqa: E402

VDD = 0.7
CASES = ROOT / "tests" / "cases"
CODES = np.arange(-128, 128)
UNIT = 40e-9


def search_log(threshold, span=0.1, trials=14):
    """The trials of a bisection on a comparator that flips at threshold."""
    low, high = -span, span
    lines = [f"trial {low:.6g} 9.1e-05", f"trial {high:.6g} {VDD:.6g}"]
    for _ in range(trials - 2):
        middle = (low + high) / 2
        decision = middle > threshold
        lines.append(f"trial {middle:.6g} {VDD if decision else 9.1e-05:.6g}")
        high, low = (middle, low) if decision else (high, middle)
    return "\n".join(["Circuit: StrongARM threshold by bisection", *lines, ""])


def sweep_log(sunk, extra=""):
    lines = ["Circuit: trim DAC sweep, one operating point a code"]
    for code, (a, b) in zip(CODES, sunk):
        lines += [f"point {code}", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
        if a is not None:
            lines += [f"i(va) = {-a:.10e}", f"i(vb) = {-b:.10e}"]
    return "\n".join(lines) + "\n" + extra


def linear_dac(common=130):
    """A DAC that moves one unit from a to b each code, so b - a rises by two units a code."""
    return np.array([[common - code, common + code] for code in CODES], dtype=float) * UNIT


def levels(slope=0.5e9, integrator=2e-12, calibration=60e-12):
    """va and vb of the three frames for a level with the given slope (V/s), integrator offset and trim at the
    calibration code."""
    equal = integrator * slope
    return {"va0": 0.300, "vb0": 0.300 + equal,
            "va1": 0.275, "vb1": 0.275 + equal + figures.WIDTH_APART_S * slope,
            "va2": 0.300, "vb2": 0.300 + equal - calibration * slope}


def seed(offset_ps, low_ps=-100.0, high_ps=100.0, steps=None):
    """A seed with the given offset and a straight trim from low to high, or the given steps."""
    if steps is None:
        trim = np.linspace(low_ps, high_ps, len(CODES)) * 1e-12
    else:
        trim = np.concatenate(([0.0], np.cumsum(steps))) * 1e-12
        trim -= trim[128]
    return figures.Seed(slope=0.5e9, integrator=offset_ps * 1e-12, comparator=0.0, trim=trim)


# comparator search

@pytest.mark.parametrize("threshold", [3.2e-3, -11.7e-3, 0.0])
def test_threshold_is_found_to_the_last_bracket(threshold):
    assert figures.read_threshold(search_log(threshold), VDD) == pytest.approx(threshold, abs=0.05e-3)


def test_a_search_from_a_real_run_gives_its_threshold():
    log = (CASES / "pwc_comparator_search.log").read_text()
    assert figures.read_threshold(log, 0.665) == pytest.approx(-0.2197e-3, abs=0.001e-3)


def test_bracket_ends_must_decide_both_ways():
    log = search_log(3e-3).replace(f"trial {0.1:.6g} {VDD:.6g}", "trial 0.1 9.1e-05")
    with pytest.raises(ValueError, match="not 0 and 1"):
        figures.read_threshold(log, VDD)


def test_a_trial_off_the_bracket_is_refused():
    lines = search_log(3e-3).splitlines()
    lines[5] = "trial 0.0421 0.7"
    with pytest.raises(ValueError, match="middle"):
        figures.read_threshold("\n".join(lines), VDD)


@pytest.mark.parametrize("log", ["", "trial -0.1 9e-05\ntrial 0.1 0.7\n", search_log(1e-3).replace("0.7", "nan"),
                                 search_log(1e-3).replace("trial 0.05", "trial 0.05 x")])
def test_missing_or_garbled_searches_are_refused(log):
    with pytest.raises(ValueError):
        figures.read_threshold(log, VDD)


# DAC sweep

def test_currents_are_read_in_code_order_as_sunk_currents():
    sunk = figures.read_currents(sweep_log(linear_dac()))
    assert sunk.shape == (256, 2)
    assert sunk[0] == pytest.approx([258 * UNIT, 2 * UNIT])
    assert sunk[-1] == pytest.approx([3 * UNIT, 257 * UNIT])


def test_a_failed_operating_point_is_refused():
    rows = [tuple(row) for row in linear_dac()]
    rows[40] = (None, None)
    with pytest.raises(ValueError, match="code -88"):
        figures.read_currents(sweep_log(rows))


def test_a_transient_operating_point_is_refused():
    with pytest.raises(ValueError, match="transient"):
        figures.read_currents(sweep_log(linear_dac(), "Note: Transient op started\n"))


@pytest.mark.parametrize("log", [
    sweep_log(linear_dac()[:200]),
    sweep_log(linear_dac()).replace("point 5\n", "point 4\n"),
    sweep_log(linear_dac()).replace(f"i(vb) = {-linear_dac()[7][1]:.10e}", "i(vb) = nan"),
    "",
])
def test_missing_or_garbled_sweeps_are_refused(log):
    with pytest.raises(ValueError):
        figures.read_currents(log)


# one seed

def test_slope_offset_and_trim_of_a_known_level():
    result = figures.seed_figures(levels(), threshold=3e-3, sunk=linear_dac())
    assert result.slope == pytest.approx(0.5e9)
    assert result.integrator == pytest.approx(2e-12)
    # inp is vb, so a comparator that needs vb 3 mV above va makes a look narrower by 6 ps
    assert result.comparator == pytest.approx(-6e-12)
    assert result.offset == pytest.approx(-4e-12)
    assert result.trim[CODES == 127][0] == pytest.approx(60e-12)
    assert result.trim[CODES == 0][0] == pytest.approx(0.0)
    assert result.low == pytest.approx(-60e-12 * 128 / 127)
    assert result.steps == pytest.approx(np.full(255, 60e-12 / 127))


def test_a_wider_b_at_equal_widths_gives_a_negative_offset():
    result = figures.seed_figures(levels(integrator=-3e-12), threshold=0.0, sunk=linear_dac())
    assert result.offset == pytest.approx(-3e-12)


def dac_with_steps(steps_in_units):
    """A DAC whose b - a rises by the given steps (in units), a and b sharing 260 units."""
    difference = np.concatenate(([0.0], np.cumsum(steps_in_units)))
    difference -= difference[128]
    return np.column_stack(((260 - difference) / 2, (260 + difference) / 2)) * UNIT


@pytest.mark.parametrize("narrow, wide", [(19, 200), (200, 19)])
def test_the_worst_and_largest_steps_are_found_either_way_round(narrow, wide):
    steps = np.full(255, 2.0)
    steps[narrow], steps[wide] = 0.5, 3.0
    result = figures.seed_figures(levels(), 0.0, dac_with_steps(steps))
    unit = result.steps[0] / 2
    assert result.worst_step() == (pytest.approx(0.5 * unit), narrow - 128)
    assert result.largest_step() == (pytest.approx(3.0 * unit), wide - 128)


def test_a_step_back_is_a_negative_step():
    sunk = linear_dac()
    sunk[129:, 1] -= 3 * UNIT
    step, code = figures.seed_figures(levels(), 0.0, sunk).worst_step()
    assert code == 0
    assert step < 0


@pytest.mark.parametrize("change", [
    lambda values, sunk: values.pop("vb2"),
    lambda values, sunk: values.update(va1=float("nan")),
    lambda values, sunk: values.update(vb1=values["va1"] - 0.01),
    lambda values, sunk: values.update(vb2=values["vb0"] + 0.01),
    lambda values, sunk: sunk.__setitem__(slice(None), sunk[::-1]),
])
def test_a_level_that_cannot_be_read_is_refused(change):
    values, sunk = levels(), linear_dac()
    change(values, sunk)
    with pytest.raises(ValueError):
        figures.seed_figures(values, 0.0, sunk)


def test_a_short_sweep_is_refused():
    with pytest.raises(ValueError):
        figures.seed_figures(levels(), 0.0, linear_dac()[:100])


# the bench's figures

def test_figures_of_a_known_set_of_seeds():
    nominal = seed(0.0, -102.0, 102.0)
    seeds = [seed(offset) for offset in (-10.0, 0.0, 10.0, 20.0)]
    result = figures.summary(nominal, seeds)
    assert result["offset_sigma_ps"] == pytest.approx(np.std([-10, 0, 10, 20], ddof=1))
    assert result["offset_mean_ps"] == pytest.approx(5.0)
    assert result["offset_worst_ps"] == pytest.approx(20.0)
    assert result["trim_step_ps"] == pytest.approx(0.8)
    assert result["trim_step_largest_ps"] == pytest.approx(200 / 255)
    assert result["trim_worst_step_codes"] == pytest.approx(200 / 255 / 0.8)
    assert result["trim_reach_sigma"] == pytest.approx(100 / np.std([-10, 0, 10, 20], ddof=1))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_offset_keeps_its_sign_in_either_order(order):
    seeds = [seed(offset) for offset in (3.0, -25.0, 12.0)][::order]
    assert figures.summary(seed(0.0), seeds)["offset_worst_ps"] == pytest.approx(-25.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_reach_is_the_shortest_side_of_any_seed(order):
    seeds = [seed(-8.0, -90.0, 110.0), seed(8.0, -120.0, 70.0), seed(0.0)][::order]
    sigma = np.std([-8.0, 8.0, 0.0], ddof=1)
    assert figures.summary(seed(0.0), seeds)["trim_reach_sigma"] == pytest.approx(70.0 / sigma)


@pytest.mark.parametrize("order", [1, -1])
def test_the_step_extremes_come_from_any_seed(order):
    even = np.full(255, 0.8)
    narrow, wide = even.copy(), even.copy()
    narrow[40] = 0.2
    wide[200] = 1.3
    seeds = [seed(-5.0, steps=narrow), seed(5.0, steps=wide)][::order]
    result = figures.summary(seed(0.0, -102.0, 102.0), seeds)
    assert result["trim_step_largest_ps"] == pytest.approx(1.3)
    assert result["trim_worst_step_codes"] == pytest.approx(0.25)


def test_too_few_or_identical_seeds_are_refused():
    with pytest.raises(ValueError):
        figures.summary(seed(0.0), [seed(3.0)])
    with pytest.raises(ValueError):
        figures.summary(seed(0.0), [seed(3.0), seed(3.0)])


# the bench's own plumbing

NETLIST = """.subckt pwc_integrators vdd vss en_a en_b reset itrim_a itrim_b va vb
N1 x en_a vdd vdd pmos_lvt l=20n nfin=2
R1 vdd nbias 41k
.ends
.subckt trim_dac vdd vss t7 t6 t5 t4 t3 t2 t1 t0 itrim_a itrim_b
N2 y t0 vss vss nmos_lvt l=20n nfin=1
.ends
.subckt strongarm vdd vss clk inp inn dec
N3 z inp tail vdd pmos_lvt l=20n nfin=2
N4 w inn tail vdd pmos_lvt l=20n nfin=2
.ends
"""


def test_every_transistor_gets_one_draw_and_nothing_else_does():
    blocks = mismatch.leaves(NETLIST, pwc_offset.CELLS)
    drawn, devices = mismatch.with_mismatch(blocks, 5)
    assert devices == 4
    lines = "\n".join(drawn).splitlines()
    assert sum("delvtrand=" in line for line in lines) == 4
    assert not any("delvtrand" in line for line in lines if line.startswith("R"))
    assert mismatch.with_mismatch(blocks, 5) == (drawn, devices)
    assert mismatch.with_mismatch(blocks, 6)[0] != drawn
    assert mismatch.with_mismatch(blocks, None) == (blocks, 0)


def test_a_netlist_without_a_leaf_fails():
    with pytest.raises(pwc_offset.common.SimulationFailed, match="strongarm"):
        mismatch.leaves(NETLIST.split(".subckt strongarm")[0], pwc_offset.CELLS)


def test_the_level_keeps_eight_trim_bits_and_drops_the_counter():
    level, _ = pwc_offset.pwc_level()
    header = level.splitlines()[0].split()
    assert header[:8] == [".subckt", "pwc_slots", "vdd", "vss", "en_a", "en_b", "strobe", "reset"]
    assert header[8:16] == [f"trim[{bit}]" for bit in range(7, -1, -1)]
    assert header[16:] == ["dec"]
    assert "xcounter" not in level.lower()


def level_at(deck, source, time_ns):
    """The level of a PWL source of the deck at a time, 0 or 1."""
    points = deck.split(f"{source} 0 PWL(")[1].split(")")[0].split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    values = [0 if value == "0" else 1 for value in points[1::2]]
    return values[max(k for k, time in enumerate(times) if time <= time_ns)]


@pytest.mark.parametrize("frames", [figures.FRAMES, pwc_offset.NOMINAL_FRAMES])
def test_each_frame_drives_its_code_and_widths(frames):
    ctx = type("Context", (), {"header": "header.spice", "vdd": VDD})
    deck = pwc_offset.level_deck(ctx, ["* cells"], ".subckt pwc_slots\n.ends", frames)
    for k, (width_a, width_b, code) in enumerate(frames):
        bits = [level_at(deck, f"vt{bit} src_t{bit}", 4 * k + 1.2) for bit in range(8)]
        assert sum(bit << index for index, bit in enumerate(bits)) == code & 0xFF
        assert level_at(deck, "vsa src_a", 4 * k + 1.01 + width_a / 1000) == 1
        assert level_at(deck, "vsa src_a", 4 * k + 1.03 + width_a / 1000) == 0
        assert level_at(deck, "vsb src_b", 4 * k + 2.01 + width_b / 1000) == 1
        assert level_at(deck, "vsb src_b", 4 * k + 2.03 + width_b / 1000) == 0
    assert f".meas tran vb{len(frames) - 1} " in deck


def nominal_levels(result, trim_at_minus_128, sign_step, dec0):
    """Levels of the nominal frames that give the trims asked for, with the slope of result."""
    values = levels(slope=result.slope, integrator=result.integrator, calibration=60e-12)
    equal = values["vb0"] - values["va0"]
    for frame, trim in ((3, 0.0), (4, trim_at_minus_128), (5, 0.0), (6, -sign_step)):
        values[f"va{frame}"] = 0.3
        values[f"vb{frame}"] = 0.3 + equal - trim * result.slope
    values["dec0"] = dec0
    return values


def test_a_nominal_run_that_agrees_with_its_sweep_passes(capsys):
    result = figures.seed_figures(levels(integrator=3e-12), 0.0, linear_dac())
    pwc_offset.check_nominal(result, nominal_levels(result, result.low, 0.5e-12, VDD), VDD)
    assert "code -128 gives -60.47 ps in its frame and -60.47 ps from the sweep" in capsys.readouterr().out


@pytest.mark.parametrize("trim_scale, dec0", [(1.1, VDD), (1.0, 0.0)])
def test_a_nominal_run_that_contradicts_itself_fails(trim_scale, dec0):
    result = figures.seed_figures(levels(integrator=3e-12), 0.0, linear_dac())
    with pytest.raises(pwc_offset.common.SimulationFailed):
        pwc_offset.check_nominal(result, nominal_levels(result, trim_scale * result.low, 0.5e-12, dec0), VDD)
