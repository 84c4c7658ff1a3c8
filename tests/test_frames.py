import sys
from pathlib import Path

import numpy as np
import pytest

from zaptrace import periods
from zaptrace.wrdata import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402

US = 1e-6


def decode(name):
    time, values = read_wrdata(CASES / name)
    return periods.decode_frames(periods.rising_edges(time, values[0], cases.VDDD))


def decode_intervals(intervals):
    return periods.decode_frames(np.concatenate(([0.0], np.cumsum(intervals))))


def test_cases_match_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(cases, "HERE", tmp_path)
    cases.main()
    for path in sorted(tmp_path.iterdir()):
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name


# edges

def test_edges_exact_on_ramps():
    time, value, edges = cases.out_waveform(cases.frames(2))
    assert periods.rising_edges(time, value, cases.VDDD) == pytest.approx(edges, abs=1e-15)


def test_slow_noisy_edge_counted_once():
    # 4 us ramps with a 20 mV ripple of 50 ns period, crossing the threshold many times
    time = np.linspace(0, 20e-6, 40001)
    ramp = np.clip((time - 5e-6) / 4e-6, 0, 1) - np.clip((time - 12e-6) / 4e-6, 0, 1)
    value = 1.2 * ramp + 0.02 * np.sin(2 * np.pi * time / 50e-9)
    side = value >= 0.6
    assert np.count_nonzero(side[1:] & ~side[:-1]) > 3
    edges = periods.rising_edges(time, value, 1.2)
    assert len(edges) == 1
    assert 6.9e-6 < edges[0] < 7.1e-6


def test_edges_need_full_swing():
    time = np.linspace(0, 10e-6, 1001)
    value = 0.6 + 0.05 * np.sin(2 * np.pi * time / 1e-6)
    assert len(periods.rising_edges(time, value, 1.2)) == 0


def test_falling_crossings_have_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    times, directions = periods.crossings(time, value, 0.5, 0.1)
    assert list(times) == [0.5, 2.5]
    assert list(directions) == [1, -1]


# frames

def test_basic_frames():
    decoded = decode("frames_basic.dat")
    assert len(decoded.frames) == 4
    assert decoded.bad == []
    for frame in decoded.frames:
        assert frame.toff == pytest.approx(cases.TOFF * US, rel=1e-9)
        assert frame.tref == pytest.approx(cases.TREF * US, rel=1e-9)
        assert frame.tx == pytest.approx(cases.TX * US, rel=1e-9)
        assert frame.m == pytest.approx(cases.M, rel=1e-9)


def test_second_vector_is_not_out():
    time, values = read_wrdata(CASES / "frames_basic.dat", vectors=2)
    wrong = periods.decode_frames(periods.rising_edges(time, values[1], cases.VDDD))
    assert wrong.frames == []


# release

def test_release_time():
    time, values = read_wrdata(CASES / "frames_release.dat", vectors=2)
    expected = (2.0 + 2.5 * cases.HALF + cases.RISE / 2) * US
    assert periods.release_time(time, values[1], cases.VDDD) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("levels,count", [([0, 0, 0, 0, 0], 0), ([0, 1.2, 0, 1.2, 1.2], 2)])
def test_release_must_rise_once(levels, count):
    time = np.arange(5.0) * US
    with pytest.raises(WaveformError, match=f"rises {count} times"):
        periods.release_time(time, np.array(levels), 1.2)


def test_edges_before_release_ignored():
    time, values = read_wrdata(CASES / "frames_release.dat", vectors=2)
    edges = periods.rising_edges(time, values[0], cases.VDDD)
    assert len(periods.decode_frames(edges).frames) != 2
    release = periods.release_time(time, values[1], cases.VDDD)
    decoded = periods.decode_frames(edges[edges >= release])
    assert len(decoded.frames) == 2 and decoded.bad == []


def test_marker_found_with_cx_zero():
    decoded = decode("frames_cx0.dat")
    assert len(decoded.frames) == 4
    assert decoded.bad == []
    for frame in decoded.frames:
        assert frame.tx == pytest.approx(frame.toff, rel=1e-9)
        assert frame.m == pytest.approx(0.0, abs=1e-9)
        assert frame.tref == pytest.approx(cases.TREF * US, rel=1e-9)


def test_marker_with_tx_shorter_than_tref_and_longer():
    for tx in (cases.TOFF * 1.3, cases.TREF * 2.5):
        decoded = decode_intervals(cases.HEAD + cases.frames(3, tx) + cases.TAIL)
        assert len(decoded.frames) == 3
        expected = (tx - cases.TOFF) / (cases.TREF - cases.TOFF)
        assert decoded.frames[-1].m == pytest.approx(expected)


@pytest.mark.parametrize("name", sorted(cases.SWAPS))
def test_broken_frame_caught(name):
    decoded = decode(name)
    assert decoded.bad_count >= 1
    assert len(decoded.frames) < 4
    for frame in decoded.frames:
        assert frame.m == pytest.approx(cases.M, rel=1e-9)

    # the broken frame starts at the ninth edge
    time, values = read_wrdata(CASES / name)
    edges = periods.rising_edges(time, values[0], cases.VDDD)
    broken_start = edges[2 + 8]
    assert any(span.start <= broken_start < span.end for span in decoded.bad)


def test_exchanged_reference_and_sensor_fits_pattern():
    # Tref and Tx exchanged keep the pattern, so the frame decodes with M = 1/M.
    decoded = decode("frames_exchanged.dat")
    ms = [frame.m for frame in decoded.frames]
    assert len(ms) == 5
    assert ms[2] == pytest.approx(1 / cases.M)
    expected = periods.expected_m(cases.CX, cases.CREF)
    assert [periods.within(m, expected, 2.0) for m in ms] == [True, True, False, True, True]


@pytest.mark.parametrize("count", [3, 5])
def test_wrong_interval_count_between_markers(count):
    middle = {3: [cases.HALF, cases.HALF, cases.TREF + cases.TX],
              5: [cases.HALF, cases.HALF, cases.TREF, cases.TX / 2, cases.TX / 2]}[count]
    decoded = decode_intervals(cases.frames(2) + middle + cases.frames(2) + cases.TAIL)
    assert decoded.bad_count >= 1
    assert all(frame.m == pytest.approx(cases.M) for frame in decoded.frames)


def test_no_marker_at_all():
    decoded = decode_intervals([10.0] * 12)
    assert decoded.frames == []
    assert decoded.bad_count == 3


def test_short_pair_not_adjacent():
    decoded = decode_intervals([cases.HALF, cases.TREF, cases.HALF, cases.TX] * 4)
    assert decoded.frames == []
    assert decoded.bad_count >= 1


def test_incomplete_frames_at_ends_dropped():
    decoded = decode_intervals([cases.TX] + cases.frames(2) + [cases.HALF, cases.HALF, cases.TREF])
    assert len(decoded.frames) == 2
    assert decoded.bad == []


def test_tail_of_five_intervals():
    # the fifth interval must look like the first half of the next Toff
    good = decode_intervals(cases.frames(2) + [cases.HALF])
    assert len(good.frames) == 2 and good.bad == []
    bad = decode_intervals(cases.frames(2) + [cases.TREF])
    assert len(bad.frames) == 1 and bad.bad_count == 1


def test_reference_not_longer_than_offset():
    decoded = decode_intervals(cases.frames(1) + [cases.HALF * 1.5, cases.HALF * 1.5,
                                                  cases.HALF * 2.9, cases.TX]
                               + cases.frames(1) + cases.TAIL)
    assert decoded.bad_count >= 1
    assert all(frame.tref > frame.toff for frame in decoded.frames)


def test_tolerance_at_zero():
    assert periods.within(0.015, 0.0, 2.0)
    assert not periods.within(0.025, 0.0, 2.0)
    assert periods.within(0.339, 1 / 3, 2.0)
    assert not periods.within(0.3405, 1 / 3, 2.0)
    assert periods.expected_m(10e-12, 15e-12, 1e-12) == pytest.approx(9 / 14)


# lambda and cable

def test_lambda_formula():
    assert periods.lambda_ppm([0.0, 0.5, 1.0]) == 0.0
    assert periods.lambda_ppm([0.0, 0.3, 0.2, 0.5]) == pytest.approx(0.0, abs=1e-9)
    assert periods.lambda_ppm([0.001, 0.5, 1.0]) == pytest.approx(1000.0)
    assert periods.lambda_ppm([0.0, 0.5, 1.001]) == pytest.approx(1e6 * 0.001 / 1.001)
    with pytest.raises(WaveformError):
        periods.lambda_ppm([0.0, 1.0])


def switches(name, count):
    time, values = read_wrdata(CASES / name, vectors=2 + count)
    return [periods.single_rise(time, value, 1.0, "switch") for value in values[2:]]


@pytest.mark.parametrize("name,ms", [("lambda3.dat", cases.LAMBDA3), ("lambda4.dat", cases.LAMBDA4)])
def test_lambda_segments(name, ms):
    segments = periods.segment_frames(decode(name), switches(name, len(ms) - 1))
    assert [len(segment) for segment in segments] == [1] * (len(ms) - 1) + [2]
    assert [segment[-1].m for segment in segments] == pytest.approx(ms, abs=1e-9)
    assert periods.lambda_ppm([segment[-1].m for segment in segments]) == pytest.approx(
        cases.lambda_expected(ms), abs=0.01)


def test_switch_opens_frame_it_ramps_in():
    decoded = decode("lambda3.dat")
    bounds = switches("lambda3.dat", 2)
    for bound, frame in zip(bounds, decoded.frames[1:3]):
        assert periods.opening_frame(decoded.frames, bound) is frame
        assert frame.start < bound < frame.start + 1e-6


def test_segment_takes_last_frame():
    # M settles within each segment; the last frame must be taken, not the first or the worst
    intervals = (cases.cut(0.1) + cases.frames(1, cases.tx_for(0.10)) + cases.frames(1, cases.tx_for(0.02))
                 + cases.frames(1, cases.tx_for(0.001)) + cases.frames(1, cases.tx_for(0.40))
                 + cases.frames(1, cases.tx_for(0.30)) + cases.frames(1, cases.tx_for(0.25))
                 + [cases.HALF])
    edges = 2e-6 + np.concatenate(([0.0], np.cumsum(intervals))) * US
    decoded = periods.decode_frames(edges)
    assert len(decoded.frames) == 6
    bound = decoded.frames[3].start + 1e-6
    first, second = periods.segment_frames(decoded, [bound])
    assert first[-1].m == pytest.approx(0.001)
    assert second[-1].m == pytest.approx(0.25)
    assert periods.ppm_change(second) == pytest.approx(1e6 * (0.25 - 0.30) / 0.25)


def test_switch_outside_first_interval_fails():
    decoded = decode("cable.dat")
    frame = decoded.frames[1]
    for bound in (frame.start - 1e-9, frame.start + frame.toff / 2, 1.0):
        with pytest.raises(WaveformError, match="opens no whole frame"):
            periods.segment_frames(decoded, [bound])


def test_empty_segment_fails():
    decoded = decode("cable.dat")
    with pytest.raises(WaveformError, match="segment 1"):
        periods.segment_frames(decoded, [decoded.frames[0].start + 1e-6])
    with pytest.raises(WaveformError, match="must differ"):
        periods.segment_frames(decoded, [decoded.frames[1].start] * 2)


def test_change_of_m_in_either_order():
    rising = periods.Frame(0.0, 1.0, 1.0, 3.0, 2.0), periods.Frame(1.0, 2.0, 1.0, 3.0, 2.002)
    falling = periods.Frame(0.0, 1.0, 1.0, 3.0, 2.002), periods.Frame(1.0, 2.0, 1.0, 3.0, 2.0)
    assert periods.ppm_change(rising) == pytest.approx(1e6 * 0.001 / 0.501)
    assert periods.ppm_change(falling) == pytest.approx(-1e6 * 0.001 / 0.5)


def test_change_of_m_needs_adjacent_frames():
    apart = periods.Frame(0.0, 1.0, 1.0, 3.0, 2.0), periods.Frame(1.5, 2.5, 1.0, 3.0, 2.0)
    with pytest.raises(WaveformError, match="not adjacent"):
        periods.ppm_change(apart)
    with pytest.raises(WaveformError, match="two are needed"):
        periods.ppm_change(apart[:1])
