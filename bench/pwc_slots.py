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


# the level between slot drivers, with the logic's load on dec; frames of 4 ns
LEVEL_DECK = """{title}
.include {header}
{cells}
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
{trims}
xlevel vdd 0 en_a en_b strobe reset {trim_nets} dec pwc_slots

* logic input load on dec
Nlp decb dec vdd vdd pmos_lvt l=20n nfin=2
Nln decb dec 0 0 nmos_lvt l=20n nfin=1
Cl decb 0 {{wire_cap}}

{run}
{measures}
.end
"""


def level_deck(title, header, cells, level, sources, trims, trim_nets, run, measures):
    """The PWC level deck; sources, trims and measures are lists of lines."""
    return LEVEL_DECK.format(title=title, header=header, cells=cells, driver=DRIVER, level=level,
                             sources="\n".join(sources), trims="\n".join(trims), trim_nets=" ".join(trim_nets),
                             run=run, measures="\n".join(measures))


def trim_sources(frames, bits, buffered):
    """PWL sources of the trim bits, MSB first, stepping through the frames' codes in two's complement, each
    reaching its net through a driver (buffered) or through 1k. Returns the sources, the lines that join them to
    the nets, and the nets."""
    sources, joins, nets = [], [], []
    for bit in range(bits - 1, -1, -1):
        points, now = ["0 0"], 0
        for k, (_, _, code) in enumerate(frames):
            value = (code % 2 ** bits) >> bit & 1
            if value != now:
                edge = 4 * k + 0.2
                before, after = ("{vdd}" if high else "0" for high in (now, value))
                points += [f"{edge:.2f}n {before}", f"{edge + 0.02:.2f}n {after}"]
                now = value
        sources.append(f"vt{bit} src_t{bit} 0 PWL({' '.join(points)})")
        joins.append(f"xdt{bit} src_t{bit} trim{bit} vdd 0 drive" if buffered else f"rt{bit} src_t{bit} trim{bit} 1k")
        nets.append(f"trim{bit}")
    return sources, joins, nets

