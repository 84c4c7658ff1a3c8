# Generator of the synthetic waveforms in tests/cases: python3 tests/cases/make_cases.py
"""Each case is written in ngspice's wrdata layout with known periods.

OUT is piecewise linear and sampled at every corner, so linear interpolation
finds each threshold crossing exactly and the periods come back to rounding.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
US = 1e-6

# OUT frames, in us: Toff/2, Toff/2, Tref, Tx
HALF = 6.0
TOFF = 2 * HALF
TREF = 42.0
TX = 22.0
M = (TX - TOFF) / (TREF - TOFF)       # 1/3, i.e. Cx 5 pF against Cref 15 pF
CX = 5e-12
CREF = 15e-12

VDDD = 1.2
RISE = 0.03                           # us
GRID = 5.0                            # us, extra samples between corners


def tx_for(m):
    return TOFF + m * (TREF - TOFF)


def frame(tx=TX):
    return [HALF, HALF, TREF, tx]


def frames(count, tx=TX):
    return [interval for _ in range(count) for interval in frame(tx)]


# An incomplete frame leads and trails every record.
HEAD = [TREF, TX]
TAIL = [HALF, HALF]


def out_waveform(intervals, start=2.0, level=VDDD, rise=RISE, after=10.0):
    """OUT rising at the start of each interval and falling at its middle, in seconds."""
    edges = start + np.concatenate(([0.0], np.cumsum(intervals)))
    corners = [(0.0, 0.0)]
    for edge, interval in zip(edges[:-1], intervals):
        middle = edge + interval / 2
        corners += [(edge, 0.0), (edge + rise, level), (middle, level), (middle + rise, 0.0)]
    corners += [(edges[-1], 0.0), (edges[-1] + rise, level), (edges[-1] + after, level)]
    corner_time = np.array([c[0] for c in corners])
    corner_value = np.array([c[1] for c in corners])
    time = np.union1d(corner_time, np.arange(0.0, corner_time[-1], GRID))
    value = np.interp(time, corner_time, corner_value)

    # The threshold is passed half way up each ramp.
    return time * US, value, (edges + rise / 2) * US


def write(name, time, *vectors):
    lines = []
    for k, t in enumerate(time):
        lines.append("".join(f" {t:.8e}  {vector[k]:.8e} " for vector in vectors))
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_out(name, intervals):
    time, value, edges = out_waveform(intervals)

    # The second vector is OUT inverted, which decodes to nonsense if picked by mistake.
    write(name, time, value, VDDD - value)
    return edges


# broken frames, each the third of five
SWAPS = {
    "frames_swap_inner.dat": [HALF, TREF, HALF, TX],
    "frames_swap_outer.dat": [TX, HALF, TREF, HALF],
    "frames_swap_first.dat": [TREF, HALF, HALF, TX],
    "frames_extra_edge.dat": [HALF, HALF, 20.0, TREF - 20.0, TX],
    "frames_missing_edge.dat": [HALF, HALF, TREF + TX],
    "frames_split_first_half.dat": [HALF / 2, HALF / 2, HALF, TREF, TX],
    "frames_split_second_half.dat": [HALF, HALF / 2, HALF / 2, TREF, TX],
}

# Tref and Tx exchanged still fit the pattern and turn M into 1/M, so only
# the M tolerance can catch it.
EXCHANGED = [HALF, HALF, TX, TREF]


def broken(third):
    return HEAD + frames(2) + third + frames(2) + TAIL


# The lambda and cable records hold three frames per segment. Each bound lies
# in the middle of the first frame of the next segment, which then belongs to
# neither segment.
LAMBDA3 = [0.0005, 0.25, 0.5003]
LAMBDA4 = [0.0005, 0.2, 0.3, 0.5004]
CABLE = [M, M * (1 - 0.0008)]


def segmented(ms, per_segment=3):
    intervals = list(HEAD)
    bounds = []
    for number, m in enumerate(ms):
        if number:
            start = 2.0 + sum(intervals)
            bounds.append((start + TOFF + TREF / 2) * US)
        intervals += frames(per_segment, tx_for(m))
    return intervals + TAIL, bounds


def lambda_expected(ms):
    if len(ms) == 3:
        m0, m1, m12 = ms
        m2 = m1
    else:
        m0, m1, m2, m12 = ms
    return 1e6 * (m12 + m0 - m1 - m2) / m12


# In the halves cases Vint crosses Vmid shortly before each CMP edge. A
# wrong-way kick after an edge adds two more crossings to that half.
VDDA = 3.3
VMID = VDDA / 2
DELAY = 0.1        # us from the Vint crossing to the CMP edge
KICK = 0.15        # us, length of a wrong-way kick


def halves_waveform(lengths, peaks, kicks, wiggles=(), start=3.0):
    """Half lengths in us, peaks in V from Vmid, kicks as extra crossing pairs per half.

    High halves come first. Vint stands just past Vmid at each CMP edge, goes
    out to its peak and ramps back, crossing Vmid DELAY before the next edge.
    """
    edges = start + np.concatenate(([0.0], np.cumsum(lengths)))
    cmp_corners = [(0.0, 0.0), (edges[0], 0.0)]
    vint_corners = [(0.0, VMID - 0.3), (edges[0] - DELAY, VMID)]
    standing = VMID + 0.02
    for k, (begin, end) in enumerate(zip(edges[:-1], edges[1:])):
        sign = 1.0 if k % 2 == 0 else -1.0
        high = VDDA if sign > 0 else 0.0
        cmp_corners += [(begin + RISE, high), (end, high)]

        # Vint holds until CMP has switched, then moves.
        time = begin + RISE
        vint_corners.append((time, standing))
        for _ in range(kicks[k]):
            vint_corners += [(time + KICK / 2, VMID - sign * 0.2), (time + KICK, VMID + sign * 0.05)]
            time += KICK
        if k in wiggles:
            # 2 mV either side of Vmid, inside the crossing hysteresis
            vint_corners += [(time + 0.05, VMID + sign * 0.002), (time + 0.1, VMID - sign * 0.002)]
            time += 0.1
        slope = peaks[k] / (end - DELAY - time - 0.2)
        standing = VMID - sign * slope * DELAY
        vint_corners += [(time + 0.2, VMID + sign * peaks[k]), (end, standing)]

    final = 0.0 if sign > 0 else VDDA
    cmp_corners += [(edges[-1] + RISE, final), (edges[-1] + 2.0, final)]
    vint_corners.append((edges[-1] + 2.0, standing))

    times = sorted({c[0] for c in cmp_corners + vint_corners})
    times = np.union1d(times, np.arange(0.0, times[-1], GRID))
    cmp = np.interp(times, *zip(*cmp_corners))
    vint = np.interp(times, *zip(*vint_corners))
    vmid = np.full(len(times), VMID)
    return times * US, cmp, vint, vmid


HALVES_CASES = {
    # name: lengths (us), peaks (V), kicks per half, halves with a wiggle
    "halves_worst_early.dat": ([4.5, 7.0, 5.0, 6.0, 5.5, 6.5], [0.9, 0.8, 0.6, 0.5, 0.5, 0.6],
                               [0, 1, 0, 0, 0, 0], [4]),
    "halves_worst_late.dat": ([6.5, 5.5, 6.0, 5.0, 7.0, 4.5], [0.5, 0.6, 0.6, 0.5, 0.9, 0.8],
                              [0, 0, 0, 0, 1, 0], [1]),
    "halves_clean.dat": ([5.0, 5.0, 5.0, 5.0, 5.0, 5.0], [0.6] * 6, [0] * 6, [2]),
}


def write_halves():
    for name, (lengths, peaks, kicks, wiggles) in HALVES_CASES.items():
        write(name, *halves_waveform(lengths, peaks, kicks, wiggles))


# Damaged files, cut from a short clean record
def write_damaged():
    time, value, _ = out_waveform(HEAD + frames(1) + TAIL)
    rows = ["".join((f" {time[k]:.8e}  {value[k]:.8e} ", f" {time[k]:.8e}  {value[k]:.8e} "))
            for k in range(12)]
    good = "\n".join(rows) + "\n"
    (HERE / "bad_truncated.dat").write_text(good[:-20])
    (HERE / "bad_short_line.dat").write_text("\n".join(rows[:-1] + [rows[-1][:40]]) + "\n")
    (HERE / "bad_non_numeric.dat").write_text(good.replace(rows[5], rows[5].replace("e", "x", 1)))
    (HERE / "bad_empty.dat").write_text("")
    (HERE / "bad_blank.dat").write_text("\n \n")
    (HERE / "bad_time_repeat.dat").write_text("\n".join(rows[:6] + rows[5:]) + "\n")
    (HERE / "bad_time_back.dat").write_text("\n".join(rows[:4] + [rows[6], rows[5]] + rows[7:]) + "\n")
    (HERE / "bad_nan.dat").write_text(good.replace(rows[3], f" {time[3]:.8e}  nan  {time[3]:.8e}  nan "))
    (HERE / "bad_time_columns.dat").write_text(
        good.replace(rows[7], rows[7][:33] + f"{time[7] * 1.001:.8e}" + rows[7][47:]))
    (HERE / "bad_odd_fields.dat").write_text("\n".join(row + " 1.0" for row in rows) + "\n")


def main():
    write_out("frames_basic.dat", HEAD + frames(4) + TAIL)
    write_out("frames_cx0.dat", HEAD[:1] + [TOFF] + frames(4, tx=TOFF) + TAIL)
    for name, third in SWAPS.items():
        write_out(name, broken(third))
    write_out("frames_exchanged.dat", broken(EXCHANGED))
    for name, ms in (("lambda3.dat", LAMBDA3), ("lambda4.dat", LAMBDA4), ("cable.dat", CABLE)):
        write_out(name, segmented(ms)[0])
    write_halves()
    write_damaged()


if __name__ == "__main__":
    main()
