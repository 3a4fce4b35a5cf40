#!/usr/bin/env python3
"""Run one bench deck by hand at one corner, outside signoff."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"

# process, pin, temperature, passives/HBT, 1.2 V rail
CORNERS = {
    "tt": ("tt", 1.8, 27, "typ", 1.2),
    "slow": ("ss", 1.71, 105, "wcs", 1.14),
    "fast": ("ff", 1.89, -40, "bcs", 1.26),
}


def header(corner, temp=None, vdd=None):
    process, pin, default_temp, passives, vlv = CORNERS[corner]
    temp = default_temp if temp is None else temp
    pin = pin if vdd is None else vdd
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vdd={pin}",
        f".param vlv={vlv}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def cells(deck_text):
    """The blocks a deck names on its line '* cells: a b c'."""
    match = re.search(r"^\*\s*cells:\s*(.+)$", deck_text, re.MULTILINE)
    if not match:
        raise SystemExit("the deck has no '* cells:' line")
    text = []
    for name in match.group(1).split():
        path = ROOT / "spice" / f"{name}.spice"
        if not path.exists():
            raise SystemExit(f"no block {path}")
        text.append(path.read_text())
    return "\n".join(text)


def prepare(deck, corner, folder, temp=None, vdd=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, temp, vdd))
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "cells.spice").write_text(cells(deck.read_text()))
    shutil.copy(deck, folder / deck.name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    name = deck.stem
    tag = args.corner
    if args.temp is not None:
        tag += f"_t{args.temp:g}"
    if args.vdd is not None:
        tag += f"_v{args.vdd:g}"
    folder = pathlib.Path(args.folder) if args.folder else ROOT / "build/bench" / name / tag
    prepare(deck, args.corner, folder, args.temp, args.vdd)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    for line in log.splitlines():
        if " = " in line and not line.startswith(("*", "Note", "Warning")):
            print(line.strip())
    if result.returncode != 0 or "Simulation interrupted" in log:
        print(f"ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
