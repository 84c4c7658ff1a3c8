import re
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402

LINE = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+$")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "zaptrace", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(LINE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_frames():
    out = figures("frames", CASES / "frames_basic.dat", "--cx", "5p", "--cref", "15p")
    assert out == pytest.approx({"frames": 4, "m": cases.M, "toff_us": 12, "tref_us": 42,
                                 "tx_us": 22, "bad_frames": 0, "outside_tol": 0}, rel=1e-8)


def test_frames_wrong_cx_counts_none():
    out = figures("frames", CASES / "frames_basic.dat", "--cx", "10p", "--cref", "15p")
    assert out["frames"] == 0
    assert out["outside_tol"] == 4


def test_frames_cx_zero():
    out = figures("frames", CASES / "frames_cx0.dat", "--cx", "0", "--cref", "15p")
    assert out["frames"] == 4
    assert out["m"] == pytest.approx(0.0, abs=1e-9)
    assert out["tx_us"] == pytest.approx(out["toff_us"])


def test_frames_with_offset_capacitance():
    # M = (Cx - Coff)/(Cref - Coff) = 1/3 with Coff 3 pF
    out = figures("frames", CASES / "frames_basic.dat", "--cx", "7p", "--cref", "15p")
    assert out["frames"] == 0
    out = figures("frames", CASES / "frames_basic.dat", "--cx", "7p", "--cref", "15p",
                  "--coff", "3p")
    assert out["frames"] == 4


def test_frames_start_at_release():
    # Without the release the start-up edges would form a marker of their own.
    out = figures("frames", CASES / "frames_release.dat", "--cx", "5p", "--cref", "15p")
    assert out["frames"] == 2
    assert out["bad_frames"] == 0
    assert out["m"] == pytest.approx(cases.M, rel=1e-6)


@pytest.mark.parametrize("name", sorted(cases.SWAPS))
def test_frames_broken(name):
    out = figures("frames", CASES / name, "--cx", "5p", "--cref", "15p")
    assert out["bad_frames"] >= 1
    assert out["frames"] < 4
    assert out["m"] == pytest.approx(cases.M)


def test_frames_exchanged_outside_tolerance():
    out = figures("frames", CASES / "frames_exchanged.dat", "--cx", "5p", "--cref", "15p")
    assert out["frames"] == 4
    assert out["outside_tol"] == 1


def test_frames_tolerance_edge():
    # M 1/3 against Cx/Cref of 0.34: 1.96 % off
    out = figures("frames", CASES / "frames_basic.dat", "--cx", "5.1p", "--cref", "15p")
    assert out["frames"] == 4
    out = figures("frames", CASES / "frames_basic.dat", "--cx", "5.1p", "--cref", "15p",
                  "--tol-pct", "1.9")
    assert out["frames"] == 0


def test_ratio():
    out = figures("ratio", CASES / "frames_basic.dat", "--cx", "5.05p", "--cref", "15p")
    assert out["m"] == pytest.approx(cases.M)
    assert out["err_pct"] == pytest.approx(100 * (1 - 5 / 5.05), rel=1e-6)


def test_ratio_sign():
    low = figures("ratio", CASES / "frames_basic.dat", "--cx", "4.95p", "--cref", "15p")
    assert low["err_pct"] == pytest.approx(100 * (5 / 4.95 - 1), rel=1e-6)


@pytest.mark.parametrize("name,ms", [("ratio_rising.dat", cases.RATIO_RISING),
                                     ("ratio_falling.dat", cases.RATIO_FALLING)])
def test_ratio_change_between_frames(name, ms):
    out = figures("ratio", CASES / name, "--cx", "5p", "--cref", "15p")
    assert out["m"] == pytest.approx(ms[-1], rel=1e-6)
    assert out["dm_ppm"] == pytest.approx(cases.change_ppm(*ms), abs=0.1)


def test_ratio_run_too_short():
    result = run("ratio", CASES / "ratio_short.dat", "--cx", "5p", "--cref", "15p")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "two are needed" in result.stderr


def test_ratio_broken_frame_fails():
    result = run("ratio", CASES / "frames_swap_inner.dat", "--cx", "5p", "--cref", "15p")
    assert result.returncode != 0 and result.stdout == ""
    assert "bad frame" in result.stderr


@pytest.mark.parametrize("name,ms,keys", [
    ("lambda3.dat", cases.LAMBDA3, ["m0", "m1", "m12"]),
    ("lambda4.dat", cases.LAMBDA4, ["m0", "m1", "m2", "m12"]),
])
def test_lambda(name, ms, keys):
    out = figures("lambda", CASES / name)
    assert list(out) == keys + ["lambda_ppm", "dm_ppm"]
    assert [out[key] for key in keys] == pytest.approx(ms, abs=1e-8)
    assert out["lambda_ppm"] == pytest.approx(cases.lambda_expected(ms), abs=0.01)
    assert out["dm_ppm"] == pytest.approx(cases.DRIFT * 1e6, abs=0.1)


@pytest.mark.parametrize("name,message", [
    ("lambda_mid_frame.dat", "opens no whole frame"),
    ("lambda_short.dat", "two are needed"),
    ("lambda_broken.dat", "bad frame"),
    ("cable.dat", "4 needed"),
])
def test_lambda_fails(name, message):
    result = run("lambda", CASES / name)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_cable():
    out = figures("cable", CASES / "cable.dat")
    assert out["m_a"] == pytest.approx(cases.CABLE[0])
    assert out["m_b"] == pytest.approx(cases.CABLE[1])
    assert out["shift_pct"] == pytest.approx(0.08, abs=1e-5)
    assert out["dm_ppm"] == pytest.approx(cases.DRIFT * 1e6, abs=0.1)


def test_cable_takes_one_switch():
    result = run("cable", CASES / "lambda3.dat")
    assert result.returncode != 0 and "takes one" in result.stderr


def test_halves():
    out = figures("halves", CASES / "halves_worst_late.dat")
    assert out == pytest.approx({"vint_max": cases.VMID + 0.9, "vint_min": cases.VMID - 0.8,
                                 "s_excursion_mv": 270, "halves": 56, "shortest_half_us": 4.7,
                                 "edges_max": 3, "edges_min": 1, "co_spread_high_ns": 20,
                                 "co_spread_low_ns": 45, "co_spread_ns": 45})


def test_halves_from_release_and_supply():
    out = figures("halves", CASES / "halves_worst_early.dat", "--vdda", "3.3", "--vddd", "1.2")
    assert out["halves"] == 53
    assert out["vint_max"] == pytest.approx(cases.VMID + 0.9)
    assert out["co_spread_ns"] == pytest.approx(30)


def test_halves_odd_frame_fails():
    result = run("halves", CASES / "halves_odd_frame.dat")
    assert result.returncode != 0 and result.stdout == ""
    assert "three channels" in result.stderr


def test_help_names_columns():
    for command in ("frames", "ratio", "lambda", "cable"):
        text = run(command, "--help").stdout
        assert "OUT must be the first vector and RST_N the" in text
    assert "cmp, vint, vmid, s, drv_up" in run("halves", "--help").stdout


def test_usage_error():
    result = run("frames", CASES / "frames_basic.dat")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("first,second,ppm", [
    ("shift_before.dat", "shift_after.dat", 1e6 * cases.SHIFT),
    ("shift_after.dat", "shift_before.dat", 1e6 * cases.SHIFT / (1 + cases.SHIFT)),
])
def test_shift_between_runs(first, second, ppm):
    out = figures("shift", CASES / first, CASES / second)
    ms = {"shift_before.dat": cases.M, "shift_after.dat": cases.M * (1 + cases.SHIFT)}
    assert out["m_a"] == pytest.approx(ms[first], rel=1e-9)
    assert out["m_b"] == pytest.approx(ms[second], rel=1e-9)
    assert out["shift_ppm"] == pytest.approx(ppm, rel=1e-4)


@pytest.mark.parametrize("second", ["frames_swap_inner.dat", "bad_truncated.dat", "missing.dat"])
def test_shift_fails_on_a_broken_second_run(second):
    result = run("shift", CASES / "shift_before.dat", CASES / second)
    assert result.returncode == 1
    assert "error" in result.stderr
