"""The behavioural settling run of the loop bench: the architecture's 36-period timeline on the stand-ins, fitted
to the corner's ring and injection."""

import re
import sys

import numpy as np

import common
from corner import F_REF, F_TARGET

sys.path.insert(0, str(common.ROOT / "scripts"))

import measure  # noqa: E402

STEP_PS = 30
PERIODS = 36
SETTLE, SPUR, STEP = range(0, 12), range(12, 20), range(20, 36)
# The RTL shows inj_en = start_track from reset on, so it injects from the first reference edge, and the deck
# counts its periods from the first kick: period k is reference edge FIRST_KICK_EDGE + k.
FIRST_KICK_EDGE = 0
REFERENCE_EDGES = 44


def fitted_pdr(inject, frequency):
    """The stand-in's PDR for this corner: its slope at the lock point, its coefficients and where a ring at
    this frequency locks against the zero-offset lock point, in degrees."""
    phase, shift = (np.array(column) for column in zip(*sorted(inject["pdr"])))
    lock = inject["lock_deg"]
    try:
        slope = measure.pdr_slope(phase, shift, lock)
        coefficients = measure.harmonic_pdr_fit(phase, shift, lock, slope)
        lock_shift = measure.harmonic_lock_offset_deg(coefficients, -360 * (frequency - F_TARGET) / F_REF)
    except ValueError as error:
        raise common.SimulationFailed(f"settling run, PDR fit: {error}") from error
    return slope, coefficients, lock_shift


def behavioural_run(ctx, codes, inject, frequency):
    """The architecture's 36-period timeline on the stand-ins, fitted to this corner's ring and injection.

    The stand-in's PDR is in the phase of p2, whose rising edge leads the rising crossing of p1 - n1 by a
    quarter cycle, so its lock phase is the measured one plus 90 degrees.
    """
    folder = ctx.folder / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "datum_inject_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(common.logic_build())

    slope, (sin1, cos1, sin2, cos2), lock_shift = fitted_pdr(inject, frequency)
    deck = (common.ROOT / "bench" / "behavioural_loop.sp").read_text()
    fitted = "\n".join([
        "* fitted to the corner's benches",
        f".param preset_band={codes['band']} preset_fine={codes['fine']} dco_kdco={codes['kdco_hz']:.6g}",
        f".param free_offset={frequency - F_TARGET:.6g}",
        f".param inj_lock={(inject['lock_deg'] + 90) % 180:.4f}",
        f".param inj_sin1={sin1:.4f} inj_cos1={cos1:.4f} inj_sin2={sin2:.4f} inj_cos2={cos2:.4f}",
        f".param lock_shift={lock_shift:.4f}",
        f".param refbuf_delay={inject['flip_delay']:.4g} refbuf_late_delay={inject['pfd_ref_delay']:.4g}",
        f".param t_kick={{t_ref+{FIRST_KICK_EDGE}/f_ref+refbuf_delay+3.5p}}",
    ])
    step_edge = FIRST_KICK_EDGE + STEP.start
    edges = [1e-9 - 0.5e-12 + k * common.T_REF + (STEP_PS * 1e-12 if k >= step_edge else 0)
             for k in range(REFERENCE_EDGES)]
    source = common.reference_source(edges, ctx.vdd).replace("vref ref_source", "Vref ref_source").split("\n")[0]
    deck = re.sub(r"(?m)^Vref ref_source 0 PULSE.*$", source, deck)
    deck = deck.replace("Vdd vdd 0 {vdd}", fitted + "\nVdd vdd 0 {vdd}")
    log, cpu = common.run_deck(deck, folder, "settling")

    first_kick = common.measures(log, ["first_kick"])["first_kick"]
    kicked = int(np.floor((first_kick - edges[0]) * F_REF + 0.5))
    if kicked != FIRST_KICK_EDGE:
        raise common.SimulationFailed(f"settling run: the first kick came on reference edge {kicked}, and the step "
                                      f"was placed for a first kick on edge {FIRST_KICK_EDGE}")
    phase = [float(value) for value in re.findall(rf"(?m)^\s*\d+\s+({common.NUMBER})\s*$", log)]
    if len(phase) != 40:
        raise common.SimulationFailed(f"settling run: {len(phase)} periods of output phase, expected 40")

    # the deck takes the last output edge before each reference edge, so fold every phase into one output
    # period around the settled one
    cycle = 1e12 / F_TARGET
    settled = float(np.median(phase[SPUR.start:SPUR.stop]))
    phase = [(value - settled + cycle / 2) % cycle - cycle / 2 for value in phase[:PERIODS]]
    response = measure.step_response_pct(phase, STEP.start, STEP_PS, len(SPUR))
    return {"first_error_deg": phase[0] * 1e-12 * F_TARGET * 360, "step_response_pct": float(response[-1]),
            "step_settle_periods": measure.settle_periods(response),
            "wander_ps": float(np.ptp(phase[SPUR.start:SPUR.stop])), "stand_in_slope": slope,
            "output_phase_ps": phase, "cpu": cpu}
