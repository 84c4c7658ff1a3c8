import sys
from pathlib import Path

import numpy as np
import pytest

from zaptrace import periods
from zaptrace.wrdata import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402

VMID = cases.VMID


def analyse(name, **options):
    time, values = read_wrdata(CASES / name, vectors=7)
    return periods.analyse_halves(time, *values, vdda=cases.VDDA, vddd=cases.VDDD, **options)


def test_clean_halves():
    result = analyse("halves_clean.dat")
    assert result.halves == 56
    assert result.edges_max == 1
    assert result.edges_min == 1
    assert result.shortest_half == pytest.approx(cases.CO_LOW * 1e-6, rel=1e-9)
    assert result.vint_max == pytest.approx(VMID + 0.6)
    assert result.vint_min == pytest.approx(VMID - 0.6)
    assert result.s_excursion == pytest.approx(0.05)
    assert result.co_spread_high == pytest.approx(0.0, abs=1e-13)
    assert result.co_spread_low == pytest.approx(0.0, abs=1e-13)


def test_wiggle_inside_hysteresis_only():
    # the 2 mV wiggle counts only when the hysteresis is below it
    assert analyse("halves_clean.dat", hysteresis=0.001).edges_max == 3


@pytest.mark.parametrize("name,high_ns,low_ns,shortest_us,s_excursion", [
    ("halves_worst_early.dat", 30.0, 12.0, cases.CO_LOW - 0.012, 0.25),
    ("halves_worst_late.dat", 20.0, 45.0, cases.CO_LOW, 0.27),
])
def test_worst_in_either_order(name, high_ns, low_ns, shortest_us, s_excursion):
    result = analyse(name)
    assert result.edges_max == 3
    assert result.edges_min == 1
    assert result.shortest_half == pytest.approx(shortest_us * 1e-6, rel=1e-6)
    assert result.vint_max == pytest.approx(VMID + 0.9)
    assert result.vint_min == pytest.approx(VMID - 0.8)
    assert result.s_excursion == pytest.approx(s_excursion)
    assert result.co_spread_high == pytest.approx(high_ns * 1e-9, abs=1e-12)
    assert result.co_spread_low == pytest.approx(low_ns * 1e-9, abs=1e-12)


def test_before_release_ignored():
    # the early case has a larger Vint and S, a kick and a 1 us half before the release
    result = analyse("halves_worst_early.dat")
    assert result.halves == 53
    assert result.vint_max < VMID + 1.0
    assert result.s_excursion < 0.3
    assert result.shortest_half > 4e-6


def test_kick_crossings_counted_in_their_half():
    time, values = read_wrdata(CASES / "halves_worst_late.dat", vectors=7)
    edges, _ = periods.crossings(time, values[0], cases.VDDA / 2, 0.05 * cases.VDDA)
    crossings, _ = periods.crossings(time, values[1] - values[2], 0.0, 0.005)
    counts = [sum(start < t <= end for t in crossings) for start, end in zip(edges, edges[1:])]
    assert counts == [1] * 47 + [3] + [1] * 8


def test_co_only_halves_found_by_drive():
    # in every channel of A B A B, halves 0 and 4 (high) and 3 and 7 (low) have no transfer
    time, values = read_wrdata(CASES / "halves_clean.dat", vectors=7)
    edges, directions = periods.crossings(time, values[0], cases.VDDA / 2, 0.05 * cases.VDDA)
    drive, _ = periods.crossings(time, values[4], cases.VDDD / 2, 0.05 * cases.VDDD)
    lengths = np.diff(edges) * 1e6
    co_only = [not np.any((drive > start) & (drive < end)) for start, end in zip(edges, edges[1:])]
    for k in range(8, 56):
        j = k % 8
        assert co_only[k] == (j in (0, 3, 4, 7))
        if co_only[k]:
            expected = cases.CO_HIGH if j in (0, 4) else cases.CO_LOW
            assert lengths[k] == pytest.approx(expected)
            assert directions[k] == (1 if j in (0, 4) else -1)


def test_frame_that_breaks_channels_fails():
    with pytest.raises(WaveformError, match="three channels"):
        analyse("halves_odd_frame.dat")


def test_no_whole_frame(tmp_path):
    # the clean case cut in the middle of its second frame still holds one whole frame
    time, values = read_wrdata(CASES / "halves_clean.dat", vectors=7)
    frame_starts = periods.rising_edges(time, values[5], cases.VDDD)
    keep = time < frame_starts[1] + 20e-6
    assert analyse_arrays(time[keep], values[:, keep]).co_spread_high == pytest.approx(0, abs=1e-13)
    keep = time < frame_starts[0] + 20e-6
    with pytest.raises(WaveformError, match="no whole frame"):
        analyse_arrays(time[keep], values[:, keep])


def test_sel_off_away_from_comparator_edge_fails():
    time, values = read_wrdata(CASES / "halves_clean.dat", vectors=7)
    values[5] = np.interp(time - 3e-6, time, values[5])
    with pytest.raises(WaveformError, match="SEL_OFF rises"):
        analyse_arrays(time, values)


def test_no_release(tmp_path):
    time, values = read_wrdata(CASES / "halves_clean.dat", vectors=7)
    values[6] = 0.0
    with pytest.raises(WaveformError, match="RST_N rises 0 times"):
        analyse_arrays(time, values)


def test_no_complete_half(tmp_path):
    path = tmp_path / "flat.dat"
    row = " {0:.8e}  0.0  {0:.8e}  1.6  {0:.8e}  1.65  {0:.8e}  1.65  {0:.8e}  0.0  {0:.8e}  0.0  {0:.8e}  {1} \n"
    path.write_text("".join(row.format(t, level) for t, level in ((0, 0.0), (1e-6, 1.2), (2e-6, 1.2))))
    time, values = read_wrdata(path, vectors=7)
    with pytest.raises(WaveformError, match="no complete half"):
        periods.analyse_halves(time, *values)


def analyse_arrays(time, values):
    return periods.analyse_halves(time, *values, vdda=cases.VDDA, vddd=cases.VDDD)
