#!/usr/bin/env python3
"""Run one ngspice deck at one corner while designing, in a folder of its own."""

import argparse
import os
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "datum_inject.limits.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner, temp=None, params=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    values = dict(corner["params"]) | (params or {})
    lines = [
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd']}",
        *(f".param {name}={value}" for name, value in values.items()),
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]
    # Runs side by side in one folder write this file together, so it is replaced whole, never rewritten in place.
    part = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    part.write_text("\n".join(lines) + "\n")
    os.replace(part, folder / ".spiceinit")


def leaves():
    folder = ROOT / "build" / "xschem"
    return sorted(folder.glob("*.spice"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, overrides a corner parameter")
    parser.add_argument("--dir", type=Path, help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"run.py: no corner {args.corner} in {LIMITS.name}")
    params = dict(item.split("=", 1) for item in args.param)
    folder = args.dir or ROOT / "build" / "run" / f"{args.deck.stem}-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    (folder / "header.spice").write_text(header(table[args.corner], args.temp, params))
    cells = "".join(f'.include "{path}"\n' for path in leaves())
    (folder / "cells.spice").write_text(cells)
    body = args.deck.resolve().read_text().split("\n", 1)
    deck = folder / "deck.sp"
    deck.write_text(f"{body[0]}\n.include header.spice\n.include cells.spice\n{body[1] if len(body) > 1 else ''}")

    env = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    failed = done.returncode != 0 or "Error" in done.stdout or "aborted" in done.stdout
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
