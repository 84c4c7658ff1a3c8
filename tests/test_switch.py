import sys
from pathlib import Path

import numpy as np
import pytest

from zaptrace import periods
from zaptrace.wrdata import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402
from test_cli import figures, run  # noqa: E402


def charges(name):
    time, values = read_wrdata(CASES / name, vectors=5)
    return periods.switch_charges(time, *values)


@pytest.mark.parametrize("name", ["switch_worst_early.dat", "switch_worst_late.dat"])
def test_charge_per_pulse(name):
    # the ramp glitch and the cut last pulse are left out, the sense current around each pulse too
    expected = cases.SWITCH_CASES[name][0]
    assert charges(name) == pytest.approx(expected, abs=1e-20)


@pytest.mark.parametrize("name,worst", [
    ("switch_worst_early.dat", 12.0),
    ("switch_worst_late.dat", 15.0),
])
def test_worst_in_either_order(name, worst):
    assert figures("switch", CASES / name) == pytest.approx({"holds": 3, "s_switch_fc": worst},
                                                            rel=1e-9)


def test_return_before_the_switch_opens_counts():
    assert charges("switch_overlap.dat") == pytest.approx([3e-15, 20e-15, -2e-15], abs=1e-20)


def test_integral_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    value = np.array([0.0, 1.0, 2.0, 4.0])
    assert periods.integral(time, value, 0.5, 3.0) == pytest.approx((9.0 - 0.25) / 2)


def test_switch_that_never_opens_fails():
    with pytest.raises(WaveformError, match="does not open"):
        charges("switch_stuck.dat")


def test_no_whole_pulse_fails():
    time, values = read_wrdata(CASES / "switch_worst_early.dat", vectors=5)
    early = time < 15e-6
    with pytest.raises(WaveformError, match="no whole HOLD"):
        periods.switch_charges(time[early], *(value[early] for value in values))


@pytest.mark.parametrize("name", ["frames_basic.dat", "bad_truncated.dat", "missing.dat"])
def test_missing_or_garbled_input_fails(name):
    result = run("switch", CASES / name)
    assert result.returncode == 1
    assert "error" in result.stderr
    assert result.stdout == ""
