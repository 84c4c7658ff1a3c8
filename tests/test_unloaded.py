import subprocess
import sys
from pathlib import Path

import pytest

from zaptrace.unloaded import NetlistError, unloaded

ROOT = Path(__file__).parent.parent

LOADED = """* block: two devices and their wire loads
.subckt block a b vss
xm a b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xr a b vss rppd w=0.5u l=2u b=0

* estimated wire loads
xwa a vss cparasitic c=10f
xwb b vss cparasitic c=2f
.ends block
"""


def test_loads_and_heading_go_devices_stay():
    text, dropped = unloaded(LOADED)
    assert dropped == 2
    assert "cparasitic" not in text and "estimated wire loads" not in text
    assert "xm a b vss vss sg13_hv_nmos" in text and "xr a b vss rppd" in text
    assert text.rstrip().endswith("xr a b vss rppd w=0.5u l=2u b=0\n.ends block")


def test_selector_file_loses_exactly_its_three_loads():
    source = (ROOT / "cells" / "zt_selector.spice").read_text()
    text, dropped = unloaded(source)
    assert dropped == source.count("cparasitic") == 3
    assert [line for line in text.split("\n") if line.startswith("x")] == \
        [line for line in source.split("\n") if line.startswith("x") and "cparasitic" not in line]


def test_refuses_a_file_with_no_subcircuit():
    with pytest.raises(NetlistError, match="no .subckt"):
        unloaded("* nothing here\nr1 a b 1k\n")


def test_refuses_a_load_continued_on_the_next_line():
    with pytest.raises(NetlistError, match="continues"):
        unloaded(".subckt block a vss\nxwa a vss cparasitic\n+ c=10f\n.ends block\n")


def test_refuses_a_load_it_cannot_read():
    with pytest.raises(NetlistError, match="not a plain"):
        unloaded(".subckt block a vss\nxwa a vss mid cparasitic c=10f\n.ends block\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zaptrace.unloaded", "--out", str(tmp_path),
                             str(tmp_path / "absent.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "does not exist" in result.stderr
