"""Sizes of the integrator OTA (zt_ota) from the gm/ID tables, checked against cells/zt_ota.spice.

The input pair sets GBW = gm1/(2 pi Cc) with enough gm for the noise budget, and M6 runs at the
current density of the mirror load so that the amplifier has no systematic offset. Mirrors are
whole bias units, and the Co drivers carry enough of them to slew 3 pF rail to rail in about 300 ns.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from zaptrace.gmid import load

UNIT = 2e-6
UNIT_WIDTH = {"nmos": 4e-6, "pmos": 12e-6}
UNIT_LENGTH = 2e-6
GRID = 0.05e-6
TOLERANCE = 0.3
CMIM_AREA = 1.5e-15  # F/um^2
CMIM_PERIMETER = 40e-18  # F/um
RPPD_SHEET = 260.0

TAIL_UNITS = 8
OUTPUT_UNITS = 24
DRIVER_UNITS = {"nmos": 20, "pmos": 24}
C_INT = 18e-12
C_O = 3e-12
C_C = 1.6e-12

# device, kind, L, current, gm/ID, reason
TARGETS = [
    ("xm1", "pmos", 1e-6, TAIL_UNITS * UNIT / 2, 18.0, "input pair, GBW about 14 MHz with Cc and low thermal noise"),
    ("xm3", "nmos", 1e-6, TAIL_UNITS * UNIT / 2, 11.75, "mirror load, lower gm than the pair for noise"),
    ("xm6", "nmos", 1e-6, OUTPUT_UNITS * UNIT, 11.75, "output stage at the mirror's current density"),
]

# device, kind, units, reason
MIRRORS = [
    ("xmt", "pmos", TAIL_UNITS, "tail of the pair"),
    ("xm7", "pmos", OUTPUT_UNITS, "output current source, sources the Co step through Cint"),
    ("xmin", "nmos", 1, "I_int sink"),
    ("xmip", "pmos", 1, "I_int source"),
    ("xmb1n", "nmos", DRIVER_UNITS["nmos"], "Co1 falling ramp"),
    ("xmb1p", "pmos", DRIVER_UNITS["pmos"], "Co1 rising ramp, more units for the switch drop"),
]

# device, width, length, reason
FIXED = [
    ("xmns", 1e-6, 0.5e-6, "I_int steering switch, small for little injected charge"),
    ("xmps", 2e-6, 0.5e-6, "I_int steering switch"),
    ("xms1n", 12e-6, 0.5e-6, "driver switch on the rail side, small drop at 40 uA"),
    ("xms1p", 36e-6, 0.5e-6, "driver switch on the rail side, small drop at 48 uA"),
]

# capacitor, value, reason
CAPACITORS = [
    ("xcint", C_INT, "integrating capacitor"),
    ("xco1", C_O, "offset capacitor Co1"),
    ("xcc", C_C, "Miller capacitor"),
]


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tables", default="build/gmid/tt")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    tables = {kind: load(f"sg13_hv_{kind}", "tt", args.tables) for kind in ("nmos", "pmos")}
    text = subcircuit(Path(args.root), "zt_ota")
    off = 0

    print(f"{'device':7} {'L/um':>5} {'I/uA,n':>6} {'gm/ID':>6} {'W/um':>8} {'netlist':>8}  reason")
    for device, kind, length, current, gm_id, reason in TARGETS:
        width = snap(tables[kind].width(length, gm_id, current))
        shown, bad, flag = compare(device, width, drawn(text, device))
        off += bad
        print(f"{device:7} {length * 1e6:5.2f} {current * 1e6:6.1f} {gm_id:6.2f} {shown}  {reason}{flag}")

    for device, kind, units, reason in MIRRORS:
        width = units * UNIT_WIDTH[kind]
        shown, bad, flag = compare(device, width, drawn(text, device))
        off += bad
        print(f"{device:7} {UNIT_LENGTH * 1e6:5.2f} {units:6d} {'units':>6} {shown}  {reason}{flag}")

    for device, width, length, reason in FIXED:
        shown, bad, flag = compare(device, width, drawn(text, device))
        off += bad
        print(f"{device:7} {length * 1e6:5.2f} {'':>6} {'':>6} {shown}  {reason}{flag}")

    print()
    print(f"{'cap':7} {'C/pF':>6} {'side/um':>8} {'netlist':>8}  reason")
    for device, value, reason in CAPACITORS:
        shown, bad, flag = compare(device, cmim_side(value), drawn(text, device))
        off += bad
        print(f"{device:7} {value * 1e12:6.2f} {shown}  {reason}{flag}")

    # estimates that the ota bench measures
    gm1 = TARGETS[0][4] * TARGETS[0][3]
    gbw = gm1 / (2 * math.pi * C_C)
    rz = RPPD_SHEET * drawn(text, "xrz", "l") / drawn(text, "xrz", "w")
    ramp = C_O * 3.3 / (DRIVER_UNITS["nmos"] * UNIT)
    print()
    print(f"gm1 {gm1 * 1e6:.0f} uS, GBW about {gbw / 1e6:.1f} MHz, Rz about {rz / 1e3:.1f} kOhm "
          f"(1/gm6 {1 / (TARGETS[2][4] * TARGETS[2][3]) / 1e3:.1f} kOhm)")
    print(f"Co ramp at 3.3 V without the switch drop: {ramp * 1e9:.0f} ns")

    if off:
        print(f"{off} sizes differ from the netlist by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
