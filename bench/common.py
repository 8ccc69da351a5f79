"""Shared plumbing of the command benches: where the corner's header, the leaves and the run folder are."""

import dataclasses
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import run as design_run  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationFailed(RuntimeError):
    pass


@dataclasses.dataclass
class Context:
    corner: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    under_signoff: bool


def context(default_corner="tt", name="bench"):
    """Under signoff the environment names everything; by hand we build the same from the locked corners."""
    if "SIGNOFF_HEADER" in os.environ:
        return Context(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]), True)

    corner_name = os.environ.get("CORNER", default_corner)
    corner = design_run.corners()[corner_name]
    folder = ROOT / "build" / "run" / f"{name}-{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    design_run.spiceinit(folder)
    header = folder / "header.spice"
    header.write_text(design_run.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in design_run.leaves()))
    return Context(corner_name, corner["process"], corner["vdd"], corner["temp"], header, netlist, folder, False)


def cpu_seconds():
    """CPU time of every simulation this bench has run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck_text, folder, name, minutes=30):
    """Run one deck in folder; return its log and the CPU seconds of that ngspice run alone. Any error, abort or
    missing run fails."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        design_run.spiceinit(folder)
        env["SPICE_USERINIT_DIR"] = str(folder)
    streams = [folder / f"{name}.stdout", folder / f"{name}.stderr"]
    stopped = threading.Event()
    with open(streams[0], "w") as out, open(streams[1], "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL)

        def stop():
            stopped.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            # wait4 reaps this run alone, so its own CPU time is known even while other runs go on beside it
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    log = "".join(stream.read_text(errors="replace") for stream in streams)
    (folder / f"{name}.log").write_text(log)
    for stream in streams:
        stream.unlink()
    if stopped.is_set():
        raise SimulationFailed(f"{name}: ngspice ran past {minutes} minutes")
    bad = re.search(r"(?m)^.*(Error|error:|aborted|Timestep too small|Fatal).*$", log)
    if process.returncode != 0 or bad:
        raise SimulationFailed(f"{name}: ngspice failed: {bad[0].strip() if bad else process.returncode}")
    return log, usage.ru_utime + usage.ru_stime


def ngspice(deck_text, folder, name, minutes=30):
    """Run one deck in folder; return its log. Any error, abort or missing run fails."""
    return run_deck(deck_text, folder, name, minutes)[0]


def concurrently(*tasks, workers=None):
    """Independent simulations side by side, one ngspice process each and at most workers at a time; their
    results in the order given. Every task is waited for, and the first failure in that order is raised then.
    """
    with ThreadPoolExecutor(max_workers=max(min(workers or len(tasks), len(tasks)), 1)) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def measures(log, names):
    """The named .meas results of a log; a missing or failed one raises."""
    values = {}
    for name in names:
        found = re.search(rf"(?mi)^{re.escape(name)}\s*=\s*({NUMBER})", log)
        if not found:
            raise SimulationFailed(f"measure {name} is missing from the log")
        values[name] = float(found[1])
    return values


def dco_at_code(band, fine, load_supply):
    """The DCO at one code, its bits through 1 kOhm, with the loads that the top puts on stage 2.

    p2 clocks the feedback divider and the PWC's frame counter, each through a 2-fin inverter. n2 feeds the
    output buffer, which a 2-fin inverter stands for here: the buffer's self-biased chain sits at mid-rail while
    the ring's swing is small in the low bands, and there it stopped the tuning sweep with a time step too small.
    """
    drive = []
    for bus, value, width in (("band", band, 5), ("fine", fine, 8)):
        for index in reversed(range(width)):
            drive.append(f"r{bus}{index} {'vdd' if (value >> index) & 1 else '0'} {bus}{index} 1k")
    ports = " ".join([f"band{i}" for i in reversed(range(5))] + [f"fine{i}" for i in reversed(range(8))])
    return "\n".join([
        *drive,
        f"xdco vdd 0 {ports} p1 n1 p2 n2 dco",
        "",
        ".subckt load_inverter in supply",
        "Np out in supply supply pmos_lvt l=20n nfin=2",
        "Nn out in 0 0 nmos_lvt l=20n nfin=2",
        "Cw out 0 {wire_cap}",
        ".ends",
        f"xdivider_input p2 {load_supply} load_inverter",
        f"xcounter_input p2 {load_supply} load_inverter",
        f"xbuffer_input n2 {load_supply} load_inverter",
    ])
