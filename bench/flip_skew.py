#!/usr/bin/env python3
"""Even/odd alternation of the injection lock point over threshold mismatch at the slow corner."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import mismatch  # noqa: E402
import pdr  # noqa: E402
import run as design_run  # noqa: E402

sys.path.insert(0, str(common.ROOT / "scripts"))
import flip_skew_figures as figures  # noqa: E402
import measure  # noqa: E402

# Every transistor instance of the ring, the reference buffer and the CSCS, as drawn, gets its own threshold
# offset (bench/mismatch.py). The block decks hold the buffer and the CSCS, and the closed check all three.
DRAWN = ("dco_ring", "ref_buffer", "cscs")
BLOCK = ("ref_buffer", "cscs")
WORKERS = 3
TARGET_HZ = pdr.TARGET_HZ
BANDS = pdr.BANDS
FINE_TOP = pdr.FINE_TOP
REACH_HZ = pdr.REACH_HZ
BUFFER_PORTS = "vdd 0 vring ref_in inj_en inj_p inj_n ref_late"
DCO = common.ROOT / "spice" / "dco.sp"
# a transistor line as bench/mismatch.py draws it
TRANSISTOR = re.compile(r"^[Nn]\S*\s.*\s[np]mos_\w+\s")

# Ring decks at a 2 ps step ceiling: on the single-flip buffer at ss, 1 and 2 ps gave codes one fine step apart, a
# lock phase within 0.02 degrees and a PDR slope within 0.1%.
RING_STEP_PS = 2

# Block deck: the buffer and the CSCS, with osc and oscb driven by the free ring's waveform through harmonic
# sources, which set no breakpoints. A reference period is four ring cycles, half of it high, which leaves the
# buffer's one-shot and replica stages time to settle before each edge at ss. The first edge brings the buffer
# into its periodic state and the next two are compared.
HARMONICS = 9
CYCLES = 4
HIGH_NS = 0.5
FIRST_EDGE_NS = 0.1
EDGES = 3
# A period's kick is its charge over one ring cycle, positive over the half cycle centred on the lock phase and
# negative over the other half, which holds the return flip (flip_skew_figures.signed_charges). Flips moved this
# far either way against the ring give the kick's slope.
SHIFT_S = 5e-12

# BSIM-CMG through OSDI sets no step of its own, so the step ceiling sets the accuracy. The single-flip buffer of
# 296896c at ss gave a kick skew of 1.84, 1.73 and 0.84 ps at 2, 5 and 10 ps. The recording that the kicks replay
# takes 2 ps, the nominal and the seeds 5 ps. The sensitivity runs take 10 ps, which keeps the pair's periods alike
# within 0.0002 ps but would read a real skew at half its size. They only have to show that one period repeats the
# next, so they also loosen reltol to 3e-3, which takes a sixth off their time.
RECORD_STEP_PS = 2
FINE_STEP_PS = 5
COARSE_STEP_PS = 10
COARSE_OPTIONS = "reltol=3e-3"

# kicks: three over the lobe of 180 degrees in which the pair's PDR repeats, then two either side of its zero
COARSE_PHASES = (0.0, 60.0, 120.0)
REFINE_DEG = 10.0
SETTLED_DEG = 2.0
MOVED_V = 0.010
CONTRIBUTORS = 6

# the closed check, outside CI
CLOSED_PERIODS = 10
CLOSED_WINDOW = 6


@dataclasses.dataclass
class Design:
    """What the decks hold: the netlist for the ring's decks, the buffer and CSCS subcircuits for the block decks,
    the buffer's ports and its flips each reference edge."""
    netlist: Path
    blocks: list
    ports: str = BUFFER_PORTS
    flips: int = pdr.FLIPS


@dataclasses.dataclass
class Ring:
    """One cycle of the free ring at the tuned code, from a rising crossing of p1 - n1, as harmonics."""
    period: float
    p1: tuple
    n1: tuple


@dataclasses.dataclass
class Waveform:
    """The buffer's outputs around one edge's flips, in time from the first flip's crossing."""
    time: np.ndarray
    inj_p: np.ndarray
    inj_n: np.ndarray


def read_table(path, columns):
    try:
        time, values = measure.read_ngspice_table(path)
    except (OSError, ValueError) as error:
        raise common.SimulationFailed(f"{path.name}: {error}") from error
    if values.shape[1] != columns:
        raise common.SimulationFailed(f"{path.name}: {values.shape[1]} columns, not {columns}")
    path.unlink()
    return time, values


# ring with the flips replayed


RING_DECK = """ring with the reference buffer's flips replayed, band {band} fine {fine}
.include {header}
.include {netlist}
.include {dco}
.options method=trap rshunt=1e9

vdd vdd 0 {{vdd}}
{ring}

* the buffer's recorded outputs on the switch
vinjp inj_p 0 {inj_p}
vinjn inj_n 0 {inj_n}
xcscs vdd 0 p1 n1 inj_p inj_n cscs

.ic{initial}
.tran {half_step}p {stop:.4f}n 0 {step}p

.control
run
meas tran vring_level avg v(vring) from={settle}n to={stop:.4f}n
wrdata {name}.txt v(p1,n1) v(inj_p,inj_n) v(p1) v(n1)
.endc
.end
"""


def pwl(times, values):
    points = [f"{t:.6e} {v:.6g}" for t, v in zip(times, values)]
    lines = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def sources(ctx, waveform, at):
    """The switch drives held where the waveform starts, and with its flips from `at` when at is given."""
    if waveform is None:
        return "0", f"{ctx.vdd}"
    if at is None:
        return f"{waveform.inj_p[0]:.6g}", f"{waveform.inj_n[0]:.6g}"
    times = np.concatenate(([0.0], at + waveform.time))
    return (pwl(times, np.concatenate(([waveform.inj_p[0]], waveform.inj_p))),
            pwl(times, np.concatenate(([waveform.inj_n[0]], waveform.inj_n))))


def ring_run(ctx, design, folder, name, band, fine, stop_ns, waveform=None, at=None):
    """Time, the ring's differential, the switch's differential, p1 and n1 of one ring run, and its mean vring."""
    inj_p, inj_n = sources(ctx, waveform, at)
    text = RING_DECK.format(band=band, fine=fine, header=ctx.header, netlist=design.netlist, dco=DCO,
                            ring=common.dco_at_code(band, fine, design.netlist.read_text(), "vdd"),
                            inj_p=inj_p, inj_n=inj_n, initial=pdr.RING_INITIAL.format(high=ctx.vdd),
                            half_step=RING_STEP_PS / 2, step=RING_STEP_PS, stop=stop_ns, settle=pdr.SETTLE_NS,
                            name=name)
    log = common.ngspice(text, folder, name)
    vring = common.measures(log, ["vring_level"])["vring_level"]
    time, values = read_table(folder / f"{name}.txt", 4)
    return time, values.T, vring


def free_edges(time, ring, name):
    edges = pdr.crossings(time, ring)
    edges = edges[edges > pdr.SETTLE_NS * 1e-9]
    if len(edges) < 4:
        raise common.SimulationFailed(f"{name}: the ring does not oscillate")
    return edges


def last_cycle(time, values):
    """The ring's last whole cycle from a rising crossing of p1 - n1, as harmonics of p1 and n1."""
    differential, _, p1, n1 = values
    rising = pdr.crossings(time, differential)
    start, end = rising[-2], rising[-1]
    inside = (time > start) & (time < end)
    cycle = np.concatenate(([start], time[inside], [end]))
    wave = {}
    for name, node in (("p1", p1), ("n1", n1)):
        level = np.interp(cycle, time, node)
        level[-1] = level[0]
        wave[name] = figures.harmonics(cycle, level, HARMONICS)
    return Ring(float(end - start), wave["p1"], wave["n1"])


def tune(ctx, design, folder):
    """Band and fine code nearest 4.0 GHz with the switch idle, its vring and its ring cycle: a secant over the bands
    at mid fine until two adjacent bands hold the target, then over fine within the nearer band."""
    found = {}

    def frequency(band, fine):
        if (band, fine) not in found:
            name = f"tune_b{band}_f{fine}"
            time, values, vring = ring_run(ctx, design, folder, name, band, fine, pdr.TUNE_NS)
            period = float(np.mean(np.diff(free_edges(time, values[0], name))))
            found[band, fine] = (1.0 / period, vring, last_cycle(time, values))
        return found[band, fine][0]

    low, high = 8, 24
    common.concurrently(lambda: frequency(low, 128), lambda: frequency(high, 128), workers=WORKERS)
    while frequency(low, 128) >= TARGET_HZ and low > 0:
        high, low = low, 0
    while frequency(high, 128) < TARGET_HZ and high < BANDS - 1:
        low, high = high, BANDS - 1
    while high - low > 1:
        share = (TARGET_HZ - frequency(low, 128)) / (frequency(high, 128) - frequency(low, 128))
        middle = int(np.clip(round(low + share * (high - low)), low + 1, high - 1))
        if frequency(middle, 128) < TARGET_HZ:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(frequency(b, 128) - TARGET_HZ))

    # secant over fine from mid code, one end first
    points = [128, 0 if frequency(band, 128) > TARGET_HZ else FINE_TOP]
    for _ in range(3):
        a, b = points[-2], points[-1]
        fa, fb = frequency(band, a), frequency(band, b)
        if fa == fb:
            break
        fine = int(np.clip(round(a + (TARGET_HZ - fa) / (fb - fa) * (b - a)), 0, FINE_TOP))
        if fine in points:
            break
        points.append(fine)
        if abs(frequency(band, fine) - TARGET_HZ) <= REACH_HZ / 4:
            break
    fine = min(points, key=lambda f: abs(frequency(band, f) - TARGET_HZ))
    reached, vring, ring = found[band, fine]
    if abs(reached - TARGET_HZ) > REACH_HZ:
        raise common.SimulationFailed(f"4.0 GHz is out of reach with the CSCS attached (band {band}, fine {fine} "
                                      f"gives {reached / 1e9:.4f} GHz)")
    return band, fine, reached, vring, ring


def pdr_kicks(ctx, design, folder, band, fine, waveform, phases_deg, free):
    """pdr.pdr's kick measure with the recorded flips: the ring's phase at the first flip from its free run's
    first rising crossing after the settling time, and the settled shift that the edge's flips leave."""
    period, edges, stop_ns = free
    origin = edges[0]

    def kicked(phase):
        name = f"kick_{phase:06.2f}".replace(".", "p")
        time, values, _ = ring_run(ctx, design, folder, name, band, fine, stop_ns, waveform,
                                   origin + phase / 360.0 * period)
        ring, injection = values[0], values[1]
        flips = pdr.flip_times(time, injection)
        if len(flips) != design.flips:
            raise common.SimulationFailed(f"{name}: {len(flips)} switch flips instead of {design.flips}")
        phase_in = float(((flips[0] - origin) / period % 1.0) * 360.0)
        later = pdr.crossings(time, ring)
        later = later[(later > (stop_ns - pdr.MEASURE_NS) * 1e-9) & (later < edges[-1])]
        if len(later) < 2:
            raise common.SimulationFailed(f"{name}: ring stopped after the kick")
        shifts = measure.phase_shift_deg(edges, later)
        shift = measure.circular_mean_deg(shifts)
        spread = float(np.ptp(measure.wrap_deg(shifts - shift)))
        if spread > SETTLED_DEG:
            raise common.SimulationFailed(f"{name}: ring not settled ({spread:.1f} degrees over the window)")
        return phase_in, shift

    return common.concurrently(*(lambda phase=phase: kicked(phase) for phase in phases_deg), workers=WORKERS)


def lock_slope(ctx, design, folder, band, fine, waveform):
    """Lock phase and PDR slope there, from three kicks over the lobe and two either side of the zero they give."""
    stop_ns = pdr.SETTLE_NS + 1e9 / TARGET_HZ + pdr.RECOVER_NS + pdr.MEASURE_NS
    # the free run goes on two cycles longer, so that a late edge of a kicked run still has free edges around it
    time, values, _ = ring_run(ctx, design, folder, "free", band, fine, stop_ns + 2e9 / TARGET_HZ, waveform)
    edges = free_edges(time, values[0], "free")
    free = (float(np.mean(np.diff(edges))), edges, stop_ns)

    kicks = pdr_kicks(ctx, design, folder, band, fine, waveform, COARSE_PHASES, free)
    try:
        guess = figures.falling_zero_deg(*zip(*kicks))
    except ValueError as error:
        raise common.SimulationFailed(f"coarse kicks {kicks}: {error}") from error
    near = pdr_kicks(ctx, design, folder, band, fine, waveform, (guess - REFINE_DEG, guess + REFINE_DEG), free)
    kicks += near
    for phase_in, shift in kicks:
        print(f"# kick at {phase_in:6.1f} degrees: shift {shift:+7.2f} degrees", file=sys.stderr)
    if not near[0][1] >= 0 > near[1][1]:
        raise common.SimulationFailed(f"the kicks at {near[0][0]:.1f} and {near[1][0]:.1f} degrees do not hold the "
                                      f"PDR's zero ({near[0][1]:+.2f} and {near[1][1]:+.2f} degrees)")
    try:
        lock = figures.falling_zero_deg(*zip(*kicks))
        slope = figures.slope_at(*zip(*kicks), lock)
    except ValueError as error:
        raise common.SimulationFailed(f"kicks {kicks}: {error}") from error
    return lock, slope, 1.0 / free[0]


# reference buffer and CSCS on the ring's waveform


BLOCK_DECK = """reference buffer and CSCS with the switch's nodes driven by the ring's waveform
.include {header}
{cells}
* The plain Newton start always fails on a singular matrix here and falls back to gmin stepping, so noopiter starts
* there: half the operating point's time, which every block run of the bench pays.
.options method=trap rshunt=1e9 noopiter {options}

vdd vdd 0 {{vdd}}
vring vring 0 {vring:.5f}
vref ref_source 0 PULSE(0 {{vdd}} {first:.6e} {edge}p {edge}p {high:.6e} {period:.6e})
rref ref_source ref_in 200
ren vdd inj_en 1k
xbuf {ports} ref_buffer
* the PFD's input on ref_late, as pdr.deck loads it
Cpfd ref_late 0 2f
bosc osc 0 V = {osc}
boscb oscb 0 V = {oscb}
xcscs vdd 0 osc oscb inj_p inj_n cscs

{initial}
.tran {half_step}p {stop:.6e} 0 {step}p

.control
{steps}
.endc
.end
"""


def harmonic_source(harmonic, period, start):
    """A B source's expression of one node's cycle, its rising crossing of p1 - n1 at start."""
    mean, amplitudes = harmonic
    terms = [f"{mean:.7g}"]
    for k, amplitude in enumerate(amplitudes, start=1):
        angle = f"{2 * np.pi * k / period:.10e}*(time-{start:.6e})"
        terms += [f"{amplitude.real:+.7g}*cos({angle})", f"{-amplitude.imag:+.7g}*sin({angle})"]
    return "\n+ ".join(" ".join(terms[k:k + 3]) for k in range(0, len(terms), 3))


@dataclasses.dataclass
class BlockResult:
    edges: np.ndarray
    references: np.ndarray
    flips: list
    phases: list
    charges: np.ndarray
    waveforms: list

    def delays(self):
        """From each crossing of ref_in to the period's first flip."""
        return [float(flips[0] - reference) for flips, reference in zip(self.flips, self.references)]

    def lags(self):
        """From each edge of the reference source to the period's first flip."""
        return [float(flips[0] - edge) for flips, edge in zip(self.flips, self.edges)]

    def gaps(self):
        return [float(flips[-1] - flips[0]) for flips in self.flips]


def block_runs(ctx, design, folder, name, cells, vring, ring, step_ps, phase_deg, lag=None, lock_deg=0.0,
               options="", moves=(None,), cycles=CYCLES, high_ns=HIGH_NS):
    """Flips and the charge of each period of block runs, with the ring at phase_deg at the first flip when that
    flip comes lag after the edge of the reference source; with no lag, the ring's phase is left to chance and the
    run lasts until just before the next edge. One ngspice session runs the deck once for each entry of moves, as it
    stands for None and otherwise with that transistor instance's DELVTRAND at MOVED_V for that run alone.
    FlipCountError when a period's switch does not flip design.flips times."""
    period = cycles * ring.period
    first = FIRST_EDGE_NS * 1e-9
    start = (first + (lag or 0.0) - phase_deg / 360.0 * ring.period) % ring.period
    edges = first + period * np.arange(EDGES)
    # the half cycle around the lock phase starts a quarter cycle before it
    opening = (start + (lock_deg / 360.0 - 0.25) * ring.period - edges[0]) % ring.period
    if lag is None:
        stop = edges[-1] + period - 30e-12
    else:
        stop = edges[-1] + opening + ring.period * (1 + np.floor((lag - opening) / ring.period)) + 20e-12
    steps = []
    for index, instance in enumerate(moves):
        steps += [f"alter {instance} delvtrand={MOVED_V}"] if instance else []
        steps += ["run", f"wrdata {name}_{index}.txt v(inj_p) v(inj_n) i(bosc) i(boscb) v(ref_in)", "destroy all"]
        steps += [f"alter {instance} delvtrand=0"] if instance else []
    half = pdr.EDGE_PS * 1e-12 / 2
    text = BLOCK_DECK.format(header=ctx.header, cells="\n".join(cells), vring=vring, first=first - half,
                             edge=pdr.EDGE_PS, high=high_ns * 1e-9 - 2 * half, period=period, ports=design.ports,
                             osc=harmonic_source(ring.p1, ring.period, start),
                             oscb=harmonic_source(ring.n1, ring.period, start),
                             initial=pdr.TOGGLE_INITIAL[0].format(high=ctx.vdd), options=options,
                             half_step=step_ps / 2, step=step_ps, stop=stop, steps="\n".join(steps))
    common.ngspice(text, folder, name)

    results = []
    for index in range(len(moves)):
        label = name if len(moves) == 1 else f"{name} run {index}"
        time, values = read_table(folder / f"{name}_{index}.txt", 5)
        inj_p, inj_n, source_p, source_n, reference = values.T
        current = source_p - source_n
        references = pdr.crossings(time, reference - ctx.vdd / 2)
        if len(references) != EDGES:
            raise common.SimulationFailed(f"{label}: {len(references)} reference edges instead of {EDGES}")
        try:
            grouped = figures.group_flips(pdr.flip_times(time, inj_p - inj_n), references, period, design.flips)
        except figures.FlipCountError as error:
            error.args = (f"{label}: {error}",)
            raise
        # the cycle whose first half holds the period's first flip
        openings = [edge + opening + ring.period * np.floor((flips[0] - edge - opening) / ring.period)
                    for edge, flips in zip(edges, grouped)]
        try:
            charges = figures.signed_charges(time, current, openings, ring.period) if lag is not None else None
        except ValueError as error:
            raise common.SimulationFailed(f"{label}: {error}") from error

        # each edge's flips, as the ring decks replay them
        waveforms = []
        for flips in grouped:
            inside = (time > flips[0] - 60e-12) & (time < flips[-1] + 100e-12)
            waveforms.append(Waveform(time[inside] - flips[0], inj_p[inside], inj_n[inside]))
        phases = [float((flips[0] - start) / ring.period % 1.0 * 360.0) for flips in grouped]
        results.append(BlockResult(edges, references, grouped, phases, charges, waveforms))
    return results


def block_run(*args, **keywords):
    return block_runs(*args, **keywords)[0]


def charge_skew(result):
    """Even/odd skew of the charge of the compared periods."""
    return figures.even_odd_skew(result.charges[1:])


# the instances that the block deck gives the buffer and the CSCS
INSTANCES = {"ref_buffer": "xbuf", "cscs": "xcscs"}


def instance_path(cell, device):
    """ngspice's name of one transistor of the block deck, for alter."""
    if cell not in INSTANCES or not re.fullmatch(r"[Nn]\w*", device):
        raise common.SimulationFailed(f"no transistor {device} of {cell} in the block deck")
    return f"n.{INSTANCES[cell]}.{device.lower()}"


def transistors(blocks):
    """(cell, device) of every transistor line of the subcircuits."""
    found = []
    for block in blocks:
        cell = block.split()[1]
        for line in block.splitlines():
            if TRANSISTOR.search(line):
                found.append((cell, line.split()[0]))
    return found


def drawn_cells(blocks, seed):
    """The buffer and CSCS of one seed drawn on the ring, the buffer and the CSCS, and how many were drawn."""
    drawn, devices = mismatch.with_mismatch(blocks, seed)
    return [text for text, block in zip(drawn, blocks) if block.split()[1] in BLOCK], devices


def describe(label, result, charge_slope, gain, devices=0):
    """A '#' line of one run's figures, and its signed alternation (None when its switch missed a flip)."""
    drawn = f", {devices} transistors drawn" if devices else ""
    if isinstance(result, figures.FlipCountError):
        print(f"# {label}: FAILED, {result}{drawn}")
        return None
    skew = charge_skew(result)
    tau = figures.kick_skew(skew, charge_slope)
    alternation = gain * tau
    gap = f", return {np.mean(result.gaps()[1:]) * 1e12:.2f} ps later" if len(result.flips[0]) > 1 else ""
    print(f"# {label}: first flip {np.mean(result.delays()[1:]) * 1e12:.2f} ps after ref_in at "
          f"{measure.circular_mean_deg(result.phases[1:]) % 360:.1f} degrees of the ring{gap}, charge "
          f"{np.mean(result.charges[1:]) * 1e15:+.4f} fC a period, even/odd {skew * 1e15:+.6f} fC, kick skew "
          f"{tau * 1e12:+.6f} ps, alternation {abs(alternation) * 1e12:.6f} ps, half-rate sideband "
          f"{figures.half_spur_dbc(alternation):.1f} dBc, PWC width bias "
          f"{figures.width_bias_mhz(abs(alternation)):.6f} MHz{drawn}")
    return alternation


def closed_run(ctx, folder, band, fine):
    """pdr.deck's closed injection run: ring edges and flips in each reference period, the edge half a period after
    each reference edge, and the alternation of that edge over the last periods, which must each hold N ring edges
    and the design's flips."""
    start, half = 1.0e-9, 0.5 / pdr.F_REF
    stop_ns = (start + CLOSED_PERIODS / pdr.F_REF + pdr.CLOSED_MARGIN) * 1e9
    reference = (f"PULSE(0 {{vdd}} {start:.4e} {pdr.EDGE_PS}p {pdr.EDGE_PS}p {half - pdr.EDGE_PS * 1e-12:.5e} "
                 f"{1 / pdr.F_REF:.5e})")
    time, ring, injection, source, _ = pdr.simulate(ctx, folder, "closed", band, fine, stop_ns, reference)
    edges = pdr.crossings(time, ring)
    # the run ends a margin after its last period, past which one more edge starts
    references = pdr.crossings(time, source - ctx.vdd / 2)[:CLOSED_PERIODS]
    if len(references) != CLOSED_PERIODS:
        raise common.SimulationFailed(f"closed run: {len(references)} reference edges for {CLOSED_PERIODS} periods")
    counts = measure.edges_per_period(edges, references, 1 / pdr.F_REF)
    flips = measure.edges_per_period(pdr.flip_times(time, injection), references, 1 / pdr.F_REF)
    offsets = np.array([edges[np.argmin(abs(edges - (edge + half)))] - edge for edge in references]) - half
    locked = set(counts[-CLOSED_WINDOW:]) == {pdr.N} and set(flips) == {pdr.FLIPS}
    return counts, flips, offsets, measure.alternation_s(offsets[-CLOSED_WINDOW:]) if locked else None


def closed_check(ctx, design, blocks, seeds, runs):
    """pdr.deck's closed run with the seed drawn on ring, buffer and CSCS and the ring tuned to 4.0 GHz, beside the
    short measure's alternation of the same seed."""
    folder = ctx.folder / "flip_skew" / "closed"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = design.netlist.read_text()

    # each seed's ring is tuned again, since the ring's own mismatch moves it by tens of MHz at one code
    tuned = []
    for seed in seeds:
        drawn, _ = mismatch.with_mismatch(blocks, seed or None)
        text = netlist
        for block, copy in zip(blocks, drawn):
            text = text.replace(block, copy)
        path = folder / f"cells_{seed:02d}.spice"
        path.write_text(text)
        band, fine, reached, _, _ = tune(ctx, dataclasses.replace(design, netlist=path), folder / f"ring{seed:02d}")
        tuned.append((path, band, fine, reached))

    results = common.concurrently(*(lambda seed=seed, path=path, band=band, fine=fine: closed_run(
        dataclasses.replace(ctx, netlist=path), folder / f"seed{seed:02d}", band, fine)
        for seed, (path, band, fine, _) in zip(seeds, tuned)), workers=WORKERS)
    for seed, (_, band, fine, reached), (counts, flips, offsets, alternation) in zip(seeds, tuned, results):
        label = f"seed {seed}" if seed else "nominal"
        found = (f"{alternation * 1e12:.5f} ps over the last {CLOSED_WINDOW} of {CLOSED_PERIODS} periods"
                 if alternation is not None else "FAILED, not locked over the last periods")
        print(f"# closed check, {label}, band {band} fine {fine} ({reached / 1e9:.5f} GHz): {found}; ring edges "
              f"{counts}, flips {flips} a period, edge offsets {', '.join(f'{o * 1e12:+.3f}' for o in offsets)} ps; "
              f"short measure {abs(runs[seed]) * 1e12:.6f} ps")
    failed = [seed for seed, result in zip(seeds, results) if result[3] is None]
    if failed:
        raise common.SimulationFailed(f"closed check: seeds {failed} not locked over the last periods")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--closed", type=int, nargs="*", metavar="SEED",
                        help="also run pdr.deck's closed run for these seeds (0 for nominal), a check outside CI")
    args = parser.parse_args()

    ctx = common.context(default_corner="ss", name="flip_skew")
    netlist = ctx.netlist.read_text()
    folder = ctx.folder / "flip_skew"
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        # Runs side by side in one folder would each rewrite its .spiceinit while another ngspice reads it.
        design_run.spiceinit(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
    blocks = mismatch.leaves(netlist, DRAWN)
    design = Design(ctx.netlist, [block for block in blocks if block.split()[1] in BLOCK])

    # ring at 4.0 GHz, its vring and its cycle
    band, fine, _, vring, ring = tune(ctx, design, folder / "ring")

    # The kicks replay the flips from a run with the switch's nodes held at the ring's mean levels: with the ring
    # driving them, each flip's recording carries the ring's ripple through the switches' gate capacitance, which the
    # replay would drive back into the ring at another phase.
    still = Ring(ring.period, (ring.p1[0], 0 * ring.p1[1]), (ring.n1[0], 0 * ring.n1[1]))
    start = block_run(ctx, design, folder, "start", design.blocks, vring, still, RECORD_STEP_PS, 0.0)
    lag = float(np.mean(start.lags()[1:]))

    # lock point and PDR slope there
    lock, slope, free_hz = lock_slope(ctx, design, folder / "ring", band, fine, start.waveforms[-1])
    try:
        gain = figures.alternation_gain(slope)
    except ValueError as error:
        raise common.SimulationFailed(str(error)) from error

    def at_lock(name, cells, step_ps=FINE_STEP_PS, offset=0.0):
        return block_run(ctx, design, folder, name, cells, vring, ring, step_ps, lock + offset, lag, lock)

    def seed(number):
        cells, devices = drawn_cells(blocks, number)
        try:
            return at_lock(f"seed{number:02d}", cells), devices
        except figures.FlipCountError as error:
            return error, devices

    # nominal at the lock phase and the flips moved either way, then the seeds
    turn = SHIFT_S / ring.period * 360.0
    nominal, later, earlier = common.concurrently(
        lambda: at_lock("nominal", design.blocks), lambda: at_lock("later", design.blocks, offset=turn),
        lambda: at_lock("earlier", design.blocks, offset=-turn), workers=WORKERS)
    charge_slope = float(np.mean(later.charges[1:]) - np.mean(earlier.charges[1:])) / (2 * SHIFT_S)
    seeds = common.concurrently(*(lambda number=number: seed(number) for number in mismatch.SEEDS), workers=WORKERS)

    # every transistor of the buffer and the CSCS moved alone, in one ngspice session for each worker
    devices = transistors(design.blocks)
    moves = [None] + [instance_path(cell, device) for cell, device in devices]
    shares = [moves[index::WORKERS] for index in range(WORKERS)]

    def moved_runs(index):
        try:
            results = block_runs(ctx, design, folder, f"moved{index}", design.blocks, vring, ring, COARSE_STEP_PS,
                                 lock, lag, lock, COARSE_OPTIONS, shares[index])
        except figures.FlipCountError as error:
            raise common.SimulationFailed(str(error)) from error
        return [gain * figures.kick_skew(charge_skew(result), charge_slope) for result in results]

    found = common.concurrently(*(lambda index=index: moved_runs(index) for index in range(WORKERS)),
                                workers=WORKERS)
    values = {}
    for share, alternations in zip(shares, found):
        values.update(zip(share, alternations))
    moved_nominal = values.pop(None)
    moved_values = [values[instance_path(cell, device)] for cell, device in devices]

    print(f"# lock at {lock:.2f} degrees after the rising crossing of p1 - n1, PDR slope {slope:.4f}, so an "
          f"even/odd kick skew alternates the lock point by {gain:.4f} times itself; period charge "
          f"{charge_slope * 1e3:+.5f} fC a ps of the flips against the ring")
    nominal_alternation = describe("nominal", nominal, charge_slope, gain)
    alternations = [describe(f"seed {number:2d}", result, charge_slope, gain, count)
                    for number, (result, count) in zip(mismatch.SEEDS, seeds)]
    failed = [number for number, value in zip(mismatch.SEEDS, alternations) if value is None]
    if failed:
        raise common.SimulationFailed(f"the switch missed or added a flip with seeds {failed}")

    sigma, ranked = figures.sensitivity(moved_nominal, dict(zip((f"{c}.{d}" for c, d in devices), moved_values)))
    ring_devices = len(transistors(blocks)) - len(devices)
    print(f"# sensitivity: {len(devices)} transistors of the buffer and the CSCS moved by {MOVED_V * 1e3:.0f} mV "
          f"alone at a {COARSE_STEP_PS} ps step ceiling, nominal alternation {moved_nominal * 1e12:+.6f} ps; the "
          f"ring's {ring_devices} are drawn in the seeds only, since the block deck holds the ring as its waveform")
    print("# largest changes: " + ", ".join(f"{name} {change * 1e12:+.6f} ps" for name, change in
                                             ranked[:CONTRIBUTORS]))
    gaps = [np.mean(result.gaps()[1:]) for result, _ in seeds]
    figures_out = {
        "band": band,
        "fine": fine,
        "f_free_ghz": free_hz / 1e9,
        "vring_v": vring,
        "lock_phase_deg": lock,
        "pdr_slope": slope,
        "alternation_gain": gain,
        "first_flip_ps": float(np.mean(nominal.delays()[1:])) * 1e12,
        "return_gap_ps": float(np.mean(nominal.gaps()[1:])) * 1e12,
        "return_gap_sigma_ps": float(np.std(gaps, ddof=1)) * 1e12,
        "period_charge_fc": float(np.mean(nominal.charges[1:])) * 1e15,
        "charge_slope_fc_per_ps": charge_slope * 1e3,
    } | figures.summary(nominal_alternation, alternations, sigma)
    common.print_figures(figures_out)

    if args.closed is not None:
        runs = {0: nominal_alternation} | dict(zip(mismatch.SEEDS, alternations))
        closed_check(ctx, design, blocks, args.closed or [0], runs)
        print(f"# cpu_s with the closed check = {common.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"flip_skew: {error}")
