import subprocess
import sys
from pathlib import Path

import pytest

from zaptrace import routing

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
ANTENNAS = CASES / "route_antennas_clean.log"


def test_three_drc_and_one_antenna_pin():
    counts = routing.violations(CASES / "route_drc_three.rpt", CASES / "route_three.log", ANTENNAS)
    assert counts == {"drc_violations": 3, "antenna_violations": 1, "violations": 4}


def test_clean_run():
    counts = routing.violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log", ANTENNAS)
    assert counts == {"drc_violations": 0, "antenna_violations": 0, "violations": 0}


def test_empty_report_against_router_count_fails():
    with pytest.raises(routing.ReportError, match="says 3"):
        routing.violations(CASES / "route_drc_clean.rpt", CASES / "route_three.log", ANTENNAS)


@pytest.mark.parametrize("report, log, antennas, message", [
    ("missing.rpt", "route_clean.log", ANTENNAS, "DRC report is missing"),
    ("route_drc_clean.rpt", "missing.log", ANTENNAS, "routing log is missing"),
    ("route_drc_clean.rpt", "route_clean.log", CASES / "missing.log", "antenna report is missing"),
    ("route_drc_garbled.rpt", "route_three.log", ANTENNAS, "not a DRC report line"),
    ("route_drc_clean.rpt", "route_no_count.log", ANTENNAS, "DRT-0199"),
    ("route_drc_clean.rpt", "route_no_antenna.log", ANTENNAS, "ANT-0001"),
])
def test_bad_inputs_fail(report, log, antennas, message):
    with pytest.raises(routing.ReportError, match=message):
        routing.violations(CASES / report, CASES / log, antennas)


def test_command_line():
    result = subprocess.run(
        [sys.executable, "-m", "zaptrace", "violations", CASES / "route_drc_three.rpt",
         CASES / "route_three.log", ANTENNAS], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["drc_violations = 3", "antenna_violations = 1",
                                          "violations = 4"]

    result = subprocess.run(
        [sys.executable, "-m", "zaptrace", "violations", CASES / "missing.rpt",
         CASES / "route_three.log", ANTENNAS], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "is missing" in result.stderr
