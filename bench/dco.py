#!/usr/bin/env python3
"""Tuning-curve bench of the DCO."""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

sys.path.insert(0, str(common.ROOT / "scripts"))
import measure  # noqa: E402

TARGETS_HZ = (3.5e9, 4.0e9, 4.5e9)
BANDS = 32
FINE_TOP = 255
KDCO_SPAN = 16

SETTLE_NS = 1.5
CYCLES = 3
FINE_CYCLES = 8
# 50 steps a cycle up to 8 GHz; at 5 ps the top bands read 10 to 40 MHz low
MAX_STEP_PS = 2.5
SLOWEST_HZ = 1.6e9

# random starts of the ring, judged over the last part of each run
START_SEEDS = range(1, 9)
START_NS = 10.0
START_JUDGED_NS = 5.0
MODE_TOLERANCE = 0.01

# a long run at the 4 GHz code: the frequency early in the run against its settled value
SETTLE_WINDOWS_NS = ((1.0, 3.0), (12.0, 16.0))
SETTLE_STEP_PS = 1.0

_measured = {}


RING_START = ".ic v(p1)=0.4 v(n1)=0 v(p2)=0 v(n2)=0.4"


def deck(ctx, band, fine, stop_ns, max_step_ps, cycles, initial=None, measures=True):
    # Every node gets 1 GOhm to ground for a defined operating point. With the old band DAC of switched PMOS
    # cells that failed one random start (ff, 125 C, seed 7) and 1 TOhm was used; with the resistor legs 1 TOhm
    # failed the first time point of seed 4 at ff, -40 C.
    probe = f"""
.meas tran t_start when v(p2)=v(n2) rise=1 td={SETTLE_NS}n
.meas tran t_end when v(p2)=v(n2) rise={cycles + 1} td={SETTLE_NS}n
.meas tran idd avg i(vdd) from={SETTLE_NS}n to={stop_ns}n""" if measures else """
.control
run
wrdata ring.txt v(p2,n2)
.endc"""
    return f"""DCO band {band} fine {fine}
.include {ctx.header}
.include {ctx.netlist}
.include spice/dco.sp
.options method=trap rshunt=1e9

vdd vdd 0 {{vdd}}
vload vload 0 {{vdd}}
{common.dco_at_code(band, fine, ctx.netlist.read_text(), "vload")}

* the injection switch loads stage 1 whether it flips or not
rinjp vdd inj_p 1k
rinjn 0 inj_n 1k
xcscs vdd 0 p1 n1 inj_p inj_n cscs

{initial or RING_START}
.tran {max_step_ps / 2}p {stop_ns}n 0 {max_step_ps}p
{probe}
.end
"""


def _run(ctx, band, fine, folder, cycles=CYCLES):
    key = (str(folder), band, fine, cycles)
    if key not in _measured:
        # leave room for every cycle of the slowest band after the settling time
        stop_ns = round(SETTLE_NS + (cycles + 1.5) / SLOWEST_HZ * 1e9, 2)
        name = f"band{band:02d}_fine{fine:03d}_{cycles}"
        log = common.ngspice(deck(ctx, band, fine, stop_ns, MAX_STEP_PS, cycles), Path(folder), name)
        values = common.measures(log, ["t_start", "t_end", "idd"])
        period = (values["t_end"] - values["t_start"]) / cycles
        _measured[key] = (1.0 / period, -values["idd"] * ctx.vdd)
    return _measured[key]


def frequency(ctx, band, fine, folder):
    """Free-running frequency in Hz at one code."""
    return _run(ctx, band, fine, folder)[0]


def best_band(curve, target_hz):
    """The band that holds target_hz farthest from both fine ends, and that distance (negative if outside)."""
    inside = [min(target_hz - bottom, top - target_hz) for bottom, top in curve]
    band = max(range(len(curve)), key=inside.__getitem__)
    return band, inside[band]


def codes_for(ctx, target_hz, folder=None, curve=None):
    """Band, fine code and local fine gain (Hz a step) that put the ring nearest target_hz."""
    folder = Path(folder or ctx.folder)

    # without a swept curve, find the band by bisection at mid fine and look at its neighbours
    if curve is None:
        low, high = 0, BANDS - 1
        while low < high:
            middle = (low + high) // 2
            if frequency(ctx, middle, 128, folder) < target_hz:
                low = middle + 1
            else:
                high = middle
        near = range(max(0, low - 1), min(BANDS, low + 2))
        ends = {band: (frequency(ctx, band, 0, folder), frequency(ctx, band, FINE_TOP, folder)) for band in near}
        band = near[best_band([ends[band] for band in near], target_hz)[0]]
    else:
        band = best_band(curve, target_hz)[0]
        ends = {band: curve[band]}
    bottom, top = ends[band]

    # fine by interpolation, then corrected with the local gain over a few more cycles
    fine = round((target_hz - bottom) / (top - bottom) * FINE_TOP)
    fine = min(FINE_TOP - KDCO_SPAN, max(KDCO_SPAN, fine))
    lower = _run(ctx, band, fine - KDCO_SPAN, folder, FINE_CYCLES)[0]
    upper = _run(ctx, band, fine + KDCO_SPAN, folder, FINE_CYCLES)[0]
    gain = (upper - lower) / (2 * KDCO_SPAN)
    fine = min(FINE_TOP, max(0, fine + round((target_hz - (lower + upper) / 2) / gain)))
    return band, fine, gain


def ring_edges(ctx, band, fine, folder, name, stop_ns, max_step_ps, initial=None):
    """Rising crossings of p2 - n2 in one run that writes its waveform."""
    text = deck(ctx, band, fine, stop_ns, max_step_ps, 0, initial, measures=False)
    common.ngspice(text, Path(folder), name)
    path = Path(folder) / "ring.txt"
    if not path.exists():
        raise common.SimulationFailed(f"{name}: no waveform written")
    t, values = measure.read_ngspice_table(path)
    path.unlink()
    return measure.crossings(t, values[:, 0], 0.0)


def random_state(ctx, seed):
    """Every ring node and vring at a seeded random level, for the operating point only."""
    draw = random.Random(seed)
    levels = {node: draw.uniform(0.0, ctx.vdd) for node in ("p1", "n1", "p2", "n2")}
    levels["xdco.vring"] = draw.uniform(0.0, 0.8 * ctx.vdd)
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in levels.items())


def starts(ctx, codes, folder):
    """How many of the seeded random starts end in the mode of the ordinary start at the same code."""
    reference = {}
    for band, fine in codes:
        edges = ring_edges(ctx, band, fine, folder, f"start_b{band}_f{fine}_ref", START_NS, MAX_STEP_PS)
        edges = edges[edges > START_JUDGED_NS * 1e-9]
        if len(edges) < 3:
            raise common.SimulationFailed(f"band {band} fine {fine}: the ordinary start does not oscillate")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        if measure.oscillation_mode(edges, period, MODE_TOLERANCE) != "fundamental":
            raise common.SimulationFailed(f"band {band} fine {fine}: the ordinary start gives no steady period")
        reference[band, fine] = period

    fundamental = 0
    for seed in START_SEEDS:
        band, fine = codes[seed % len(codes)]
        edges = ring_edges(ctx, band, fine, folder, f"start_seed{seed}", START_NS, MAX_STEP_PS,
                           random_state(ctx, seed))
        mode = measure.oscillation_mode(edges[edges > START_JUDGED_NS * 1e-9], reference[band, fine],
                                        MODE_TOLERANCE)
        print(f"# start seed {seed}: band {band} fine {fine}: {mode}", file=sys.stderr)
        fundamental += mode == "fundamental"
    return fundamental


def settling_error(ctx, band, fine, folder):
    """Frequency early in a run minus its settled value, in Hz: what the bias's memory of the start costs."""
    stop_ns = SETTLE_WINDOWS_NS[-1][1]
    edges = ring_edges(ctx, band, fine, folder, f"settle_b{band}_f{fine}", stop_ns, SETTLE_STEP_PS)
    rates = []
    for begin, end in SETTLE_WINDOWS_NS:
        inside = edges[(edges >= begin * 1e-9) & (edges <= end * 1e-9)]
        if len(inside) < 4:
            raise common.SimulationFailed(f"band {band} fine {fine}: {len(inside)} edges in {begin} to {end} ns")
        rates.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return rates[0] - rates[-1]


def sweep(ctx, folder):
    return [(frequency(ctx, band, 0, folder), frequency(ctx, band, FINE_TOP, folder)) for band in range(BANDS)]


def summary(ctx, curve, folder):
    """Figures of the tuning curve; curve is [(f at fine 0, f at fine 255)] by band."""
    inside = [best_band(curve, target)[1] for target in TARGETS_HZ]
    overlaps = []
    for (bottom, top), (next_bottom, _) in zip(curve, curve[1:]):
        overlaps.append(100.0 * (top - next_bottom) / (top - bottom))
    band, fine, gain = codes_for(ctx, 4.0e9, folder, curve)
    power = _run(ctx, band, fine, folder, FINE_CYCLES)[1]
    return {
        "target_inside_mhz": min(inside) / 1e6,
        "band_overlap_pct": min(overlaps),
        "kdco_mhz_per_step": gain / 1e6,
        "f_min_ghz": min(bottom for bottom, _ in curve) / 1e9,
        "f_max_ghz": max(top for _, top in curve) / 1e9,
        "power_mw": power * 1e3,
        "band_4ghz": band,
        "fine_4ghz": fine,
    }


def main():
    ctx = common.context(name="dco")
    if "dco_ring" not in ctx.netlist.read_text().lower():
        raise common.SimulationFailed(f"{ctx.netlist} holds no dco_ring")
    folder = ctx.folder / "dco"
    curve = sweep(ctx, folder)
    for band, (bottom, top) in enumerate(curve):
        print(f"# band {band:2d}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz", file=sys.stderr)
    figures = summary(ctx, curve, folder)
    codes = [(0, 0), (figures["band_4ghz"], figures["fine_4ghz"]), (BANDS - 1, FINE_TOP)]
    figures["fundamental_starts"] = starts(ctx, codes, folder)
    figures["start_error_mhz"] = settling_error(ctx, figures["band_4ghz"], figures["fine_4ghz"], folder) / 1e6
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except common.SimulationFailed as error:
        sys.exit(f"dco: {error}")
