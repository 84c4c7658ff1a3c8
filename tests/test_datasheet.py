import pytest

from zaptrace.datasheet import DatasheetError, limit_text, read_values, worst

RATIO = {"name": "ratio_error", "max": 0.5, "unit": "%"}
MARGIN = {"name": "ota_phase_margin", "min": 45, "unit": "deg"}
LAMBDA = {"name": "nonlinearity", "min": -200, "max": 200, "unit": "ppm"}


@pytest.mark.parametrize("figures", [[0.1, 0.4], [0.4, 0.1]])
def test_worst_of_a_maximum_in_both_orders(figures):
    assert worst(RATIO, figures) == 0.4


@pytest.mark.parametrize("figures", [[61.5, 58.9], [58.9, 61.5]])
def test_worst_of_a_minimum_in_both_orders(figures):
    assert worst(MARGIN, figures) == 58.9


@pytest.mark.parametrize("figures", [[2913.0, -6269.0], [-6269.0, 2913.0]])
def test_worst_of_a_band_keeps_its_sign(figures):
    assert worst(LAMBDA, figures) == -6269.0


def test_limit_text():
    assert limit_text(RATIO) == "at most 0.5 %"
    assert limit_text(MARGIN) == "at least 45 deg"
    assert limit_text(LAMBDA) == "within +-200 ppm"


def test_values_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\njitter,tt,thirty,ppm,schematic\n")
    with pytest.raises(DatasheetError, match="line 2"):
        read_values(path)


def test_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")
