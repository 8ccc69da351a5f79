#!/usr/bin/env python3
"""The `loop` command bench: the closed loop on transistors with the real logic, its behavioural settling run
and the model's replay of its start."""

import re
import sys

import numpy as np

import common
import corner
import settling
from corner import F_REF, F_TARGET, N, NSEL
from model_runs import corner_parameters, replay

sys.path.insert(0, str(common.ROOT / "scripts"))

import measure  # noqa: E402
import model_compare  # noqa: E402

T_REF = common.T_REF
START_OFFSET_DEG = 30

# transistor run: settle from 30 degrees off, then 8 periods for wander, spur and power
TRANSISTOR_PERIODS = 10
WINDOW = 8

# The closed run's ring and bias settle over its first 5 ns or so, so the first reference edge comes after
# that, on the third divider edge. The start run reaches that edge and leaves 2 ns of settled ring.
START_STOP = 11e-9
FIRST_EDGE_AFTER = 6e-9
# The closed run starts from the start run's state this long before its first reference edge, enough for the
# clock mux to pass the ring and for the logic to see a divider edge in reset.
LEAD_IN = 1.2e-9
# the free-running error that the run accepts before injection, well inside the injection's pull
LOCK_MARGIN = 5e6
# 200 steps a cycle where edges are timed
MAX_STEP = 1.25e-12
# fb edge to settled slip bits: ahead's delayed clock and its flop take 231 ps at ss
SLIP_BITS_SETTLE = 0.3e-9
# fb edge to the rise of align that marks a decision, the divider's and the logic's latency with margin
DECISION_SETTLE = 0.2e-9

ANALOG_INCLUDES = """.include "{header}"
.include "{netlist}"
.include spice/dco.sp
.include spice/pwc.sp
.include spice/datum_inject_analog.sp
"""

# Below this the sideband at f_ref/2 is an alternation of under 0.13 ps, a tenth of its budget, and the model is not
# asked to follow it there.
HALF_SPUR_FLOOR_DBC = -60.0

# the trim code's width at the logic's ports and the top's
TRIM_BITS = 8
# The closed run's trim code stands this many codes off the calibrated one, so that the comparator sees a
# known width imbalance of several trim steps and every decision has a sign to check.
IMBALANCE_CODES = 4

TOP = """xdut vdd 0 ref_in clk_out band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 nsel1 nsel0 dither2 dither1 dither0 inj_en align mode_trim
+ {trims} sel_pll ref_dead fb_clk early late ahead dec div16_clk {top}
cclock_tree clk_out 0 20f
vdd vdd 0 {vdd}
"""

# TSPC and latch nodes with no DC path: held at 0 for the operating point, then released
DYNAMIC = {"fb_divider": "xdut.xfb_divider", "pfd_bb": "xdut.xpfd", "pwc_counter": "xdut.xpwc.xcounter",
           "clk_mux": "xdut.xclk_mux", "strongarm": "xdut.xpwc.xcomparator"}

# the reference toggle starts in the state of the injection bench
TOGGLE = {"state": 0, "state_b": 1, "data": 0, "first": 1, "twin": 1, "data_b": 1, "first_b": 0}

# Blocks of the top that do not load the ring. The start run leaves them out and puts a copy of the frame
# counter's input stages on p2 in place of the whole PWC.
OFF_RING = ("xpfd", "xpwc", "xclk_mux")
COUNTER_INPUT = "xcounter_input vdd vss p2 counter_input_stages"

SAVED = ["clk_out", "ref_in", "xdut.p1", "xdut.n1", "xdut.p2", "xdut.n2", "fb_clk", "dec", "align", "inj_en",
         "xdut.xdco.vbias", "late", "ahead"]

# The operating point sees band and fine at 0 (d_cosim puts nothing out before its first input event) and the
# ring held on one side of its latches. When the codes arrive and the ring starts, vbias moves and settles again
# within a few ns; the start run prints how far it stands from its starting level at 5 ns.
KICK_AT = 5e-9
START_RUNS = 4


def start_subckt(netlist):
    """The top without the blocks that do not load the ring, under its own name and with the same ports."""
    text = (common.ROOT / "spice" / "datum_inject_analog.sp").read_text()
    lines, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                lines.append(line)
            continue
        dropping = line.split()[0].lower() in OFF_RING if line.strip() else False
        if line.lower().startswith(".ends"):
            lines.append(COUNTER_INPUT)
        if not dropping:
            lines.append(line)
    body = "\n".join(lines).replace(".subckt datum_inject_analog ", ".subckt datum_inject_start ")
    if body.count(".subckt datum_inject_start ") != 1 or "xcounter_input" not in body:
        raise common.SimulationFailed("spice/datum_inject_analog.sp does not have the expected subcircuit")
    return body + "\n" + common.input_stages(netlist, "pwc_counter", "clk", "counter_input_stages")


def start_state(ctx, whole):
    """Initial conditions for the operating point of the run.

    The ring starts on one side of its latches, as in the injection bench, which puts it in its fundamental
    mode, and the reference toggle starts as it does there. Every internal net of the TSPC and latch leaves is
    held at 0 for the operating point, since those nets have no DC path of their own, and is released at time
    zero. The start run and the whole top start from the same state, so the ring and the divider follow the
    same path in both.
    """
    vdd = ctx.vdd
    values = {"xdut.p1": 0.0, "xdut.n1": vdd, "xdut.p2": 0.0, "xdut.n2": vdd}
    values |= {f"xdut.xref_buffer.{net}": level * vdd for net, level in TOGGLE.items()}
    netlist = ctx.netlist.read_text()
    for cell, path in DYNAMIC.items():
        if whole or path.split(".")[1] not in OFF_RING:
            values |= {f"{path}.{net}": 0.0 for net in common.internal_nets(netlist, cell)}
    return values


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# closed loop on transistors with the logic in d_cosim


def logic_block(ctx, codes, release):
    """The loop's logic as compiled by Icarus, between bridges with every delay set.

    rst_n is low from the start and rises at release (never, if None). The logic shows the preset codes while
    it is held, from its first input event.
    """
    vdd = ctx.vdd
    inputs = ["fb_clk", "div16_clk", "ref_clk", "rst_n", "early", "dec", "late", "ahead", "start_track", "preset_nsel1",
              "preset_nsel0",
              *(f"preset_band{i}" for i in range(4, -1, -1)), *(f"preset_fine{i}" for i in range(7, -1, -1)),
              *(f"preset_trim{i}" for i in range(TRIM_BITS - 1, -1, -1)), "pclk", "psel", "penable", "pwrite",
              *(f"paddr{i}" for i in range(5, -1, -1)), *(f"pwdata{i}" for i in range(31, -1, -1))]
    outputs = [*(f"band{i}" for i in range(4, -1, -1)), *(f"fine{i}" for i in range(7, -1, -1)),
               *(f"trim{i}" for i in range(TRIM_BITS - 1, -1, -1)), *(f"dither{i}" for i in range(2, -1, -1)),
               "inj_en", "align", "mode_trim", "logic_nsel1", "logic_nsel0", "logic_sel_pll", "logic_ref_dead",
               *(f"prdata{i}" for i in range(31, -1, -1)), "pready", "lock", "lor", "cal_fail",
               "state2", "state1", "state0"]
    levels = [("start_track", 1), ("preset_nsel1", bits(NSEL, 2)[0]), ("preset_nsel0", bits(NSEL, 2)[1])]
    levels += [(f"preset_band{i}", b) for i, b in zip(range(4, -1, -1), bits(codes["band"], 5))]
    levels += [(f"preset_fine{i}", b) for i, b in zip(range(7, -1, -1), bits(codes["fine"], 8))]
    levels += [(f"preset_trim{i}", b)
               for i, b in zip(range(TRIM_BITS - 1, -1, -1), bits(codes.get("trim", 0) % 2 ** TRIM_BITS, TRIM_BITS))]
    # The loss-of-reference detector, the clock switch and the registers stay idle in this run, and the mux
    # takes its select from the sources below. div16_clk and pclk get one edge while rst_n is low, so the
    # flops of their domains take their reset, and the APB inputs are held low.
    levels += [(name, 0) for name in ("psel", "penable", "pwrite")]
    levels += [(f"paddr{i}", 0) for i in range(6)] + [(f"pwdata{i}", 0) for i in range(32)]
    pulsed = ("div16_clk", "pclk")
    analog = {"fb_clk", "early", "dec", "late", "ahead"}
    # the reference count that the slip check reads is taken at the reference buffer's input
    tapped = {"ref_clk": "ref_in"}
    rise = "" if release is None else f" {release:.4e} 0 {release + 20e-12:.4e} {vdd}"
    return "\n".join([
        # One threshold: a band between in_low and in_high gives X mid-edge, which Icarus takes as two edges.
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=15e-12 t_fall=15e-12)",
        '.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1e-12',
        # d_cosim takes no event from the operating point, so the static inputs that are high rise at 2 ps
        *(f"vl_{name} l_{name} 0 " + (f"PWL(0 0 2p 0 4p {vdd})" if level else "0") for name, level in levels),
        *(f"vl_{name} l_{name} 0 PWL(0 0 2p 0 4p {vdd} 6p {vdd} 8p 0)" for name in pulsed),
        f"vl_rst_n l_rst_n 0 PWL(0 0{rise})",
        # the divider takes its ratio as a steady level
        *(f"vnsel{index} nsel{index} 0 {vdd if level else 0}" for index, level in zip((1, 0), bits(NSEL, 2))),
        "a_in [" + " ".join(name if name in analog else tapped.get(name, f"l_{name}") for name in inputs) + "] ["
        + " ".join(f"d_{name}" for name in inputs) + "] to_logic",
        "a_logic [" + " ".join(f"d_{name}" for name in inputs) + "] [" + " ".join(f"q_{name}" for name in outputs)
        + "] logic",
        "a_out [" + " ".join(f"q_{name}" for name in outputs) + "] [" + " ".join(outputs) + "] from_logic",
        f"vsel sel_pll 0 {vdd}",
        "vdead ref_dead 0 0",
    ])


def snapshot(names, row):
    """Node voltages of the start run at one time point, for the blocks that the whole top shares with it.

    Device-internal nodes (with '#') and the stand-in for the frame counter's input are left out; so are the
    nets that sources and bridges drive, since the closed run drives them itself. fb_clk is the divider's.
    """
    state = {}
    for name, value in zip(names, row):
        found = re.fullmatch(r"v\((.+)\)", name)
        if not found or "#" in found[1]:
            continue
        node = found[1]
        if (node.startswith("xdut.") and not node.startswith("xdut.xcounter_input.")) or node == "fb_clk":
            state[node] = float(value)
    if not any(node.startswith("xdut.xdco.") for node in state):
        raise common.SimulationFailed("the start run's raw file holds no node of the DCO")
    return state


def loop_deck(ctx, codes, edges, stop, title, whole=True, release=None, state=None, raw=False):
    values = start_state(ctx, whole) | (state or {})
    saves = " ".join(f"v({name})" for name in SAVED) + " i(vdd)"
    # a raw file of every vector, for the start run whose state the closed run starts from
    output = ["set filetype=binary", "run", "write waves.raw"] if raw else ["run", f"wrdata waves.txt {saves}"]
    return "\n".join([
        f"* {title}",
        ANALOG_INCLUDES.format(header=ctx.header, netlist=ctx.netlist),
        "" if whole else start_subckt(ctx.netlist.read_text()),
        TOP.format(vdd=ctx.vdd, top="datum_inject_analog" if whole else "datum_inject_start",
                   trims=" ".join(f"trim{i}" for i in range(TRIM_BITS - 1, -1, -1))),
        common.reference_source(edges, ctx.vdd),
        logic_block(ctx, codes, release),
        common.initial_conditions(values),
        # A gigaohm from every node to ground gives the floating TSPC nodes a DC solution.
        ".options method=trap rshunt=1e9",
        "" if raw else f".save {saves}",
        f".tran {MAX_STEP / 2:.4e} {stop:.4e} 0 {MAX_STEP:.4e}",
        ".control",
        *output,
        ".endc",
        ".end",
    ])


def run_loop(ctx, codes, edges, stop, name, whole=True, release=None, state=None, raw=False):
    """One transistor run; returns time, the saved waves by name, its CPU seconds and, for a raw run, every
    vector's name and the whole table."""
    folder = ctx.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of a path in sim_args, so the compiled logic is linked beside the deck
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(common.logic_build())
    (folder / "waves.txt").unlink(missing_ok=True)
    (folder / "waves.raw").unlink(missing_ok=True)
    _, cpu = common.run_deck(loop_deck(ctx, codes, edges, stop, name, whole, release, state, raw), folder, name,
                             minutes=60)
    keys = [*SAVED, "i_vdd"]
    if raw:
        vectors, whole_table = measure.read_ngspice_raw(folder / "waves.raw")
        (folder / "waves.raw").unlink()
        t = whole_table[:, 0]
        wanted = [f"v({key})" for key in SAVED] + ["i(vdd)"]
        missing = [key for key in wanted if key not in vectors]
        if missing:
            raise common.SimulationFailed(f"{name}: waves.raw has no {', '.join(missing)}")
        table = whole_table[:, [vectors.index(key) for key in wanted]]
    else:
        t, table = measure.read_ngspice_table(folder / "waves.txt")
        if table.shape[1] != len(keys):
            raise common.SimulationFailed(f"{name}: waves.txt has {table.shape[1]} vectors, expected {len(keys)}")
    if t[-1] < float(f"{stop:.4e}") - 1e-13:
        raise common.SimulationFailed(f"{name}: the run stopped at {t[-1]:.4e} s of {stop:.4e} s")
    waves = {key: table[:, index] for index, key in enumerate(keys)}
    if raw:
        return t, waves, cpu, (vectors, whole_table)
    return t, waves, cpu


def ring_edges(t, waves):
    return measure.crossings(t, waves["xdut.p1"] - waves["xdut.n1"], 0.0, rising=True)


def retune(codes, error):
    """Move band and fine together by a frequency error, with a band worth band_codes fine steps."""
    total = codes["band"] * codes["band_codes"] + codes["fine"] + error / codes["kdco_hz"]
    band = int(np.clip(round((total - 128) / codes["band_codes"]), 0, 31))
    fine = int(np.clip(round(total - band * codes["band_codes"]), 1, 253))
    return dict(codes, band=band, fine=fine)


def plan(ctx, codes):
    """Start runs of the ring with the CSCS and its loads: the frequency in place and the divider's edges.

    The logic is held in reset throughout, so the DACs see the preset codes exactly as in the whole top. The code
    is retuned until the ring runs within LOCK_MARGIN of 4.0 GHz. The last run keeps every node's voltage, since
    the closed run starts from its state.
    """
    cpu = 0.0
    for attempt in range(START_RUNS):
        t, waves, spent, record = run_loop(ctx, codes, [], START_STOP, f"start_{attempt}", whole=False, raw=True)
        cpu += spent
        bias = waves["xdut.xdco.vbias"]
        settled = (t > KICK_AT - 0.5e-9) & (t < KICK_AT + 0.5e-9)
        kick = float(np.mean(bias[settled])) - float(bias[0])
        ring = ring_edges(t, waves)
        late = ring[ring > START_STOP - 2e-9]
        if len(late) < 6:
            raise common.SimulationFailed("the ring runs too slowly or not at all in the start run")
        frequency = 1 / np.mean(np.diff(late))
        error = F_TARGET - frequency
        print(f"# start run {attempt}: band {codes['band']} fine {codes['fine']} at {frequency / 1e9:.5f} GHz, "
              f"vbias {1e3 * kick:+.3f} mV from its start at {KICK_AT * 1e9:.0f} ns", flush=True)
        if abs(error) < LOCK_MARGIN:
            break
        codes = retune(codes, error)
    else:
        raise common.SimulationFailed(f"after {START_RUNS} start runs the ring runs {-error / 1e6:.1f} MHz off "
                                      f"4.0 GHz")

    fb = measure.crossings(t, waves["fb_clk"], ctx.vdd / 2, rising=True)
    if len(fb) < 2:
        raise common.SimulationFailed(f"the divider gave {len(fb)} edges in the {START_STOP * 1e9:.0f} ns start run")
    codes["bias_kick_mv"] = 1e3 * kick
    return codes, frequency, ring, fb, record, cpu


def decisions(t, waves, vdd):
    """dec at each fb_clk edge where align rises, as the logic samples it."""
    fb = measure.crossings(t, waves["fb_clk"], vdd / 2, rising=True)
    taken = []
    for edge in fb:
        index = int(np.searchsorted(t, edge))
        before, after = max(index - 40, 0), min(index + 400, len(t) - 1)
        if waves["align"][before] < vdd / 2 < waves["align"][after]:
            taken.append(int(waves["dec"][index] > vdd / 2))
    return taken


def trim_imbalance(offset_hz, codes=IMBALANCE_CODES):
    """Trim code offset for the closed run and the decision every period should then give.

    A higher trim code makes dec = 1 less likely, and dec = 1 says the free ring runs fast. The offset goes on
    the side the free-running offset already leans to, so the two add and the sign does not hang on a small
    free-running offset.
    """
    if codes < 2:
        raise ValueError(f"an imbalance of {codes} trim codes is under two steps")
    fast = offset_hz > 0
    return (-codes if fast else codes), int(fast)


def half_spur_difference_db(model_dbc, transistor_dbc, floor=HALF_SPUR_FLOOR_DBC):
    """Difference of the model's and the transistor run's sidebands at f_ref/2, each taken no lower than floor."""
    if not (np.isfinite(model_dbc) and np.isfinite(transistor_dbc)):
        raise ValueError(f"sidebands {model_dbc} and {transistor_dbc} dBc")
    return abs(max(model_dbc, floor) - max(transistor_dbc, floor))


def decision_check(decisions, expected):
    """How many decisions agree with the expected one; fewer than a majority raises."""
    if not decisions or any(value not in (0, 1) for value in decisions) or expected not in (0, 1):
        raise ValueError(f"decisions {decisions} against an expected {expected}")
    agreeing = sum(1 for value in decisions if value == expected)
    if 2 * agreeing <= len(decisions):
        raise ValueError(f"{agreeing} of {len(decisions)} FTL decisions agree with the expected {expected}")
    return agreeing


def transistor_run(ctx, codes, inject, frequency, ring, fb, record):
    """Ten reference periods on transistors, the first flip 30 degrees off the lock point.

    The start goes to the side of the lock point that the PDR pulls back harder, since the unstable zero can sit
    closer than 30 degrees on the other. The first reference edge falls on the ring edge that launches a divider
    edge, so the PWC's EN slot has the injected edge in its middle. The logic leaves reset just after that edge,
    so its flops have taken their reset on the divider edge before it.

    The whole top starts LEAD_IN before the first reference edge, from the start run's node voltages at that
    time (record holds them), so the ring and its bias go on as they were and only the blocks the start run
    leaves out start from rest. Its times are counted from there.
    """
    period = 1 / frequency
    phase, shift = zip(*inject["pdr"])
    side = measure.pull_in_side(phase, shift, inject["lock_deg"], START_OFFSET_DEG)
    for trigger in fb:
        candidates = ring[ring > trigger - period / 2]
        crossing = candidates[0]
        first = crossing + (inject["lock_deg"] + side * START_OFFSET_DEG) / 360 * period - inject["flip_delay"]
        # of the lock points half a cycle apart, the one that ACQUIRE leaves next to the PFD's reference edge
        first += round((trigger - first - inject["pfd_ref_delay"]) / (period / 2)) * period / 2
        if first > FIRST_EDGE_AFTER:
            break
    else:
        raise common.SimulationFailed("the start run holds no divider edge late enough for the first reference edge")
    vectors, table = record
    row = int(np.searchsorted(table[:, 0], first - LEAD_IN, side="right")) - 1
    if row < 0 or trigger <= table[row, 0]:
        raise common.SimulationFailed("the start run holds no state before the divider edge that launches the run")
    origin = float(table[row, 0])

    # held in reset until the first reference edge, so the LOR detector never sees the reference missing
    release = trigger + 0.3e-9 - origin
    edges = [first - origin + k * T_REF for k in range(TRANSISTOR_PERIODS)]
    # One whole period after the last edge, so the spur's FFT has eight whole periods, and the PFD's late
    # reference on top, so that the last frame's decision, taken on the feedback edge there, is in the run.
    stop = edges[-1] + T_REF * 1.05 + inject["pfd_ref_delay"] + DECISION_SETTLE
    t, waves, cpu = run_loop(ctx, codes, edges, stop, "closed_loop", release=release,
                             state=snapshot(vectors, table[row]))
    return dict(closed_figures(ctx, t, waves, inject, period), cpu=cpu, simulated=stop, side=side, origin=origin)


def slip_bit_readings(t, bit, fb, refs, periods, vdd):
    """A slip bit (late or ahead) as the logic takes it, half a period after each fb edge of the last periods, and
    each edge's lag behind the nearest reference edge (negative when fb leads).

    The run may end less than half a period after the last fb edge, so that edge is read at the end of the run,
    and left out when the run ends within SLIP_BITS_SETTLE of it.
    """
    if len(refs) < periods or len(fb) == 0 or len(t) != len(bit):
        raise common.SimulationFailed(f"slip bit readings: {len(refs)} reference and {len(fb)} fb edges, "
                                      f"{len(t)} times for {len(bit)} samples")
    window = refs[-periods:]
    last = fb[(fb > window[0]) & (fb <= window[-1] + T_REF) & (fb + SLIP_BITS_SETTLE <= t[-1])]
    if len(last) == 0:
        raise common.SimulationFailed("slip bit readings: no fb edge in the last periods")
    readings = [int(np.interp(min(edge + T_REF / 2, t[-1]), t, bit) > vdd / 2) for edge in last]
    grid = np.append(refs, refs[-1] + T_REF)
    lags = [float(edge - grid[np.argmin(abs(grid - edge))]) for edge in last]
    return readings, lags


def closed_figures(ctx, t, waves, inject, period):
    """Wander, spur, power, counts and decisions of the closed run's waveforms."""
    vdd = ctx.vdd
    out = measure.crossings(t, waves["clk_out"], vdd / 2, rising=True)
    refs = measure.crossings(t, waves["ref_in"], vdd / 2, rising=True)
    if len(refs) != TRANSISTOR_PERIODS:
        raise common.SimulationFailed(f"{len(refs)} reference edges at ref_in for {TRANSISTOR_PERIODS} periods")
    window = refs[-WINDOW:]

    # output phase against each reference edge, on one output edge throughout
    offsets = np.array([out[np.argmin(abs(out - edge))] - edge for edge in refs])
    centre = float(np.median(offsets[-WINDOW:]))
    wander = measure.phase_wander_ps(out, window + centre, N, WINDOW)

    # each of the last eight periods, the one after the last reference edge included
    bounds = np.append(window, window[-1] + T_REF)
    counts = [int(np.sum((out > a) & (out <= b))) for a, b in zip(bounds[:-1], bounds[1:])]
    fb = measure.crossings(t, waves["fb_clk"], vdd / 2, rising=True)
    fb_counts = [int(np.sum((fb > a) & (fb <= b))) for a, b in zip(bounds[:-1], bounds[1:])]

    # one sample beyond each end, so the record spans the whole window
    low = max(int(np.searchsorted(t, window[0])) - 1, 0)
    high = int(np.searchsorted(t, window[0] + WINDOW * T_REF)) + 1
    spur = measure.ref_spur_dbc(t[low:high], waves["clk_out"][low:high], F_REF, F_TARGET, WINDOW)
    half_spur = measure.half_spur_dbc(t[low:high], waves["clk_out"][low:high], F_REF, F_TARGET, WINDOW)
    power = measure.supply_power_mw(t, waves["i_vdd"], vdd, window[0], window[0] + (WINDOW - 1) * T_REF)

    # where the first flip really fell against the lock point the run settled to
    crossings = ring_edges(t, waves)
    def ring_phase(edge):
        before = crossings[crossings < edge + inject["flip_delay"]][-1]
        return (edge + inject["flip_delay"] - before) / period * 360
    settled = np.degrees(np.angle(np.mean(np.exp(1j * np.radians([ring_phase(edge) for edge in window])))))
    start_error = ((ring_phase(refs[0]) - settled + 180) % 360) - 180

    taken = decisions(t, waves, vdd)

    late, lag = slip_bit_readings(t, waves["late"], fb, refs, WINDOW, vdd)
    ahead, _ = slip_bit_readings(t, waves["ahead"], fb, refs, WINDOW, vdd)
    return {
        "lock_wander_ps": wander,
        "ref_spur_dbc": spur,
        "half_spur_dbc": half_spur,
        "power_mw": power,
        "start_error_deg": start_error,
        "output_phase_ps": (offsets - centre) * 1e12,
        "counts": counts,
        "fb_counts": fb_counts,
        "decisions": taken,
        "late": late,
        "ahead": ahead,
        "fb_lag_ps": [1e12 * value for value in lag],
    }


def main():
    ctx = common.context(name="loop")
    for cell in ("dco_ring", "cscs", "fb_divider", "pwc_counter", "clk_mux"):
        if f".subckt {cell} " not in ctx.netlist.read_text().lower():
            raise common.SimulationFailed(f"{ctx.netlist} holds no {cell}")

    codes = corner.calibrate(ctx)
    inject, delay = common.concurrently(lambda: corner.injection(ctx, codes),
                                        lambda: corner.divider_delay(ctx, codes))
    inject["divider_delay"] = delay
    print(f"cal_band = {codes['band']}")
    print(f"cal_fine = {codes['fine']}")
    print(f"kdco_mhz_per_step = {codes['kdco_hz'] / 1e6:.4f}")
    print(f"band_step_codes = {codes['band_codes']:.1f}")
    print(f"ppp_deg = {inject['ppp_deg']:.2f}")
    print(f"lock_phase_deg = {inject['lock_deg']:.2f}")
    print(f"flip_delay_ps = {inject['flip_delay'] * 1e12:.2f}")
    print(f"return_gap_ps = {inject['return_gap'] * 1e12:.2f}")
    print(f"pfd_ref_delay_ps = {inject['pfd_ref_delay'] * 1e12:.2f}")
    print(f"divider_delay_ps = {inject['divider_delay'] * 1e12:.2f}")

    calibrated = dict(codes)
    codes, frequency, ring, fb, record, cpu_start = plan(ctx, codes)
    print(f"bias_kick_mv = {codes['bias_kick_mv']:.4f}")
    print(f"run_band = {codes['band']}")
    print(f"run_fine = {codes['fine']}")
    # how far the start runs on the whole ring and its loads moved the calibrated code, in fine steps
    moved = (codes["band"] - calibrated["band"]) * codes["band_codes"] + codes["fine"] - calibrated["fine"]
    print(f"retune_codes = {abs(moved):.1f}")
    print(f"free_offset_mhz = {(frequency - F_TARGET) / 1e6:.3f}")
    # the DCO codes stay calibrated, and only the comparator is put off balance
    imbalance, expected = trim_imbalance(frequency - F_TARGET)
    codes["trim"] = codes.get("trim", 0) + imbalance
    print(f"run_trim = {codes['trim']}")

    # The settling run and the block runs of the model's replay need nothing from the closed run, so they go
    # on beside it, one after another.
    def beside():
        return (settling.behavioural_run(ctx, codes, inject, frequency), corner.pfd_step(ctx),
                corner.window_edges(ctx), corner.pwc_figures(ctx))

    result, (settled, dither_step, windows, pwc) = common.concurrently(
        lambda: transistor_run(ctx, codes, inject, frequency, ring, fb, record), beside)

    print(f"settling_first_error_deg = {settled['first_error_deg']:.1f}")
    print(f"settling_wander_ps = {settled['wander_ps']:.3f}")
    print(f"settling_step_response_pct = {settled['step_response_pct']:.1f}")
    if settled["step_settle_periods"] is None:
        print("# the settling run's phase-step response stays outside 100 +- 10% to its last period")
    else:
        print(f"settling_step_periods = {settled['step_settle_periods']}")
    print(f"settling_stand_in_slope = {settled['stand_in_slope']:.3f}")
    print(f"settling_cpu_s = {settled['cpu']:.1f}")
    for k, phase in enumerate(settled["output_phase_ps"]):
        print(f"# settling period {k:2d}: output phase {phase:8.2f} ps")

    print(f"start_side = {result['side']}")
    print(f"closed_run_from_ns = {result['origin'] * 1e9:.4f}")
    if set(result["counts"]) != {N}:
        raise common.SimulationFailed(f"output cycles in the last periods: {result['counts']}, not {N} in each")
    ones = sum(result["decisions"])
    print(f"lock_wander_ps = {result['lock_wander_ps']:.3f}")
    print(f"ref_spur_dbc = {result['ref_spur_dbc']:.2f}")
    print(f"half_spur_dbc = {result['half_spur_dbc']:.2f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"start_error_deg = {result['start_error_deg']:.1f}")
    print(f"cycles_per_period_min = {min(result['counts'])}")
    print(f"cycles_per_period_max = {max(result['counts'])}")
    print(f"fb_edges_per_period_min = {min(result['fb_counts'])}")
    print(f"fb_edges_per_period_max = {max(result['fb_counts'])}")
    print(f"decisions = {len(result['decisions'])}")
    print(f"decisions_fast = {ones}")

    # dec = 1 asks the FTL for a lower code
    offset = frequency - F_TARGET
    print(f"imbalance_codes = {imbalance}")
    print(f"imbalance_ps = {abs(imbalance) * pwc['trim_step'] * 1e12:.3f}")
    print(f"decisions_expected = {expected}")
    print(f"# FTL decisions {' '.join(str(value) for value in result['decisions'])} (1 = lower the code); "
          f"trim {imbalance:+d} codes from the calibrated one and a free-running offset of {offset / 1e6:+.3f} MHz "
          f"at the run's code, so each should be {expected}")
    print(f"decisions_agreeing = {sum(1 for value in result['decisions'] if value == expected)}")
    # a nonzero count is a figure to read against the window, not a failure of the run
    print(f"late_periods = {sum(result['late'])}")
    print(f"ahead_periods = {sum(result['ahead'])}")
    print(f"late_samples = {len(result['late'])}")
    print(f"fb_lag_ps_min = {min(result['fb_lag_ps']):.2f}")
    print(f"fb_lag_ps_max = {max(result['fb_lag_ps']):.2f}")
    for k, count in enumerate(result["counts"]):
        print(f"# last periods, {k + 1}: {count} output cycles")
    print(f"start_run_cpu_s = {cpu_start:.1f}")
    print(f"closed_run_cpu_s = {result['cpu']:.1f}")
    print(f"ngspice_ns_per_cpu_s = {result['simulated'] * 1e9 / max(result['cpu'], 1e-9):.5f}")
    for k, phase in enumerate(result["output_phase_ps"]):
        print(f"# period {k:2d}: output phase {phase:8.2f} ps")

    # the model's replay of the same start, from the same codes
    params = corner_parameters(codes, inject, dither_step, windows, pwc)
    replayed = replay(params, dict(codes, frequency=frequency), result["start_error_deg"], TRANSISTOR_PERIODS,
                      ctx.folder / "replay", inject["lock_deg"])
    transistor = model_compare.centred_phase_ps(result["output_phase_ps"], 1e12 / frequency, WINDOW)
    start_ps = result["start_error_deg"] / 360 / frequency * 1e12
    print(f"model_error_pct = {model_compare.model_error_pct(replayed['phase_ps'], transistor, start_ps):.2f}")

    # The sideband at f_ref/2 of each run's lasting alternation over its last periods. The FFT above also holds
    # the FTL's code steps, which the model takes at its own decisions, so the two runs are compared on this.
    half_model, half_transistor = (
        measure.alternation_sideband_dbc(measure.persistent_alternation_s(phases[-WINDOW:]) * 1e-12, F_TARGET)
        for phases in (replayed["phase_ps"], transistor))
    print(f"model_half_spur_dbc = {half_model:.2f}")
    print(f"transistor_half_spur_phase_dbc = {half_transistor:.2f}")
    print(f"model_half_spur_db = {half_spur_difference_db(half_model, half_transistor):.2f}")
    print(f"first_kick_share_model = {replayed['first_kick_share']:.3f}")
    print(f"first_kick_share_transistor = {model_compare.first_kick_share(transistor):.3f}")
    for k, phase in enumerate(replayed["phase_ps"]):
        print(f"# period {k:2d}: model output phase {phase:8.2f} ps")
    print(f"cpu_s = {common.cpu_seconds():.1f}")

    # a wrong majority fails the run once every figure is out
    try:
        decision_check(result["decisions"], expected)
    except ValueError as error:
        raise common.SimulationFailed(f"FTL sign: {error}") from error


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"loop: {error}")
