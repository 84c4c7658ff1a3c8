"""Real-number model of the converter: python3 -m zaptrace.model {run,range}."""

import argparse
import json
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import periods

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("model/tb_converter.sv", "model/zt_analog.sv", "rtl/zt_sequencer.sv")

# keys of one block-run parameter set, all SI
PARAMETER_KEYS = (
    "corner", "vdda_v", "temp_c",
    "i_int_high_a", "i_int_low_a", "i_int_high_hold_a", "i_int_low_hold_a",
    "gbw_hz", "cint_f", "co1_f", "co2_f", "cs_fixed_f", "cs_hold_f",
    "vmid_v", "thr_rise_v", "thr_fall_v", "delay_rise_s", "delay_fall_s",
    "vco_v", "vdrv_v",
)
POSITIVE_KEYS = ("vdda_v", "i_int_high_a", "i_int_low_a", "i_int_high_hold_a",
                 "i_int_low_hold_a", "gbw_hz", "cint_f", "co1_f", "co2_f", "cs_fixed_f",
                 "cs_hold_f", "vco_v", "vdrv_v")

# the transistor benches' sensor set
BENCH_DEFAULTS = {"cx_f": 10e-12, "cref_f": 15e-12, "coff_f": 0.0, "cp1_f": 0.0, "cp2_f": 5e-12}

# The testbench releases RST_N at 10 us. The first frame after the release may be cut, so
# two more frames than asked for are simulated, and the testbench stops on the OUT rise that
# ends the last one.
RELEASE_S = 10e-6
SPARE_FRAMES = 2

# comparator edges per simulated frame, far above the 24 of a healthy one
EDGES_PER_FRAME_LIMIT = 200

# pairs c + c for lambda, totals in pF
PAIR_TOTALS_PF = (1, 2, 5, 10, 20, 50, 100, 150, 200, 300)
RECORD_CX_PF = (1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100, 150, 200, 300)
RECORD_CP1_PF = (0, 100)


class ModelError(Exception):
    pass


# parameters

def load_params(path):
    """One block-run parameter set from a JSON file. Every key must be there."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: a JSON object is expected")

    missing = [key for key in PARAMETER_KEYS if key not in data]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ModelError(f"{path}: corner must be a name")
    for key in PARAMETER_KEYS[1:]:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {key} is not a finite number: {value!r}")
    for key in POSITIVE_KEYS:
        if data[key] <= 0:
            raise ModelError(f"{path}: {key} must be positive, not {data[key]!r}")
    for key in ("delay_rise_s", "delay_fall_s"):
        if data[key] < 0:
            raise ModelError(f"{path}: {key} must not be negative, not {data[key]!r}")
    if data["thr_rise_v"] < data["thr_fall_v"]:
        raise ModelError(f"{path}: thr_rise_v is below thr_fall_v")
    return {key: data[key] for key in PARAMETER_KEYS}


def plusargs(params, bench):
    values = {key: params[key] for key in PARAMETER_KEYS[1:]}
    values.update(bench)
    return [f"+{key}={float(value):.17g}" for key, value in values.items()]


# simulation

def build(workdir):
    """Compile the testbench once into workdir with Icarus."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    image = workdir / "tb_converter.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


@dataclass(frozen=True)
class Edges:
    release: float
    out: np.ndarray
    out_level: np.ndarray
    cmp: np.ndarray
    cmp_level: np.ndarray


def read_edges(path):
    """Edges written by the testbench: "NAME time_ns level" a line, closed by END."""
    names = {"OUT": [], "CMP": []}
    release = None
    ended = False
    previous = -math.inf
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"{path}:{number}"
        if ended:
            raise ModelError(f"{where}: text after END")
        if len(fields) != 3:
            raise ModelError(f"{where}: unparsed line {line!r}")
        name, time_text, level_text = fields
        try:
            time = float(time_text) * 1e-9
            level = int(level_text)
        except ValueError:
            raise ModelError(f"{where}: unparsed line {line!r}") from None
        if not math.isfinite(time) or time < previous:
            raise ModelError(f"{where}: time {time_text} ns out of order")
        previous = time
        if name == "LIMIT":
            raise ModelError(f"{where}: the testbench stopped after {level} comparator edges")
        if name == "END":
            ended = True
        elif name == "RST_N":
            if release is not None or level != 1:
                raise ModelError(f"{where}: RST_N must rise once")
            release = time
        elif name in names and level in (0, 1):
            names[name].append((time, level))
        else:
            raise ModelError(f"{where}: unparsed line {line!r}")
    if not ended:
        raise ModelError(f"{path}: no END line, the record is cut short")
    if release is None:
        raise ModelError(f"{path}: RST_N never rises")
    out = np.array(names["OUT"], dtype=float).reshape(-1, 2)
    cmp = np.array(names["CMP"], dtype=float).reshape(-1, 2)
    return Edges(release, out[:, 0], out[:, 1], cmp[:, 0], cmp[:, 1])


def simulate(image, params, bench, frames, workdir, name="edges"):
    workdir = Path(workdir).resolve()
    record = workdir / f"{name}.txt"
    record.unlink(missing_ok=True)
    total = frames + SPARE_FRAMES
    command = ["vvp", "-n", str(image), f"+edges={record}", f"+out_rises={4 * total + 1}",
               f"+cmp_edges_limit={EDGES_PER_FRAME_LIMIT * total}",
               f"+release_s={RELEASE_S:.17g}"] + plusargs(params, bench)
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0:
        raise ModelError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return read_edges(record)


# figures

@dataclass(frozen=True)
class Figures:
    frame: periods.Frame
    frames: int
    cycles: tuple
    halves: np.ndarray
    high: np.ndarray


def measure(edges, frames):
    """The last whole frame from OUT, and each channel's chopper cycle from CMP.

    A channel opens on the rising CMP edge that OUT's rise shares, and must hold four periods
    (four rising CMP edges) before the next channel opens.
    """
    rises = edges.out[(edges.out_level == 1) & (edges.out >= edges.release)]
    decoded = periods.decode_frames(rises)
    if not decoded.frames:
        raise ModelError("no whole frame on OUT")
    if len(decoded.frames) < frames:
        raise ModelError(f"{len(decoded.frames)} whole frames on OUT, {frames} asked for")
    last = decoded.frames[-1]
    if decoded.bad and decoded.bad[-1].end > decoded.frames[-frames].start:
        span = decoded.bad[-1]
        raise ModelError(f"bad frame {span.start * 1e6:.3f} us to {span.end * 1e6:.3f} us: "
                         f"{span.reason}")

    cmp_rises = edges.cmp[edges.cmp_level == 1]
    bounds = (last.start, last.start + last.toff, last.start + last.toff + last.tref, last.end)
    opening = []
    for bound in bounds:
        index = int(np.argmin(np.abs(cmp_rises - bound)))
        if abs(cmp_rises[index] - bound) > 1e-15:
            raise ModelError(f"no rising CMP edge with OUT at {bound * 1e6:.6f} us")
        opening.append(index)
    if np.any(np.diff(opening) != 4):
        raise ModelError(f"the channels of the last frame hold {list(np.diff(opening))} periods, "
                         f"4 each expected")
    cycles = tuple(float(cmp_rises[b] - cmp_rises[a]) for a, b in zip(opening[:-1], opening[1:]))

    inside = (edges.cmp >= last.start) & (edges.cmp <= last.end)
    times = edges.cmp[inside]
    return Figures(last, len(decoded.frames), cycles, np.diff(times),
                   edges.cmp_level[inside][:-1] == 1)


def run_model(params, bench, frames, workdir, image=None, name="edges"):
    if image is None:
        image = build(workdir)
    return measure(simulate(image, params, bench, frames, workdir, name), frames)


def first_order_cycle(params, sensor_f):
    """A channel's chopper cycle from the charges alone, half by half.

    The halves use Co1, Co2, Co2, Co1, Co1, Co2, Co2, Co1 from the opening high half on; the
    sensor moves in the second, third, fifth and eighth, and the first and fourth are hidden.
    With equal currents this is 4 VDDA (Co1 + Co2 + C)/I_int + 2 VDDA Co1/I_int.
    """
    co1 = params["co1_f"] * params["vco_v"]
    co2 = params["co2_f"] * params["vco_v"]
    sensor = sensor_f * params["vdrv_v"]
    high = (co2 + sensor) + (co1 + sensor) + co2
    low = (co2 + sensor) + co2 + (co1 + sensor)
    return (co1 / params["i_int_high_hold_a"] + co1 / params["i_int_low_hold_a"]
            + high / params["i_int_high_a"] + low / params["i_int_low_a"])


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not len(values):
        raise ModelError("no value to pick the worst from")
    return max(values, key=abs)


def lambda_ppm(m0, m1, m2, m12):
    return 1e6 * (m12 + m0 - m1 - m2) / m12


# commands

def report(name, value):
    print(f"{name} = {value:.9g}")


def write_halves_csv(path, figures, command_line):
    with open(path, "w") as handle:
        handle.write(f"# {command_line}\n")
        handle.write("half,cmp,length_s\n")
        for number, (high, length) in enumerate(zip(figures.high, figures.halves), start=1):
            handle.write(f"{number},{int(high)},{length:.12e}\n")


def command_run(args):
    params = load_params(args.params)
    bench = {"cx_f": args.cx, "cref_f": args.cref, "coff_f": args.coff, "cp1_f": args.cp1,
             "cp2_f": args.cp2}
    figures = run_model(params, bench, args.frames, args.workdir)
    frame = figures.frame
    report("toff_s", frame.toff)
    report("tref_s", frame.tref)
    report("tx_s", frame.tx)
    report("m", frame.m)
    for name, cycle in zip(("off", "ref", "x"), figures.cycles):
        report(f"cycle_{name}_s", cycle)
    if args.csv:
        write_halves_csv(args.csv, figures, args.command_line)


def command_range(args):
    params = load_params(args.params)
    image = build(args.workdir)
    base = {"cref_f": args.cref, "coff_f": args.coff, "cp1_f": 0.0, "cp2_f": args.cp2}
    measured = {}

    def m_at(cx_pf, cp1_pf=0.0):
        key = (cx_pf, cp1_pf)
        if key not in measured:
            bench = dict(base, cx_f=cx_pf * 1e-12, cp1_f=cp1_pf * 1e-12)
            measured[key] = run_model(params, bench, args.frames, args.workdir, image,
                                      name=f"cx{cx_pf:g}p_cp1{cp1_pf:g}p")
        return measured[key]

    lambdas = []
    for total in PAIR_TOTALS_PF:
        c = total / 2
        value = lambda_ppm(m_at(0).frame.m, m_at(c).frame.m, m_at(c).frame.m, m_at(total).frame.m)
        lambdas.append(value)
        report(f"lambda_{total:g}pf_ppm", value)
    report("pairs", len(lambdas))
    report("lambda_ppm", worst(lambdas))

    if args.records:
        write_records(Path(args.records), params, args, m_at, lambdas)


def write_records(folder, params, args, m_at, lambdas):
    folder.mkdir(parents=True, exist_ok=True)
    corner = params["corner"]
    head = (f"# written by {args.origin or args.command_line}; real-number model, "
            f"corner {corner}, parameters from {args.params}\n")

    with open(folder / f"model_m_{corner}.csv", "w") as handle:
        handle.write(head)
        handle.write("cx_f,cp1_f,m,m_error_ppm\n")
        for cp1 in RECORD_CP1_PF:
            for cx in RECORD_CX_PF:
                m = m_at(cx, cp1).frame.m
                error = 1e6 * (m * (args.cref - args.coff) / (cx * 1e-12 - args.coff) - 1)
                handle.write(f"{cx * 1e-12:.4e},{cp1 * 1e-12:.4e},{m:.12f},{error:.4f}\n")

    with open(folder / f"model_lambda_{corner}.csv", "w") as handle:
        handle.write(head)
        handle.write("pair_total_f,lambda_ppm\n")
        for total, value in zip(PAIR_TOTALS_PF, lambdas):
            handle.write(f"{total * 1e-12:.4e},{value:.6f}\n")

    with open(folder / f"model_cycle_{corner}.csv", "w") as handle:
        handle.write(head)
        handle.write("cx_f,cycle_x_s,first_order_s,excess_s\n")
        for cx in RECORD_CX_PF:
            cycle = m_at(cx).cycles[2]
            law = first_order_cycle(params, cx * 1e-12)
            handle.write(f"{cx * 1e-12:.4e},{cycle:.12e},{law:.12e},{cycle - law:.6e}\n")


def farads(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"not a capacitance: {text!r}")
    return value


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError("at least 1")
    return value


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m zaptrace.model",
        description="The sequencer around the real-number model of the analog part, in Icarus. "
        "Figures are printed as 'name = value'; errors go to stderr with exit status 1.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser(
        "run", help="one converter run: last whole frame and chopper cycles",
        description="Prints toff_s, tref_s, tx_s and m of the last whole frame on OUT, and "
        "cycle_off_s, cycle_ref_s and cycle_x_s, each channel's four periods taken from CMP.")
    command.add_argument("--params", required=True, help="block-run parameters, JSON")
    command.add_argument("--cx", type=farads, required=True)
    command.add_argument("--cref", type=farads, required=True)
    command.add_argument("--coff", type=farads, required=True)
    command.add_argument("--cp1", type=farads, required=True)
    command.add_argument("--cp2", type=farads, required=True)
    command.add_argument("--frames", type=positive_int, required=True)
    command.add_argument("--workdir", required=True)
    command.add_argument("--csv", help="write the halves of the last frame here")
    command.set_defaults(run=command_run)

    command = commands.add_parser(
        "range", help="lambda over pairs c + c from 1 to 300 pF, and the full-range records",
        description="lambda = 1e6 (M12 + M0 - M1 - M2)/M12 for pairs of equal capacitors "
        f"totalling {', '.join(str(total) for total in PAIR_TOTALS_PF)} pF, each M the last "
        "whole frame of its own run. Prints lambda_<total>pf_ppm for each pair and lambda_ppm, "
        "the one of largest magnitude with its sign. --records DIR writes model_m_<corner>.csv "
        "(M against Cx with Cp1 0 and 100 pF), model_cycle_<corner>.csv (the sensor "
        "channel's chopper cycle against Cx) and model_lambda_<corner>.csv (lambda against "
        "the pair's total).")
    command.add_argument("--params", required=True, help="block-run parameters, JSON")
    command.add_argument("--workdir", required=True)
    command.add_argument("--cref", type=farads, default=BENCH_DEFAULTS["cref_f"])
    command.add_argument("--coff", type=farads, default=BENCH_DEFAULTS["coff_f"])
    command.add_argument("--cp2", type=farads, default=BENCH_DEFAULTS["cp2_f"])
    command.add_argument("--frames", type=positive_int, default=2)
    command.add_argument("--records", help="folder for the CSV records")
    command.add_argument("--origin", help="the command that the records' first line names "
                         "(default: this one)")
    command.set_defaults(run=command_range)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    args.command_line = " ".join(["python3 -m zaptrace.model"] + argv)
    try:
        args.run(args)
    except ModelError as error:
        print(f"zaptrace.model {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
