"""Datasheet figures: the row table from signoff's values.csv, and the plots.

python3 -m zaptrace.datasheet --values build/signoff/zaptrace/spec/values.csv \
    build/signoff/interference/spec/values.csv \
    --frame build/signoff/zaptrace/spec/frame/tt --records doc/records --run "..." --out doc
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .wrdata import WaveformError, read_wrdata

CORNERS = ("tt", "slow", "fast")

# where each row's figure comes from
SOURCES = {
    "model_period": "model against transistors",
    "model_lambda_stretch": "model",
    "logic_bench": "RTL around the model",
    "logic_reset": "RTL",
    "flow_violations": "routed sequencer",
    "flow_slack_slow": "routed sequencer",
    "flow_slack_fast": "routed sequencer",
}
TRANSISTORS = "transistors, zt_core extracted"


class DatasheetError(ValueError):
    pass


def read_rows(paths):
    """Every [[spec]] row of the configuration files, in their order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows.extend(config.get("spec", []))
    if not rows:
        raise DatasheetError("no [[spec]] rows in " + ", ".join(map(str, paths)))
    return rows


def read_values(path):
    """values.csv as {row: [(where, value, unit)]}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: header is not row,where,value,unit,...")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: line {number}: value {record['value']!r}") from None
                values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_run_figures(spec_dirs, figure, samples):
    """Figures that values.csv leaves out (a row with an errored run), from the runs' own logs.

    Returns [(where, value)] with where starting with the corner, as in values.csv.
    """
    bench, name = figure.split(".", 1)
    pattern = re.compile(rf"^{re.escape(name)} = ([-+0-9.eE]+|nan)\s*$", re.MULTILINE)
    found = []
    runs = sorted(run for spec_dir in spec_dirs for run in (spec_dir / bench).glob("*"))
    for run in runs:
        if not run.is_dir() or ("_sample_" in run.name) != samples:
            continue
        for log in ("post.log", "run.log"):
            path = run / log
            if path.exists():
                matches = pattern.findall(path.read_text(errors="replace"))
                if matches:
                    value = float(matches[-1])
                    if value == value:
                        found.append((run.name.replace("_", " "), value))
                    break
    return found


def worst(row, figures):
    """The figure nearest to failing the row's limit, or None."""
    if not figures:
        return None
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        centre = 0.5 * (low + high)
        return max(figures, key=lambda value: abs(value - centre))
    if high is not None:
        return max(figures)
    return min(figures)


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low == -high:
        return f"within +-{high:g} {unit}".strip()
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    return f"at least {low:g} {unit}".strip()


def row_table(rows, values, spec_dirs):
    """reST list-table lines: row, limit, worst at each corner, source."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", *[f"     - {corner}" for corner in CORNERS], "     - from"]
    for row in rows:
        name = row["name"]
        figures = values.get(name)
        if figures is None:
            figures = [(where, value, "") for where, value in read_run_figures(spec_dirs, row["figure"],
                                                                           "samples" in row)]
        cells = []
        for corner in CORNERS:
            at_corner = [value for where, value, _ in figures if where.split()[0] == corner]
            value = worst(row, at_corner)
            if value is not None:
                cells.append(f"{value:.4g}")
            elif corner in row.get("corners", ["tt"] if "samples" in row else CORNERS):
                cells.append("no value")
            else:
                cells.append("")
        title = name + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {title}", f"     - {limit_text(row)}", *[f"     - {cell}" for cell in cells],
                  f"     - {SOURCES.get(name, TRANSISTORS)}"]
    return lines


# plots

def plot_frame(frame_dir, out, pyplot):
    """Vint and OUT over the first whole frame of the frame bench at tt."""
    time, halves = read_wrdata(frame_dir / "halves.txt", vectors=7)
    out_time, out_values = read_wrdata(frame_dir / "out.txt", vectors=2)
    release = out_time[np.argmax(out_values[1] > 0.6)]
    start = release - 5e-6
    stop = min(time[-1], release + 300e-6)
    keep = (time >= start) & (time <= stop)
    out_keep = (out_time >= start) & (out_time <= stop)

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4))
    top.plot(time[keep] * 1e6, halves[1][keep], linewidth=0.8, label="Vint")
    top.plot(time[keep] * 1e6, halves[2][keep], linewidth=0.8, label="Vmid")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(out_time[out_keep] * 1e6, out_values[0][out_keep], linewidth=0.8, color="black")
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def row_figures(values, spec_dirs, row, samples=False):
    """[(corner, capacitance, value)] of a row swept over cx or c1, nominal runs only."""
    figures = values.get(row["name"])
    if figures is None:
        figures = [(where, value, "") for where, value in read_run_figures(spec_dirs, row["figure"], samples)]
    points = []
    for where, value, _ in figures:
        match = re.search(r"\b(?:cx|c1)[ =]([0-9.eE+-]+)", where)
        if match and "sample" not in where:
            points.append((where.split()[0], float(match.group(1)), value))
    return points


CORNER_STYLE = {"tt": ("tab:blue", "o"), "slow": ("tab:orange", "s"), "fast": ("tab:green", "^")}


def plot_records(records, rows, values, spec_dirs, out, pyplot):
    """Period, ratio error and lambda against capacitance: model curves, transistor points."""
    by_name = {row["name"]: row for row in rows}
    ratio_points = row_figures(values, spec_dirs, by_name["ratio_error"])
    lambda_points = row_figures(values, spec_dirs, by_name["nonlinearity"])

    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        color, _ = CORNER_STYLE[corner]
        cycle = read_records(records / f"model_cycle_{corner}.csv", ["cx_f", "cycle_x_s"])
        axis.loglog(cycle["cx_f"] * 1e12, cycle["cycle_x_s"] * 1e6, color=color, label=f"model, {corner}")
    axis.set_xlabel("Cx (pF)")
    axis.set_ylabel("sensor chopper cycle (us)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "period_cx.png", dpi=90)
    pyplot.close(figure)

    def curves_and_points(axis, model_curve, points, scale):
        for corner in CORNERS:
            color, marker = CORNER_STYLE[corner]
            x, y = model_curve(corner)
            axis.semilogx(x * 1e12, y, color=color, linewidth=0.8, label=f"model, {corner}")
            at_corner = sorted((c, v) for where, c, v in points if where == corner)
            if at_corner:
                c, v = zip(*at_corner)
                axis.semilogx(scale * np.array(c) * 1e12, v, marker, color=color,
                              label=f"transistors, {corner}")

    def model_error(corner):
        model = read_records(records / f"model_m_{corner}.csv", ["cx_f", "cp1_f", "m_error_ppm"])
        keep = model["cp1_f"] == 0
        return model["cx_f"][keep], np.abs(model["m_error_ppm"][keep]) * 1e-4

    def model_lambda(corner):
        model = read_records(records / f"model_lambda_{corner}.csv", ["pair_total_f", "lambda_ppm"])
        return model["pair_total_f"], model["lambda_ppm"]

    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    curves_and_points(axis, model_error, ratio_points, 1)
    axis.axhline(by_name["ratio_error"]["max"], color="black", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Cx (pF), Cref 15 pF")
    axis.set_ylabel("|M Cref/Cx - 1| (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "ratio_error.png", dpi=90)
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    curves_and_points(axis, model_lambda, lambda_points, 2)
    for bound in (by_name["nonlinearity"]["min"], by_name["nonlinearity"]["max"]):
        axis.axhline(bound, color="black", linewidth=0.6, linestyle="--")
    axis.set_xlabel("pair total c + c (pF)")
    axis.set_ylabel("lambda (ppm)")
    axis.set_yscale("symlog", linthresh=100)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "lambda.png", dpi=90)
    pyplot.close(figure)


def read_records(path, columns):
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {columns}")
    data = {column: [] for column in columns}
    for number, record in enumerate(reader, start=2):
        for column in columns:
            try:
                data[column].append(float(record[column]))
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: record {number}: {column} = {record[column]!r}") from None
    if not data[columns[0]]:
        raise DatasheetError(f"{path}: no records")
    return {column: np.array(series) for column, series in data.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zaptrace.datasheet")
    parser.add_argument("--values", type=Path, nargs="+", required=True,
                        help="signoff's spec/values.csv of each configuration")
    parser.add_argument("--config", type=Path, nargs="+",
                        default=[Path("signoff/zaptrace.limits.toml"), Path("signoff/zaptrace.toml"),
                                 Path("signoff/interference.toml")])
    parser.add_argument("--frame", type=Path, required=True, help="run folder of the frame bench at tt")
    parser.add_argument("--records", type=Path, default=Path("doc/records"), help="the model's records")
    parser.add_argument("--run", required=True, help="the run that made values.csv, for the table's heading")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot

        rows = read_rows(args.config)
        values = {}
        for path in args.values:
            values.update(read_values(path))
        spec_dirs = [path.parent for path in args.values]
        table = [f".. Generated by python3 -m zaptrace.datasheet from signoff's values.csv of {args.run}.",
                 "   Do not edit; rerun the generator.", "", *row_table(rows, values, spec_dirs), ""]
        (args.out / "datasheet_rows.rst").write_text("\n".join(table))
        args.out.joinpath("plots").mkdir(exist_ok=True)
        plot_frame(args.frame, args.out / "plots" / "frame_tt.png", pyplot)
        plot_records(args.records, rows, values, spec_dirs, args.out / "plots", pyplot)
    except (DatasheetError, WaveformError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
