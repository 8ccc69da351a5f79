"""Runs of the real-number model with the real logic: its parameters from the corner's block figures, the build,
one case, and the replay of the loop bench's transistor start."""

import subprocess
import sys

import common
from corner import F_REF, N, NSEL

sys.path.insert(0, str(common.ROOT / "scripts"))

import model_compare  # noqa: E402

MODEL = common.ROOT / "model"
RTL = common.ROOT / "rtl"
# The ring's frequency goes about as the square root of its DAC current (the DCO notes' sweep gives powers of
# 0.44 to 0.5), so the model's f^2 is linear in the codes.
DCO_POWER = 2


def corner_parameters(codes, inject, dither_step, windows, pwc):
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
        "div_delay_s": inject["divider_delay"],
        "inj_pdr_points": len(inject["pdr"]),
        "pfd_dither_step_s": dither_step,
        "pfd_ref_delay_s": inject["pfd_ref_delay"],
        "pfd_ahead_window_s": windows[0],
        "pfd_late_window_s": windows[1],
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
