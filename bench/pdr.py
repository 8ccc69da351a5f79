#!/usr/bin/env python3
"""Phase-domain response of the injected ring at N = 16, its lock range, and a short closed injection run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

sys.path.insert(0, str(common.ROOT / "scripts"))
import measure  # noqa: E402

F_REF = common.F_REF
N = 16
TARGET_HZ = N * F_REF
BANDS = 32
FINE_TOP = 255

SETTLE_NS = 1.2
RECOVER_NS = 2.0
MEASURE_NS = 0.6
TUNE_NS = 2.6
EDGE_PS = 20
REACH_HZ = 20e6

# Ring and toggle start from one fixed state, so every run of a sweep repeats the same free-running history.
TOGGLE_INITIAL = ".ic v(xbuf.state)=0 v(xbuf.state_b)={high} v(xbuf.data)=0 v(xbuf.first)={high} v(xbuf.twin)={high} " \
                 "v(xbuf.data_b)={high} v(xbuf.first_b)=0"
INITIAL = TOGGLE_INITIAL + " v(p1)=0 v(n1)={high} v(p2)=0 v(n2)={high}"


def deck(ctx, band, fine, stop_ns, reference, name):
    return f"""injected ring, band {band} fine {fine}
.include {ctx.header}
.include {ctx.netlist}
.include spice/dco.sp
.options method=trap rshunt=1e9

vdd vdd 0 {{vdd}}
vinj vinj 0 {{vdd}}

* the loads that the top puts on stage 2
{common.dco_at_code(band, fine, ctx.netlist.read_text(), "vdd")}

* reference through its source resistance, injection enabled
vref ref_source 0 {reference}
rref ref_source ref_in 200
ren vinj inj_en 1k
xbuf vinj 0 ref_in inj_en inj_p inj_n ref_buffer
xcscs vdd 0 p1 n1 inj_p inj_n cscs

{INITIAL.format(high=ctx.vdd)}
.tran 0.5p {stop_ns:.4f}n 0 1p

* A .meas line beside a control block would make ngspice run the transient twice.
.control
run
meas tran iinj avg i(vinj) from={SETTLE_NS}n to={stop_ns:.4f}n
wrdata {name}.txt v(p1,n1) v(inj_p,inj_n) v(ref_in)
.endc
.end
"""


def crossings(time, signal, rising=True):
    return measure.crossings(time, signal, 0.0, rising)


def simulate(ctx, folder, name, band, fine, stop_ns, reference="0", keep=False):
    """Run one deck; return time, ring differential, injection differential, reference input and buffer current."""
    log = common.ngspice(deck(ctx, band, fine, stop_ns, reference, name), folder, name)
    current = common.measures(log, ["iinj"])["iinj"]
    path = folder / f"{name}.txt"
    if not path.exists():
        raise common.SimulationFailed(f"{name}: no waveform written")
    data = np.loadtxt(path)
    if not keep:
        path.unlink()
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], -current


def free_period(ctx, folder, band, fine, stop_ns=TUNE_NS):
    time, ring, _, _, _ = simulate(ctx, folder, f"free_b{band}_f{fine}", band, fine, stop_ns)
    edges = crossings(time, ring)
    edges = edges[edges > SETTLE_NS * 1e-9]
    if len(edges) < 4:
        raise common.SimulationFailed(f"band {band} fine {fine}: ring does not oscillate")
    return float(np.mean(np.diff(edges))), edges


def tune(ctx, folder, target_hz, cache=None):
    """Band and fine code that put the ring, loaded by the CSCS, nearest target_hz.

    cache maps (band, fine) to the free-running frequency of every code run so far, and is filled in.
    """
    cache = {} if cache is None else cache

    def frequency(band, fine):
        if (band, fine) not in cache:
            cache[band, fine] = 1.0 / free_period(ctx, folder, band, fine)[0]
        return cache[band, fine]

    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high) // 2
        if frequency(middle, 128) < target_hz:
            low = middle + 1
        else:
            high = middle
    band = low
    if band > 0 and frequency(band, 128) - target_hz > target_hz - frequency(band - 1, 128):
        band -= 1
    bottom, top = common.concurrently(lambda: frequency(band, 0), lambda: frequency(band, FINE_TOP))
    fine = int(round(np.clip((target_hz - bottom) / (top - bottom) * FINE_TOP, 0, FINE_TOP)))
    reached = frequency(band, fine)
    if abs(reached - target_hz) > REACH_HZ:
        raise common.SimulationFailed(f"{target_hz / 1e9:.4f} GHz is out of reach with the CSCS attached "
                                      f"(band {band}, fine {fine} gives {reached / 1e9:.4f} GHz)")
    return band, fine, reached


def pdr(ctx, folder, band, fine, phases, workers=1):
    stop_ns = SETTLE_NS + 1e9 / TARGET_HZ + RECOVER_NS + MEASURE_NS
    # the free run goes on two cycles longer, so that a late edge of a kicked run still has free edges around it
    period, free_edges = free_period(ctx, folder, band, fine, stop_ns + 2e9 / TARGET_HZ)
    origin = free_edges[0]

    def kicked(index):
        kick = origin + index * period / phases - 20e-12
        reference = f"PULSE(0 {{vdd}} {kick:.5e} {EDGE_PS}p {EDGE_PS}p 20n 40n)"
        time, ring, injection, _, _ = simulate(ctx, folder, f"kick{index:02d}", band, fine, stop_ns, reference)
        flips = np.sort(np.concatenate([crossings(time, injection, True), crossings(time, injection, False)]))
        if len(flips) != 1:
            raise common.SimulationFailed(f"kick {index}: {len(flips)} switch flips instead of one")
        phase_in = float(((flips[0] - origin) / period % 1.0) * 360.0)
        edges = crossings(time, ring)
        edges = edges[(edges > (stop_ns - MEASURE_NS) * 1e-9) & (edges < free_edges[-1])]
        if len(edges) < 2:
            raise common.SimulationFailed(f"kick {index}: ring stopped after the kick")
        shifts = measure.phase_shift_deg(free_edges, edges)
        shift = measure.circular_mean_deg(shifts)
        spread = float(np.ptp(measure.wrap_deg(shifts - shift)))
        if spread > 2.0:
            raise common.SimulationFailed(f"kick {index}: ring not settled ({spread:.1f} degrees over the window)")
        return phase_in, shift

    # every kick starts from the same free run, so the kicks can run side by side
    points = common.concurrently(*(lambda index=index: kicked(index) for index in range(phases)), workers=workers)
    for index, (phase_in, shift) in enumerate(points):
        print(f"# kick {index:2d}: phase {phase_in:6.1f}  shift {shift:7.2f} deg", file=sys.stderr)
    return period, points


def closed(ctx, folder, band, fine, periods, window):
    """Reference edges through the toggle for a number of periods; ring edges against reference edges."""
    start = 1.0e-9
    stop_ns = (start + periods / F_REF) * 1e9 - 0.1
    half = 0.5 / F_REF
    reference = f"PULSE(0 {{vdd}} {start:.4e} {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS * 1e-12:.5e} {1 / F_REF:.5e})"
    time, ring, injection, source, current = simulate(ctx, folder, "closed", band, fine, stop_ns, reference, keep=True)
    edges = crossings(time, ring)
    references = crossings(time, source - ctx.vdd / 2)
    flips = np.sort(np.concatenate([crossings(time, injection, True), crossings(time, injection, False)]))
    if len(references) != periods or len(flips) != periods:
        raise common.SimulationFailed(f"closed run: {len(references)} reference edges and {len(flips)} flips "
                                      f"for {periods} periods")

    # ring edge half a reference period after each reference edge, away from the kick's own transient
    offsets = np.array([edges[np.argmin(abs(edges - (edge + half)))] - edge for edge in references[-window:]])

    # every ring edge over the window against a straight line, for the spur estimate (narrowband PM)
    last = edges[(edges > references[-window]) & (edges <= references[-window] + window / F_REF)][:window * N]
    if len(last) != window * N:
        raise common.SimulationFailed(f"closed run: {len(last)} ring edges in {window} periods, not locked at N = {N}")
    count = np.arange(len(last))
    fit = np.polyfit(count, last, 1)
    return {
        "wander_ps": float(np.ptp(offsets)) * 1e12,
        "edge_offset_ps": float(np.mean(offsets - half)) * 1e12,
        "deviation_pp_ps": float(np.ptp(last - np.polyval(fit, count))) * 1e12,
        "ring_ghz": 1e-9 / fit[0],
        "spur_dbc": measure.edge_sideband_dbc(last, N),
        "half_spur_dbc": measure.edge_sideband_dbc(last, 2 * N),
        "alternation_ps": float(abs(np.mean(offsets[::2]) - np.mean(offsets[1::2]))) * 1e12,
        "inj_power_uw": current * ctx.vdd * 1e6,
    }


def hold(ctx, folder):
    """Flips of the toggle alone: four reference edges enabled, then three with inj_en low."""
    text = f"""toggle and hold
.include {ctx.header}
.include {ctx.netlist}
.options method=trap rshunt=1e9
vdd vdd 0 {{vdd}}
vref ref_source 0 PULSE(0 {{vdd}} 1n {EDGE_PS}p {EDGE_PS}p 1.98n 4n)
rref ref_source ref_in 200
ven enable_source 0 PWL(0 {{vdd}} 15n {{vdd}} 15.02n 0)
ren enable_source inj_en 1k
xbuf vdd 0 ref_in inj_en inj_p inj_n ref_buffer
vosc osc 0 {{vdd/4}}
voscb oscb 0 {{vdd/4}}
xcscs vdd 0 osc oscb inj_p inj_n cscs
{TOGGLE_INITIAL.format(high=ctx.vdd)}
.tran 0.5p 28n 0 1p
.control
run
wrdata hold.txt v(inj_p,inj_n)
.endc
.end
"""
    common.ngspice(text, folder, "hold")
    data = np.loadtxt(folder / "hold.txt")
    flips = np.sort(np.concatenate([crossings(data[:, 0], data[:, 1], True), crossings(data[:, 0], data[:, 1], False)]))
    return int(np.sum((flips > 0.5e-9) & (flips < 15e-9))), int(np.sum(flips > 15.5e-9))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", type=int, default=24, help="kick phases over one ring cycle")
    parser.add_argument("--closed", action="store_true", help="run the closed injection check instead of the sweep")
    parser.add_argument("--offset-mhz", type=float, default=10.0, help="free-running offset for the closed run")
    parser.add_argument("--periods", type=int, default=20)
    parser.add_argument("--codes", help="BAND,FINE instead of a search for 4.0 GHz")
    args = parser.parse_args()

    ctx = common.context(name="pdr")
    netlist = ctx.netlist.read_text().lower()
    for cell in ("cscs", "ref_buffer", "dco_ring"):
        if f".subckt {cell} " not in netlist:
            raise common.SimulationFailed(f"{ctx.netlist} holds no {cell}")
    folder = ctx.folder / "pdr"

    if args.closed:
        band, fine, free_hz = tune(ctx, folder, TARGET_HZ + args.offset_mhz * 1e6)
        enabled, held = hold(ctx, folder)
        if (enabled, held) != (4, 0):
            raise common.SimulationFailed(f"toggle flipped {enabled} times enabled and {held} times held, not 4 and 0")
        result = closed(ctx, folder, band, fine, args.periods, 8)
        figures = {"flips_enabled": enabled, "flips_held": held, "band": band, "fine": fine,
                   "free_offset_mhz": (free_hz - TARGET_HZ) / 1e6,
                   "locked_ring_ghz": result["ring_ghz"],
                   "phase_wander_ps": result["wander_ps"],
                   "edge_offset_ps": result["edge_offset_ps"],
                   "deviation_pp_ps": result["deviation_pp_ps"],
                   "spur_estimate_dbc": result["spur_dbc"],
                   "half_rate_spur_estimate_dbc": result["half_spur_dbc"],
                   "alternation_ps": result["alternation_ps"],
                   "inj_power_uw": result["inj_power_uw"]}
    else:
        if args.codes:
            band, fine = (int(part) for part in args.codes.split(","))
        else:
            band, fine, _ = tune(ctx, folder, TARGET_HZ)
        period, points = pdr(ctx, folder, band, fine, args.phases)
        phase_in, shift = (np.array(column) for column in zip(*points))
        ppp, span = measure.injection_lock_range_deg(phase_in, shift)
        figures = {
            "f_free_ghz": 1e-9 / period,
            "band": band,
            "fine": fine,
            "ppp_deg": ppp,
            "pdr_min_deg": float(shift.min()),
            "pdr_max_deg": float(shift.max()),
            "lock_range_ppp_mhz": F_REF * ppp / 360.0 / 1e6,
            "lock_range_mhz": F_REF * span / 360.0 / 1e6,
            "lock_center_mhz": -F_REF * (shift.max() + shift.min()) / 2 / 360.0 / 1e6,
            "lock_centre_pct": measure.lock_position_pct(phase_in, shift),
        }

    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"pdr: {error}")
