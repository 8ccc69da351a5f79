"""The corner's block figures on transistors that the model and loop benches both take: the ring's calibration,
the injection's PDR, the PFD's dither step and both edges of its slip window, and the PWC level's offset, trim
step and sign."""

import sys

import numpy as np

import common
import pdr
from pwc_slots import DRIVER, level_deck, pulse_source, pwc_level, trim_sources

sys.path.insert(0, str(common.ROOT / "scripts"))

import block_figures  # noqa: E402
import measure  # noqa: E402

F_REF = common.F_REF
F_TARGET = 4.0e9
N = 16
NSEL = 1
PDR_PHASES = 8
# kick runs of the PDR side by side
KICK_WORKERS = 4


# calibration: the ring with its injection switch and loads, injection idle


def calibrate(ctx):
    """Band and fine code for 4.0 GHz with the CSCS on the ring, and the fine gain there."""
    folder = ctx.folder / "calibration"
    frequencies = {}
    band, fine, frequency = pdr.tune(ctx, folder, F_TARGET, frequencies)
    low, high = max(fine - 16, 1), min(fine + 16, 253)
    neighbour = band - 1 if band > 0 else band + 1
    missing = [code for code in ((band, low), (band, high), (neighbour, high)) if code not in frequencies]
    found = common.concurrently(*(lambda code=code: 1 / pdr.free_period(ctx, folder, *code)[0] for code in missing))
    frequencies.update(zip(missing, found))
    f_low, f_high = frequencies[band, low], frequencies[band, high]
    kdco = (f_high - f_low) / (high - low)
    if kdco <= 0:
        raise common.SimulationFailed(f"fine gain is {kdco:.3g} Hz a step at band {band}: the DAC does not tune")
    fine = int(np.clip(round(low + (F_TARGET - f_low) / kdco), 1, 253))
    f_band = frequencies[neighbour, high]
    band_codes = abs(f_high - f_band) / kdco
    return {"band": band, "fine": fine, "kdco_hz": kdco, "band_codes": band_codes}


def injection(ctx, codes):
    """Phase-domain response of the pair of flips at the calibrated code, the lock phase, the delay from ref_in to
    the first flip and from there to the return, and from ref_in to the PFD's reference."""
    folder = ctx.folder / "injection"

    def flip_delay():
        """From ref_in to the first flip of the edge's pair, from that flip to the return, and from ref_in to
        ref_late."""
        edge = 1.5e-9
        reference = f"PULSE(0 {{vdd}} {edge:.4e} {pdr.EDGE_PS}p {pdr.EDGE_PS}p 20n 40n)"
        t, _, inject, source, _, late = pdr.simulate(ctx, folder, "flip_delay", codes["band"], codes["fine"], 2.5,
                                                     reference, late=True)
        flips = pdr.flip_times(t, inject)
        arrivals = pdr.crossings(t, source - ctx.vdd / 2)
        late_arrivals = pdr.crossings(t, late - ctx.vdd / 2)
        if len(flips) != pdr.FLIPS or len(arrivals) != 1 or len(late_arrivals) != 1:
            raise common.SimulationFailed(f"flip delay run: {len(flips)} flips and {len(late_arrivals)} PFD reference "
                                          f"edges for {len(arrivals)} reference edges")
        return float(flips[0] - arrivals[0]), float(flips[1] - flips[0]), float(late_arrivals[0] - arrivals[0])

    (period, points), (delay, gap, pfd_delay) = common.concurrently(
        lambda: pdr.pdr(ctx, folder, codes["band"], codes["fine"], PDR_PHASES, workers=KICK_WORKERS), flip_delay)
    phase, shift = (np.array(column) for column in zip(*sorted(points)))
    try:
        # the lock point last in phase, as every run of this bench takes it
        lock = measure.injection_lock_phases_deg(phase, shift)[-1]
    except ValueError as error:
        raise common.SimulationFailed(str(error)) from error
    ppp, _ = measure.injection_lock_range_deg(phase, shift)
    return {"ppp_deg": ppp, "lock_deg": float(lock), "flip_delay": delay, "return_gap": gap, "pfd_ref_delay": pfd_delay,
            "period": period, "pdr": list(zip(phase, shift))}


# feedback divider


# The ring at its code with the real divider on p2 in place of the divider's input copy, from the PDR decks'
# start state. fb_clk rises at about 4 and 8 ns at N = 16.
DIVIDER_DECK = """ring and feedback divider, band {band} fine {fine}
.include {header}
.include {netlist}
.include spice/dco.sp
.options method=trap rshunt=1e9

vdd vdd 0 {{vdd}}

{dco}
xdivider vdd 0 p2 nsel1 nsel0 fb_clk fb_divider
vnsel1 nsel1 0 {nsel1}
vnsel0 nsel0 0 {nsel0}
Cfb fb_clk 0 {{wire_cap}}

.ic v(p1)=0 v(n1)={vdd} v(p2)=0 v(n2)={vdd}
{dynamic}
.tran 0.5p 9.5n 0 1p
.control
run
wrdata divider.txt v(p1,n1) v(fb_clk)
.endc
.end
"""


def divider_delay(ctx, codes):
    """Delay of a rising fb_clk after the last rising crossing of p1 - n1 before it, at the calibrated code."""
    folder = ctx.folder / "divider"
    netlist = ctx.netlist.read_text()
    held = common.initial_conditions({f"xdivider.{net}": 0.0
                                      for net in common.internal_nets(netlist, "fb_divider")})
    deck = DIVIDER_DECK.format(band=codes["band"], fine=codes["fine"], header=ctx.header, netlist=ctx.netlist,
                               dco=common.dco_at_code(codes["band"], codes["fine"], netlist, "vdd",
                                                      leave_out=("fb_divider",)),
                               nsel1=ctx.vdd * (NSEL >> 1 & 1), nsel0=ctx.vdd * (NSEL & 1), vdd=ctx.vdd,
                               dynamic=held)
    common.ngspice(deck, folder, "divider")
    path = folder / "divider.txt"
    if not path.exists():
        raise common.SimulationFailed("divider run: no waveform written")
    data = np.loadtxt(path)
    t, ring, fb = data[:, 0], data[:, 1], data[:, 3]
    ring_edges = measure.crossings(t, ring, 0.0, rising=True)
    fb_edges = measure.crossings(t, fb, ctx.vdd / 2, rising=True)
    # the first divider edge comes out of the reset state, not out of a running count
    fb_edges = fb_edges[fb_edges > 2e-9]
    if len(fb_edges) < 2:
        raise common.SimulationFailed(f"divider run: {len(fb_edges)} fb_clk edges after 2 ns")
    try:
        return measure.delay_after(ring_edges, fb_edges)
    except ValueError as error:
        raise common.SimulationFailed(f"divider run: {error}") from error


# PFD and PWC level


# the PFD between drivers, with the logic's loads on its three outputs
PFD_DECK = """{title}
.include {header}
.include {netlist}
.options method=trap rshunt=1e9

vdd vdd 0 {{vdd}}

{driver}

{sources}
xdref src_ref ref vdd 0 drive
xdfb src_fb fb vdd 0 drive
xdd src_dither dither vdd 0 drive
xpfd vdd 0 ref fb dither dither dither early late ahead pfd_bb

Nlp earlyb early vdd vdd pmos_lvt l=20n nfin=2
Nln earlyb early 0 0 nmos_lvt l=20n nfin=1
Cl earlyb 0 {{wire_cap}}
Nlpl lateb late vdd vdd pmos_lvt l=20n nfin=2
Nlnl lateb late 0 0 nmos_lvt l=20n nfin=1
Cll lateb 0 {{wire_cap}}
Nlpa aheadb ahead vdd vdd pmos_lvt l=20n nfin=2
Nlna aheadb ahead 0 0 nmos_lvt l=20n nfin=1
Cla aheadb 0 {{wire_cap}}

{run}
.end
"""

# reference delay per dither code, 4 ns frames
DITHER_SOURCES = """* reference and feedback together at 2, 6 and 10 ns; the dither goes from 0 to 7 at 6.5 ns
vref src_ref 0 PULSE(0 {vdd} 2n 20p 20p 1980p 4n)
vfb src_fb 0 PULSE(0 {vdd} 2n 20p 20p 1980p 4n)
vdither src_dither 0 PWL(0 0 6.5n 0 6.52n {vdd})"""
DITHER_RUN = """* rshunt gives the cleared flops and the reset loop a DC path; the first edges set their state
.tran 0.5p 11n 0 1p
.meas tran delay_low trig v(ref) val={vdd/2} rise=1 td=5n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=5n
.meas tran delay_high trig v(ref) val={vdd/2} rise=1 td=9n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=9n"""

# Slip window: one reference edge every 2 ns from 2 ns, and the feedback edge offset from it by one lag a period
# after a first period at zero lag (a negative lag leads). A coarse sweep finds the 50 ps steps where late and
# ahead turn on, and a fine one splits each into 10 ps. The window's slowest node settles within about 0.5 ns at
# ss, so half the reference period gives the same edges at half the cost. The runs take a 5 ps step ceiling,
# which moves the window's path delays by at most 2.5 ps against a 1 ps ceiling (tt) and halves the CPU time.
WINDOW_COARSE_PS = list(range(50, 301, 50))
WINDOW_FINE_PS = 10
WINDOW_REFERENCE = "vref src_ref 0 PULSE(0 {vdd} 2n 20p 20p 980p 2n)"
WINDOW_START = """.ic v(xpfd.up)=0 v(xpfd.up_n)={vdd} v(xpfd.down)=0 v(xpfd.down_n)={vdd}
.ic v(early)=0 v(xpfd.slave_in)={vdd} v(late)=0 v(xpfd.late_slave_in)={vdd}
.ic v(ahead)=0 v(xpfd.ahead_slave_in)={vdd}"""

# slot widths of each 4 ns frame (a, b in ps) and its trim code
PWC_FRAMES = [(500, 500, 0), (500, 500, 0), (450, 500, 0), (550, 500, 0), (500, 500, 16), (500, 500, -16)]


def pfd_step(ctx):
    """Reference delay added by one dither code, from codes 0 and 7."""
    folder = ctx.folder / "pfd"
    deck = PFD_DECK.format(title="PFD dither step", header=ctx.header, netlist=ctx.netlist, driver=DRIVER,
                           sources=DITHER_SOURCES, run=DITHER_RUN)
    log = common.ngspice(deck, folder, "pfd")
    delays = common.measures(log, ["delay_low", "delay_high"])
    try:
        return block_figures.dither_step_s(delays["delay_low"], delays["delay_high"])
    except ValueError as error:
        raise common.SimulationFailed(f"pfd: {error}") from error


def window_run(ctx, name, lags_ps):
    """(late, ahead) in volts after each feedback lag of one run, a first period at zero lag ahead of them."""
    points = ["0 0"]
    for k, lag in enumerate([0, *lags_ps]):
        rise = 2 + 2 * k + lag / 1000
        points += [f"{rise:.4f}n 0", f"{rise + 0.02:.4f}n {{vdd}}", f"{rise + 1:.4f}n {{vdd}}",
                   f"{rise + 1.02:.4f}n 0"]
    measures = []
    for k in range(1, len(lags_ps) + 1):
        measures += [f".meas tran late{k} find v(late) at={2 * k + 3.6:.1f}n",
                     f".meas tran ahead{k} find v(ahead) at={2 * k + 3.6:.1f}n"]
    sources = [WINDOW_REFERENCE, f"vfb src_fb 0 PWL({' '.join(points)})", "vdither src_dither 0 0"]
    run = [WINDOW_START, f".tran 1p {2 * (len(lags_ps) + 2)}n 0 5p", *measures]
    deck = PFD_DECK.format(title="PFD slip window", header=ctx.header, netlist=ctx.netlist, driver=DRIVER,
                           sources="\n".join(sources), run="\n".join(run))
    log = common.ngspice(deck, ctx.folder / "window", name)
    found = common.measures(log, [f"{bit}{k}" for k in range(1, len(lags_ps) + 1) for bit in ("late", "ahead")])
    return [(found[f"late{k}"], found[f"ahead{k}"]) for k in range(1, len(lags_ps) + 1)]


def fine_lags_ps(step):
    """Lags that split a coarse step into 10 ps, the step's ends left out."""
    low, high = (round(edge * 1e12) for edge in step)
    return [low + WINDOW_FINE_PS / 2 + WINDOW_FINE_PS * k for k in range(round((high - low) / WINDOW_FINE_PS))]


def fine_middle(step, lags_ps, readings, vdd, bit):
    """Middle of the 10 ps step where the bit turns on, from the fine readings inside a coarse step."""
    lags = [step[0], *(lag * 1e-12 for lag in lags_ps), step[1]]
    low, high = block_figures.window_step(lags, [(0.0, 0.0), *readings, (vdd, 0.0)], vdd, bit)
    return (low + high) / 2


def window_edges(ctx):
    """Feedback lead beyond which ahead reads 1 and lag beyond which late reads 1, both positive seconds from pin
    to pin, each the middle of a 10 ps step."""
    count = len(WINDOW_COARSE_PS)
    coarse_s = [lag * 1e-12 for lag in WINDOW_COARSE_PS]
    try:
        coarse = window_run(ctx, "window_coarse", [*WINDOW_COARSE_PS, *(-lead for lead in WINDOW_COARSE_PS)])
        late_step = block_figures.window_step(coarse_s, coarse[:count], ctx.vdd, "late")
        ahead_step = block_figures.window_step(coarse_s, [(ahead, late) for late, ahead in coarse[count:]], ctx.vdd,
                                               "ahead")

        late_fine, ahead_fine = fine_lags_ps(late_step), fine_lags_ps(ahead_step)
        fine = window_run(ctx, "window_fine", [*late_fine, *(-lead for lead in ahead_fine)])
        late = fine_middle(late_step, late_fine, fine[:len(late_fine)], ctx.vdd, "late")
        ahead = fine_middle(ahead_step, ahead_fine, [(ahead, late) for late, ahead in fine[len(late_fine):]],
                            ctx.vdd, "ahead")
    except ValueError as error:
        raise common.SimulationFailed(f"slip window: {error}") from error
    return ahead, late


def trim_bits(text=None):
    """Width of the trim code at the ports of the PWC level."""
    return len(pwc_level(text)[1])


def pwc_figures(ctx):
    """Offset, trim step and the decision sign of the PWC level, with the slots driven as widths."""
    level, trims = pwc_level()
    frames = len(PWC_FRAMES)
    starts = [4 * k for k in range(frames)]
    sources = [pulse_source("vsa src_a", [s + 1 for s in starts], [a for a, _, _ in PWC_FRAMES]),
               pulse_source("vsb src_b", [s + 2 for s in starts], [b for _, b, _ in PWC_FRAMES])]
    trim_levels, drivers, nets = trim_sources(PWC_FRAMES, len(trims), buffered=True)
    sources += trim_levels
    measures = []
    for k in range(frames):
        measures += [f".meas tran va{k} find v(xlevel.va) at={4 * k + 2.95:.2f}n",
                     f".meas tran vb{k} find v(xlevel.vb) at={4 * k + 2.95:.2f}n",
                     f".meas tran dec{k} find v(dec) at={4 * k + 3.9:.2f}n"]
    deck = level_deck("PWC level: offset, trim step and decision sign", ctx.header, f".include {ctx.netlist}", level,
                      sources, drivers, nets, f".tran 0.5p {4 * frames}n 0 1p", measures)
    log = common.ngspice(deck, ctx.folder / "pwc", "pwc")
    names = [f"{kind}{k}" for k in range(frames) for kind in ("va", "vb", "dec")]
    try:
        return block_figures.pwc_figures(common.measures(log, names), ctx.vdd)
    except ValueError as error:
        raise common.SimulationFailed(f"pwc: {error}") from error
