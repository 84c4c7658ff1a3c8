"""Violation counts from the reports of ORFS's detailed routing step."""

import re
from pathlib import Path


class ReportError(Exception):
    pass


DRC_ENTRY = re.compile(r"^violation type: \S")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")


def read_lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: {what} is missing")
    return path.read_text(errors="replace").splitlines()


def drc_count(report):
    """Entries of the router's DRC report (-output_drc); an empty file means none."""
    lines = read_lines(report, "the detailed router's DRC report")
    count = 0
    for number, line in enumerate(lines, start=1):
        if DRC_ENTRY.match(line):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"{report}:{number}: not a DRC report line: {line!r}")
    return count


def last_count(lines, pattern, log, what):
    counts = [int(match.group(1)) for match in map(pattern.match, lines) if match]
    if not counts:
        raise ReportError(f"{log}: no line with the {what}")
    return counts[-1]


def violations(drc_report, route_log, antenna_report):
    """DRC entries plus antenna pin violations after the last antenna check of the route log.

    The router's own last count must agree with the report, so that a stale or cut report
    is never read as clean. The antenna report must exist, since ORFS writes it (empty when
    clean) in the same step as the log's counts.
    """
    drc = drc_count(drc_report)
    lines = read_lines(route_log, "the detailed routing log")
    router = last_count(lines, ROUTER_COUNT, route_log, "router's violation count (DRT-0199)")
    if router != drc:
        raise ReportError(f"{drc_report} lists {drc} violations, the router's log says {router}")
    read_lines(antenna_report, "the antenna report")
    pins = last_count(lines, ANTENNA_PINS, route_log, "antenna pin count (ANT-0001)")
    nets = last_count(lines, ANTENNA_NETS, route_log, "antenna net count (ANT-0002)")
    if (pins == 0) != (nets == 0):
        raise ReportError(f"{route_log}: {nets} antenna nets but {pins} antenna pins")
    return {"drc_violations": drc, "antenna_violations": pins, "violations": drc + pins}
