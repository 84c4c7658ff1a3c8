import math
from pathlib import Path

import numpy as np
import pytest

from zaptrace import model

CASES = Path(__file__).parent / "cases"
SENSORS = {"cx_f": 10e-12, "cref_f": 15e-12, "coff_f": 1e-12, "cp1_f": 0.0, "cp2_f": 5e-12}

# halves of a channel from its opening high half: Co capacitor, sensor moves, hidden
CHANNEL = (("co1_f", False, True), ("co2_f", True, False), ("co2_f", True, False),
           ("co1_f", False, True), ("co1_f", True, False), ("co2_f", False, False),
           ("co2_f", False, False), ("co1_f", True, False))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def run(image, tmp_path, case, **bench):
    params = model.load_params(CASES / case)
    return params, model.run_model(params, dict(SENSORS, **bench), 2, tmp_path, image)


def expected_halves(params, bench, lag):
    """The last frame's halves from the charges, with the integrator lag half by half.

    A half of ideal length T0 that starts with the charge A I_int still waiting on S lasts T
    with (A + tau)(1 - exp(-T/tau)) = T. What waits at its end, -tau + (A + tau) exp(-T/tau),
    carries into the next half with the other current and the other capacitance on S.
    """
    cs_connected = (params["cs_fixed_f"] + bench["coff_f"] + bench["cref_f"] + bench["cx_f"]
                    + bench["cp2_f"])
    halves = []
    carried = 0.0
    previous = None
    for frame in range(3):
        for sensor in ("coff_f", "cref_f", "cx_f"):
            for number, (co, moves, hidden) in enumerate(CHANNEL):
                high = number % 2 == 0
                current = params[("i_int_high" if high else "i_int_low")
                                 + ("_hold_a" if hidden else "_a")]
                cs = params["cs_hold_f"] if hidden else cs_connected
                charge = params[co] * params["vco_v"] + (bench[sensor] * params["vdrv_v"]
                                                         if moves else 0.0)
                if previous is not None:
                    waiting, last_current, last_cs = previous
                    carried = (-waiting * last_current / current
                               * (params["cint_f"] + cs) / (params["cint_f"] + last_cs))
                start = charge / current + carried
                if lag:
                    tau = (params["cint_f"] + cs) / (2 * math.pi * params["gbw_hz"]
                                                     * params["cint_f"])
                    length = start + tau
                    for _ in range(100):
                        step = ((length - (start + tau) * (1 - math.exp(-length / tau)))
                                / (1 - (start + tau) / tau * math.exp(-length / tau)))
                        length -= step
                    waiting = -tau + (start + tau) * math.exp(-length / tau)
                else:
                    length, waiting = start, 0.0
                previous = (waiting, current, cs)
                halves.append(length)
    return np.array(halves[-24:])


# known answers

def test_chopper_cycle_first_order(image, tmp_path):
    params, figures = run(image, tmp_path, "model_ideal.json")
    vdda, current, co = 3.3, 2e-6, 3e-12
    for sensor, cycle in zip((1e-12, 15e-12, 10e-12), figures.cycles):
        law = 4 * vdda * (2 * co + sensor) / current + 2 * vdda * co / current
        assert cycle == pytest.approx(law, rel=1e-6)
    frame = figures.frame
    assert (frame.toff, frame.tref, frame.tx) == pytest.approx(figures.cycles, rel=1e-12)


def test_halves_follow_each_current_and_charge(image, tmp_path):
    # Unequal currents, Co and swings, so that a swapped direction, a swapped Co or a
    # missed hidden half each move some half by far more than the tolerance.
    params, figures = run(image, tmp_path, "model_unequal.json")
    expected = expected_halves(params, SENSORS, lag=False)
    assert list(figures.high) == [True, False] * 12
    assert figures.halves == pytest.approx(expected, rel=1e-6)
    for sensor, cycle in zip(("coff_f", "cref_f", "cx_f"), figures.cycles):
        assert cycle == pytest.approx(model.first_order_cycle(params, SENSORS[sensor]), rel=1e-6)


def test_lagged_halves_closed_form(image, tmp_path):
    params, figures = run(image, tmp_path, "model_lagged.json")
    expected = expected_halves(params, SENSORS, lag=True)
    assert figures.halves == pytest.approx(expected, rel=1e-9)
    # the lag must show: about 2 tau in every half, 0.4 us here
    ideal = expected_halves(params, SENSORS, lag=False)
    assert np.all(figures.halves - ideal > 0.15e-6)


def test_m_ideal(image, tmp_path):
    for cx in (2e-12, 100e-12):
        _, figures = run(image, tmp_path, "model_ideal.json", cx_f=cx)
        assert figures.frame.m == pytest.approx((cx - 1e-12) / (15e-12 - 1e-12), rel=1e-8)


def test_m_with_lag_hysteresis_and_delay(image, tmp_path):
    params = dict(model.load_params(CASES / "model_lagged.json"), thr_rise_v=1.67,
                  thr_fall_v=1.63, delay_rise_s=40e-9, delay_fall_s=60e-9)
    figures = model.run_model(params, SENSORS, 2, tmp_path, image)
    assert figures.frame.m == pytest.approx(9 / 14, rel=1e-8)


def test_first_order_cycle_equal_currents():
    params = model.load_params(CASES / "model_ideal.json")
    assert model.first_order_cycle(params, 10e-12) == pytest.approx(
        4 * 3.3 * 16e-12 / 2e-6 + 2 * 3.3 * 3e-12 / 2e-6, rel=1e-12)


# picking the worst

@pytest.mark.parametrize("values, worst", [((5.0, -7.0), -7.0), ((-7.0, 5.0), -7.0),
                                           ((7.0, -5.0), 7.0), ((-5.0, 7.0), 7.0)])
def test_worst_keeps_sign(values, worst):
    assert model.worst(values) == worst


def test_lambda_sign():
    assert model.lambda_ppm(0.0, 1.0, 1.0, 2.001) == pytest.approx(1e6 * 0.001 / 2.001)
    assert model.lambda_ppm(0.0, 1.0, 1.0, 1.999) < 0


# inputs that must be refused

@pytest.mark.parametrize("case", ["model_missing_key.json", "model_garbled.json",
                                  "no_such_file.json"])
def test_bad_params_refused(case):
    with pytest.raises(model.ModelError):
        model.load_params(CASES / case)


def test_bad_value_refused(tmp_path):
    text = (CASES / "model_ideal.json").read_text().replace('"gbw_hz": 1e15', '"gbw_hz": "fast"')
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(model.ModelError, match="gbw_hz"):
        model.load_params(path)


@pytest.mark.parametrize("case", ["model_edges_truncated.txt", "model_edges_bad_line.txt"])
def test_bad_edges_refused(case):
    with pytest.raises(model.ModelError):
        model.read_edges(CASES / case)


def test_cli_fails_on_missing_key(tmp_path, capsys):
    status = model.main(["run", "--params", str(CASES / "model_missing_key.json"), "--cx", "10e-12",
                         "--cref", "15e-12", "--coff", "0", "--cp1", "0", "--cp2", "5e-12",
                         "--frames", "1", "--workdir", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert "gbw_hz" in captured.err
    assert captured.out == ""


def test_cli_run_prints_figures(tmp_path, capsys):
    status = model.main(["run", "--params", str(CASES / "model_ideal.json"), "--cx", "10e-12",
                         "--cref", "15e-12", "--coff", "0", "--cp1", "0", "--cp2", "5e-12",
                         "--frames", "1", "--workdir", str(tmp_path)])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"toff_s", "tref_s", "tx_s", "m", "cycle_off_s", "cycle_ref_s",
                            "cycle_x_s"}
    assert float(figures["m"]) == pytest.approx(2 / 3, rel=1e-8)
    assert float(figures["cycle_x_s"]) == pytest.approx(4 * 3.3 * 16e-12 / 2e-6
                                                        + 2 * 3.3 * 3e-12 / 2e-6, rel=1e-6)
