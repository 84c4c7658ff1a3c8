"""Command line: python3 -m zaptrace {frames,ratio,lambda,cable,halves} FILE ..."""

import argparse
import re
import sys

from . import periods
from .wrdata import WaveformError, read_wrdata

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}

OUT_COLUMNS = """\
FILE is written by ngspice's wrdata: no header, and for every saved vector a
pair of columns "time value". OUT must be the first vector (columns 1 and 2);
further vectors are ignored. Times and capacitances take SPICE suffixes
(10p, 150u)."""

HALVES_COLUMNS = """\
FILE is written by ngspice's wrdata with the vectors cmp, vint and vmid in this
order (columns: time cmp time vint time vmid); further vectors are ignored."""


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?"
                         r"[a-zA-Z]*\s*", text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bound_list(text):
    return [spice_number(part) for part in text.split(",")]


def report(name, value):
    if isinstance(value, (int,)) and not isinstance(value, bool):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.9g}")


def out_frames(args):
    time, values = read_wrdata(args.file, vectors=1)
    edges = periods.rising_edges(time, values[0], args.vddd)
    if args.after is not None:
        edges = edges[edges >= args.after]
    return periods.decode_frames(edges)


def last_frame(decoded, file):
    frame = decoded.last()
    if frame is None:
        raise WaveformError(f"{file}: no complete frame "
                            f"({decoded.bad_count} bad, see --help for the pattern)")
    return frame


def command_frames(args):
    decoded = out_frames(args)
    expected = periods.expected_m(args.cx, args.cref, args.coff)
    good = [frame for frame in decoded.frames
            if periods.within(frame.m, expected, args.tol_pct)]
    report("frames", len(good))
    frame = decoded.last()
    if frame is not None:
        report("m", frame.m)
        report("toff_us", frame.toff * 1e6)
        report("tref_us", frame.tref * 1e6)
        report("tx_us", frame.tx * 1e6)
    else:
        print(f"{args.file}: no complete frame", file=sys.stderr)
    report("bad_frames", decoded.bad_count)
    report("outside_tol", len(decoded.frames) - len(good))
    for span in decoded.bad:
        print(f"bad frame {span.start * 1e6:.3f} us to {span.end * 1e6:.3f} us: {span.reason}",
              file=sys.stderr)


def command_ratio(args):
    frame = last_frame(out_frames(args), args.file)
    report("m", frame.m)
    report("err_pct", 100 * abs(frame.m * args.cref / args.cx - 1))


def command_lambda(args):
    if len(args.bounds) not in (2, 3):
        raise WaveformError("--bounds takes two or three times")
    frames = periods.segment_frames(out_frames(args), args.bounds)
    names = ["m0", "m1", "m12"] if len(frames) == 3 else ["m0", "m1", "m2", "m12"]
    for name, frame in zip(names, frames):
        report(name, frame.m)
    report("lambda_ppm", periods.lambda_ppm([frame.m for frame in frames]))


def command_cable(args):
    if len(args.bounds) != 1:
        raise WaveformError("--bounds takes one time")
    first, second = periods.segment_frames(out_frames(args), args.bounds)
    report("m_a", first.m)
    report("m_b", second.m)
    report("shift_pct", 100 * abs(second.m / first.m - 1))


def command_halves(args):
    time, values = read_wrdata(args.file, vectors=3)
    result = periods.analyse_halves(time, *values[:3], vdda=args.vdda, after=args.after,
                                    hysteresis=args.hysteresis_mv * 1e-3)
    report("vint_max", result.vint_max)
    report("vint_min", result.vint_min)
    report("halves", result.halves)
    report("shortest_half_us", result.shortest_half * 1e6)
    report("edges_max", result.edges_max)
    report("edges_min", result.edges_min)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m zaptrace",
        description="Periods, M and lambda from ngspice waveforms. Every figure is "
        "printed as 'name = value' on stdout; errors go to stderr with exit status 1.",
        epilog=OUT_COLUMNS, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = top.add_subparsers(dest="command", required=True)

    def out_command(name, help_text, details):
        command = commands.add_parser(
            name, help=help_text, description=help_text + "\n\n" + details,
            epilog=OUT_COLUMNS, formatter_class=argparse.RawDescriptionHelpFormatter)
        command.add_argument("file")
        command.add_argument("--vddd", type=spice_number, default=1.2,
                             help="OUT logic level, threshold at half (default 1.2)")
        command.add_argument("--after", type=spice_number,
                             help="ignore OUT edges before this time")
        return command

    frame_text = ("A frame is four rising-to-rising intervals of OUT: Toff/2, Toff/2, Tref, "
                  "Tx.\nThe two short ones mark its start; M = (Tx - Toff)/(Tref - Toff).")

    command = out_command("frames", "count frames whose M fits (Cx - Coff)/(Cref - Coff)",
                          frame_text + "\nPrints frames, m, toff_us, tref_us, tx_us "
                          "(last complete frame), bad_frames, outside_tol.\nbad_frames "
                          "counts frames that break the pattern, outside_tol those that fit "
                          "it but miss the tolerance.")
    command.add_argument("--cx", type=spice_number, required=True)
    command.add_argument("--cref", type=spice_number, required=True)
    command.add_argument("--coff", type=spice_number, default=0.0)
    command.add_argument("--tol-pct", type=float, default=2.0,
                         help="relative tolerance on M (absolute when Cx = Coff)")
    command.set_defaults(run=command_frames)

    command = out_command("ratio", "M and its error against Cx/Cref, last complete frame",
                          frame_text + "\nPrints m and err_pct = 100 |M Cref/Cx - 1|.")
    command.add_argument("--cx", type=spice_number, required=True)
    command.add_argument("--cref", type=spice_number, required=True)
    command.set_defaults(run=command_ratio)

    command = out_command(
        "lambda", "nonlinearity from segments at Cx = 0, c1, (c2,) c1 + c2",
        frame_text + "\nSegment i ends at bound i and the last at the end of the file; "
        "the last\ncomplete frame of each is used. Two bounds: m0, m1, m12 and lambda_ppm = "
        "1e6 (M12 + M0 - 2 M1)/M12.\nThree bounds: m0, m1, m2, m12 and lambda_ppm = "
        "1e6 (M12 + M0 - M1 - M2)/M12.")
    command.add_argument("--bounds", type=bound_list, required=True, help="T1,T2[,T3]")
    command.set_defaults(run=command_lambda)

    command = out_command(
        "cable", "shift of M between two segments (without and with cable)",
        frame_text + "\nPrints m_a, m_b (last complete frame before and after the bound) "
        "and\nshift_pct = 100 |M_b/M_a - 1|.")
    command.add_argument("--bounds", type=bound_list, required=True, help="T1")
    command.set_defaults(run=command_cable)

    command = commands.add_parser(
        "halves", help="Vint extremes and Vint crossings of Vmid per comparator half",
        description="A half runs from one CMP edge (either direction, threshold VDDA/2) to "
        "the next.\nedges_max and edges_min are the largest and smallest counts of Vint "
        "crossing Vmid\ninside one half, the crossing that ends it included; one is healthy.",
        epilog=HALVES_COLUMNS, formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("file")
    command.add_argument("--vdda", type=spice_number, default=3.3)
    command.add_argument("--after", type=spice_number,
                         help="ignore samples and comparator edges before this time")
    command.add_argument("--hysteresis-mv", type=float, default=5.0,
                         help="Vint crossing hysteresis each side of Vmid (default 5 mV)")
    command.set_defaults(run=command_halves)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except WaveformError as error:
        print(f"zaptrace {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
