"""The behavioural settling run of the loop bench: the architecture's 36-period timeline on the stand-ins, fitted
to the corner's ring and injection."""

import re

import numpy as np

import common
from corner import F_TARGET

STEP_PS = 30
PERIODS = 36
SETTLE, SPUR, STEP = range(0, 12), range(12, 20), range(20, 36)


def behavioural_run(ctx, codes, inject, frequency):
    """The architecture's 36-period timeline on the stand-ins, fitted to this corner's ring and injection.

    The stand-in's PDR is a sine in the phase of p2, whose rising edge leads the rising crossing of p1 - n1 by a
    quarter cycle, so its lock phase is the measured one plus 90 degrees.
    """
    folder = ctx.folder / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "datum_inject_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(common.logic_build())
    deck = (common.ROOT / "bench" / "behavioural_loop.sp").read_text()
    fitted = "\n".join([
        "* fitted to the corner's benches",
        f".param preset_band={codes['band']} preset_fine={codes['fine']} dco_kdco={codes['kdco_hz']:.6g}",
        f".param free_offset={frequency - F_TARGET:.6g}",
        f".param inj_ppp={inject['ppp_deg']:.4g} inj_lock={(inject['lock_deg'] + 90) % 180:.4g}",
        f".param refbuf_delay={inject['flip_delay']:.4g}",
    ])
    # the reference steps by 30 ps at period 20 of the run, which starts at the fourth reference edge
    edges = [1e-9 - 0.5e-12 + k * common.T_REF + (STEP_PS * 1e-12 if k >= 3 + STEP.start else 0) for k in range(44)]
    source = common.reference_source(edges, ctx.vdd).replace("vref ref_source", "Vref ref_source").split("\n")[0]
    deck = re.sub(r"(?m)^Vref ref_source 0 PULSE.*$", source, deck)
    deck = deck.replace("Vdd vdd 0 {vdd}", fitted + "\nVdd vdd 0 {vdd}")
    log = common.ngspice(deck, folder, "settling")
    phase = [float(value) for value in re.findall(rf"(?m)^\s*\d+\s+({common.NUMBER})\s*$", log)]
    if len(phase) != 40:
        raise common.SimulationFailed(f"settling run: {len(phase)} periods of output phase, expected 40")
    # the deck takes the next output edge, so fold every phase into one output period around the settled one
    cycle = 1e12 / F_TARGET
    settled = float(np.median(phase[SPUR.start:SPUR.stop]))
    phase = [(value - settled + cycle / 2) % cycle - cycle / 2 for value in phase]

    # output phase against the reference grid before the step, as a share of the step
    moved = [100 * (phase[k] + STEP_PS - phase[STEP.start - 1]) / STEP_PS for k in STEP]
    # periods until the response stays within 10% of the step; None if it never does within the run
    settle = next((index for index in range(len(moved)) if all(abs(value - 100) < 10 for value in moved[index:])),
                  None)
    return {"first_error_deg": phase[0] * 1e-12 * F_TARGET * 360, "step_response_pct": moved[-1],
            "step_settle_periods": settle, "wander_ps": float(np.ptp(phase[SPUR.start:SPUR.stop]))}
