#!/usr/bin/env python3
"""Phase-domain response of the injected ring at N = 16 for the pair of flips that each reference edge makes, in
both orders of the pair, its lock range, and a closed injection run that counts the ring's edges in every period."""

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
# the closed run goes on this long after its last period
CLOSED_MARGIN = 0.3e-9
EDGE_PS = 20
REACH_HZ = 20e6

# flips that each enabled reference edge makes: the first, and the return half an output cycle later
FLIPS = 2

# Ring and toggle start from one fixed state, so every run of a sweep repeats the same free-running history.
# State 0 is where the toggle rests while injection is held, so each reference edge's first flip raises it.
TOGGLE_INITIAL = {0: ".ic v(xbuf.state)=0 v(xbuf.state_b)={high} v(xbuf.data)=0 v(xbuf.first)={high} "
                     "v(xbuf.twin)={high} v(xbuf.data_b)={high} v(xbuf.first_b)=0",
                  1: ".ic v(xbuf.state)={high} v(xbuf.state_b)=0 v(xbuf.data)={high} v(xbuf.first)=0 "
                     "v(xbuf.twin)=0 v(xbuf.data_b)=0 v(xbuf.first_b)={high}"}
RING_INITIAL = " v(p1)=0 v(n1)={high} v(p2)=0 v(n2)={high}"


def deck(ctx, band, fine, stop_ns, reference, name, state=0):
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
xbuf vinj 0 vring ref_in inj_en inj_p inj_n ref_late ref_buffer
Cpfd ref_late 0 2f
xcscs vdd 0 p1 n1 inj_p inj_n cscs

{(TOGGLE_INITIAL[state] + RING_INITIAL).format(high=ctx.vdd)}
.tran 0.5p {stop_ns:.4f}n 0 1p

* A .meas line beside a control block would make ngspice run the transient twice.
.control
run
meas tran iinj avg i(vinj) from={SETTLE_NS}n to={stop_ns:.4f}n
wrdata {name}.txt v(p1,n1) v(inj_p,inj_n) v(ref_in) v(ref_late)
.endc
.end
"""


def crossings(time, signal, rising=True):
    return measure.crossings(time, signal, 0.0, rising)


def simulate(ctx, folder, name, band, fine, stop_ns, reference="0", keep=False, state=0, late=False):
    """Run one deck; return time, ring differential, injection differential, reference input and buffer current,
    and with late the reference as the PFD sees it."""
    log = common.ngspice(deck(ctx, band, fine, stop_ns, reference, name, state), folder, name)
    current = common.measures(log, ["iinj"])["iinj"]
    path = folder / f"{name}.txt"
    if not path.exists():
        raise common.SimulationFailed(f"{name}: no waveform written")
    data = np.loadtxt(path)
    if not keep:
        path.unlink()
    if late:
        return data[:, 0], data[:, 1], data[:, 3], data[:, 5], -current, data[:, 7]
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], -current


def free_period(ctx, folder, band, fine, stop_ns=TUNE_NS, state=0):
    time, ring, _, _, _ = simulate(ctx, folder, f"free{state}_b{band}_f{fine}", band, fine, stop_ns, state=state)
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


def flip_times(time, injection):
    """Both kinds of crossing of inj_p - inj_n, in order."""
    return np.sort(np.concatenate([crossings(time, injection, True), crossings(time, injection, False)]))


def pdr(ctx, folder, band, fine, phases, workers=1, state=0):
    """Ring phase at the first flip of one reference edge, and the settled shift that its pair of flips leaves, for
    phases first flips spread over one ring cycle. state is the toggle's state before the edge."""
    stop_ns = SETTLE_NS + 1e9 / TARGET_HZ + RECOVER_NS + MEASURE_NS
    # the free run goes on two cycles longer, so that a late edge of a kicked run still has free edges around it
    period, free_edges = free_period(ctx, folder, band, fine, stop_ns + 2e9 / TARGET_HZ, state)
    origin = free_edges[0]

    def kicked(index):
        kick = origin + index * period / phases - 20e-12
        reference = f"PULSE(0 {{vdd}} {kick:.5e} {EDGE_PS}p {EDGE_PS}p 20n 40n)"
        time, ring, injection, _, _ = simulate(ctx, folder, f"kick{state}_{index:02d}", band, fine, stop_ns,
                                               reference, state=state)
        flips = flip_times(time, injection)
        if len(flips) != FLIPS:
            raise common.SimulationFailed(f"kick {index}: {len(flips)} switch flips instead of {FLIPS}")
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
        print(f"# toggle {state}, kick {index:2d}: phase {phase_in:6.1f}  shift {shift:7.2f} deg", file=sys.stderr)
    return period, points


def closed(ctx, folder, band, fine, periods, window):
    """Reference edges through the toggle for a number of periods; ring edges against reference edges.

    The run ends a margin after the last period of the window, so that period's last ring edge is simulated, and
    every period of the window must hold exactly N ring edges and two flips.
    """
    start = 1.0e-9
    half = 0.5 / F_REF
    stop_ns = (start + periods / F_REF + CLOSED_MARGIN) * 1e9
    reference = f"PULSE(0 {{vdd}} {start:.4e} {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS * 1e-12:.5e} {1 / F_REF:.5e})"
    time, ring, injection, source, current = simulate(ctx, folder, "closed", band, fine, stop_ns, reference, keep=True)
    (folder / "closed.txt").unlink()
    edges = crossings(time, ring)
    # the margin holds the next reference edge, which starts no period of the run
    end = start + periods / F_REF
    references = crossings(time, source - ctx.vdd / 2)
    references = references[references < end - half]
    flips = flip_times(time, injection)
    flips = flips[flips < end]
    if len(references) != periods or len(flips) != FLIPS * periods:
        raise common.SimulationFailed(f"closed run: {len(references)} reference edges and {len(flips)} flips "
                                      f"for {periods} periods")
    try:
        counts = measure.edges_per_period(edges, references[-window:], 1 / F_REF)
        flip_counts = measure.edges_per_period(flips, references[-window:], 1 / F_REF)
    except ValueError as error:
        raise common.SimulationFailed(f"closed run: {error}") from error
    if set(counts) != {N} or set(flip_counts) != {FLIPS}:
        raise common.SimulationFailed(f"closed run: ring edges {counts} and flips {flip_counts} a period over the "
                                      f"last {window} periods, not {N} and {FLIPS}, so not locked at N = {N}")

    # ring edge half a reference period after each reference edge, away from the kicks' own transient
    offsets = np.array([edges[np.argmin(abs(edges - (edge + half)))] - edge for edge in references[-window:]])

    # every ring edge over the window against a straight line, for the spur estimate (narrowband PM)
    last = edges[(edges > references[-window]) & (edges <= references[-window] + window / F_REF)]
    count = np.arange(len(last))
    fit = np.polyfit(count, last, 1)
    gaps = [float(b - a) for a, b in zip(flips[0::2], flips[1::2])]
    return {
        "wander_ps": float(np.ptp(offsets)) * 1e12,
        "edge_offset_ps": float(np.mean(offsets - half)) * 1e12,
        "deviation_pp_ps": float(np.ptp(last - np.polyval(fit, count))) * 1e12,
        "ring_ghz": 1e-9 / fit[0],
        "spur_dbc": measure.edge_sideband_dbc(last, N),
        "half_spur_dbc": measure.edge_sideband_dbc(last, 2 * N),
        "alternation_ps": measure.alternation_s(offsets) * 1e12,
        "return_gap_ps": float(np.mean(gaps[-window:])) * 1e12,
        "half_cycle_ps": 0.5e12 * fit[0],
        "inj_power_uw": current * ctx.vdd * 1e6,
    }


def hold(ctx, folder, state):
    """Flips of the toggle alone, started in state: three reference edges with inj_en low, then four enabled, then
    three held again. Returns the flips of each stretch and the direction of the first enabled flip (1 when
    inj_p - inj_n rises)."""
    text = f"""toggle and hold
.include {ctx.header}
.include {ctx.netlist}
.options method=trap rshunt=1e9
vdd vdd 0 {{vdd}}
vring vring 0 {{0.57*vdd}}
vref ref_source 0 PULSE(0 {{vdd}} 1n {EDGE_PS}p {EDGE_PS}p 1.98n 4n)
rref ref_source ref_in 200
ven enable_source 0 PWL(0 0 11n 0 11.02n {{vdd}} 27n {{vdd}} 27.02n 0)
ren enable_source inj_en 1k
xbuf vdd 0 vring ref_in inj_en inj_p inj_n ref_late ref_buffer
vosc osc 0 {{vdd/4}}
voscb oscb 0 {{vdd/4}}
xcscs vdd 0 osc oscb inj_p inj_n cscs
{TOGGLE_INITIAL[state].format(high=ctx.vdd)}
.tran 0.5p 40n 0 1p
.control
run
wrdata hold{state}.txt v(inj_p,inj_n)
.endc
.end
"""
    common.ngspice(text, folder, f"hold{state}")
    data = np.loadtxt(folder / f"hold{state}.txt")
    (folder / f"hold{state}.txt").unlink()
    rising = crossings(data[:, 0], data[:, 1], True)
    flips = flip_times(data[:, 0], data[:, 1])
    first_held = int(np.sum((flips > 0.5e-9) & (flips < 11.5e-9)))
    enabled = flips[(flips > 11.5e-9) & (flips < 27.5e-9)]
    held = int(np.sum(flips > 27.5e-9))
    first_up = int(len(enabled) > 0 and np.min(np.abs(rising - enabled[0])) < 1e-15)
    return first_held, len(enabled), held, first_up


def toggle_checks(ctx, folder):
    """The toggle held, enabled and held again from either start state: it must come to rest in state 0 while
    held, flip twice an enabled edge and start every enabled stretch with the same flip."""
    results = common.concurrently(lambda: hold(ctx, folder, 0), lambda: hold(ctx, folder, 1))
    expected = {0: (0, 4 * FLIPS, 0, 1), 1: (1, 4 * FLIPS, 0, 1)}
    for state, found in zip((0, 1), results):
        if found != expected[state]:
            raise common.SimulationFailed(f"toggle from state {state}: {found[0]} flips held first, {found[1]} "
                                          f"enabled, {found[2]} held after, first enabled flip rising {found[3]}; "
                                          f"expected {expected[state]}")
    return results


def lock_skew_deg(first, second):
    """Smallest difference between the lock points of two PDR sweeps, folded into +-90 degrees, since the lock
    points of either sweep lie half a cycle apart."""
    differences = [((a - b + 90.0) % 180.0) - 90.0 for a in first for b in second]
    return min(differences, key=abs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", type=int, default=24, help="kick phases over one ring cycle, a multiple of 2")
    parser.add_argument("--offset-mhz", type=float, default=10.0, help="free-running offset for the closed run")
    parser.add_argument("--periods", type=int, default=12)
    parser.add_argument("--workers", type=int, default=4, help="kick runs side by side")
    parser.add_argument("--codes", help="BAND,FINE instead of a search for 4.0 GHz")
    args = parser.parse_args()
    if args.phases % 2 or args.phases < 8:
        raise ValueError(f"{args.phases} phases: the other order is swept on every second one")

    ctx = common.context(name="pdr")
    netlist = ctx.netlist.read_text().lower()
    for cell in ("cscs", "ref_buffer", "dco_ring"):
        if f".subckt {cell} " not in netlist:
            raise common.SimulationFailed(f"{ctx.netlist} holds no {cell}")
    folder = ctx.folder / "pdr"

    # toggle held and enabled
    toggle_checks(ctx, folder)

    frequencies = {}
    if args.codes:
        band, fine = (int(part) for part in args.codes.split(","))
    else:
        band, fine, _ = tune(ctx, folder, TARGET_HZ, frequencies)

    # the pair in the toggle's own order, and in the other order on every second phase
    (period, points), (_, other) = common.concurrently(
        lambda: pdr(ctx, folder, band, fine, args.phases, args.workers // 2 or 1),
        lambda: pdr(ctx, folder, band, fine, args.phases // 2, args.workers // 2 or 1, state=1))
    phase_in, shift = (np.array(column) for column in zip(*points))
    ppp, span = measure.injection_lock_range_deg(phase_in, shift)
    own = measure.injection_lock_phases_deg(phase_in[0::2], shift[0::2])
    other_phase, other_shift = (np.array(column) for column in zip(*other))
    reversed_order = measure.injection_lock_phases_deg(other_phase, other_shift)
    skew = lock_skew_deg(own, reversed_order)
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
        "lock_phase_deg": own[-1],
        "lock_phase_other_order_deg": reversed_order[-1],
        "ppp_other_order_deg": measure.injection_lock_range_deg(other_phase, other_shift)[0],
        "flip_skew_ps": skew / 360 * period * 1e12,
    }

    # a closed run with the ring off its target, which must hold N ring edges in every period
    band, fine, free_hz = tune(ctx, folder, TARGET_HZ + args.offset_mhz * 1e6, frequencies)
    result = closed(ctx, folder, band, fine, args.periods, 8)
    figures |= {"closed_band": band, "closed_fine": fine,
                "closed_free_offset_mhz": (free_hz - TARGET_HZ) / 1e6,
                "closed_ring_ghz": result["ring_ghz"],
                "closed_wander_ps": result["wander_ps"],
                "closed_alternation_ps": result["alternation_ps"],
                "closed_half_rate_spur_estimate_dbc": result["half_spur_dbc"],
                "closed_spur_estimate_dbc": result["spur_dbc"],
                "closed_return_gap_ps": result["return_gap_ps"],
                "closed_half_cycle_ps": result["half_cycle_ps"],
                "inj_power_uw": result["inj_power_uw"]}

    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"pdr: {error}")
