"""Sense node and electrodes at the reconnections after hidden returns, from a frame run.

python3 -m zaptrace.reconnect FILE --vddd V

FILE is written by wrdata with vb1, vb2, hold, sn, s, vmid, dx_e, sns_e, vdda, drv_up, sel_off
in this order. Every HOLD pulse is a hidden return. The one that ends at a rise of SEL_OFF
returns the sensor electrode down, the one before it returns it up, and the two after it return
the offset electrode up and down. With Coff = 0 the offset returns move no charge onto SNS, so
they give the static level of sn against S. A frame without offset returns after it (the last
one of a run) is compared with the latest ones found. Every level is taken 5 ns before HOLD
falls.
"""

import argparse
import sys

import numpy as np

from .periods import crossings, rising_edges
from .wrdata import WaveformError, read_wrdata

BEFORE = 5e-9


def report(name, value):
    print(f"{name} = {value:.9g}")


def analyse(time, vb1, vb2, hold, sn, s, vmid, electrode, sns, vdda, sel_off, vddd):
    supply = float(vdda[-1])
    ready = float(time[np.argmax(vdda >= 0.95 * supply)])
    times, directions = crossings(time, hold, supply / 2, 0.05 * supply)
    rises = times[(directions > 0) & (times > ready)]
    falls = times[(directions < 0) & (times > ready)]
    falls = falls[falls > rises[0]]
    rises = rises[:len(falls)]
    starts = rising_edges(time, sel_off, vddd)
    starts = starts[starts > rises[0]]

    def at(value, moment):
        return float(np.interp(moment - BEFORE, time, value))

    gap = sn - s
    pairs = []
    for number, start in enumerate(starts):
        k = int(np.argmin(np.abs(falls - start)))
        if abs(falls[k] - start) > 50e-9:
            continue
        previous = starts[number - 1] if number else rises[0]
        up = falls[k - 1] if k >= 1 and falls[k - 1] > previous else None
        offset = (falls[k + 1], falls[k + 2]) if k + 2 < len(falls) else None
        pairs.append((start, up, falls[k], offset))
    statics = [offset for *_, offset in pairs if offset is not None]
    if not statics:
        raise WaveformError("no offset returns after a sensor return")

    rows = []
    for start, up, down, offset in pairs:
        static_up, static_down = offset or statics[-1]
        row = {"frame_start_us": start * 1e6,
               "sn_down_mv": 1e3 * (at(gap, down) - at(gap, static_down)),
               "electrode_down_mv": 1e3 * at(electrode, down),
               "sn_static_mv": 1e3 * max(abs(at(gap, static_up)), abs(at(gap, static_down)))}
        if up is not None:
            row["sn_up_mv"] = 1e3 * (at(gap, up) - at(gap, static_up))
            row["electrode_up_mv"] = 1e3 * (at(vdda, up) - at(electrode, up))
        row["sns_sn_mv"] = 1e3 * max(abs(at(sns - sn, moment))
                                     for moment in (up, down) if moment is not None)
        rows.append(row)
    if not rows:
        raise WaveformError("no sensor return pair with the offset returns after it")

    window = time > rises[0]
    report("returns", len(rows))
    for row in rows:
        print("  ".join(f"{name} {value:.4f}" for name, value in row.items()))
    report("sn_settle_mv", max(abs(r[name]) for r in rows for name in ("sn_up_mv", "sn_down_mv")
                               if name in r))
    report("sn_static_mv", max(r["sn_static_mv"] for r in rows))
    report("sns_sn_mv", max(r["sns_sn_mv"] for r in rows))
    report("electrode_mv", max(abs(r[name]) for r in rows
                               for name in ("electrode_up_mv", "electrode_down_mv") if name in r))
    report("vb1_min", float(vb1[window].min()))
    report("vb1_max", float(vb1[window].max()))
    report("vb2_min", float(vb2[window].min()))
    report("vb2_max", float(vb2[window].max()))
    report("s_excursion_hold_mv", 1e3 * float(np.abs(s[window] - vmid[window]).max()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zaptrace.reconnect")
    parser.add_argument("file")
    parser.add_argument("--vddd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        time, values = read_wrdata(args.file, vectors=11)
        (vb1, vb2, hold, sn, s, vmid, electrode, sns, vdda, _, sel_off) = (
            np.asarray(value, dtype=float) for value in values[:11])
        analyse(np.asarray(time, dtype=float), vb1, vb2, hold, sn, s, vmid, electrode, sns,
                vdda, sel_off, args.vddd)
    except WaveformError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
