import sys
from pathlib import Path

import pytest

from zaptrace import decks, model_params
from zaptrace.decks import Cells, DeckError
from zaptrace.model_bench import first_cycle
from zaptrace.model_params import ParameterError
from zaptrace.wrdata import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402

US = 1e-6

# figures as the decks print them at tt, rounded
FIGURES = {
    "iint": {"i_int_high_a": 2.2e-6, "i_int_low_a": 2.3e-6,
             "i_int_high_hold_a": 1.1e-6, "i_int_low_hold_a": 1.08e-6},
    "co": {"co1_rise_c": -9.9e-12, "co1_fall_c": 9.9e-12, "co2_rise_c": -9.0e-12,
           "co2_fall_c": 9.0e-12, "bp1_low_v": 0.0, "bp1_high_v": 3.3, "bp1_end_v": 0.0,
           "bp2_low_v": 0.0, "bp2_high_v": 3.0, "bp2_end_v": 0.0},
    "caps": {"c_vint_f": 18e-12, "c_s_total_f": 25.5e-12, "c_s_hold_total_f": 25e-12},
    "gbw": {"gbw_hz": 12e6},
    "thresholds": {"vmid_v": 1.65, "thr_rise_v": 1.665, "thr_fall_v": 1.635},
    "drive": {"vdrv_v": 3.3},
    "delay": {"delay_rise_s": 38e-9, "delay_fall_s": 34e-9},
}


def figures(**changes):
    result = {deck: dict(values) for deck, values in FIGURES.items()}
    for key, value in changes.items():
        deck, name = key.split("__")
        result[deck][name] = value
    return result


def test_parameters_known_answer():
    params = model_params.parameters(figures(), "tt", 3.3, 27.0)
    assert list(params) == model_params.KEYS
    assert params["co1_f"] == pytest.approx(3.0e-12, rel=1e-12)
    assert params["co2_f"] == pytest.approx(3.0e-12, rel=1e-12)
    assert params["vco_v"] == pytest.approx(3.15, rel=1e-12)
    assert params["cint_f"] == 18e-12
    assert params["cs_fixed_f"] == pytest.approx(7.5e-12, rel=1e-9)
    assert params["cs_hold_f"] == pytest.approx(7.0e-12, rel=1e-9)
    assert params["i_int_high_a"] == 2.2e-6 and params["i_int_low_a"] == 2.3e-6
    assert params["thr_rise_v"] == 1.665 and params["thr_fall_v"] == 1.635


@pytest.mark.parametrize("change, message", [
    ({"co__co1_rise_c": 9.9e-12}, "co1"),
    ({"iint__i_int_low_a": -2.3e-6}, "i_int_low_a"),
    ({"thresholds__thr_rise_v": 1.635, "thresholds__thr_fall_v": 1.665}, "straddle"),
    ({"caps__c_s_hold_total_f": 26e-12}, "HOLD"),
    ({"iint__i_int_high_hold_a": 2.2e-6}, "about half"),
    ({"drive__vdrv_v": 1.2}, "vdrv_v"),
])
def test_parameters_refuse_swapped_or_stray(change, message):
    with pytest.raises(ParameterError, match=message):
        model_params.parameters(figures(**change), "tt", 3.3, 27.0)


LOG = """Note: Starting dynamic gmin stepping
Circuit: * model iint
i_int_high_a = 2.18157E-06
i_int_low_a = 2.30803E-06
Note: Simulation executed from .control section
"""


def test_log_figures():
    found = decks.parse(LOG, ["i_int_high_a", "i_int_low_a"])
    assert found == {"i_int_high_a": 2.18157e-6, "i_int_low_a": 2.30803e-6}


@pytest.mark.parametrize("garbled, message", [
    (LOG.replace("i_int_low_a = 2.30803E-06\n", ""), "no figure for i_int_low_a"),
    (LOG.replace("2.30803E-06", "nan"), "nan"),
    (LOG.replace("2.30803E-06", "2.3O803E-06"), "not a number"),
    (LOG + "Error: measure  t_fall  when(WHEN) : out of interval\n", "out of interval"),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.3e-05\n", "Timestep too small"),
    (LOG.replace("i_int_low_a = 2.30803E-06", "i_int_low_a = "), "no figure"),
])
def test_log_refused(garbled, message):
    with pytest.raises(DeckError, match=message):
        decks.parse(garbled, ["i_int_high_a", "i_int_low_a"])


def test_first_cycle_known_answer():
    time, values = read_wrdata(CASES / "model_cycle.dat", vectors=2)
    first, second, cycle = first_cycle(time, values[0], values[1], cases.VDDD)
    assert first == pytest.approx(cases.MODEL_HALVES[0] * US, abs=1e-12)
    assert second == pytest.approx(cases.MODEL_HALVES[1] * US, abs=1e-12)
    assert cycle == pytest.approx(sum(cases.MODEL_HALVES) * US, abs=1e-12)


def test_first_cycle_measures_hidden_halves_at_full_current():
    time, values = read_wrdata(CASES / "model_cycle_full_hold.dat", vectors=2)
    first, second, cycle = first_cycle(time, values[0], values[1], cases.VDDD)
    assert first == pytest.approx(cases.MODEL_HALVES_FULL_HOLD[0] * US, abs=1e-12)
    assert cycle == pytest.approx(sum(cases.MODEL_HALVES_FULL_HOLD) * US, abs=1e-12)


def test_first_cycle_refuses_cut_run():
    time, values = read_wrdata(CASES / "model_cycle_short.dat", vectors=2)
    with pytest.raises(WaveformError, match="2 rising edges"):
        first_cycle(time, values[0], values[1], cases.VDDD)


def test_first_cycle_refuses_intervals_of_two_channels():
    time, values = read_wrdata(CASES / "frames_basic.dat", vectors=2)
    with pytest.raises(WaveformError, match="not the two halves"):
        first_cycle(time, values[0], values[1], cases.VDDD)


def environment(tmp_path):
    folder = CASES / "model_deck"
    return {"SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "3.6", "SIGNOFF_VDDD": "1.32", "SIGNOFF_CORNER": "fast",
            "SIGNOFF_TEMP": "125"}


def test_deck_takes_cells_and_corner(tmp_path):
    cells = Cells(environment(tmp_path))
    text = cells.write(CASES / "model_deck" / "deck.sp", tmp_path, {"coff": 1e-11}).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* model deck test")
    assert lines[1] == f".include {CASES / 'model_deck' / 'header.spice'}"
    assert lines[2] == f".include {CASES / 'model_deck' / 'cells.spice'}"
    assert not any(line.startswith(".lib") for line in lines)
    assert ".subckt zt_bias" not in text
    assert ".subckt zaptrace_cap" in text
    assert f'simulation="{decks.ROOT}/build/cosim/zt_sequencer.so"' in text
    assert lines[-4:] == [".param vdd=3.6", ".param vddd=1.32", ".param coff=1e-11", ".end"]


def test_deck_needs_signoff(tmp_path):
    missing = environment(tmp_path)
    del missing["SIGNOFF_NETLIST"]
    with pytest.raises(DeckError, match="SIGNOFF_NETLIST"):
        Cells(missing)
