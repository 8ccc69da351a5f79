"""The PWC level driven slot by slot, as the model and pwc_offset benches run it."""

import re

import common

# two-inverter driver behind 1k
DRIVER = """.subckt drive in out vdd vss
Rsrc in in_r {1k*res_scale}
Np1 mid in_r vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in_r vss vss nmos_lvt l=20n nfin=1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=2
Cw mid 0 {wire_cap}
.ends"""


def pwc_level(text=None):
    """The PWC level of spice/pwc.sp (or of text) with its slot counter taken out, so the slots can be driven,
    and its trim ports, MSB first.

    Everything else in the level, the comparator's connection included, stays as written.
    """
    if text is None:
        text = (common.ROOT / "spice" / "pwc.sp").read_text()
    # continuation lines joined, since a wider trim can wrap the port list
    text = re.sub(r"\n[ \t]*\+", " ", text)
    found = re.search(r"(?msi)^\.subckt pwc (.*?)$(.*?)^\.ends", text)
    if not found:
        raise common.SimulationFailed("spice/pwc.sp holds no pwc subcircuit")
    ports = found[1].split()
    trims = [port for port in ports if port.lower().startswith("trim[")]
    if len(trims) < 2 or [port.lower() for port in trims] != [f"trim[{bit}]" for bit in range(len(trims) - 1, -1, -1)]:
        raise common.SimulationFailed(f"spice/pwc.sp: trim ports {' '.join(trims) or 'missing'}, not trim[N-1] "
                                      "down to trim[0]")
    body = [line for line in found[2].splitlines() if not line.lower().startswith("xcounter ")]
    if len(body) != len(found[2].splitlines()) - 1:
        raise common.SimulationFailed("spice/pwc.sp: no single counter instance")
    text = "\n".join(body)
    for net in ("en_a", "en_b", "strobe", "reset", "dec", "itrim_a", "itrim_b", "va", "vb"):
        if not re.search(rf"\b{net}\b", text):
            raise common.SimulationFailed(f"spice/pwc.sp: the level no longer uses {net}")
    header = f".subckt pwc_slots vdd vss en_a en_b strobe reset {' '.join(trims)} dec"
    return header + text + "\n.ends pwc_slots", trims


def pulse_source(name, starts, widths):
    """A PWL of one pulse a frame, rising at each start (ns) with 20 ps edges."""
    points = ["0 0"]
    for start, width in zip(starts, widths):
        end = start + width / 1000
        points += [f"{start:.4f}n 0", f"{start + 0.02:.4f}n {{vdd}}", f"{end:.4f}n {{vdd}}", f"{end + 0.02:.4f}n 0"]
    return f"{name} 0 PWL({' '.join(points)})"
