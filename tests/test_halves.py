import sys
from pathlib import Path

import pytest

from zaptrace import periods
from zaptrace.wrdata import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402

VMID = cases.VMID


def analyse(name, **options):
    time, values = read_wrdata(CASES / name, vectors=3)
    return periods.analyse_halves(time, *values, vdda=cases.VDDA, **options)


def test_clean_halves():
    result = analyse("halves_clean.dat")
    assert result.halves == 6
    assert result.edges_max == 1
    assert result.edges_min == 1
    assert result.shortest_half == pytest.approx(5e-6, rel=1e-9)
    assert result.vint_max == pytest.approx(VMID + 0.6)
    assert result.vint_min == pytest.approx(VMID - 0.6)


def test_wiggle_inside_hysteresis_only():
    # the 2 mV wiggle counts only when the hysteresis is below it
    assert analyse("halves_clean.dat", hysteresis=0.001).edges_max == 3


@pytest.mark.parametrize("name,worst_high,worst_low", [
    ("halves_worst_early.dat", 0.9, 0.8),
    ("halves_worst_late.dat", 0.9, 0.8),
])
def test_worst_half_in_either_order(name, worst_high, worst_low):
    result = analyse(name)
    assert result.halves == 6
    assert result.edges_max == 3
    assert result.edges_min == 1
    assert result.shortest_half == pytest.approx(4.5e-6, rel=1e-9)
    assert result.vint_max == pytest.approx(VMID + worst_high)
    assert result.vint_min == pytest.approx(VMID - worst_low)


def test_after_skips_early_halves():
    # halves 0 and 1 (kick and both extremes) start before 14 us
    result = analyse("halves_worst_early.dat", after=14e-6)
    assert result.halves == 4
    assert result.edges_max == 1
    assert result.shortest_half == pytest.approx(5e-6, rel=1e-9)
    assert result.vint_max == pytest.approx(VMID + 0.6)
    assert result.vint_min == pytest.approx(VMID - 0.6)


def test_after_keeps_late_worst():
    result = analyse("halves_worst_late.dat", after=14e-6)
    assert result.edges_max == 3
    assert result.vint_min == pytest.approx(VMID - 0.8)


def test_kick_crossings_counted_in_their_half():
    time, values = read_wrdata(CASES / "halves_worst_early.dat", vectors=3)
    edges, _ = periods.crossings(time, values[0], cases.VDDA / 2, 0.05 * cases.VDDA)
    crossings, _ = periods.crossings(time, values[1] - values[2], 0.0, 0.005)
    counts = [sum(start < t <= end for t in crossings) for start, end in zip(edges, edges[1:])]
    assert counts == [1, 3, 1, 1, 1, 1]


def test_no_complete_half(tmp_path):
    path = tmp_path / "flat.dat"
    path.write_text("".join(f" {t:.8e}  0.0  {t:.8e}  1.6  {t:.8e}  1.65 \n" for t in (0, 1e-6, 2e-6)))
    time, values = read_wrdata(path, vectors=3)
    with pytest.raises(WaveformError, match="no complete half"):
        periods.analyse_halves(time, *values)
