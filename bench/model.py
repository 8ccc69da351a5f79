#!/usr/bin/env python3
"""The `model` command bench: block figures on transistors, then the real-number model built from them."""

import subprocess
import sys

import common
import loop
from pwc_slots import DRIVER, pulse_source, pwc_level

sys.path.insert(0, str(common.ROOT / "scripts"))

import block_figures  # noqa: E402
import loop_gain  # noqa: E402
import model_compare  # noqa: E402

F_REF = loop.F_REF
F_TARGET = loop.F_TARGET
NSEL = loop.NSEL
N = loop.N
FINE_CENTRE = 128
# The ring's frequency goes about as the square root of its DAC current (the DCO notes' sweep gives powers of
# 0.44 to 0.5), so the model's f^2 is linear in the codes.
DCO_POWER = 2

MODEL = common.ROOT / "model"
RTL = common.ROOT / "rtl"

# cold start: reset released at 0.5 us, run to 40 us unless lock has held for 2 us first
RELEASE = 0.5e-6
COLD_STOP = 40e-6
LOCK_HOLD = 2e-6
# The largest comparator offset the cold start carries is 7/8 of the trim's positive reach, the most the
# trim can cancel and still dither clear of its rail (trim_reach_codes).
REACH_SHARE = 7 / 8


# the PFD between drivers, with the logic's loads on early and late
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
xpfd vdd 0 ref fb dither dither dither early late pfd_bb

Nlp earlyb early vdd vdd pmos_lvt l=20n nfin=2
Nln earlyb early 0 0 nmos_lvt l=20n nfin=1
Cl earlyb 0 {{wire_cap}}
Nlpl lateb late vdd vdd pmos_lvt l=20n nfin=2
Nlnl lateb late 0 0 nmos_lvt l=20n nfin=1
Cll lateb 0 {{wire_cap}}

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

# Late window: one reference edge every 2 ns from 2 ns, the feedback edge lagging it by one lag a period
# after a first period at zero lag. A coarse sweep finds the 50 ps step where late turns on, and a fine one
# splits that step into 10 ps. The window's slowest node settles within about 0.5 ns at ss, so half the
# reference period gives the same window at half the cost.
LATE_COARSE_PS = list(range(100, 501, 50))
LATE_FINE_PS = 10
LATE_REFERENCE = "vref src_ref 0 PULSE(0 {vdd} 2n 20p 20p 980p 2n)"
LATE_START = """.ic v(xpfd.up)=0 v(xpfd.up_n)={vdd} v(xpfd.down)=0 v(xpfd.down_n)={vdd}
.ic v(early)=0 v(xpfd.slave_in)={vdd} v(late)=0 v(xpfd.late_slave_in)={vdd}"""

# slot widths of each 4 ns frame (a, b in ps) and its trim code
PWC_FRAMES = [(500, 500, 0), (500, 500, 0), (450, 500, 0), (550, 500, 0), (500, 500, 16), (500, 500, -16)]

PWC_DECK = """PWC level: offset, trim step and decision sign
.include {header}
.include {netlist}
.options method=trap rshunt=1e9

vdd vdd 0 {{vdd}}

* the slot counter's place
{driver}

{level}

* frames of 4 ns: reset 0.3 to 0.72, en_a from 1.0, en_b from 2.0, strobe 3.0 to 3.5
{sources}
vsr src_reset 0 PULSE(0 {{vdd}} 0.3n 20p 20p 420p 4n)
vss src_strobe 0 PULSE(0 {{vdd}} 3n 20p 20p 480p 4n)
xda src_a en_a vdd 0 drive
xdb src_b en_b vdd 0 drive
xdr src_reset reset vdd 0 drive
xds src_strobe strobe vdd 0 drive
{trim_drivers}
xlevel vdd 0 en_a en_b strobe reset {trim_nets} dec pwc_slots

* logic input load on dec
Nlp decb dec vdd vdd pmos_lvt l=20n nfin=2
Nln decb dec 0 0 nmos_lvt l=20n nfin=1
Cl decb 0 {{wire_cap}}

.tran 0.5p {stop}n 0 1p
{measures}
.end
"""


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


def late_run(ctx, name, lags_ps):
    """late after each lag of one run, a first period at zero lag ahead of them."""
    points = ["0 0"]
    for k, lag in enumerate([0, *lags_ps]):
        rise = 2 + 2 * k + lag / 1000
        points += [f"{rise:.4f}n 0", f"{rise + 0.02:.4f}n {{vdd}}", f"{rise + 1:.4f}n {{vdd}}",
                   f"{rise + 1.02:.4f}n 0"]
    measures = [f".meas tran late{k} find v(late) at={2 * k + 3.6:.1f}n" for k in range(1, len(lags_ps) + 1)]
    sources = [LATE_REFERENCE, f"vfb src_fb 0 PWL({' '.join(points)})", "vdither src_dither 0 0"]
    run = [LATE_START, f".tran 1p {2 * (len(lags_ps) + 2)}n 0 2p", *measures]
    deck = PFD_DECK.format(title="PFD late window", header=ctx.header, netlist=ctx.netlist, driver=DRIVER,
                           sources="\n".join(sources), run="\n".join(run))
    log = common.ngspice(deck, ctx.folder / "late", name)
    found = common.measures(log, [f"late{k}" for k in range(1, len(lags_ps) + 1)])
    return [found[f"late{k}"] for k in range(1, len(lags_ps) + 1)]


def late_window(ctx):
    """Feedback lag, from pin to pin, beyond which late reads 1: the middle of a 10 ps step."""
    coarse = late_run(ctx, "late_coarse", LATE_COARSE_PS)
    try:
        low, high = block_figures.late_step([lag * 1e-12 for lag in LATE_COARSE_PS], coarse, ctx.vdd)
        fine_ps = [round(low * 1e12) + LATE_FINE_PS / 2 + LATE_FINE_PS * k
                   for k in range(round((high - low) * 1e12 / LATE_FINE_PS))]
        fine = late_run(ctx, "late_fine", fine_ps)
        lags = [low, *(lag * 1e-12 for lag in fine_ps), high]
        low, high = block_figures.late_step(lags, [0.0, *fine, ctx.vdd], ctx.vdd)
    except ValueError as error:
        raise common.SimulationFailed(f"late window: {error}") from error
    return (low + high) / 2


def trim_bits(text=None):
    """Width of the trim code at the ports of the PWC level."""
    return len(pwc_level(text)[1])


def trim_reach_codes(bits):
    """The largest comparator offset the cold starts carry, in trim codes, for a trim of that many bits."""
    return int(REACH_SHARE * 2 ** (bits - 1))


def trim_sources(bits):
    """Sources, drivers and nets of the trim bits, MSB first, stepping through the codes of PWC_FRAMES in two's
    complement."""
    sources, drivers, nets = [], [], []
    for bit in range(bits - 1, -1, -1):
        points = ["0 0"]
        level_now = 0
        for k, (_, _, code) in enumerate(PWC_FRAMES):
            value = (code % 2 ** bits) >> bit & 1
            if value != level_now:
                edge = 4 * k + 0.2
                high_before, high_after = ("{vdd}" if level else "0" for level in (level_now, value))
                points += [f"{edge:.2f}n {high_before}", f"{edge + 0.02:.2f}n {high_after}"]
                level_now = value
        sources.append(f"vt{bit} src_t{bit} 0 PWL({' '.join(points)})")
        drivers.append(f"xdt{bit} src_t{bit} trim{bit} vdd 0 drive")
        nets.append(f"trim{bit}")
    return sources, drivers, nets


def pwc_figures(ctx):
    """Offset, trim step and the decision sign of the PWC level, with the slots driven as widths."""
    level, trims = pwc_level()
    frames = len(PWC_FRAMES)
    starts = [4 * k for k in range(frames)]
    sources = [pulse_source("vsa src_a", [s + 1 for s in starts], [a for a, _, _ in PWC_FRAMES]),
               pulse_source("vsb src_b", [s + 2 for s in starts], [b for _, b, _ in PWC_FRAMES])]
    trim_levels, drivers, nets = trim_sources(len(trims))
    sources += trim_levels
    measures = []
    for k in range(frames):
        measures += [f".meas tran va{k} find v(xlevel.va) at={4 * k + 2.95:.2f}n",
                     f".meas tran vb{k} find v(xlevel.vb) at={4 * k + 2.95:.2f}n",
                     f".meas tran dec{k} find v(dec) at={4 * k + 3.9:.2f}n"]
    deck = PWC_DECK.format(header=ctx.header, netlist=ctx.netlist, driver=DRIVER, level=level, sources="\n".join(sources),
                           trim_drivers="\n".join(drivers), trim_nets=" ".join(nets), stop=4 * frames,
                           measures="\n".join(measures))
    log = common.ngspice(deck, ctx.folder / "pwc", "pwc")
    names = [f"{kind}{k}" for k in range(frames) for kind in ("va", "vb", "dec")]
    try:
        return block_figures.pwc_figures(common.measures(log, names), ctx.vdd)
    except ValueError as error:
        raise common.SimulationFailed(f"pwc: {error}") from error


# model


def corner_parameters(codes, inject, dither_step, late, pwc):
    """The block models' parameters, in SI units, from the corner's transistor figures."""
    params = {
        "ref_hz": F_REF,
        "dco_freq_hz": 1 / inject["period"],
        "dco_band": codes["band"],
        "dco_fine": codes["fine"],
        "dco_kdco_hz": codes["kdco_hz"],
        "dco_band_codes": codes["band_codes"],
        "dco_power": DCO_POWER,
        "dco_start_cycles": 0.0,
        "inj_flip_delay_s": inject["flip_delay"],
        "inj_pdr_points": len(inject["pdr"]),
        "pfd_dither_step_s": dither_step,
        "pfd_late_window_s": late,
        "pwc_offset_s": pwc["offset"],
        "pwc_trim_step_s": pwc["trim_step"],
        "pwc_sign": pwc["sign"],
    }
    for k, (phase, shift) in enumerate(sorted(inject["pdr"])):
        params[f"inj_pdr_phase_{k}"] = float(phase) % 360
        params[f"inj_pdr_shift_{k}"] = float(shift)
    return params


def build(folder):
    """The model with the real logic, compiled by Icarus beside the run."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [MODEL / "model_params.sv", *sorted(p for p in MODEL.glob("*.sv") if p.name != "model_params.sv"),
               *sorted(RTL.glob("*.sv"))]
    target = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "datum_inject_model", "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise common.SimulationFailed(f"iverilog: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def run_case(vvp, folder, name, params):
    """One model run; returns what it printed, read."""
    path = folder / f"{name}.txt"
    path.write_text("".join(f"{key} {float(value):.12g}\n" for key, value in params.items()))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise common.SimulationFailed(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        return model_compare.parse_model_log(done.stdout)
    except ValueError as error:
        raise common.SimulationFailed(f"model run {name}: {error}") from error


def cold_start(vvp, folder, params, band, offset_codes):
    """From reset release at a start band, with a comparator offset worth offset_codes trim codes."""
    case = dict(params, pwc_offset_s=params["pwc_offset_s"] + offset_codes * params["pwc_trim_step_s"],
                case_first_edge_s=1e-9, case_release_s=RELEASE, case_stop_s=COLD_STOP, case_hold_s=LOCK_HOLD,
                case_report_periods=0, case_expect_cal_fail=0, case_start_track=0, case_nsel=NSEL,
                case_preset_band=band, case_preset_fine=FINE_CENTRE, case_preset_trim=0)
    return run_case(vvp, folder, f"cold_band{band}_offset{offset_codes:+d}", case)


def replay(params, codes, start_error_deg, periods, folder, lock_deg):
    """The model in TRACK from the transistor run's codes, the first flip start_error_deg past the
    injected ring's settled phase. Returns the output phase a period (ps, centred on the last eight) and
    the share of the start error the first kick removes.

    params are the corner's model parameters, codes the run's band, fine and trim with the ring's
    free-running frequency there (codes["frequency"]).
    """
    frequency = codes["frequency"]
    period = 1 / frequency
    points = int(params["inj_pdr_points"])
    table = [(params[f"inj_pdr_phase_{k}"], params[f"inj_pdr_shift_{k}"]) for k in range(points)]
    try:
        settled = model_compare.settled_phase_deg(table, lock_deg, frequency - N * F_REF, F_REF)
    except ValueError as error:
        raise common.SimulationFailed(f"replay: {error}") from error

    # the first flip on the ring edge that launches the second divider edge, as in the transistor run
    crossing = N * period
    first = crossing + (settled + start_error_deg) / 360 * period - params["inj_flip_delay_s"]
    case = dict(params, dco_band=codes["band"], dco_fine=codes["fine"], dco_freq_hz=frequency,
                dco_start_cycles=0.0, case_first_edge_s=first, case_release_s=period + 0.3e-9,
                case_stop_s=first + (periods - 0.5) * (1 / F_REF), case_hold_s=1.0, case_report_periods=periods,
                case_expect_cal_fail=0, case_start_track=1, case_nsel=NSEL, case_preset_band=codes["band"],
                case_preset_fine=codes["fine"], case_preset_trim=codes.get("trim", 0))
    vvp = build(folder)
    run = run_case(vvp, folder, "replay", case)
    if len(run["periods"]) != periods:
        raise common.SimulationFailed(f"replay printed {len(run['periods'])} periods of {periods}")
    if run["failures"]:
        raise common.SimulationFailed(f"replay: {'; '.join(run['failures_listed'][:3])}")
    offsets = [1e12 * offset for _, offset in run["periods"]]
    phase = model_compare.centred_phase_ps(offsets, 1e12 * period, min(8, periods))
    return {"phase_ps": list(phase), "first_kick_share": model_compare.first_kick_share(phase)}


def main():
    ctx = common.context(name="model")
    netlist = ctx.netlist.read_text().lower()
    for cell in ("dco_ring", "cscs", "ref_buffer", "pfd_bb", "pwc_integrators", "trim_dac", "strongarm"):
        if f".subckt {cell} " not in netlist:
            raise common.SimulationFailed(f"{ctx.netlist} holds no {cell}")

    # the PFD and PWC runs need nothing from the ring's, so they go on beside them, one after another
    def ring():
        codes = loop.calibrate(ctx)
        return codes, loop.injection(ctx, codes)

    def detectors():
        return pfd_step(ctx), late_window(ctx), pwc_figures(ctx)

    (codes, inject), (dither_step, late, pwc) = common.concurrently(ring, detectors)
    params = corner_parameters(codes, inject, dither_step, late, pwc)

    print(f"cal_band = {codes['band']}")
    print(f"cal_fine = {codes['fine']}")
    print(f"kdco_mhz_per_step = {codes['kdco_hz'] / 1e6:.4f}")
    print(f"band_step_codes = {codes['band_codes']:.1f}")
    print(f"ppp_deg = {inject['ppp_deg']:.2f}")
    print(f"lock_phase_deg = {inject['lock_deg']:.2f}")
    print(f"flip_delay_ps = {inject['flip_delay'] * 1e12:.2f}")
    print(f"dither_step_ps = {dither_step * 1e12:.4f}")
    print(f"dither_a_ps = {dither_step * 3.5e12:.4f}")
    print(f"late_window_ps = {late * 1e12:.1f}")
    print(f"kdco_over_a = {codes['kdco_hz'] / 1e6 / (dither_step * 3.5e12):.4f}")
    print(f"pwc_offset_ps = {pwc['offset'] * 1e12:.3f}")
    print(f"pwc_trim_step_ps = {pwc['trim_step'] * 1e12:.4f}")
    print(f"pwc_decision_sign = {pwc['sign']}")

    run_model(ctx.folder / "model", params)
    print(f"cpu_s = {common.cpu_seconds():.1f}")


def run_model(folder, params):
    """Cold starts, the start at the calibrated code and the loop gain, printed as figures."""
    vvp = build(folder)
    (folder / "parameters.txt").write_text("".join(f"{key} {float(value):.12g}\n" for key, value in params.items()))

    # ACQUIRE starts from above, so the farthest start band is the top one
    far_band = 31
    bits = trim_bits()
    reach = trim_reach_codes(bits)
    offsets = (reach, -reach)
    print(f"# cold starts carry offsets of {reach} trim codes either way, 7/8 of the reach of the PWC level's "
          f"{bits}-bit trim")
    # cold starts from the farthest band, and the final gear's gains from a start at the calibrated code
    *cold, near = common.concurrently(
        *(lambda offset_codes=offset_codes: cold_start(vvp, folder, params, far_band, offset_codes)
          for offset_codes in offsets),
        lambda: run_case(vvp, folder, "calibrated_start", dict(
            params, case_first_edge_s=1e-9, case_release_s=RELEASE, case_stop_s=COLD_STOP, case_hold_s=0.5e-6,
            case_report_periods=0, case_expect_cal_fail=0, case_start_track=0, case_nsel=NSEL,
            case_preset_band=params["dco_band"], case_preset_fine=params["dco_fine"], case_preset_trim=0)))
    runs = dict(zip(offsets, cold))
    failures = sum(run["failures"] for run in runs.values())
    for offset_codes, run in runs.items():
        for line in run["failures_listed"][:5]:
            print(f"# cold start, offset {offset_codes:+d} codes: {line}")
        states = " ".join(f"{state}@{time * 1e6:.2f}us" for time, state in run["states"])
        end = run["end"]
        print(f"# cold start from band {far_band}, offset {offset_codes:+d} trim codes: states {states}; "
              f"end band {end['band']} fine {end['fine']} trim {end['trim']} at {end['frequency'] / 1e9:.5f} GHz")

    states = " ".join(f"{state}@{time * 1e6:.2f}us" for time, state in near["states"])
    print(f"# start at the calibrated code: states {states}; lock "
          + ("never" if near["lock_time"] is None else f"{near['lock_time'] * 1e6:.2f} us after reset release"))
    failures += near["failures"]
    for line in near["failures_listed"][:5]:
        print(f"# start at the calibrated code: {line}")
    if near["gains"] is None:
        raise common.SimulationFailed("ACQUIRE never ended from the calibrated code, so the final gear's gains "
                                      "were never read")
    kp, ki = near["gains"]
    try:
        bandwidth, margin = loop_gain.crossover(kp, ki, params["dco_kdco_hz"], params["pfd_dither_step_s"],
                                                params["dco_freq_hz"], params["ref_hz"])
    except ValueError as error:
        raise common.SimulationFailed(f"loop gain: {error}") from error
    print(f"kp_steps = {kp:.6g}")
    print(f"ki_steps = {ki:.6g}")
    print(f"loop_bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")

    never = [offset for offset, run in runs.items() if run["lock_time"] is None]
    if never:
        # the run's own length is a lower bound on a lock that never came
        print(f"# no lock within {COLD_STOP * 1e6:.0f} us of reset release for offsets {never} trim codes")
        lock_time = COLD_STOP - RELEASE
    else:
        lock_time = max(run["lock_time"] for run in runs.values())
    print(f"lock_time_us = {lock_time * 1e6:.3f}")
    print(f"model_assert_failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationFailed, ValueError) as error:
        sys.exit(f"model: {error}")
