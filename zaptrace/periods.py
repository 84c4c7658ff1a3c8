"""Edges, frames and M from OUT, and the half-period checks of the integrator."""

from dataclasses import dataclass, field

import numpy as np

from .wrdata import WaveformError

# Both marker intervals must be shorter than this fraction of every other
# interval around them. Together they last Toff, the first about 0.6 Toff and
# the second 0.4 Toff, against at least Toff for the others, so 0.75 leaves
# room for noise and still refuses three near-equal intervals.
MARKER_RATIO = 0.75

# OUT and CMP edge hysteresis, as a fraction of the logic level, each side
EDGE_HYSTERESIS = 0.05


def crossings(time, value, level, hysteresis):
    """Times and directions (+1 up, -1 down) at which value crosses level.

    A crossing counts once the signal has gone past level + hysteresis
    (level - hysteresis going down) after having been beyond the other side.
    Its time is the last linear-interpolated pass through level before that,
    so a slow or noisy edge is counted once.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    mark = np.where(value > level + hysteresis, 1, np.where(value < level - hysteresis, -1, 0))
    latest = np.maximum.accumulate(np.where(mark != 0, np.arange(len(mark)), -1))
    state = np.where(latest >= 0, mark[np.maximum(latest, 0)], 0)
    changes = np.flatnonzero((state[1:] != state[:-1]) & (state[:-1] != 0)) + 1

    side = value >= level
    passes = {
        1: np.flatnonzero(side[1:] & ~side[:-1]) + 1,
        -1: np.flatnonzero(~side[1:] & side[:-1]) + 1,
    }
    times = np.empty(len(changes))
    directions = state[changes]
    for n, (index, direction) in enumerate(zip(changes, directions)):
        candidates = passes[int(direction)]
        j = candidates[np.searchsorted(candidates, index, side="right") - 1]
        t0, t1 = time[j - 1], time[j]
        v0, v1 = value[j - 1], value[j]
        times[n] = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times, directions


def rising_edges(time, value, logic_level):
    times, directions = crossings(time, value, logic_level / 2,
                                  EDGE_HYSTERESIS * logic_level)
    return times[directions > 0]


def single_rise(time, value, logic_level, name):
    """Time of the one rising edge of a signal that is switched on once in a run."""
    edges = rising_edges(time, value, logic_level)
    if len(edges) != 1:
        raise WaveformError(f"{name} rises {len(edges)} times, once expected")
    return float(edges[0])


def release_time(time, rst_n, vddd):
    return single_rise(time, rst_n, vddd, "RST_N")


@dataclass(frozen=True)
class Frame:
    start: float
    end: float
    toff: float
    tref: float
    tx: float

    @property
    def m(self):
        return (self.tx - self.toff) / (self.tref - self.toff)


@dataclass(frozen=True)
class BadSpan:
    start: float
    end: float
    count: int
    reason: str


@dataclass
class Decoded:
    frames: list = field(default_factory=list)
    bad: list = field(default_factory=list)

    @property
    def bad_count(self):
        return sum(span.count for span in self.bad)

    def last(self, start=-np.inf, end=np.inf):
        """The last good frame lying wholly inside [start, end]."""
        inside = [frame for frame in self.frames if frame.start >= start and frame.end <= end]
        return inside[-1] if inside else None


def is_marker(intervals, i):
    if i + 1 >= len(intervals):
        return False
    others = np.concatenate((intervals[max(0, i - 2):i], intervals[i + 2:i + 4]))
    if len(others) == 0:
        return False
    return max(intervals[i], intervals[i + 1]) < MARKER_RATIO * others.min()


def decode_frames(edges):
    """Split rising edges of OUT into frames of two short intervals, Tref and Tx.

    Every span between markers that is not exactly four intervals is bad, and
    so is the frame right after it, because a marker found there may itself
    come from a split or exchanged interval. An incomplete frame at either
    end is dropped.
    """
    edges = np.asarray(edges, dtype=float)
    intervals = np.diff(edges)
    count = len(intervals)
    decoded = Decoded()

    def reject(first, last, reason):
        number = max(1, int(round((last - first) / 4)))
        decoded.bad.append(BadSpan(edges[first], edges[last], number, reason))

    markers = [i for i in range(count - 1) if is_marker(intervals, i)]
    if not markers:
        if count >= 4:
            reject(0, count, "no frame marker")
        return decoded

    if markers[0] >= 4:
        reject(0, markers[0], f"{markers[0]} intervals before the first frame marker")
    previous_whole = markers[0] < 4

    for k, first in enumerate(markers):
        if k + 1 < len(markers):
            span = markers[k + 1] - first
            if span != 4:
                reject(first, markers[k + 1], f"{span} intervals between frame markers")
                previous_whole = False
                continue
        else:
            # The tail may hold the first interval of the next frame, which
            # must then look like a marker half.
            span = count - first
            if span < 4:
                break
            if span > 5 or (span == 5 and not intervals[first + 4]
                            < MARKER_RATIO * intervals[first + 2:first + 4].min()):
                reject(first, count, f"{span} intervals after the last frame marker")
                break

        half1, half2, tref, tx = intervals[first:first + 4]
        toff = half1 + half2
        if not previous_whole:
            reject(first, first + 4, "follows a broken frame")
        elif tref <= toff:
            reject(first, first + 4, "Tref not longer than Toff")
        else:
            decoded.frames.append(Frame(edges[first], edges[first + 4], toff, tref, tx))
        previous_whole = True

    return decoded


def expected_m(cx, cref, coff=0.0):
    return (cx - coff) / (cref - coff)


def within(m, expected, tolerance_pct):
    """M against its expected value, relative, or absolute when that is zero."""
    scale = abs(expected) if expected != 0 else 1.0
    return abs(m - expected) <= tolerance_pct / 100 * scale


def opening_frame(frames, bound):
    """The frame that a bench switch at bound opens: the switch lies in its first interval."""
    for frame in frames:
        if frame.start <= bound < frame.start + frame.toff / 2:
            return frame
    raise WaveformError(f"the switch at {bound * 1e6:.3f} us opens no whole frame")


def segment_frames(decoded, bounds):
    """Whole frames between bench switches, one list for each segment.

    Every switch must open a frame, and every segment must hold a frame.
    """
    bounds = sorted(bounds)
    if len(set(bounds)) != len(bounds):
        raise WaveformError("switch times must differ")
    starts = [-np.inf] + [opening_frame(decoded.frames, bound).start for bound in bounds] + [np.inf]
    segments = []
    for number, (start, end) in enumerate(zip(starts[:-1], starts[1:]), start=1):
        inside = [frame for frame in decoded.frames if start <= frame.start < end]
        if not inside:
            raise WaveformError(f"no whole frame in segment {number}")
        segments.append(inside)
    return segments


def ppm_change(frames):
    """Change of M from the second last frame to the last, in ppm of the last M."""
    if len(frames) < 2:
        raise WaveformError(f"{len(frames)} whole frame(s) where two are needed for the change of M")
    previous, last = frames[-2:]
    if previous.end != last.start:
        raise WaveformError(f"the last two frames are not adjacent "
                            f"({previous.end * 1e6:.3f} us and {last.start * 1e6:.3f} us)")
    if last.m == 0:
        raise WaveformError("the change of M is undefined at M = 0")
    return 1e6 * (last.m - previous.m) / abs(last.m)


def lambda_ppm(ms):
    """Nonlinearity from M at Cx = 0, c1, (c2,) c1 + c2; three values mean c2 = c1."""
    if len(ms) == 3:
        m0, m1, m12 = ms
        m2 = m1
    elif len(ms) == 4:
        m0, m1, m2, m12 = ms
    else:
        raise WaveformError(f"lambda needs 3 or 4 segments, got {len(ms)}")
    return 1e6 * (m12 + m0 - m1 - m2) / m12


@dataclass(frozen=True)
class Halves:
    vint_max: float
    vint_min: float
    s_excursion: float
    halves: int
    shortest_half: float
    edges_max: int
    edges_min: int
    co_spread_high: float
    co_spread_low: float


def frame_anchors(cmp_times, frame_starts):
    """Index of the comparator edge that opens each frame.

    SEL_OFF follows the comparator edge that opens the offset channel by a gate
    delay, so that edge is the last one before it, and SEL_OFF must rise in the
    first half of the half that it opens.
    """
    anchors = []
    for start in frame_starts:
        index = int(np.searchsorted(cmp_times, start, side="right")) - 1
        if index < 0:
            continue
        lag = start - cmp_times[index]
        if index + 1 < len(cmp_times) and lag >= (cmp_times[index + 1] - cmp_times[index]) / 2:
            raise WaveformError(f"SEL_OFF rises at {start * 1e6:.3f} us, "
                                f"{lag * 1e9:.0f} ns after the last comparator edge")
        anchors.append(index)
    return anchors


def co_spreads(cmp_times, cmp_directions, drive_times, anchors):
    """Worst spread of the Co-only halves across the three channels of a frame, high and low.

    A half is Co-only when DRV_UP does not move inside it. Within each channel
    the Co-only halves of one kind are taken in order, and the k-th of each
    channel are compared.
    """
    worst = {1: None, -1: None}
    for first, last in zip(anchors[:-1], anchors[1:]):
        count = last - first
        if count % 3:
            raise WaveformError(f"the frame at {cmp_times[first] * 1e6:.3f} us holds {count} "
                                f"halves, which do not split into three channels")
        per_channel = count // 3
        channels = {1: [], -1: []}
        for channel in range(3):
            begin = first + channel * per_channel
            kinds = {1: [], -1: []}
            for index in range(begin, begin + per_channel):
                start, end = cmp_times[index], cmp_times[index + 1]
                moved = np.any((drive_times > start) & (drive_times < end))
                if not moved:
                    kinds[int(cmp_directions[index])].append(end - start)
            for kind in kinds:
                channels[kind].append(kinds[kind])
        for kind, lists in channels.items():
            lengths = {len(halves) for halves in lists}
            if len(lengths) != 1 or 0 in lengths:
                raise WaveformError(f"the frame at {cmp_times[first] * 1e6:.3f} us has "
                                    f"{[len(halves) for halves in lists]} Co-only "
                                    f"{'high' if kind > 0 else 'low'} halves per channel")
            spread = float(np.max(np.ptp(np.array(lists), axis=0)))
            worst[kind] = spread if worst[kind] is None else max(worst[kind], spread)
    if worst[1] is None:
        raise WaveformError("no whole frame after the release for the Co-only halves")
    return worst[1], worst[-1]


def analyse_halves(time, cmp, vint, vmid, s, drv_up, sel_off, rst_n, vdda=3.3, vddd=1.2,
                   hysteresis=0.005):
    """Integrator figures from the release of RST_N on.

    A half runs from one CMP edge to the next and owns the Vint crossings of
    Vmid in (start, end], so the crossing that ends it counts. Healthy is
    exactly one. It is high when CMP is high.
    """
    time = np.asarray(time, dtype=float)
    vmid = np.asarray(vmid, dtype=float)
    release = release_time(time, rst_n, vddd)
    cmp_times, cmp_directions = crossings(time, cmp, vdda / 2, EDGE_HYSTERESIS * vdda)
    cross_times, _ = crossings(time, np.asarray(vint) - vmid, 0.0, hysteresis)
    drive_times, _ = crossings(time, drv_up, vddd / 2, EDGE_HYSTERESIS * vddd)
    frame_starts = rising_edges(time, sel_off, vddd)

    after = cmp_times >= release
    cmp_times, cmp_directions = cmp_times[after], cmp_directions[after]
    frame_starts = frame_starts[frame_starts >= release]
    if len(cmp_times) < 2:
        raise WaveformError(f"{len(cmp_times)} comparator edge(s) after the release, "
                            f"no complete half")

    starts, ends = cmp_times[:-1], cmp_times[1:]
    counts = (np.searchsorted(cross_times, ends, side="right")
              - np.searchsorted(cross_times, starts, side="right"))
    window = time >= release
    vint = np.asarray(vint, dtype=float)[window]
    excursion = np.asarray(s, dtype=float)[window] - vmid[window]
    high, low = co_spreads(cmp_times, cmp_directions, drive_times,
                           frame_anchors(cmp_times, frame_starts))
    return Halves(float(vint.max()), float(vint.min()), float(np.abs(excursion).max()),
                  len(starts), float(np.min(ends - starts)), int(counts.max()),
                  int(counts.min()), high, low)


@dataclass(frozen=True)
class Swing:
    start: float
    end: float
    vint_max: float
    vint_min: float
    above_vb1: float
    below_vb2: float


def analyse_swing(time, cmp, vint, vb1, vb2, sel_off, rst_n, vdda=3.3, vddd=1.2):
    """Vint against the swing limits over the first whole frame after the release.

    The frame runs from the comparator edge that opens it (the one before the
    edge that SEL_OFF follows) to the one that opens the next. above_vb1 is the
    largest Vint - Vb1 and below_vb2 the largest Vb2 - Vint inside it, both
    negative while Vint stays between the limits.
    """
    time = np.asarray(time, dtype=float)
    release = release_time(time, rst_n, vddd)
    cmp_times, _ = crossings(time, cmp, vdda / 2, EDGE_HYSTERESIS * vdda)
    cmp_times = cmp_times[cmp_times >= release]
    frame_starts = rising_edges(time, sel_off, vddd)
    anchors = frame_anchors(cmp_times, frame_starts[frame_starts >= release])
    if len(anchors) < 2 or anchors[0] < 1:
        raise WaveformError(f"{len(anchors)} rise(s) of SEL_OFF after the release, "
                            f"no whole frame")
    start, end = cmp_times[anchors[0] - 1], cmp_times[anchors[1] - 1]

    window = (time >= start) & (time <= end)
    vint = np.asarray(vint, dtype=float)[window]
    above = vint - np.asarray(vb1, dtype=float)[window]
    below = np.asarray(vb2, dtype=float)[window] - vint
    return Swing(float(start), float(end), float(vint.max()), float(vint.min()),
                 float(above.max()), float(below.max()))


def _edges(time, value, level, direction):
    times, directions = crossings(time, value, level / 2, EDGE_HYSTERESIS * level)
    return times[directions == direction]


def _first(times, after, before=np.inf):
    inside = times[(times > after) & (times < before)]
    return float(inside[0]) if len(inside) else None


def integral(time, value, start, end):
    """Trapezoidal integral of value from start to end, ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside],
                              [np.interp(end, time, value)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def switch_charges(time, hold, switch_on, enable, vdda, current):
    """Charge through the S switch in every whole HOLD pulse, in order.

    The window opens at the earlier of the switch opening and the return
    starting, and closes at the later of the switch closing and the return
    stopping, so a return that overlaps a closed switch is counted. Levels
    are half of VDDA's final value, and pulses before VDDA reaches 95 % of it
    are ignored. A pulse cut off by the end of the record is left out.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    vdda = np.asarray(vdda, dtype=float)
    supply = float(vdda[-1])
    if supply < 1.0:
        raise WaveformError(f"VDDA ends at {supply:.3f} V")
    ready = float(time[np.argmax(vdda >= 0.95 * supply)])

    hold_rises = _edges(time, hold, supply, 1)
    hold_falls = _edges(time, hold, supply, -1)
    opens = _edges(time, switch_on, supply, -1)
    closes = _edges(time, switch_on, supply, 1)
    starts = _edges(time, enable, supply, 1)
    stops = _edges(time, enable, supply, -1)

    charges = []
    for rise in hold_rises[hold_rises > ready]:
        fall = _first(hold_falls, rise)
        if fall is None:
            break
        where = f"the HOLD pulse at {rise * 1e6:.3f} us"
        opened = _first(opens, rise, fall)
        if opened is None:
            raise WaveformError(f"the S switch does not open in {where}")
        started = _first(starts, rise, fall)
        if started is None:
            raise WaveformError(f"the return does not start in {where}")
        closed = _first(closes, fall)
        stopped = _first(stops, started)
        if closed is None or stopped is None:
            break
        charges.append(integral(time, current, min(opened, started), max(closed, stopped)))
    if not charges:
        raise WaveformError("no whole HOLD pulse after VDDA has risen")
    return charges
