"""Model parameters from block runs of the cells at one corner: python3 -m zaptrace.model_params --out FILE"""

import argparse
import json
import sys
from pathlib import Path

from .decks import ROOT, Cells, DeckError, run

DECKS = ROOT / "benches" / "model"

KEYS = ["corner", "vdda_v", "temp_c",
        "i_int_high_a", "i_int_low_a", "i_int_high_hold_a", "i_int_low_hold_a",
        "gbw_hz", "cint_f", "co1_f", "co2_f", "cs_fixed_f", "cs_hold_f",
        "vmid_v", "thr_rise_v", "thr_fall_v", "delay_rise_s", "delay_fall_s",
        "vco_v", "vdrv_v"]

FIGURES = {
    "iint": ["i_int_high_a", "i_int_low_a", "i_int_high_hold_a", "i_int_low_hold_a"],
    "co": ["co1_rise_c", "co1_fall_c", "co2_rise_c", "co2_fall_c", "bp1_low_v", "bp1_high_v",
           "bp1_end_v", "bp2_low_v", "bp2_high_v", "bp2_end_v"],
    "caps": ["c_vint_f", "c_s_total_f", "c_s_hold_total_f"],
    "gbw": ["gbw_hz"],
    "thresholds": ["vmid_v", "thr_rise_v", "thr_fall_v"],
    "drive": ["vdrv_v"],
    "hold": ["hold_open_delay_s", "hold_close_delay_s"],
    "delay": ["delay_rise_s", "delay_fall_s", "comp_delay_rise_s", "comp_delay_fall_s",
              "bridge_delay_rise_s", "bridge_delay_fall_s"],
}


class ParameterError(ValueError):
    pass


def co_parameters(figures):
    """Co1, Co2 and the bottom-plate swing from the charge of each edge into S.

    A rising edge pushes charge into S, which leaves through the sense source, so its charge
    reads negative and a falling edge's positive."""
    swings = {
        "co1": (figures["bp1_high_v"] - figures["bp1_low_v"],
                figures["bp1_high_v"] - figures["bp1_end_v"]),
        "co2": (figures["bp2_high_v"] - figures["bp2_low_v"],
                figures["bp2_high_v"] - figures["bp2_end_v"]),
    }
    result = {}
    for name, (rise, fall) in swings.items():
        charge_rise = -figures[f"{name}_rise_c"]
        charge_fall = figures[f"{name}_fall_c"]
        if min(charge_rise, charge_fall, rise, fall) <= 0:
            raise ParameterError(f"{name}: edge charges {charge_rise:.4g} and {charge_fall:.4g} C "
                                 f"for swings {rise:.4g} and {fall:.4g} V, expected all positive")
        result[f"{name}_f"] = (charge_rise / rise + charge_fall / fall) / 2
    result["vco_v"] = sum(sum(pair) for pair in swings.values()) / 4
    return result


def parameters(figures, corner, vdda, temp):
    """The model's JSON object from the figures of every deck, with plausibility checks that
    catch a swapped sign or a measure that went astray."""
    iint, co, caps = figures["iint"], figures["co"], figures["caps"]
    thresholds, delay = figures["thresholds"], figures["delay"]
    params = {"corner": corner, "vdda_v": vdda, "temp_c": temp}
    for name in FIGURES["iint"]:
        params[name] = iint[name]
    params["gbw_hz"] = figures["gbw"]["gbw_hz"]
    params["cint_f"] = caps["c_vint_f"]
    params.update(co_parameters(co))
    params["cs_fixed_f"] = caps["c_s_total_f"] - caps["c_vint_f"]
    params["cs_hold_f"] = caps["c_s_hold_total_f"] - caps["c_vint_f"]
    for name in FIGURES["thresholds"]:
        params[name] = thresholds[name]
    params["delay_rise_s"] = delay["delay_rise_s"]
    params["delay_fall_s"] = delay["delay_fall_s"]
    params["vdrv_v"] = figures["drive"]["vdrv_v"]
    check(params)
    return {key: params[key] for key in KEYS}


def check(params):
    positive = [key for key in KEYS if key not in ("corner", "temp_c")]
    bad = [key for key in positive if not params[key] > 0]
    if bad:
        raise ParameterError("not positive: " + ", ".join(f"{key} = {params[key]:.4g}"
                                                          for key in bad))
    if not params["thr_fall_v"] < params["vmid_v"] < params["thr_rise_v"]:
        raise ParameterError(f"thresholds {params['thr_fall_v']:.6g} and "
                             f"{params['thr_rise_v']:.6g} V do not straddle Vmid "
                             f"{params['vmid_v']:.6g} V")
    if not params["cs_hold_f"] < params["cs_fixed_f"]:
        raise ParameterError("capacitance on S grows when HOLD opens the S switch")
    for direction in ("high", "low"):
        ratio = params[f"i_int_{direction}_hold_a"] / params[f"i_int_{direction}_a"]
        if not 0.3 < ratio < 0.7:
            raise ParameterError(f"I_int {direction} with HOLD is {ratio:.3f} of I_int, "
                                 "expected about half")
    for key in ("vco_v", "vdrv_v"):
        if not 0.5 * params["vdda_v"] < params[key] <= 1.01 * params["vdda_v"]:
            raise ParameterError(f"{key} = {params[key]:.4g} V against VDDA {params['vdda_v']} V")


def extract(cells, workdir):
    """Run the decks in order; the delay deck ramps Vint at the slopes that I_int and Cint set."""
    figures = {}

    def block(name, params=None):
        figures[name] = run(cells.write(DECKS / f"{name}.sp", workdir, params), FIGURES[name])

    for name in ("iint", "co", "caps", "gbw", "drive", "hold"):
        block(name)
    cint = figures["caps"]["c_vint_f"]
    slope_up = figures["iint"]["i_int_low_a"] / cint
    slope_down = figures["iint"]["i_int_high_a"] / cint

    # A fifth of the operating slope. Its share of the comparator's delay that lands in the
    # thresholds is measured again on the operating slope in the delay run, so the model's Vint
    # reaches the drive edge at the right time either way.
    block("thresholds", {"slope": min(slope_up, slope_down) / 5})
    vmid = figures["thresholds"]["vmid_v"]
    block("delay", {"slope_up": slope_up, "slope_down": slope_down,
                    "thr_rise": figures["thresholds"]["thr_rise_v"] - vmid,
                    "thr_fall": figures["thresholds"]["thr_fall_v"] - vmid})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zaptrace.model_params",
                                     description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="params.json to write")
    parser.add_argument("--workdir", type=Path,
                        help="folder for the decks and logs (default: $SIGNOFF_DIR/blocks)")
    args = parser.parse_args(argv)
    try:
        cells = Cells()
        workdir = args.workdir or cells.run_dir / "blocks"
        figures = extract(cells, workdir)
        params = parameters(figures, cells.corner, cells.vdd, cells.temp)
    except (DeckError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # figures that the model does not take, printed for the record
    delay = figures["delay"]
    for direction in ("rise", "fall"):
        print(f"comparator_delay_{direction}_s = {delay[f'comp_delay_{direction}_s']:.6g}")
        print(f"bridge_delay_{direction}_s = {delay[f'bridge_delay_{direction}_s']:.6g}")
    for name in FIGURES["hold"]:
        print(f"{name} = {figures['hold'][name]:.6g}")
    for key in KEYS[1:]:
        print(f"{key} = {params[key]:.9g}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(params, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
