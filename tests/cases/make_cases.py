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


# RST_N rises before the first OUT edge unless a case says otherwise. A bench
# switch control ramps from 0 to 1 V over JOIN, LATENCY after the frame start.
RELEASE = 1.0
LATENCY = 0.05
JOIN = 1.5


def out_corners(intervals, start=2.0, level=VDDD, rise=RISE, after=10.0):
    """Corners of OUT rising at the start of each interval and falling at its middle, in us."""
    edges = start + np.concatenate(([0.0], np.cumsum(intervals)))
    corners = [(0.0, 0.0)]
    for edge, interval in zip(edges[:-1], intervals):
        middle = edge + interval / 2
        corners += [(edge, 0.0), (edge + rise, level), (middle, level), (middle + rise, 0.0)]
    corners += [(edges[-1], 0.0), (edges[-1] + rise, level), (edges[-1] + after, level)]
    return corners, edges


def step_corners(at, level, rise, end):
    return [(0.0, 0.0), (at, 0.0), (at + rise, level), (max(end, at + rise), level)]


def sample(*corner_lists):
    """One time grid through every corner, and each waveform on it."""
    # Corners are rounded to 1 ps, so that none prints at the same time as another.
    corner_lists = [[(round(c[0], 6), c[1]) for c in corners] for corners in corner_lists]
    times = set()
    for corners in corner_lists:
        times |= {c[0] for c in corners}
    end = max(times)
    time = np.union1d(sorted(times), np.arange(0.0, end, GRID))
    values = [np.interp(time, *zip(*corners)) for corners in corner_lists]
    return time, values


def out_waveform(intervals, start=2.0, level=VDDD, rise=RISE, after=10.0):
    """OUT alone, in seconds, with the edge times that the decoder must find."""
    corners, edges = out_corners(intervals, start, level, rise, after)
    time, (value,) = sample(corners)

    # The threshold is passed half way up each ramp.
    return time * US, value, (edges + rise / 2) * US


def write(name, time, *vectors):
    lines = []
    for k, t in enumerate(time):
        lines.append("".join(f" {t:.8e}  {vector[k]:.8e} " for vector in vectors))
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_out(name, intervals, switches=(), release=RELEASE, after=10.0):
    """OUT, RST_N and one control for each switch time (us); returns the OUT edges in s."""
    corners, edges = out_corners(intervals, after=after)
    end = corners[-1][0]
    lists = [corners, step_corners(release, VDDD, RISE, end)]
    lists += [step_corners(at + LATENCY, 1.0, JOIN, end) for at in switches]
    time, values = sample(*lists)
    write(name, time * US, *values)
    return (edges + RISE / 2) * US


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


# Runs from the release on: the offset channel cut by the release shows only
# its second half on OUT, then come one frame per segment and two in the last.
# The last M settles by DRIFT between its two frames. Each switch ramps up at
# the start of the frame that opens its segment.
LAMBDA3 = [0.0005, 0.25, 0.5003]
LAMBDA4 = [0.0005, 0.2, 0.3, 0.5004]
CABLE = [M, M * (1 - 0.0008)]
DRIFT = 150e-6


def cut(m):
    return [HALF, TREF, tx_for(m)]


def segmented(ms, start=2.0):
    """Intervals, switch times (us) and the M of every whole frame."""
    intervals = cut(ms[0])
    switches = []
    frame_ms = []
    for number, m in enumerate(ms):
        if number:
            switches.append(start + sum(intervals))
        last = number == len(ms) - 1
        for frame_m in ([m * (1 - DRIFT), m] if last else [m]):
            intervals += frame(tx_for(frame_m))
            frame_ms.append(frame_m)
    return intervals, switches, frame_ms


def lambda_expected(ms):
    if len(ms) == 3:
        m0, m1, m12 = ms
        m2 = m1
    else:
        m0, m1, m2, m12 = ms
    return 1e6 * (m12 + m0 - m1 - m2) / m12


def change_ppm(previous, last):
    return 1e6 * (last - previous) / last


# ratio runs: the cut frame and two whole ones, settling up or down
RATIO_RISING = [M * (1 - 0.0004), M]
RATIO_FALLING = [M * (1 + 0.0007), M]


def write_segmented():
    for name, ms in (("lambda3.dat", LAMBDA3), ("lambda4.dat", LAMBDA4), ("cable.dat", CABLE)):
        intervals, switches, _ = segmented(ms)
        write_out(name, intervals, switches, after=0.1)

    # the second switch half way through the frame that should have opened its segment
    intervals, switches, _ = segmented(LAMBDA3)
    write_out("lambda_mid_frame.dat", intervals,
              [switches[0], switches[1] + TOFF + TREF / 2], after=0.1)

    # the run ends before the last frame closes
    write_out("lambda_short.dat", intervals[:-1], switches, after=0.1)

    # a split interval breaks the frame of the second segment
    broken_intervals = list(intervals)
    at = len(cut(0)) + 4 + 2
    broken_intervals[at:at + 1] = [TREF / 2, TREF / 2]
    write_out("lambda_broken.dat", broken_intervals, switches, after=0.1)

    for name, ms in (("ratio_rising.dat", RATIO_RISING), ("ratio_falling.dat", RATIO_FALLING)):
        write_out(name, cut(ms[0]) + frame(tx_for(ms[0])) + frame(tx_for(ms[1])), after=0.1)
    write_out("ratio_short.dat", cut(M) + frame(TX) + [HALF, HALF, TREF], after=0.1)

    # Start-up edges before the release would form a marker with the first edges after it.
    write_out("frames_release.dat", [HALF, HALF, HALF] + cut(M) + frames(2),
              release=2.0 + 2.5 * HALF, after=0.1)


# In the halves cases Vint crosses Vmid shortly before each CMP edge. A
# wrong-way kick after an edge adds two more crossings to that half. The
# halves follow the sequencer: eight to a channel (A B A B, high half first),
# DRV_UP high in the low half of A, so the high half of A and the low half of B
# are Co-only. A cut sensor channel leads, then two frames, and the final edge
# opens a third frame.
VDDA = 3.3
VMID = VDDA / 2
DELAY = 0.1        # us from the Vint crossing to the CMP edge
KICK = 0.15        # us, length of a wrong-way kick
LAG = 0.01         # us from a CMP edge to DRV_UP or SEL_OFF
CO_HIGH = 5.0
CO_LOW = 4.7
SENSOR = [5.3, 17.0, 12.0]     # sensor halves of the offset, reference and sensor channels


def channel_halves(channel):
    lengths = []
    for j in range(8):
        if j in (0, 4):
            lengths.append(CO_HIGH)
        elif j in (3, 7):
            lengths.append(CO_LOW)
        else:
            lengths.append(SENSOR[channel])
    return lengths


def sequence(deltas=None, extra=None):
    """Half lengths (us) and, per half, how DRV_UP and SEL_OFF move at its start."""
    deltas = deltas or {}
    drive = {1: "rise", 2: "fall", 5: "rise", 6: "fall"}
    halves = [[length, drive.get(j, ""), ""] for j, length in enumerate(channel_halves(2))]
    for frame_number in range(2):
        for channel in range(3):
            for j, length in enumerate(channel_halves(channel)):
                length += deltas.get((frame_number, channel, j), 0.0)
                select = {0: "rise", 1: "fall"}.get(channel, "") if j == 0 else ""
                halves.append([length, drive.get(j, ""), select])
            if extra and extra[0] == (frame_number, channel):
                # extra halves go in before the channel's last, with no drive
                halves[-1:-1] = [[length, "", ""] for length in extra[1]]
    return halves


def halves_waveform(halves, peaks, kicks, wiggles=(), s_peaks=None, release=RELEASE, start=3.0):
    """Waveforms of cmp, vint, vmid, s, drv_up, sel_off and rst_n, in s and V.

    Vint stands just past Vmid at each CMP edge, goes out to its peak and ramps
    back, crossing Vmid DELAY before the next edge. S leaves Vmid by its peak
    for a moment after each edge.
    """
    lengths = [half[0] for half in halves]
    edges = start + np.concatenate(([0.0], np.cumsum(lengths)))
    s_peaks = s_peaks or {}
    cmp_corners = [(0.0, 0.0), (edges[0], 0.0)]
    vint_corners = [(0.0, VMID - 0.3), (edges[0] - DELAY, VMID)]
    s_corners = [(0.0, VMID)]
    drive_corners = [(0.0, 0.0)]
    select_corners = [(0.0, 0.0)]
    standing = VMID + 0.02
    for k, (begin, end) in enumerate(zip(edges[:-1], edges[1:])):
        sign = 1.0 if k % 2 == 0 else -1.0
        high = VDDA if sign > 0 else 0.0
        cmp_corners += [(begin + RISE, high), (end, high)]

        _, drive, select = halves[k]
        for corners, move in ((drive_corners, drive), (select_corners, select)):
            if move:
                before, after = (0.0, VDDD) if move == "rise" else (VDDD, 0.0)
                corners += [(begin + LAG, before), (begin + LAG + RISE, after)]

        s_peak = s_peaks.get(k, sign * 0.05)
        s_corners += [(begin + RISE, VMID), (begin + 0.1, VMID + s_peak), (begin + 0.6, VMID)]

        # Vint holds until CMP has switched, then moves.
        time = begin + RISE
        vint_corners.append((time, standing))
        for _ in range(kicks.get(k, 0)):
            vint_corners += [(time + KICK / 2, VMID - sign * 0.2), (time + KICK, VMID + sign * 0.05)]
            time += KICK
        if k in wiggles:
            # 2 mV either side of Vmid, inside the crossing hysteresis
            vint_corners += [(time + 0.05, VMID + sign * 0.002), (time + 0.1, VMID - sign * 0.002)]
            time += 0.1
        standing = VMID - sign * 0.02
        vint_corners += [(time + 0.2, VMID + sign * peaks.get(k, 0.6)), (end - DELAY, VMID),
                         (end, standing)]

    final = 0.0 if sign > 0 else VDDA
    stop = edges[-1] + 2.0
    cmp_corners += [(edges[-1] + RISE, final), (stop, final)]
    vint_corners.append((stop, standing))
    s_corners.append((stop, VMID))
    select_corners += [(edges[-1] + LAG, 0.0), (edges[-1] + LAG + RISE, VDDD)]
    drive_corners.append((stop, drive_corners[-1][1]))
    select_corners.append((stop, VDDD))
    rst_corners = step_corners(release, VDDD, RISE, stop)
    vmid_corners = [(0.0, VMID), (stop, VMID)]
    time, values = sample(cmp_corners, vint_corners, vmid_corners, s_corners, drive_corners,
                          select_corners, rst_corners)
    return (time * US, *values)


def half_start(halves, k, start=3.0):
    return start + sum(half[0] for half in halves[:k])


EARLY = sequence({(0, 1, 4): 0.030, (1, 0, 3): -0.012})
EARLY[1][0] = 1.0
LATE = sequence({(0, 2, 0): 0.020, (1, 1, 7): 0.045})
CLEAN = sequence()
ODD = sequence(extra=((1, 2), [0.9, 0.3]))

HALVES_CASES = {
    # name: halves, Vint peaks (V), kicks per half, halves with a wiggle, S peaks (V), release (us)
    # Before the release of the early case sit a larger Vint and S, a kick and a short half.
    "halves_worst_early.dat": (EARLY, {0: 1.2, 1: 1.1, 10: 0.9, 13: 0.8}, {1: 1, 11: 1}, [20],
                               {0: 0.4, 12: 0.25}, half_start(EARLY, 2) + 1.0),
    "halves_worst_late.dat": (LATE, {50: 0.9, 45: 0.8}, {47: 1}, [9], {52: -0.27}, RELEASE),
    "halves_clean.dat": (CLEAN, {}, {}, [20], {}, RELEASE),
    "halves_odd_frame.dat": (ODD, {}, {}, [], {}, RELEASE),
}


def write_halves():
    for name, (halves, peaks, kicks, wiggles, s_peaks, release) in HALVES_CASES.items():
        write(name, *halves_waveform(halves, peaks, kicks, wiggles, s_peaks, release))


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


# In the switch cases every HOLD pulse lasts 9 us. The S switch opens 0.15 us
# after HOLD rises and closes 5 ns after it falls, and the return runs from
# 0.2 us to 4.5 us. Around each pulse the switch carries 1 uA of ordinary
# sense current while it is closed, which must not count. Inside, a leak of
# known charge flows for 2 us. A HOLD glitch during the VDDA ramp and a pulse
# cut off by the end of the record must be left out.
HOLD_LENGTH = 9.0
SWITCH_OPEN = 0.15
SWITCH_CLOSE = 0.005
RETURN = (0.2, 4.5)
SENSE_CURRENT = 1e-6
LEAK_TIME = 2.0
EDGE = 0.001
SWITCH_STARTS = [10.0, 40.0, 70.0]
SWITCH_END = 105.0


def pulse_corners(corners, start, end, level):
    corners += [(start, 0.0), (start + EDGE, level), (end, level), (end + EDGE, 0.0)]


def switch_waveform(charges, overlap=None, stuck=None):
    """hold, s_on, en, vdda and the switch current; charges in C, one per pulse.

    overlap is the pulse whose return starts 0.1 us before the switch opens,
    with a current of 0.5 uA for 40 ns in front of the opening instead of the
    sense current. stuck is the pulse in which the switch never opens.
    """
    hold = [(0.0, 0.0)]
    pulse_corners(hold, 0.5, 1.0, VDDA)
    switch_on = [(0.0, 0.0), (2.0, VDDA)]
    enable = [(0.0, 0.0)]
    current = [(0.0, 0.0)]
    for number, (start, charge) in enumerate(zip(SWITCH_STARTS, charges)):
        end = start + HOLD_LENGTH
        pulse_corners(hold, start, end, VDDA)
        if number != stuck:
            switch_on += [(start + SWITCH_OPEN, VDDA), (start + SWITCH_OPEN + RISE, 0.0),
                          (end + SWITCH_CLOSE, 0.0), (end + SWITCH_CLOSE + RISE, VDDA)]
        if number == overlap:
            pulse_corners(enable, start + SWITCH_OPEN - 0.1, start + RETURN[1], VDDA)
            pulse_corners(current, start + 0.06, start + 0.1, 0.5e-6)
        else:
            pulse_corners(enable, start + RETURN[0], start + RETURN[1], VDDA)
            pulse_corners(current, start - 0.5, start + 0.1, SENSE_CURRENT)
        pulse_corners(current, start + 1.0, start + 1.0 + LEAK_TIME, charge / (LEAK_TIME * US))
        pulse_corners(current, end + 0.05, end + 0.5, SENSE_CURRENT)
    hold += [(SWITCH_END - 5.0, 0.0), (SWITCH_END - 5.0 + EDGE, VDDA), (SWITCH_END, VDDA)]
    switch_on.append((SWITCH_END, VDDA))
    enable.append((SWITCH_END, 0.0))
    current.append((SWITCH_END, 0.0))
    vdda = [(0.0, 0.0), (2.0, VDDA), (SWITCH_END, VDDA)]
    time, values = sample(hold, switch_on, enable, vdda, current)
    return (time * US, *values)


SWITCH_CASES = {
    # name: charges per pulse (C), overlapping pulse, stuck pulse
    "switch_worst_early.dat": ([12e-15, -4e-15, 3e-15], None, None),
    "switch_worst_late.dat": ([3e-15, -4e-15, -15e-15], None, None),
    "switch_overlap.dat": ([3e-15, 0.0, -2e-15], 1, None),
    "switch_stuck.dat": ([3e-15, 1e-15, 2e-15], None, 1),
}


def write_switch():
    for name, (charges, overlap, stuck) in SWITCH_CASES.items():
        write(name, *switch_waveform(charges, overlap, stuck))


# two runs of one frame each, the second with M higher by SHIFT
SHIFT = 250e-6


# The model bench's transistor run: the offset channel's two intervals after the release, the
# run stopping just after the third edge; a run cut after the second edge must be refused.
MODEL_HALVES = [57.0, 49.0]
# hidden halves at full current: the first interval is the shorter one
MODEL_HALVES_FULL_HOLD = [47.5, 49.0]


def main():
    write_out("frames_basic.dat", HEAD + frames(4) + TAIL)
    write_out("model_cycle.dat", MODEL_HALVES, after=0.1)
    write_out("model_cycle_short.dat", MODEL_HALVES[:1], after=0.1)
    write_out("model_cycle_full_hold.dat", MODEL_HALVES_FULL_HOLD, after=0.1)
    write_out("frames_cx0.dat", HEAD[:1] + [TOFF] + frames(4, tx=TOFF) + TAIL)
    for name, third in SWAPS.items():
        write_out(name, broken(third))
    write_out("frames_exchanged.dat", broken(EXCHANGED))
    write_segmented()
    write_out("shift_before.dat", HEAD + frames(1) + TAIL)
    write_out("shift_after.dat", HEAD + frame(tx_for(M * (1 + SHIFT))) + TAIL)
    write_halves()
    write_switch()
    write_damaged()


if __name__ == "__main__":
    main()
