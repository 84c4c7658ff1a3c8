import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zaptrace.periods import rising_edges
from zaptrace.wrdata import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# wrdata_sample.dat was written by ngspice 45 from wrdata_sample.cir (two
# vectors, OUT first), so it pins the real layout: no header, a "time value"
# pair per vector, a trailing blank and a newline on every line.
SAMPLE = CASES / "wrdata_sample.dat"
SAMPLE_EDGES_US = [2.0, 7.0, 12.0, 42.0, 62.0, 67.0, 72.0, 102.0, 122.0, 127.0, 132.0, 162.0]

DAMAGED = {
    "bad_truncated.dat": "truncated",
    "bad_short_line.dat": "line 12 has 3 fields",
    "bad_non_numeric.dat": "non-numeric",
    "bad_empty.dat": "empty",
    "bad_blank.dat": "empty",
    "bad_time_repeat.dat": "time not increasing",
    "bad_time_back.dat": "time not increasing",
    "bad_nan.dat": "not finite",
    "bad_odd_fields.dat": "pairs",
    "bad_time_columns.dat": "differs",
}


def test_sample_layout():
    time, values = read_wrdata(SAMPLE, vectors=2)
    assert values.shape == (2, len(time))
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(170e-6)
    assert values[0].max() == pytest.approx(1.2, abs=0.01)
    assert values[1].max() == pytest.approx(1.2)


def test_sample_edges():
    time, values = read_wrdata(SAMPLE)

    # OUT lags the source by the RC, the same at every edge
    edges = rising_edges(time, values[0], 1.2)
    assert np.diff(edges) * 1e6 == pytest.approx(np.diff(SAMPLE_EDGES_US), abs=2e-3)
    source = rising_edges(time, values[1], 1.2)
    assert source * 1e6 == pytest.approx(np.array(SAMPLE_EDGES_US) + 0.025, abs=1e-6)


def test_sample_matches_ngspice_here(tmp_path):
    """The installed ngspice must still write the layout of the committed sample."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not installed, the layout check cannot run"
    shutil.copy(CASES / "wrdata_sample.cir", tmp_path)
    subprocess.run([ngspice, "-b", "wrdata_sample.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    fresh = tmp_path / "wrdata_sample.dat"
    assert fresh.exists()
    time, values = read_wrdata(fresh, vectors=2)
    reference_time, reference = read_wrdata(SAMPLE, vectors=2)
    assert values.shape == reference.shape
    assert rising_edges(time, values[0], 1.2) == pytest.approx(
        rising_edges(reference_time, reference[0], 1.2), abs=1e-12)


@pytest.mark.parametrize("name,message", DAMAGED.items())
def test_damaged_file_raises(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("name", DAMAGED)
@pytest.mark.parametrize("command", [["frames", "--cx", "5p", "--cref", "15p"],
                                     ["ratio", "--cx", "5p", "--cref", "15p"],
                                     ["halves"]])
def test_damaged_file_fails_on_command_line(name, command):
    result = subprocess.run([sys.executable, "-m", "zaptrace", command[0], str(CASES / name)]
                            + command[1:], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr and name in result.stderr


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.dat")


def test_too_few_vectors():
    with pytest.raises(WaveformError, match="3 needed"):
        read_wrdata(CASES / "frames_basic.dat", vectors=3)


def test_single_line(tmp_path):
    path = tmp_path / "one.dat"
    path.write_text(" 0.0  1.0 \n")
    with pytest.raises(WaveformError, match="only 1 time point"):
        read_wrdata(path)
