"""Sizes of the transfer stage, selector, clamps and bias from the gm/ID tables.

Each size is worked out from a target current, length and gm/ID, rounded to the layout grid,
and compared with the netlist in cells/. The shaped drive of the transfer stage (pair offset,
source resistor, M6) was then trimmed in DC sweeps of the whole half; the targets below are
the values that those sweeps settled on.
"""

import argparse
import re
import sys
from pathlib import Path

from zaptrace.gmid import load

I_INT = 2e-6
I_B = 2 * I_INT
UNIT = 2e-6
GRID = 0.05e-6
TOLERANCE = 0.3

# block, device, kind, L, current, gm/ID, reason
TARGETS = [
    ("zt_bias", "xmbn", "nmos", 2e-6, UNIT, 11.2, "unit NMOS of every mirror, moderate inversion"),
    ("zt_bias", "xmbp", "pmos", 2e-6, UNIT, 10.9, "unit PMOS of every mirror"),
    ("zt_xfer", "xm1", "nmos", 4e-6, I_B / 2, 8.5, "pair, strong enough inversion to spread the steer over 0.6 V"),
    ("zt_xfer", "xm2", "nmos", 4e-6, I_B / 2, 3.7, "pair, 8:1 narrower so the balance sits below Vb1"),
    ("zt_xfer", "xm5", "nmos", 2e-6, I_B / 2, 14.3, "diode over the source resistor"),
    ("zt_xfer", "xm6", "nmos", 0.6e-6, 125 * I_INT, 7.6, "peak drive n I_int with n >= 101"),
    ("zt_xfer", "xm5p", "pmos", 2e-6, I_B / 2, 13.9, "P half diode"),
    ("zt_xfer", "xm6p", "pmos", 0.6e-6, 125 * I_INT, 5.6, "P half peak drive"),
    ("zt_clamp", "xmn", "nmos", 0.6e-6, 1e-9, None, "fixed 20 um clamp, off; sized for pin capacitance and leakage"),
]


# switches: block, device, kind, L, gate overdrive source Vgs at mid-rail of 3.0 V, on-resistance, reason
SWITCHES = [
    ("zt_selector", "xtgxn", "nmos", 0.45e-6, 1.5, 1.2e3, "NMOS half of the gate, 1.2 kOhm at mid-rail"),
    ("zt_selector", "xtgxp", "pmos", 0.45e-6, 1.5, 1.2e3, "PMOS half, the pair stays under 1 kOhm with the clamp"),
    ("zt_selector", "xgxn", "nmos", 0.45e-6, 3.0, 0.25e3, "unselected pin to VSS, with the clamp under 0.5 kOhm"),
]


def switch_width(table, length, vgs, resistance):
    """Width whose triode conductance at small Vds, taken as the saturated gm at the same Vgs, gives resistance."""
    best = min((abs(table.at(length, g / 10)["vgs"] - vgs), g / 10) for g in range(5, 250))[1]
    point = table.at(length, best)
    return 1 / (resistance * point["id_per_w"] * best)


def snap(width):
    return max(GRID, round(width / GRID) * GRID)


def netlist_width(root, block, device):
    text = (root / "cells" / f"{block}.spice").read_text()
    match = re.search(rf"(?im)^{device}\s.*?\bw=([\d.]+)u", text)
    if not match:
        raise SystemExit(f"{device} not found in cells/{block}.spice")
    return float(match[1]) * 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tables", default="build/gmid/tt")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    tables = {kind: load(f"sg13_hv_{kind}", "tt", args.tables) for kind in ("nmos", "pmos")}
    root = Path(args.root)
    off = 0
    print(f"{'block':12} {'device':6} {'L/um':>5} {'I/uA':>7} {'gm/ID':>6} {'W/um':>7} {'netlist':>8}  reason")
    for block, device, kind, length, current, gm_id, reason in TARGETS:
        drawn = netlist_width(root, block, device)
        width = snap(tables[kind].width(length, gm_id, current)) if gm_id else drawn
        flag = "" if abs(drawn / width - 1) <= TOLERANCE else "  << differs"
        off += bool(flag)
        shown = f"{gm_id:6.1f}" if gm_id else "     -"
        print(f"{block:12} {device:6} {length * 1e6:5.2f} {current * 1e6:7.3g} {shown} {width * 1e6:7.2f} {drawn * 1e6:8.2f}  {reason}{flag}")
    for block, device, kind, length, vgs, resistance, reason in SWITCHES:
        drawn = netlist_width(root, block, device)
        width = snap(switch_width(tables[kind], length, vgs, resistance))
        flag = "" if abs(drawn / width - 1) <= TOLERANCE else "  << differs"
        off += bool(flag)
        print(f"{block:12} {device:6} {length * 1e6:5.2f} {'Ron':>7} {resistance:6.0f} {width * 1e6:7.2f} {drawn * 1e6:8.2f}  {reason}{flag}")
    if off:
        print(f"{off} sizes differ from the netlist by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
