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


def us_list(bounds):
    return ",".join(f"{bound * 1e6:.6f}u" for bound in bounds)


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


def test_frames_after():
    out = figures("frames", CASES / "frames_basic.dat", "--cx", "5p", "--cref", "15p",
                  "--after", "100u")

    # frames start at 66, 142, 218 and 294 us
    assert out["frames"] == 3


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


def test_ratio_no_frame():
    result = run("ratio", CASES / "frames_basic.dat", "--cx", "5p", "--cref", "15p",
                 "--after", "1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no complete frame" in result.stderr


@pytest.mark.parametrize("name,ms,keys", [
    ("lambda3.dat", cases.LAMBDA3, ["m0", "m1", "m12"]),
    ("lambda4.dat", cases.LAMBDA4, ["m0", "m1", "m2", "m12"]),
])
def test_lambda(name, ms, keys):
    bounds = cases.segmented(ms)[1]
    out = figures("lambda", CASES / name, "--bounds", us_list(bounds))
    assert list(out) == keys + ["lambda_ppm"]
    assert [out[key] for key in keys] == pytest.approx(ms, abs=1e-8)
    assert out["lambda_ppm"] == pytest.approx(cases.lambda_expected(ms), abs=0.01)


def test_lambda_bad_bounds():
    result = run("lambda", CASES / "lambda3.dat", "--bounds", "100u")
    assert result.returncode != 0 and result.stdout == ""
    result = run("lambda", CASES / "lambda3.dat", "--bounds", "1m,2m")
    assert result.returncode != 0 and "segment" in result.stderr


def test_cable():
    bounds = cases.segmented(cases.CABLE)[1]
    out = figures("cable", CASES / "cable.dat", "--bounds", us_list(bounds))
    assert out["m_a"] == pytest.approx(cases.CABLE[0])
    assert out["m_b"] == pytest.approx(cases.CABLE[1])
    assert out["shift_pct"] == pytest.approx(0.08, abs=1e-6)


def test_halves():
    out = figures("halves", CASES / "halves_worst_late.dat")
    assert out == pytest.approx({"vint_max": cases.VMID + 0.9, "vint_min": cases.VMID - 0.8,
                                 "halves": 6, "shortest_half_us": 4.5, "edges_max": 3,
                                 "edges_min": 1})


def test_halves_after_and_supply():
    out = figures("halves", CASES / "halves_worst_early.dat", "--after", "14u", "--vdda", "3.3")
    assert out["edges_max"] == 1
    assert out["halves"] == 4


def test_help_names_columns():
    for command in ("frames", "ratio", "lambda", "cable"):
        text = run(command, "--help").stdout
        assert "OUT must be the first vector" in text
    assert "cmp, vint and vmid" in run("halves", "--help").stdout


def test_usage_error():
    result = run("frames", CASES / "frames_basic.dat")
    assert result.returncode != 0
    assert result.stdout == ""
