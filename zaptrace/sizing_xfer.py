"""Sizes of the transfer stage, selector, clamps and bias from the gm/ID tables.

Each size is worked out from a target current, length and gm/ID, rounded to the layout grid,
and compared with the netlist in cells/. The shaped drive of the transfer stage (pair offset,
source resistor, M6) was then trimmed in DC sweeps of the whole half; the targets below are
the values that those sweeps settled on.
"""

import sys
from pathlib import Path

from zaptrace.sizing import UNIT, arguments, compare, drawn, snap, subcircuit, tables, verdict

I_INT = 2e-6
I_B = 2 * I_INT

# block, device, kind, L, current, gm/ID, reason
TARGETS = [
    ("zt_bias", "xmbn", "nmos", 2e-6, UNIT, 11.2, "unit NMOS of every mirror, moderate inversion"),
    ("zt_bias", "xmbp", "pmos", 2e-6, UNIT, 10.9, "unit PMOS of every mirror"),
    ("zt_xfer", "xm1", "nmos", 4e-6, I_B / 2, 8.5, "pair, strong enough inversion to spread the steer over 0.6 V"),
    ("zt_xfer", "xm2", "nmos", 4e-6, I_B / 2, 3.7, "pair, 8:1 narrower so the balance sits below Vr1"),
    ("zt_xfer", "xm5", "nmos", 1e-6, I_B / 2, 14.9, "diode over the source resistor, short for a small gate"),
    ("zt_xfer", "xm6", "nmos", 0.6e-6, 125 * I_INT, 7.6, "peak drive n I_int with n >= 101"),
    ("zt_xfer", "xm5p", "pmos", 1e-6, I_B / 2, 14.1, "P half diode, short as M5"),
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


def main(argv=None):
    args = arguments(__doc__, argv)
    table = tables(args.tables)
    root = Path(args.root)
    texts = {block: subcircuit(root, block) for block in ("zt_bias", "zt_xfer", "zt_clamp", "zt_selector")}
    off = 0
    print(f"{'block':12} {'device':6} {'L/um':>5} {'I/uA':>7} {'gm/ID':>6} {'W/um':>8} {'netlist':>8}  reason")
    for block, device, kind, length, current, gm_id, reason in TARGETS:
        netlist = drawn(texts[block], device)
        width = snap(table[kind].width(length, gm_id, current)) if gm_id else netlist
        shown, bad, flag = compare(device, width, netlist)
        off += bad
        target = f"{gm_id:6.1f}" if gm_id else "     -"
        print(f"{block:12} {device:6} {length * 1e6:5.2f} {current * 1e6:7.3g} {target} {shown}  {reason}{flag}")
    for block, device, kind, length, vgs, resistance, reason in SWITCHES:
        width = snap(switch_width(table[kind], length, vgs, resistance))
        shown, bad, flag = compare(device, width, drawn(texts[block], device))
        off += bad
        print(f"{block:12} {device:6} {length * 1e6:5.2f} {'Ron':>7} {resistance:6.0f} {shown}  {reason}{flag}")
    return verdict(off)


if __name__ == "__main__":
    sys.exit(main())
