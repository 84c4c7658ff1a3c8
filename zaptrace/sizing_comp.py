"""Sizes of the comparator (zt_comp, zt_comp_pre) from the gm/ID tables, checked against cells/zt_comp.spice.

The first stage runs its pair in moderate inversion, where the hysteresis 2 Ih/gm1 moves less
with temperature than in weak inversion. Its mirror load runs at a low gm/ID for noise; a longer
load would raise the gain further and cost delay. The blanking time is the delay capacitor charged by one
bias unit to the trip point of the following inverter.
"""

import sys
from pathlib import Path

from zaptrace.sizing import UNIT, UNIT_LENGTH, UNIT_WIDTH, arguments, cmim_side, compare, drawn, snap, subcircuit, tables, verdict

TAIL_UNITS = 14
SECOND_UNITS = 3
I_HYSTERESIS = 2.0e-6
C_DELAY = 0.36e-12

# block, device, kind, L, current, gm/ID, reason
TARGETS = [
    ("zt_comp_pre", "xm1", "pmos", 1e-6, TAIL_UNITS * UNIT / 2, 9.5, "pair in moderate inversion for a steady hysteresis"),
    ("zt_comp_pre", "xm3", "nmos", 1.5e-6, TAIL_UNITS * UNIT / 2, 7.8, "mirror load, low gm/ID for noise"),
    ("zt_comp", "xm5", "nmos", 1e-6, SECOND_UNITS * UNIT, 7.5, "second stage, small gate on o1 for speed"),
]

# block, device, kind, units, reason
MIRRORS = [
    ("zt_comp_pre", "xmt", "pmos", TAIL_UNITS, "tail of the first stage"),
    ("zt_comp_pre", "xmh1", "nmos", 3, "hysteresis sink, upper half, three units wide"),
    ("zt_comp", "xm6", "pmos", SECOND_UNITS, "second-stage load"),
    ("zt_comp", "xmdbp", "pmos", 1, "delay charge current"),
    ("zt_comp", "xmdbn", "nmos", 1, "delay discharge current"),
]


def main(argv=None):
    args = arguments(__doc__, argv)
    table = tables(args.tables)
    root = Path(args.root)
    texts = {block: subcircuit(root, block, "zt_comp") for block in ("zt_comp_pre", "zt_comp")}
    off = 0

    print(f"{'block':12} {'device':6} {'L/um':>5} {'I/uA,n':>6} {'gm/ID':>6} {'W/um':>8} {'netlist':>8}  reason")
    for block, device, kind, length, current, gm_id, reason in TARGETS:
        width = snap(table[kind].width(length, gm_id, current))
        shown, bad, flag = compare(device, width, drawn(texts[block], device))
        off += bad
        print(f"{block:12} {device:6} {length * 1e6:5.2f} {current * 1e6:6.1f} {gm_id:6.2f} {shown}  {reason}{flag}")

    for block, device, kind, units, reason in MIRRORS:
        width = units * UNIT_WIDTH[kind]
        shown, bad, flag = compare(device, width, drawn(texts[block], device))
        off += bad
        print(f"{block:12} {device:6} {UNIT_LENGTH * 1e6:5.2f} {units:6d} {'units':>6} {shown}  {reason}{flag}")

    shown, bad, flag = compare("xmh2", 1.5 * UNIT_WIDTH["nmos"], drawn(texts["zt_comp_pre"], "xmh2"))
    off += bad
    print(f"{'zt_comp_pre':12} {'xmh2':6} {UNIT_LENGTH * 1e6:5.2f} {1.5:6.1f} {'units':>6} {shown}  hysteresis sink, lower half, about 2 uA through both{flag}")

    shown, bad, flag = compare("xcd", cmim_side(C_DELAY), drawn(texts["zt_comp"], "xcd"))
    off += bad
    print(f"{'zt_comp':12} {'xcd':6} {'':>5} {'':>6} {'cmim':>6} {shown}  delay capacitor, {C_DELAY * 1e12:.2f} pF{flag}")

    # estimates that the comparator runs measure
    gm1 = TARGETS[0][5] * TARGETS[0][4]
    hysteresis = 2 * I_HYSTERESIS / gm1
    blanking = C_DELAY * 1.65 / UNIT
    print()
    print(f"gm1 {gm1 * 1e6:.0f} uS, hysteresis 2 Ih/gm1 about {hysteresis * 1e3:.1f} mV")
    print(f"blanking about {blanking * 1e9:.0f} ns at a 1.65 V trip point, before the gate loads on the delay node")

    return verdict(off)


if __name__ == "__main__":
    sys.exit(main())
