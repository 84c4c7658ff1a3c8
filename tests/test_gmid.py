import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zaptrace import gmid

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    for corner in ("tt", "ss", "ff"):
        gmid.build(folder, corner)
    return folder


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_files_and_columns(built):
    for device in gmid.DEVICES:
        for corner in ("tt", "ss", "ff"):
            table = rows(built / corner / f"{device}.csv")
            assert set(gmid.COLUMNS[:8]) <= set(table[0])
            points = round((gmid.vgs_top(corner) - 0.2) / 0.01) + 1
            assert len(table) == points * len(gmid.VDS) * len(gmid.LENGTHS)
            assert {float(row["l"]) for row in table} == set(gmid.LENGTHS)
            assert {float(row["vds"]) for row in table} == {0.3, 1.65}
    assert sorted(path.name for path in built.iterdir()) == ["ff", "ss", "tt"]


def test_nmos_operating_point(built):
    # PSP at W 10 um, L 1 um, Vgs 1 V, Vds 1.65 V, typical: 77.29 uA, gm 404.5 uS
    table = rows(built / "tt" / "sg13_hv_nmos.csv")
    row = next(r for r in table if float(r["l"]) == 1e-6 and float(r["vds"]) == 1.65
               and float(r["vgs"]) == 1.0)
    assert float(row["id_per_w"]) == pytest.approx(7.729, rel=1e-3)
    assert float(row["gm_id"]) == pytest.approx(404.53e-6 / 77.293e-6, rel=1e-3)
    assert float(row["cgg_per_w"]) * 10e-6 == pytest.approx(36.2e-15, rel=0.02)
    assert float(row["ft"]) == pytest.approx(
        float(row["gm_id"]) * float(row["id_per_w"]) / (2 * math.pi * float(row["cgg_per_w"])),
        rel=1e-6)


def test_physical_trends(built):
    for device in gmid.DEVICES:
        typical = gmid.load(device, "tt", built)
        short, long = typical.at(0.45e-6, 10), typical.at(4e-6, 10)
        assert short["id_per_w"] > 4 * long["id_per_w"]
        assert short["gm_gds"] < long["gm_gds"]
        assert short["ft"] > 10 * long["ft"]
        assert typical.at(1e-6, 5)["id_per_w"] > typical.at(1e-6, 15)["id_per_w"]

        # Vds 0.3 V leaves less gain than 1.65 V
        assert typical.at(1e-6, 10, vds=0.3)["gm_gds"] < typical.at(1e-6, 10)["gm_gds"]

        # weak inversion reaches further when cold
        cold, hot = gmid.load(device, "ss", built), gmid.load(device, "ff", built)
        assert cold.curve(2e-6, 1.65)["gm_id"].max() > hot.curve(2e-6, 1.65)["gm_id"].max()
    nmos = gmid.load("sg13_hv_nmos", "tt", built).at(2e-6, 10)
    pmos = gmid.load("sg13_hv_pmos", "tt", built).at(2e-6, 10)
    assert nmos["id_per_w"] > 2 * pmos["id_per_w"]


def test_corner_folder_given_in_full(built, tmp_path):
    assert gmid.load("sg13_hv_nmos", "ss", built / "ss").path == built / "ss" / "sg13_hv_nmos.csv"
    silent = fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(gmid.GmIdError, match="printed nothing"):
        gmid.build(tmp_path / "tables" / "tt", "tt", ngspice=silent)
    assert not (tmp_path / "tables" / "tt" / "tt").exists()


def test_lookup_round_trip(built):
    table = gmid.load("sg13_hv_nmos", "tt", built)
    result = table.at(2e-6, 12)
    assert result["interpolated"] is False
    curve = table.curve(2e-6, 1.65)
    assert np.interp(result["vgs"], curve["vgs"][::-1], curve["gm_id"][::-1]) == pytest.approx(12, rel=1e-3)
    width = table.width(2e-6, 12, 2e-6)
    assert width * result["id_per_w"] == pytest.approx(2e-6)


def test_interpolated_length_between_neighbours(built):
    table = gmid.load("sg13_hv_pmos", "tt", built)
    middle = table.at(1.5e-6, 10)
    assert middle["interpolated"] is True
    below, above = table.at(1e-6, 10), table.at(2e-6, 10)
    for name in ("id_per_w", "vgs", "gm_gds", "cgg_per_w", "ft"):
        assert min(below[name], above[name]) <= middle[name] <= max(below[name], above[name])


def test_lookup_limits(built):
    table = gmid.load("sg13_hv_nmos", "tt", built)
    with pytest.raises(ValueError, match="metres"):
        table.at(2, 10)
    with pytest.raises(ValueError, match="outside"):
        table.at(8e-6, 10)
    with pytest.raises(ValueError, match="outside"):
        table.at(2e-6, 80)
    with pytest.raises(ValueError, match="vds"):
        table.at(2e-6, 10, vds=1.0)
    with pytest.raises(gmid.GmIdError, match="not found"):
        gmid.load("sg13_hv_nmos", "ss", built / "none")


def synthetic(folder):
    """A table with id_per_w = k (1 um/L) exp(-vgs) and gm/ID = 20 - 5 vgs."""
    path = folder / "tt" / "fake.csv"
    path.parent.mkdir()
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(gmid.COLUMNS[:8])
        for length in (1e-6, 2e-6):
            for vgs in np.arange(0.2, 3.31, 0.01):
                writer.writerow([length, 1.65, round(vgs, 3), 1e-6 / length * math.exp(vgs),
                                 20 - 5 * vgs, 100 * length / 1e-6, 1e-9 * length / 1e-6,
                                 1e9 * 1e-6 / length])
    return gmid.load("fake", "tt", folder)


def test_synthetic_lookup(tmp_path):
    table = synthetic(tmp_path)
    exact = table.at(1e-6, 10)
    assert exact["vgs"] == pytest.approx(2.0)
    assert exact["id_per_w"] == pytest.approx(math.exp(2.0), rel=1e-3)
    assert exact["gm_gds"] == pytest.approx(100)

    # log-log in L is exact for powers of L
    between = table.at(math.sqrt(2) * 1e-6, 10)
    assert between["id_per_w"] == pytest.approx(math.exp(2.0) / math.sqrt(2), rel=1e-3)
    assert between["gm_gds"] == pytest.approx(100 * math.sqrt(2))
    assert between["ft"] == pytest.approx(1e9 / math.sqrt(2))
    assert table.width(1e-6, 10, 1e-6) == pytest.approx(1e-6 / math.exp(2.0), rel=1e-3)


def fake_ngspice(folder, body):
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("body,message", [
    ("exit 0", "printed nothing"),
    ("echo 'Circuit: sweep'", "no sweep data"),
    ("echo starting; exit 3", "exit status 3"),
    ("echo 'Error: no such vector @n.xm1.nsg13_hv_nmos[gm]'", "no such vector"),
    ("echo done; printf ' v-sweep v(g)\\n 0.2 0.2\\n' > sweep.dat", "unexpected columns"),
])
def test_build_fails_clearly(tmp_path, body, message):
    with pytest.raises(gmid.GmIdError, match=message):
        gmid.build(tmp_path / "out", "tt", ngspice=fake_ngspice(tmp_path, body))


def test_build_without_ngspice(tmp_path):
    with pytest.raises(gmid.GmIdError, match="not found"):
        gmid.build(tmp_path, "tt", ngspice=str(tmp_path / "missing"))


def test_build_command_line(tmp_path):
    silent = fake_ngspice(tmp_path, "exit 0")
    result = subprocess.run([sys.executable, "-m", "zaptrace.gmid", "build", "--out",
                             tmp_path / "out", "--ngspice", silent],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "printed nothing" in result.stderr
