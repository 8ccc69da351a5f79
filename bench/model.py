#!/usr/bin/env python3
"""The `model` command bench: block figures on transistors, then the real-number model built from them."""

import sys

import common
import corner
from corner import NSEL
from model_runs import build, corner_parameters, run_case

sys.path.insert(0, str(common.ROOT / "scripts"))

import loop_gain  # noqa: E402

FINE_CENTRE = 128

# cold start: reset released at 0.5 us, run to 40 us unless lock has held for 2 us first
RELEASE = 0.5e-6
COLD_STOP = 40e-6
LOCK_HOLD = 2e-6
# The largest comparator offset the cold start carries is 7/8 of the trim's positive reach, the most the
# trim can cancel and still dither clear of its rail (trim_reach_codes).
REACH_SHARE = 7 / 8


def trim_reach_codes(bits):
    """The largest comparator offset the cold starts carry, in trim codes, for a trim of that many bits."""
    return int(REACH_SHARE * 2 ** (bits - 1))


def cold_start(vvp, folder, params, band, offset_codes):
    """From reset release at a start band, with a comparator offset worth offset_codes trim codes."""
    case = dict(params, pwc_offset_s=params["pwc_offset_s"] + offset_codes * params["pwc_trim_step_s"],
                case_first_edge_s=1e-9, case_release_s=RELEASE, case_stop_s=COLD_STOP, case_hold_s=LOCK_HOLD,
                case_report_periods=0, case_expect_cal_fail=0, case_start_track=0, case_nsel=NSEL,
                case_preset_band=band, case_preset_fine=FINE_CENTRE, case_preset_trim=0)
    return run_case(vvp, folder, f"cold_band{band}_offset{offset_codes:+d}", case)


def main():
    ctx = common.context(name="model")
    netlist = ctx.netlist.read_text().lower()
    for cell in ("dco_ring", "cscs", "ref_buffer", "pfd_bb", "pwc_integrators", "trim_dac", "strongarm"):
        if f".subckt {cell} " not in netlist:
            raise common.SimulationFailed(f"{ctx.netlist} holds no {cell}")

    # the PFD and PWC runs need nothing from the ring's, so they go on beside them, one after another
    def ring():
        codes = corner.calibrate(ctx)
        inject, delay = common.concurrently(lambda: corner.injection(ctx, codes),
                                            lambda: corner.divider_delay(ctx, codes))
        return codes, dict(inject, divider_delay=delay)

    def detectors():
        return corner.pfd_step(ctx), corner.window_edges(ctx), corner.pwc_figures(ctx)

    (codes, inject), (dither_step, windows, pwc) = common.concurrently(ring, detectors)
    params = corner_parameters(codes, inject, dither_step, windows, pwc)

    print(f"cal_band = {codes['band']}")
    print(f"cal_fine = {codes['fine']}")
    print(f"kdco_mhz_per_step = {codes['kdco_hz'] / 1e6:.4f}")
    print(f"band_step_codes = {codes['band_codes']:.1f}")
    print(f"ppp_deg = {inject['ppp_deg']:.2f}")
    print(f"lock_phase_deg = {inject['lock_deg']:.2f}")
    print(f"flip_delay_ps = {inject['flip_delay'] * 1e12:.2f}")
    print(f"pfd_ref_delay_ps = {inject['pfd_ref_delay'] * 1e12:.2f}")
    print(f"divider_delay_ps = {inject['divider_delay'] * 1e12:.2f}")
    print(f"dither_step_ps = {dither_step * 1e12:.4f}")
    print(f"dither_a_ps = {dither_step * 3.5e12:.4f}")
    print(f"ahead_window_ps = {windows[0] * 1e12:.1f}")
    print(f"late_window_ps = {windows[1] * 1e12:.1f}")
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
    bits = corner.trim_bits()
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
    if near["lock_lag"] is None:
        print("# the start at the calibrated code printed no lock lag")
    else:
        # fb_clk against the reference once locked, negative when fb_clk leads; the loop bench's fb_lag_ps is the
        # transistor run's
        print(f"model_lock_lag_ps = {near['lock_lag'] * 1e12:.2f}")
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
