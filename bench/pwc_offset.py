#!/usr/bin/env python3
"""PWC offset and trim reach over threshold mismatch: the level's frames, the comparator's threshold and every code
of the trim DAC for each seed."""

import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import mismatch  # noqa: E402
from pwc_slots import DRIVER, pulse_source, pwc_level, trim_sources  # noqa: E402
from pwc_slots import level_deck as pwc_level_deck  # noqa: E402

sys.path.insert(0, str(common.ROOT / "scripts"))
import pwc_offset_figures as figures  # noqa: E402

# Every transistor instance of the integrators, the trim DAC and the StrongARM gets its own threshold offset
# (bench/mismatch.py).
SEEDS = mismatch.SEEDS
SIGMA_V = mismatch.SIGMA_V
CELLS = ("pwc_integrators", "trim_dac", "strongarm")
WORKERS = 3
# Within this margin the level's own decision at equal widths is not held to the offset's sign: the level runs
# with a 5 ps step ceiling, which can move its comparator by a few tenths of a mV.
DECISION_MARGIN_S = 2e-12

# The nominal run adds frames that check the trim curve taken from the DAC sweep: code -128, and code -1 for the
# step across the sign bit, each after a frame at code 0.
NOMINAL_FRAMES = figures.FRAMES + ((500, 500, 0), (500, 500, -128), (500, 500, 0), (500, 500, -1))



COMPARATOR_DECK = """StrongARM threshold by bisection
.include {header}
{cells}
.options rshunt=1e9

vdd vdd 0 {{vdd}}
{driver}
vclk src_clk 0 PULSE(0 {{vdd}} 0.05n 20p 20p 480p 4n)
xdc src_clk strobe vdd 0 drive
vp inp 0 {common_mode}
vn inn 0 {common_mode}
xcmp vdd 0 strobe inp inn dec strongarm
Nlp decb dec vdd vdd pmos_lvt l=20n nfin=2
Nln decb dec 0 0 nmos_lvt l=20n nfin=1
Cl decb 0 {{wire_cap}}

* One strobe a trial from a fresh operating point: both ends of the bracket first, then halving it. dec settles
* within 130 ps of the strobe even 0.2 mV from the threshold at ss. A 5 ps step ceiling moved the threshold by
* 0.4 mV at ff and once stopped with a time step too small, so the search keeps to 1 ps.
.control
let low = -{span}
let high = {span}
let trial = 0
while trial < {trials}
  let mid = (low + high) / 2
  if trial = 0
    let mid = low
  end
  if trial = 1
    let mid = high
  end
  let inp = {common_mode} + mid / 2
  let inn = {common_mode} - mid / 2
  alter vp dc = $&inp
  alter vn dc = $&inn
  tran 0.5p 0.3n 0 1p
  let decision = v(dec)[length(v(dec)) - 1]
  echo trial $&mid $&decision
  if trial > 1
    if decision > {half}
      let high = mid
    else
      let low = mid
    end
  end
  destroy all
  let trial = trial + 1
end
.endc
.end
"""

SWEEP_DECK = """trim DAC sweep, one operating point a code
.include {header}
{cells}
* No rshunt: every node of the DAC has a DC path, and with rshunt the operating point cycles on the bit
* inverters' outputs at the rails. The plain Newton run from a zero start falls back to gmin stepping at nearly
* every code, so noopiter starts there: the same currents at a third of the iterations.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 noopiter

vdd vdd 0 {{vdd}}
{bits}
xdac vdd 0 {bit_nets} out_a out_b trim_dac
va out_a 0 {level:.5f}
vb out_b 0 {level:.5f}

.control
{steps}
.endc
.end
"""

SEARCH_SPAN_V = 0.1
SEARCH_TRIALS = 12


def level_deck(ctx, cells, level, frames):
    starts = [4 * k for k in range(len(frames))]
    sources = [pulse_source("vsa src_a", [s + 1 for s in starts], [a for a, _, _ in frames]),
               pulse_source("vsb src_b", [s + 2 for s in starts], [b for _, b, _ in frames])]
    # the trim bits are static within a frame, so they come from sources behind 1k
    trim_levels, resistors, nets = trim_sources(frames, 8, buffered=False)
    sources += trim_levels
    measures = [".meas tran itrim_a find v(xlevel.itrim_a) at=0.9n",
                ".meas tran itrim_b find v(xlevel.itrim_b) at=0.9n",
                ".meas tran dec0 find v(dec) at=3.9n"]
    for k in range(len(frames)):
        measures += [f".meas tran va{k} find v(xlevel.va) at={4 * k + 2.95:.2f}n",
                     f".meas tran vb{k} find v(xlevel.vb) at={4 * k + 2.95:.2f}n"]
    stop = f"{max(3.95, 4 * (len(frames) - 1) + 2.97):.2f}"
    # The integrators hold still from the end of en_b to the strobe, so a 5 ps step ceiling gives the same levels
    # as 1 ps within 0.02 ps of width, at a quarter of the time.
    run = f".tran 2p {stop}n 0 5p"
    return pwc_level_deck("PWC level at known widths", ctx.header, "\n".join(cells), level, sources, resistors,
                          nets, run, measures)


def comparator_deck(ctx, cells, common_mode):
    return COMPARATOR_DECK.format(header=ctx.header, cells=cells[CELLS.index("strongarm")], driver=DRIVER,
                                  common_mode=f"{common_mode:.5f}", span=SEARCH_SPAN_V, trials=SEARCH_TRIALS,
                                  half=f"{ctx.vdd / 2:.4f}")


def sweep_deck(ctx, cells, level):
    bits = [f"vt{bit} trim{bit} 0 0" for bit in range(7, -1, -1)]
    steps = []
    for code in figures.CODES:
        steps += [f"alter vt{bit} dc = {ctx.vdd if (code & 0xFF) >> bit & 1 else 0}" for bit in range(8)]
        steps += ["destroy all", f"echo point {code}", "op", "print i(va) i(vb)"]
    return SWEEP_DECK.format(header=ctx.header, cells=cells[CELLS.index("trim_dac")], bits="\n".join(bits),
                             bit_nets=" ".join(f"trim{bit}" for bit in range(7, -1, -1)), level=level,
                             steps="\n".join(steps))


def run_seed(ctx, blocks, level, seed):
    """Frames, comparator search and DAC sweep of one seed (None: nominal)."""
    name = "nominal" if seed is None else f"seed{seed:02d}"
    frames = NOMINAL_FRAMES if seed is None else figures.FRAMES
    cells, devices = mismatch.with_mismatch(blocks, seed)
    folder = ctx.folder / "pwc_offset"

    log, cpu_level = common.run_deck(level_deck(ctx, cells, level, frames), folder, f"{name}_level")
    names = ["itrim_a", "itrim_b", "dec0"] + [f"{side}{k}" for k in range(len(frames)) for side in ("va", "vb")]
    levels = common.measures(log, names)
    common_mode = (levels["va0"] + levels["vb0"]) / 2

    log, cpu_search = common.run_deck(comparator_deck(ctx, cells, common_mode), folder, f"{name}_comparator")
    # the DAC's outputs held where the integrator's trim switches keep them between slots
    hold = (levels["itrim_a"] + levels["itrim_b"]) / 2
    log_sweep, cpu_sweep = common.run_deck(sweep_deck(ctx, cells, hold), folder, f"{name}_sweep")
    try:
        threshold = figures.read_threshold(log, ctx.vdd)
        result = figures.seed_figures(levels, threshold, figures.read_currents(log_sweep))
    except ValueError as error:
        raise common.SimulationFailed(f"{name}: {error}") from error
    return result, levels, devices, (cpu_level, cpu_search, cpu_sweep)


def describe(name, result, devices):
    worst, worst_code = result.worst_step()
    largest, largest_code = result.largest_step()
    drawn = f", {devices} transistors drawn" if devices else ""
    return (f"# {name}: offset {result.offset * 1e12:+.2f} ps (integrators {result.integrator * 1e12:+.2f}, "
            f"comparator {result.comparator * 1e12:+.2f}), slope {result.slope * 1e-9:.3f} mV/ps, trim "
            f"{result.low * 1e12:+.1f} to {result.high * 1e12:+.1f} ps, worst step {worst * 1e12:.3f} ps "
            f"({worst_code} to {worst_code + 1}), largest {largest * 1e12:.3f} ps "
            f"({largest_code} to {largest_code + 1}){drawn}")


def check_nominal(result, levels, vdd):
    """The nominal level decides the way its offset says, and the two extra frames agree with the trim curve."""
    frame_trim = [((levels["vb0"] - levels["va0"]) - (levels[f"vb{k}"] - levels[f"va{k}"])) / result.slope
                  for k in (4, 6)]
    low, sign_step = result.trim[0], result.trim[128] - result.trim[127]
    print(f"# nominal: code -128 gives {frame_trim[0] * 1e12:+.2f} ps in its frame and {low * 1e12:+.2f} ps from "
          f"the sweep; the sign-bit step is {-frame_trim[1] * 1e12:.3f} ps in the frames and "
          f"{sign_step * 1e12:.3f} ps from the sweep")
    if abs(frame_trim[0] - low) > 0.05 * abs(low):
        raise common.SimulationFailed("nominal: the trim at code -128 differs by more than 5% between its frame "
                                      "and the sweep")
    # a wider by 20 ps at code 0 must read as a wider
    if not levels["vb1"] > levels["va1"]:
        raise common.SimulationFailed("nominal: va is not below vb with a 20 ps wider")
    if abs(result.offset) > DECISION_MARGIN_S and (levels["dec0"] > vdd / 2) != (result.offset > 0):
        raise common.SimulationFailed(f"nominal: dec reads {levels['dec0']:.2f} V at equal widths against an "
                                      f"offset of {result.offset * 1e12:+.2f} ps")


def main():
    ctx = common.context(name="pwc_offset")
    blocks = mismatch.leaves(ctx.netlist.read_text(), CELLS)
    level, trims = pwc_level()
    if len(trims) != 8:
        raise common.SimulationFailed(f"spice/pwc.sp has {len(trims)} trim bits, not the eight this bench sweeps")

    tasks = [functools.partial(run_seed, ctx, blocks, level, seed) for seed in (None, *SEEDS)]
    (nominal, nominal_levels, _, _), *runs = everything = common.concurrently(*tasks, workers=WORKERS)
    print(f"# mismatch: DELVTRAND drawn with a {SIGMA_V * 1e3:.0f} mV sigma on each transistor instance of "
          f"{', '.join(CELLS)} (one draw for a multi-fin instance), seeds {SEEDS[0]} to {SEEDS[-1]}")
    print(describe("nominal", nominal, 0))
    check_nominal(nominal, nominal_levels, ctx.vdd)

    disagree, held = [], 0
    for seed, (result, levels, devices, _) in zip(SEEDS, runs):
        print(describe(f"seed {seed:2d}", result, devices))
        if abs(result.offset) > DECISION_MARGIN_S:
            held += 1
            if (levels["dec0"] > ctx.vdd / 2) != (result.offset > 0):
                disagree.append(seed)
    print(f"# dec at equal widths follows the offset's sign in {held - len(disagree)} of the {held} seeds whose "
          f"offset is over {DECISION_MARGIN_S * 1e12:.0f} ps")
    parts = np.sum([cpu for *_, cpu in everything], axis=0)
    print(f"# cpu: frames {parts[0]:.1f} s, comparator searches {parts[1]:.1f} s, DAC sweeps {parts[2]:.1f} s")
    if disagree:
        raise common.SimulationFailed(f"the level's own decision contradicts the offset in seeds {disagree}")

    try:
        results = figures.summary(nominal, [result for result, *_ in runs])
    except ValueError as error:
        raise common.SimulationFailed(str(error)) from error
    common.print_figures(results)


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"pwc_offset: {error}")
