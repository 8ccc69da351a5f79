#!/usr/bin/env python3
"""Logic bench: the real logic top closed around the block models in Icarus, one case a run."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from logic_results import misses, parse_case, summarise  # noqa: E402

MODEL_FILES = ["model_params.sv", "dco_model.sv", "injection_model.sv", "divider_model.sv", "pfd_model.sv",
               "pwc_model.sv", "datum_inject_model.sv"]

# The comparator's offset sigma and the mean trim step of the PWC at ss, from the
# pwc_offset bench over its 16 mismatch seeds (schematic, design run of the 8-bit trim).
OFFSET_SIGMA = 8.18e-12
TRIM_STEP = 0.689e-12
# the logic's trim code, two's complement, checked against the logic by the testbench
TRIM_WIDTH = 8
TRIM_TOP = 2 ** (TRIM_WIDTH - 1) - 1

# Block-model parameters of the bench. The logic has no corner, so these are
# round numbers near the first landing's tt figures, chosen so that 3.5 to
# 4.5 GHz lie inside the bands and band 0 reaches down to 2.3 GHz.
NOMINAL = {
    "ref_hz": 250e6,
    "dco_freq_hz": 4.0e9,
    "dco_band": 20,
    "dco_fine": 128,
    "dco_kdco_hz": 0.5e6,
    "dco_band_codes": 160,
    "dco_start_cycles": 0.1,
    "inj_flip_delay_s": 20e-12,
    "pfd_dither_step_s": 6e-12 / 7,
    # the PFD takes ref_clk itself in these nominal blocks
    "pfd_ref_delay_s": 0.0,
    # the slip windows that the model bench measures on pfd_bb at tt
    "pfd_late_window_s": 110e-12,
    "pfd_ahead_window_s": 110e-12,
    "div_delay_s": 0.0,
    "pwc_offset_s": 5e-12,
    "pwc_trim_step_s": TRIM_STEP,
    "pwc_sign": 1,
}

# Phase response of one flip, -40 degrees times sin(2 phi): lock points half a
# cycle apart, each with a slope of -1.4.
PDR_POINTS = 16
for index in range(PDR_POINTS):
    phase = 360.0 * index / PDR_POINTS
    NOMINAL[f"inj_pdr_phase_{index}"] = phase
    NOMINAL[f"inj_pdr_shift_{index}"] = -40.0 * math.sin(math.radians(2.0 * phase))
NOMINAL["inj_pdr_points"] = PDR_POINTS

# case name and the parameters it changes
CASES = [
    ("reset", {}),
    ("lor_sweep", {}),
    ("lor_offlock", {}),
    ("lor_start", {}),
    # band 1 at fine 32 is 3.52 GHz, so the search at N = 14 finds every trial fast and ends on band 0
    ("lowest_ring", {"dco_freq_hz": 5.088e9}),
    ("search_step_low", {}),
    ("dead_reference", {}),
    ("register_map", {}),
    # 4.0 GHz at band 16, fine 80, which band 15, fine 240 spells too
    ("register_writes", {"dco_band": 16, "dco_fine": 80}),
    ("cold_start", {}),
    ("trim_plus_4sigma", {"pwc_offset_s": 4.0 * OFFSET_SIGMA}),
    ("trim_minus_4sigma", {"pwc_offset_s": -4.0 * OFFSET_SIGMA}),
    # one code past what the top code can cancel
    ("trim_past_rail", {"pwc_offset_s": (TRIM_TOP + 1) * TRIM_STEP}),
    ("ftl_rail_low", {}),
    ("ftl_rail_high", {}),
    # top code 4.29 GHz, so N = 18 can't be reached
    ("band_rail", {"dco_freq_hz": 3.35e9}),
    ("n_change", {}),
    ("lor_n_write_start_track", {}),
    ("lor_n_write_cold_start", {}),
    ("outage_acquire", {}),
    ("outage_drift_hold", {}),
]

# Lock lags of fb_clk against the reference in the loop bench's transistor runs
# (tt 9 to 11 ps ahead, ff 24 to 25 ps ahead, ss 25 to 27 ps behind), each with
# the ahead and late windows that the model bench measures on pfd_bb at that
# corner (schematic).
LOCK_LAGS = [("lead10", -10e-12, 110e-12, 110e-12), ("lead25", -25e-12, 80e-12, 80e-12),
             ("lag26", 26e-12, 152.5e-12, 160e-12)]
# a measured lag further than this from its target fails the case
LAG_TOLERANCE = 3e-12


def lock_placement(lag):
    """Ring start phase and divider delay that lock the feedback edge lag after the reference.

    With start_track on the locked codes the reference rises at time zero, and
    injection pulls the ring edge nearest each flip onto the PDR's lock phase of
    0, one flip delay after the reference. A ring started at phase 0 gives its
    16th edge, the first the divider counts, on the reference, so that counted
    edge locks at the flip. Started just short of a whole cycle, the counted
    edge comes a ring cycle before the flip and locks there. The divider's delay
    then carries the feedback edge from its ring edge to the lag.
    """
    flip = NOMINAL["inj_flip_delay_s"]
    ring_period = 1.0 / NOMINAL["dco_freq_hz"]
    if lag >= flip:
        start, delay = 0.0, lag - flip
    else:
        start, delay = 1.0 - flip / ring_period, lag - flip + ring_period
    if not 0.0 <= delay < ring_period:
        raise ValueError(f"a lock lag of {lag * 1e12:.1f} ps is out of the divider delay's reach")
    return {"dco_start_cycles": start, "div_delay_s": delay}


for lag_name, lag, ahead_window, late_window in LOCK_LAGS:
    for direction, sign in (("advance", 1), ("retard", -1)):
        for cycles in range(1, 5):
            CASES.append((f"slip_{direction}_{cycles}_{lag_name}",
                          dict(lock_placement(lag), case_lock_lag_s=lag, case_lag_tolerance_s=LAG_TOLERANCE,
                               case_slip_cycles=sign * cycles, pfd_ahead_window_s=ahead_window,
                               pfd_late_window_s=late_window)))


def write_params(path, changes):
    values = dict(NOMINAL, **changes)
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))


def compile_bench(folder):
    sources = [ROOT / "model" / name for name in MODEL_FILES]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    sources.append(ROOT / "bench" / "logic_bench.sv")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"logic bench sources missing: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-s", "logic_bench", "-o", str(folder / "logic_bench.vvp")]
    command += [str(path) for path in sources]
    subprocess.run(command, check=True, cwd=folder)


def run_case(folder, name, changes):
    params = folder / f"params_{name}.txt"
    write_params(params, changes)
    completed = subprocess.run(["vvp", "-n", "logic_bench.vvp", f"+model_params={params.name}", f"+case={name}",
                                f"+trim_width={TRIM_WIDTH}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise RuntimeError(f"case {name}: vvp exited with {completed.returncode}")
    return parse_case(completed.stdout + completed.stderr, name)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        # The logic uses no transistor, but signoff asks every bench to read the circuit it judges.
        Path(netlist).read_text()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    compile_bench(folder)
    selected = sys.argv[1:] or [name for name, _ in CASES]
    unknown = set(selected) - {name for name, _ in CASES}
    if unknown:
        raise SystemExit(f"unknown cases: {', '.join(sorted(unknown))}")

    results = {}
    broken = []
    for name, changes in CASES:
        if name not in selected:
            continue
        try:
            results[name] = run_case(folder, name, changes)
        except (RuntimeError, ValueError) as error:
            broken.append(str(error))
            print(f"case {name} did not run: {error}")
            continue
        failed = sum(1 for check in results[name]["checks"] if not check[1])
        lags = "".join(f", lock lag {when} {value:.2f} ps" for when, value in results[name]["lag"])
        print(f"case {name}: {len(results[name]['checks']) - failed} passed, {failed} failed{lags}")

    for miss in misses(results):
        print(f"miss {miss}")
    try:
        figures = summarise(results)
    except ValueError as error:
        raise SystemExit(f"no figures: {error}")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']}")
    print(f"lor_detect_periods = {figures['lor_detect_periods']:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if broken:
        raise SystemExit(f"{len(broken)} case(s) did not run")


if __name__ == "__main__":
    main()
