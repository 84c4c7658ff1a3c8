"""Shared pieces of the sizing scripts: bias units, layout grid and the check against cells/."""

import argparse
import math
import re
import sys

from zaptrace.gmid import load

UNIT = 2e-6
UNIT_WIDTH = {"nmos": 4e-6, "pmos": 12e-6}
UNIT_LENGTH = 2e-6
GRID = 0.05e-6
TOLERANCE = 0.3
CMIM_AREA = 1.5e-15  # F/um^2
CMIM_PERIMETER = 40e-18  # F/um
RPPD_SHEET = 260.0
RHIGH_SHEET = 1360.0
MOS_GATE_AREA = 4.2e-15  # F/um^2, sg13_hv gate in inversion


def arguments(doc, argv):
    parser = argparse.ArgumentParser(description=doc.split("\n")[0])
    parser.add_argument("--tables", default="build/gmid/tt")
    parser.add_argument("--root", default=".")
    return parser.parse_args(argv)


def tables(folder):
    return {kind: load(f"sg13_hv_{kind}", "tt", folder) for kind in ("nmos", "pmos")}


def snap(width):
    return max(GRID, round(width / GRID) * GRID)


def cmim_side(capacitance):
    """Side of a square cmim with the area and perimeter terms of the kit."""
    area, perimeter = CMIM_AREA, 4 * CMIM_PERIMETER
    side_um = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(side_um, 1) * 1e-6


def subcircuit(root, block, file=None):
    name = file or block
    text = (root / "cells" / f"{name}.spice").read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends", text)
    if not match:
        raise SystemExit(f"subcircuit {block} not found in cells/{name}.spice")
    return match[0]


def drawn(text, device, key="w"):
    match = re.search(rf"(?im)^{device}\s.*?\b{key}=([\d.]+)u", text)
    if not match:
        raise SystemExit(f"{device} has no {key} in the netlist")
    return float(match[1]) * 1e-6


def compare(label, expected, netlist):
    flag = "" if abs(netlist / expected - 1) <= TOLERANCE else "  << differs"
    return f"{expected * 1e6:8.2f} {netlist * 1e6:8.2f}", bool(flag), flag


def verdict(off):
    """Exit status of a sizing script: 1 where a netlist size is off its target."""
    if off:
        print(f"{off} sizes differ from the netlist by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0
