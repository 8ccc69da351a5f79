#!/usr/bin/env python3
"""Closed loop of datum-inject on transistors: the command benches `model` and `loop`."""

import argparse
import resource
import sys
import time

import numpy as np

import common

sys.path.insert(0, str(common.ROOT / "scripts"))

import measure  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = 4.0e9
N = 16
NSEL = {14: 0, 16: 1, 18: 2}
START_OFFSET_DEG = 30
STEP_PS = 30
PERIODS = 36
SETTLE, SPUR, STEP = range(0, 12), range(12, 20), range(20, 36)
WANDER_PERIODS = 8
LOGIC_VVP = common.ROOT / "build" / "rtl" / "datum_inject_logic.vvp"

ANALOG_INCLUDES = """.include "{header}"
.include "{netlist}"
.include spice/dco.sp
.include spice/pwc.sp
.include spice/datum_inject_analog.sp
"""

TOP = """xdut vdd 0 ref_in clk_out band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 nsel1 nsel0 dither2 dither1 dither0 inj_en align mode_trim
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sel_pll ref_dead fb_clk early dec div16_clk datum_inject_analog
cclock_tree clk_out 0 20f
vdd vdd 0 {vdd}
"""


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def static_inputs(names_values, vdd):
    """Logic levels that the sequencer or registers would hold, as sources behind a 1 kOhm output resistance."""
    lines = []
    for name, level in names_values:
        lines.append(f"vs_{name} s_{name} 0 {vdd if level else 0}")
        lines.append(f"rs_{name} s_{name} {name} 1k")
    return "\n".join(lines)


def reference_source(edges, vdd, hold_low_until=None):
    """Reference clock with 20 ps edges through a 100 Ohm source, as a PWL of the given rising-edge times."""
    rise = 20e-12
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + T_REF / 2
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (fall - rise / 2, vdd), (fall + rise / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vref ref_source 0 PWL({text})\nrref ref_source ref_in 100\n"


def ring_start():
    """The ring starts from one side of its latch, so every run of a corner sees the same edges until injection."""
    return ".ic v(xdut.p1)=0 v(xdut.n1)={vdd} v(xdut.p2)={vdd} v(xdut.n2)=0\n"


# calibration on the whole analog top, injection idle


def free_deck(ctx, band, fine, stop):
    vdd = ctx.vdd
    levels = [(f"band{i}", b) for i, b in zip(range(4, -1, -1), bits(band, 5))]
    levels += [(f"fine{i}", b) for i, b in zip(range(7, -1, -1), bits(fine, 8))]
    levels += [("nsel1", bits(NSEL[N], 2)[0]), ("nsel0", bits(NSEL[N], 2)[1])]
    levels += [(f"dither{i}", 0) for i in range(3)] + [("inj_en", 0), ("align", 0), ("mode_trim", 0)]
    levels += [(f"trim{i}", 0) for i in range(7)] + [("sel_pll", 1), ("ref_dead", 0)]
    return "\n".join([
        f"* free-running ring, band {band} fine {fine}",
        ANALOG_INCLUDES.format(header=ctx.header, netlist=ctx.netlist),
        TOP.format(vdd=vdd),
        static_inputs(levels, vdd),
        "vref ref_in 0 0",
        ring_start().format(vdd=vdd),
        ".options method=trap",
        f".tran 1p {stop:.4e} 0 1p uic",
        f".meas tran t_first when v(xdut.p2)={vdd / 2} rise=8",
        f".meas tran t_last when v(xdut.p2)={vdd / 2} rise=28",
        ".meas tran free_hz param='20/(t_last-t_first)'",
        f".meas tran supply_a avg i(vdd) from={stop / 2:.4e} to={stop:.4e}",
        ".end",
    ])


def free_frequency(ctx, band, fine):
    folder = ctx.folder / "calibration"
    log = common.ngspice(free_deck(ctx, band, fine, 9e-9), folder, f"free_b{band}_f{fine}")
    return common.measures(log, ["free_hz"])["free_hz"]


def calibrate(ctx):
    """Band and fine code for 4.0 GHz and the fine gain, measured in place with every load of the ring."""
    import dco

    band, fine, _ = dco.codes_for(ctx, F_TARGET)
    low, high = max(fine - 32, 8), min(fine + 32, 247)
    f_low, f_high = free_frequency(ctx, band, low), free_frequency(ctx, band, high)
    kdco = (f_high - f_low) / (high - low)
    if kdco <= 0:
        raise common.SimulationFailed(f"fine gain is {kdco:.3g} Hz a step at band {band}; the DAC does not tune")
    fine = int(round(low + (F_TARGET - f_low) / kdco))
    if not 1 <= fine <= 253:
        raise common.SimulationFailed(f"4.0 GHz needs fine code {fine} in band {band}, outside 1 to 253")
    f_free = free_frequency(ctx, band, fine)
    return {"band": band, "fine": fine, "kdco_hz": kdco, "free_hz": f_free}


# closed loop with the logic in d_cosim


def logic_block(ctx, codes, release):
    """The loop's logic, compiled by Icarus, between bridges with every delay set."""
    vdd = ctx.vdd
    inputs = ["fb_clk", "rst_n", "early", "dec", "start_track", "nsel1", "nsel0",
              *(f"preset_band{i}" for i in range(4, -1, -1)), *(f"preset_fine{i}" for i in range(7, -1, -1)),
              *(f"preset_trim{i}" for i in range(6, -1, -1))]
    outputs = [*(f"band{i}" for i in range(4, -1, -1)), *(f"fine{i}" for i in range(7, -1, -1)),
               *(f"trim{i}" for i in range(6, -1, -1)), *(f"dither{i}" for i in range(2, -1, -1)),
               "inj_en", "align", "mode_trim", "state2", "state1", "state0"]
    levels = [("start_track", 1), ("nsel1", bits(NSEL[N], 2)[0]), ("nsel0", bits(NSEL[N], 2)[1])]
    levels += [(f"preset_band{i}", b) for i, b in zip(range(4, -1, -1), bits(codes["band"], 5))]
    levels += [(f"preset_fine{i}", b) for i, b in zip(range(7, -1, -1), bits(codes["fine"], 8))]
    levels += [(f"preset_trim{i}", b) for i, b in zip(range(6, -1, -1), bits(codes.get("trim", 0) & 0x7F, 7))]
    lines = [
        "* logic",
        f".model to_logic adc_bridge(in_low={0.35 * vdd:.4f} in_high={0.65 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=15e-12 t_fall=15e-12)",
        f'.model logic d_cosim(simulation="ivlng" sim_args=["{LOGIC_VVP}"])',
        *(f"vl_{name} l_{name} 0 {vdd if level else 0}" for name, level in levels),
        f"vl_rst_n l_rst_n 0 PWL(0 0 {release:.4e} 0 {release + 20e-12:.4e} {vdd})",
        "a_in [" + " ".join(f"l_{name}" if name not in ("fb_clk", "early", "dec") else name for name in inputs)
        + "] [" + " ".join(f"d_{name}" for name in inputs) + "] to_logic",
        "a_logic [" + " ".join(f"d_{name}" for name in inputs) + "] [" + " ".join(f"q_{name}" for name in outputs) + "] logic",
        "a_out [" + " ".join(f"q_{name}" for name in outputs) + "] [" + " ".join(outputs) + "] from_logic",
        static_inputs([("sel_pll", 1), ("ref_dead", 0)], vdd),
    ]
    return "\n".join(lines)


def loop_deck(ctx, codes, edges, stop, release, title):
    saves = "v(clk_out) v(ref_in) v(xdut.p2) v(fb_clk) v(dec) v(align) i(vdd) " + " ".join(f"v(fine{i})" for i in range(8))
    return "\n".join([
        f"* {title}",
        ANALOG_INCLUDES.format(header=ctx.header, netlist=ctx.netlist),
        TOP.format(vdd=ctx.vdd),
        reference_source(edges, ctx.vdd),
        logic_block(ctx, codes, release),
        ring_start().format(vdd=ctx.vdd),
        ".options method=trap",
        f".save {saves}",
        f".tran 1p {stop:.4e} 0 1p uic",
        ".control",
        "run",
        f"wrdata waves.txt {saves}",
        ".endc",
        ".end",
    ])


def read_waves(folder, count):
    table = measure.read_ngspice_table(folder / "waves.txt")
    names = ["clk_out", "ref_in", "p2", "fb_clk", "dec", "align", "i_vdd"] + [f"fine{i}" for i in range(8)]
    if table.shape[1] != 2 * count:
        raise common.SimulationFailed(f"waves.txt has {table.shape[1]} columns, expected {2 * count}")
    time_axis = table[:, 0]
    return time_axis, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def run_loop(ctx, codes, edges, stop, release, name):
    folder = ctx.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    common.ngspice(loop_deck(ctx, codes, edges, stop, release, name), folder, name, minutes=60)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    t, waves = read_waves(folder, 15)
    return t, waves, cpu


def fine_code(waves, index, vdd):
    code = 0
    for bit in range(8):
        code |= int(waves[f"fine{bit}"][index] > vdd / 2) << bit
    return code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "loop"])
    args = parser.parse_args()
    ctx = common.context(name=args.bench)
    start = time.time()

    codes = calibrate(ctx)
    print(f"cal_band = {codes['band']}")
    print(f"cal_fine = {codes['fine']}")
    print(f"kdco_mhz_per_step = {codes['kdco_hz'] / 1e6:.4f}")
    print(f"free_offset_mhz = {(codes['free_hz'] - F_TARGET) / 1e6:.3f}")
    if args.bench == "model":
        return

    vdd = ctx.vdd
    period = 1 / codes["free_hz"]

    # free run: where the divider's edges fall, with the reference held low
    release = 3e-9
    t, waves, _ = run_loop(ctx, codes, [], 16e-9, release, "plan_free")
    ring = measure.crossings(t, waves["p2"], vdd / 2, rising=True)
    fb = measure.crossings(t, waves["fb_clk"], vdd / 2, rising=True)
    fb = fb[fb > 8e-9]
    if len(fb) < 1:
        raise common.SimulationFailed("fb_clk never rose after 8 ns in the free run")
    trigger = ring[ring < fb[0]][-1]

    # short injected run: where the injection holds the ring's edge
    first = trigger + T_REF
    probe = [first + k * T_REF for k in range(8)]
    t, waves, _ = run_loop(ctx, codes, probe, probe[-1] + T_REF / 2, release, "plan_lock")
    ring = measure.crossings(t, waves["p2"], vdd / 2, rising=True)
    offsets = [ring[np.argmin(abs(ring - edge))] - edge for edge in probe[-3:]]
    lock_offset = float(np.mean(offsets))

    # main run: 30 degrees off the lock point, then a 30 ps reference step at period 20
    shift = START_OFFSET_DEG / 360 * period
    edges = [first - lock_offset + shift + k * T_REF + (STEP_PS * 1e-12 if k >= STEP.start else 0) for k in range(PERIODS)]
    t, waves, cpu = run_loop(ctx, codes, edges, edges[-1] + T_REF, release, "closed_loop")

    out = measure.crossings(t, waves["clk_out"], vdd / 2, rising=True)
    ref = np.array(edges)
    wander = measure.phase_wander_ps(out, ref[-WANDER_PERIODS:], N, WANDER_PERIODS)
    spur_window = (t >= edges[SPUR.start]) & (t <= edges[SPUR.stop])
    spur = measure.ref_spur_dbc(t[spur_window], waves["clk_out"][spur_window], F_REF, F_TARGET, len(SPUR))
    power = measure.supply_power_mw(t, waves["i_vdd"], vdd, edges[SPUR.start], edges[SPUR.stop])
    fines = [fine_code(waves, int(np.searchsorted(t, edge)), vdd) for edge in edges]
    phase = [(out[np.argmin(abs(out - edge))] - edge) * 1e12 for edge in edges]

    print(f"lock_offset_ps = {lock_offset * 1e12:.2f}")
    print(f"lock_wander_ps = {wander:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"fine_start = {fines[0]}")
    print(f"fine_end = {fines[-1]}")
    print(f"settle_phase_ps = {phase[SETTLE.stop - 1] - phase[SETTLE.start]:.3f}")
    print(f"step_response_pct = {100 * (phase[-1] - phase[STEP.start - 1]) / STEP_PS:.2f}")
    print(f"loop_cpu_s = {cpu:.1f}")
    print(f"ngspice_ns_per_cpu_s = {(edges[-1] + T_REF) * 1e9 / max(cpu, 1e-9):.4f}")
    print(f"bench_wall_s = {time.time() - start:.1f}")
    for k, (edge_phase, code) in enumerate(zip(phase, fines)):
        print(f"* period {k}: output minus reference {edge_phase:.2f} ps, fine {code}")


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"loop: {error}")
