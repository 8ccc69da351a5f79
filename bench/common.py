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


def print_figures(figures):
    """A bench's figures as signoff reads them, then its CPU seconds."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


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


# the leaves that p2 and n2 drive in the top, and their input pins
STAGE_TWO_LOADS = (("divider_input", "fb_divider", "clk", "p2"), ("counter_input", "pwc_counter", "clk", "p2"),
                   ("buffer_input", "out_buffer", "in", "n2"))


def _elements(netlist, cell):
    body = re.search(rf"(?msi)^\.subckt {cell} .*?$(.*?)^\.ends", netlist)
    if not body:
        raise SimulationFailed(f"the netlist holds no {cell}")
    devices, passives = [], []
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0].upper() == "N":
            devices.append(words)
        elif words[0][0].upper() in "RC":
            passives.append(words)
        else:
            raise SimulationFailed(f"{cell}: no input copy for the element {words[0]}")
    return devices, passives


def _through_passives(nets, passives):
    nets = set(nets)
    while True:
        grown = nets | {net for words in passives for net in words[1:3] if {words[1], words[2]} & nets} - {"0"}
        if grown == nets:
            return nets
        nets = grown


def input_stages(netlist, cell, pin, name):
    """An exact copy of the first two stages behind a leaf's input pin, as subcircuit name (vdd vss in).

    Stage one is every device gated by the pin or by a net that a resistor or capacitor joins to it, stage two
    every device gated by what stage one drives. A net of stage two that leads further into the leaf (the
    source of a stacked device) is tied to vss, and each kept net keeps its wire load.
    """
    devices, passives = _elements(netlist, cell)
    first_nets = _through_passives({pin}, passives)
    first = [words for words in devices if words[2] in first_nets]
    second_nets = _through_passives({words[1] for words in first}, passives) - first_nets
    second = [words for words in devices if words[2] in second_nets and words not in first]
    if not first or not second:
        raise SimulationFailed(f"{cell}: no two stages behind {pin}")
    kept = first_nets | second_nets | {words[1] for words in second} | {"vdd", "vss"}
    rename = {pin: "in"}
    lines = [f".subckt {name} vdd vss in"]
    for words in first + second:
        nets = [rename.get(net, net if net in kept else "vss") for net in words[1:5]]
        lines.append(" ".join([words[0], *nets, *words[5:]]))
    for words in passives:
        if {words[1], words[2]} <= kept | {"0"}:
            lines.append(" ".join([words[0], *(rename.get(net, net) for net in words[1:3]), *words[3:]]))
    return "\n".join(lines + [".ends"])


def internal_nets(netlist, cell):
    """Nets of a leaf that are not its ports."""
    body = re.search(rf"(?msi)^\.subckt {cell} (.*?)$(.*?)^\.ends", netlist)
    if not body:
        raise SimulationFailed(f"the netlist holds no {cell}")
    ports, nets = set(body[1].split()), set()
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        if kind == "n":
            nets.update(words[1:5])
        elif kind in "rc":
            nets.update(words[1:3])
        elif kind == "x":
            nets.update(word for word in words[1:-1] if "=" not in word)
    return sorted(nets - ports - {"0", "vdd", "vss"})


def stage_two_loads(netlist, supply="vdd", leave_out=()):
    """Subcircuits of the real input stages that the divider, the frame counter and the output buffer put on
    p2 and n2, and the lines that place them on supply."""
    subckts, lines = [], []
    for name, cell, pin, node in STAGE_TWO_LOADS:
        if cell in leave_out:
            continue
        subckts.append(input_stages(netlist, cell, pin, f"{name}_stages"))
        lines.append(f"x{name} {supply} 0 {node} {name}_stages")
    return "\n".join(subckts), "\n".join(lines)


def dco_at_code(band, fine, netlist, load_supply, leave_out=()):
    """The DCO at one code, its bits through 1 kOhm, with the input stages that the top puts on p2 and n2, those
    on load_supply, less those of the leaves in leave_out."""
    drive = []
    for bus, value, width in (("band", band, 5), ("fine", fine, 8)):
        for index in reversed(range(width)):
            drive.append(f"r{bus}{index} {'vdd' if (value >> index) & 1 else '0'} {bus}{index} 1k")
    ports = " ".join([f"band{i}" for i in reversed(range(5))] + [f"fine{i}" for i in reversed(range(8))])
    subckts, loads = stage_two_loads(netlist, load_supply, leave_out)
    return "\n".join([*drive, f"xdco vdd 0 {ports} p1 n1 p2 n2 vring dco", "", subckts, loads])


# closed-loop decks: the reference source and the compiled logic

F_REF = 250e6
T_REF = 1 / F_REF
LOGIC_VVP = ROOT / "build" / "rtl" / "datum_inject_logic.vvp"


def reference_source(edges, vdd):
    """Reference with 20 ps edges behind 100 Ohm, as a PWL of rising-edge times; low when there are none."""
    rise = 20e-12
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + T_REF / 2
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (fall - rise / 2, vdd), (fall + rise / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vref ref_source 0 PWL({text})\nrref ref_source ref_in 100\n"


def initial_conditions(values):
    """.ic lines of a few nodes each, so no line grows past what ngspice reads."""
    items = [f"v({node})={value:.9g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(items[k:k + 16]) for k in range(0, len(items), 16))


def logic_build():
    """The compiled logic, which `make rtl` builds; d_cosim would only say so in the ngspice log."""
    if not LOGIC_VVP.is_file():
        raise SimulationFailed(f"{LOGIC_VVP} is missing (run make rtl)")
    return LOGIC_VVP
