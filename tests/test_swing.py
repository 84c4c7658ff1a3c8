import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zaptrace import periods
from zaptrace.wrdata import WaveformError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402

VMID = cases.VMID

# The halves cases lead with a cut sensor channel (halves 0 to 7); the first whole frame is
# halves 8 to 31. SEL_OFF rises at the end of a frame's first half, as the sequencer's does.
FIRST, NEXT = 8, 32


def record(peaks, limit=0.5, stop=None):
    halves = [list(half) for half in cases.sequence()]
    for k in reversed(range(len(halves) - 1)):
        if halves[k][2]:
            halves[k + 1][2], halves[k][2] = halves[k][2], ""
    time, cmp, vint, _, _, _, sel_off, rst_n = cases.halves_waveform(halves, peaks, {})
    vb1 = np.full_like(time, VMID + limit)
    vb2 = np.full_like(time, VMID - limit)
    if stop is not None:
        keep = time < stop * cases.US
        time, cmp, vint, vb1, vb2, sel_off, rst_n = (
            vector[keep] for vector in (time, cmp, vint, vb1, vb2, sel_off, rst_n))
    return time, cmp, vint, vb1, vb2, sel_off, rst_n, halves


def analyse(peaks, limit=0.5, stop=None):
    *vectors, _ = record(peaks, limit, stop)
    return periods.analyse_swing(*vectors, vdda=cases.VDDA, vddd=cases.VDDD)


def test_frame_bounds():
    *_, halves = record({})
    result = analyse({})
    assert result.start == pytest.approx((cases.half_start(halves, FIRST) + cases.RISE / 2) * 1e-6)
    assert result.end == pytest.approx((cases.half_start(halves, NEXT) + cases.RISE / 2) * 1e-6)


def test_clean_frame_beyond_both_limits():
    result = analyse({})
    assert result.vint_max == pytest.approx(VMID + 0.6)
    assert result.vint_min == pytest.approx(VMID - 0.6)
    assert result.above_vb1 == pytest.approx(0.1)
    assert result.below_vb2 == pytest.approx(0.1)


def test_inside_the_limits_is_negative():
    result = analyse({}, limit=0.75)
    assert result.above_vb1 == pytest.approx(-0.15)
    assert result.below_vb2 == pytest.approx(-0.15)


# even halves are high (Vint above Vmid), odd ones low; the larger peaks lie outside the frame
@pytest.mark.parametrize("peaks,above,below", [
    ({2: 1.2, 10: 0.9, 13: 0.7, 40: 1.1, 41: 1.0}, 0.4, 0.2),
    ({5: 1.2, 9: 0.9, 30: 0.7, 50: 1.1, 32: 1.0}, 0.2, 0.4),
])
def test_worst_inside_the_frame_in_either_order(peaks, above, below):
    result = analyse(peaks)
    assert result.above_vb1 == pytest.approx(above)
    assert result.below_vb2 == pytest.approx(below)


def test_record_without_a_whole_frame_fails():
    *_, halves = record({})
    with pytest.raises(WaveformError):
        analyse({}, stop=cases.half_start(halves, NEXT + 1) - 0.5)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "zaptrace", "swing", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("name", ["frames_basic.dat", "bad_truncated.dat", "bad_nan.dat",
                                  "missing.dat"])
def test_command_refuses_short_or_damaged_files(name):
    result = run(CASES / name)
    assert result.returncode == 1
    assert "error" in result.stderr
    assert result.stdout == ""
