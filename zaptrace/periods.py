"""Edges, frames and M from OUT, and the half-period checks of the integrator."""

from dataclasses import dataclass, field

import numpy as np

from .wrdata import WaveformError

# Both marker intervals must be shorter than this fraction of every other
# interval around them. Ideally they are Toff/2 against at least Toff, so 0.75
# leaves room for noise and still refuses three near-equal intervals.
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
    """Split rising edges of OUT into frames of Toff/2, Toff/2, Tref and Tx.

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


def segments(bounds, end=np.inf):
    edges = [-np.inf] + sorted(bounds) + [end]
    if len(set(edges)) != len(edges):
        raise WaveformError("segment bounds must differ")
    return list(zip(edges[:-1], edges[1:]))


def segment_frames(decoded, bounds):
    frames = []
    for number, (start, end) in enumerate(segments(bounds), start=1):
        frame = decoded.last(start, end)
        if frame is None:
            raise WaveformError(f"no complete frame in segment {number} "
                                f"({start:g} s to {end:g} s)")
        frames.append(frame)
    return frames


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
    halves: int
    shortest_half: float
    edges_max: int
    edges_min: int


def analyse_halves(time, cmp, vint, vmid, vdda=3.3, after=None, hysteresis=0.005):
    """Vint's extremes and its Vmid crossings within each comparator half.

    A half runs from one CMP edge to the next and owns the crossings in
    (start, end], so the crossing that ends it counts. Healthy is exactly one.
    """
    cmp_times, _ = crossings(time, cmp, vdda / 2, EDGE_HYSTERESIS * vdda)
    cross_times, _ = crossings(time, np.asarray(vint) - np.asarray(vmid), 0.0, hysteresis)

    window = np.ones(len(time), dtype=bool)
    if after is not None:
        window = np.asarray(time) >= after
        cmp_times = cmp_times[cmp_times >= after]
    if not np.any(window):
        raise WaveformError(f"no samples after {after:g} s")
    if len(cmp_times) < 2:
        raise WaveformError(f"{len(cmp_times)} comparator edge(s) found, no complete half")

    starts, ends = cmp_times[:-1], cmp_times[1:]
    counts = (np.searchsorted(cross_times, ends, side="right")
              - np.searchsorted(cross_times, starts, side="right"))
    vint = np.asarray(vint)[window]
    return Halves(float(vint.max()), float(vint.min()), len(starts),
                  float(np.min(ends - starts)), int(counts.max()), int(counts.min()))
