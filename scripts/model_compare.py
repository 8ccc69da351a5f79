"""The model's printed run, and its phase-step response against the transistor run's."""

import math
import re

import numpy as np

import measure

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

LINES = {
    "trim_bits": re.compile(r"^trim_bits (\d+)$"),
    "period": re.compile(rf"^period (\d+) ({NUMBER}) ({NUMBER})$"),
    "state": re.compile(rf"^state ({NUMBER}) (\d+) band (\d+) fine (\d+|x) trim (-?\d+|x)$"),
    "lock": re.compile(rf"^lock ({NUMBER}) band (\d+) fine (\d+) trim (-?\d+)$"),
    "gains": re.compile(rf"^gains kp ({NUMBER}) ki ({NUMBER})$"),
    "assert_failed": re.compile(rf"^assert_failed ({NUMBER}) (.+)$"),
    "end": re.compile(rf"^end ({NUMBER}) state (\d+) band (\d+) fine (\d+) trim (-?\d+) frequency ({NUMBER}) "
                      rf"flips (\d+)$"),
    "lock_time": re.compile(rf"^lock_time ({NUMBER})$"),
    "lock_lag": re.compile(rf"^lock_lag ({NUMBER})$"),
    "no_lock": re.compile(r"^no_lock$"),
    "failures": re.compile(r"^failures (\d+)$"),
}


def parse_model_log(text):
    """Events and figures of one model run. A line of the model's own that does not parse, a missing end,
    a count of failures that disagrees with the failures listed, or a lock lag without a lock, raises.
    run["lock_lag"] is the feedback edge's lag behind the reference at the end of a locked run (s, negative
    when it leads), None when the model printed none."""
    run = {"periods": [], "states": [], "failures_listed": [], "gains": None, "lock": None, "lock_time": None,
           "trim_bits": None, "lock_lag": None}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("VCD", "WARNING")) or "$finish called" in line:
            continue
        for kind, pattern in LINES.items():
            found = pattern.match(line)
            if found:
                break
        else:
            raise ValueError(f"model output line not understood: {line!r}")
        if kind == "trim_bits":
            run["trim_bits"] = int(found[1])
        elif kind == "period":
            index = int(found[1])
            if index != len(run["periods"]):
                raise ValueError(f"period {index} out of order")
            run["periods"].append((float(found[2]), float(found[3])))
        elif kind == "state":
            run["states"].append((float(found[1]), int(found[2])))
        elif kind == "lock":
            run["lock"] = {"band": int(found[2]), "fine": int(found[3]), "trim": int(found[4])}
        elif kind == "gains":
            run["gains"] = (float(found[1]), float(found[2]))
        elif kind == "assert_failed":
            run["failures_listed"].append(found[2])
        elif kind == "end":
            run["end"] = {"time": float(found[1]), "state": int(found[2]), "band": int(found[3]),
                          "fine": int(found[4]), "trim": int(found[5]), "frequency": float(found[6]),
                          "flips": int(found[7])}
        elif kind == "lock_time":
            run["lock_time"] = float(found[1])
        elif kind == "lock_lag":
            run["lock_lag"] = float(found[1])
        elif kind == "failures":
            run["failures"] = int(found[1])
            finished = True
    if not finished or "end" not in run:
        raise ValueError("the model run did not reach its end")
    if run["failures"] != len(run["failures_listed"]):
        raise ValueError(f"the model counts {run['failures']} failures but lists {len(run['failures_listed'])}")
    if (run["lock_time"] is None) != (run["lock"] is None):
        raise ValueError("lock event and lock time disagree")
    if run["lock_lag"] is not None and run["lock"] is None:
        raise ValueError("a lock lag from a run that never locked")
    return run


def centred_phase_ps(offsets_ps, period_ps, window):
    """Output phase a period against the median of the last window periods, folded into one output period
    around it, since the nearest output edge can be the one before or after."""
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.ndim != 1 or offsets.size < window or window < 1 or np.isnan(offsets).any():
        raise ValueError(f"{offsets.size} phases are too few for a window of {window}, or hold NaN")
    if not (math.isfinite(period_ps) and period_ps > 0):
        raise ValueError(f"output period {period_ps} ps")
    folded = (offsets - offsets[-window] + period_ps / 2) % period_ps - period_ps / 2 + offsets[-window]
    centre = float(np.median(folded[-window:]))
    return (folded - centre + period_ps / 2) % period_ps - period_ps / 2


def first_kick_share(phases_ps):
    """Share of the error before the first kick that the first kick removes, from centred phases."""
    phases = np.asarray(phases_ps, dtype=float)
    if phases.size < 2 or np.isnan(phases[:2]).any():
        raise ValueError("need the phase before and after the first kick")
    if abs(phases[0]) < 1e-3:
        raise ValueError("the run starts with no error, so no share can be taken")
    return float((phases[0] - phases[1]) / phases[0])


def model_error_pct(model_ps, transistor_ps, start_error_ps):
    """Largest per-period difference of the two centred phase sequences, as a share of the start error."""
    model = np.asarray(model_ps, dtype=float)
    transistor = np.asarray(transistor_ps, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size == 0:
        raise ValueError(f"{model.size} model and {transistor.size} transistor periods")
    if np.isnan(model).any() or np.isnan(transistor).any():
        raise ValueError("NaN in a phase sequence")
    if not (math.isfinite(start_error_ps) and abs(start_error_ps) > 0):
        raise ValueError(f"start error {start_error_ps} ps")
    return float(np.max(np.abs(model - transistor)) / abs(start_error_ps) * 100)


def settled_phase_deg(pdr, lock_deg, offset_hz, f_ref):
    """Ring phase at the flip once injection has pulled a ring offset_hz fast: PDR(phi) = -360 fERR / f_ref on
    the falling branch nearest the zero-offset lock phase lock_deg. pdr is a list of (phase, shift) in degrees."""
    if not (math.isfinite(offset_hz) and math.isfinite(lock_deg) and f_ref > 0):
        raise ValueError("offset, lock phase and reference must be numbers")
    phase, shift = (np.array(column, dtype=float) for column in zip(*sorted(pdr)))
    zeros = measure.injection_lock_phases_deg(phase, shift + 360 * offset_hz / f_ref)
    return min(zeros, key=lambda zero: abs(float(measure.wrap_deg(zero - lock_deg))))
