"""Command line: python3 -m zaptrace {frames,ratio,lambda,cable,shift,halves,swing,switch,violations} FILE ..."""

import argparse
import re
import sys

from . import periods, routing
from .wrdata import WaveformError, read_wrdata

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}

OUT_COLUMNS = """\
FILE is written by ngspice's wrdata: no header, and for every saved vector a
pair of columns "time value". OUT must be the first vector and RST_N the
second; decoding starts at the one rising edge of RST_N. lambda and cable read
their bench switch controls (0 to 1 V, each rising once) from the vectors after
those. Capacitances take SPICE suffixes (10p)."""

HALVES_COLUMNS = """\
FILE is written by ngspice's wrdata with the vectors cmp, vint, vmid, s, drv_up,
sel_off and rst_n in this order; further vectors are ignored."""

# bench switch controls swing from 0 to 1 V
SWITCH_LEVEL = 1.0


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?"
                         r"[a-zA-Z]*\s*", text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def report(name, value):
    if isinstance(value, (int,)) and not isinstance(value, bool):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.9g}")


def read_out(args, switches=0):
    """Frames decoded from the release on, and the times of the bench switches."""
    time, values = read_wrdata(args.file, vectors=2 + switches)
    release = periods.release_time(time, values[1], args.vddd)
    edges = periods.rising_edges(time, values[0], args.vddd)
    decoded = periods.decode_frames(edges[edges >= release])
    bounds = [periods.single_rise(time, value, SWITCH_LEVEL, f"switch control {number}")
              for number, value in enumerate(values[2:], start=1)] if switches else []
    return decoded, bounds


def whole_run(decoded, file):
    """Accuracy benches simulate only the frames that they use, so none may break."""
    if decoded.bad:
        span = decoded.bad[0]
        raise WaveformError(f"{file}: bad frame {span.start * 1e6:.3f} us to "
                            f"{span.end * 1e6:.3f} us: {span.reason}")
    if not decoded.frames:
        raise WaveformError(f"{file}: no complete frame after the release")
    return decoded.frames


def command_frames(args):
    decoded, _ = read_out(args)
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
    decoded, _ = read_out(args)
    frames = whole_run(decoded, args.file)
    change = periods.ppm_change(frames)
    report("m", frames[-1].m)
    report("err_pct", 100 * abs(frames[-1].m * args.cref / args.cx - 1))
    report("dm_ppm", change)


def command_lambda(args):
    decoded, bounds = read_out(args, switches=2)
    if len(bounds) not in (2, 3):
        raise WaveformError(f"{len(bounds)} switch controls, lambda takes two or three")
    whole_run(decoded, args.file)
    segments = periods.segment_frames(decoded, bounds)
    change = periods.ppm_change(segments[-1])
    ms = [segment[-1].m for segment in segments]
    names = ["m0", "m1", "m12"] if len(ms) == 3 else ["m0", "m1", "m2", "m12"]
    for name, m in zip(names, ms):
        report(name, m)
    report("lambda_ppm", periods.lambda_ppm(ms))
    report("dm_ppm", change)


def command_cable(args):
    decoded, bounds = read_out(args, switches=1)
    if len(bounds) != 1:
        raise WaveformError(f"{len(bounds)} switch controls, cable takes one")
    whole_run(decoded, args.file)
    first, second = periods.segment_frames(decoded, bounds)
    change = periods.ppm_change(second)
    report("m_a", first[-1].m)
    report("m_b", second[-1].m)
    report("shift_pct", 100 * abs(second[-1].m / first[-1].m - 1))
    report("dm_ppm", change)


def command_shift(args):
    ms = []
    for file in (args.file, args.file_b):
        args.file = file
        decoded, _ = read_out(args)
        ms.append(whole_run(decoded, file)[-1].m)
    report("m_a", ms[0])
    report("m_b", ms[1])
    report("shift_ppm", 1e6 * abs(ms[1] / ms[0] - 1))


def command_halves(args):
    time, values = read_wrdata(args.file, vectors=7)
    result = periods.analyse_halves(time, *values[:7], vdda=args.vdda, vddd=args.vddd,
                                    hysteresis=args.hysteresis_mv * 1e-3)
    report("vint_max", result.vint_max)
    report("vint_min", result.vint_min)
    report("s_excursion_mv", result.s_excursion * 1e3)
    report("halves", result.halves)
    report("shortest_half_us", result.shortest_half * 1e6)
    report("edges_max", result.edges_max)
    report("edges_min", result.edges_min)
    report("co_spread_high_ns", result.co_spread_high * 1e9)
    report("co_spread_low_ns", result.co_spread_low * 1e9)
    report("co_spread_ns", max(result.co_spread_high, result.co_spread_low) * 1e9)


def command_swing(args):
    time, values = read_wrdata(args.file, vectors=6)
    result = periods.analyse_swing(time, *values[:6], vdda=args.vdda, vddd=args.vddd)
    report("frame_start_us", result.start * 1e6)
    report("frame_end_us", result.end * 1e6)
    report("vint_max", result.vint_max)
    report("vint_min", result.vint_min)
    report("vint_above_vb1_mv", result.above_vb1 * 1e3)
    report("vint_below_vb2_mv", result.below_vb2 * 1e3)


def command_switch(args):
    time, values = read_wrdata(args.file, vectors=5)
    charges = periods.switch_charges(time, *values[:5])
    report("holds", len(charges))
    report("s_switch_fc", max(abs(charge) for charge in charges) * 1e15)


def command_violations(args):
    for name, value in routing.violations(args.drc_report, args.route_log,
                                          args.antenna_report).items():
        report(name, value)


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
                             help="OUT and RST_N logic level, threshold at half (default 1.2)")
        return command

    frame_text = ("A frame is four rising-to-rising intervals of OUT: two short ones whose sum "
                  "is Toff\n(the first is the longer, since it holds both of the offset channel's "
                  "hidden halves),\nthen Tref and Tx. The two short ones mark its start; "
                  "M = (Tx - Toff)/(Tref - Toff).")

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
                          frame_text + "\nEvery frame after the release must decode. Prints m "
                          "and err_pct = 100 |M Cref/Cx - 1|\nof the last frame, and dm_ppm "
                          "= 1e6 (M_last - M_before)/M_last of the last two.")
    command.add_argument("--cx", type=spice_number, required=True)
    command.add_argument("--cref", type=spice_number, required=True)
    command.set_defaults(run=command_ratio)

    command = out_command(
        "lambda", "nonlinearity from segments at Cx = 0, c1, (c2,) c1 + c2",
        frame_text + "\nEach switch control must rise in the first interval of a frame, "
        "which opens the\nnext segment; the last frame of each segment is used. Two "
        "switches: m0, m1, m12 and\nlambda_ppm = 1e6 (M12 + M0 - 2 M1)/M12. Three switches: "
        "m0, m1, m2, m12 and\nlambda_ppm = 1e6 (M12 + M0 - M1 - M2)/M12. dm_ppm is the change "
        "of M over the last\nsegment's last two frames, as in ratio.")
    command.set_defaults(run=command_lambda)

    command = out_command(
        "cable", "shift of M between two segments (without and with cable)",
        frame_text + "\nThe switch control opens the second segment as in lambda. Prints "
        "m_a, m_b (last\nframe of each segment), shift_pct = 100 |M_b/M_a - 1| and dm_ppm "
        "as in ratio.")
    command.set_defaults(run=command_cable)

    command = out_command(
        "shift", "shift of M between two runs (without and with a disturbance)",
        frame_text + "\nEvery frame after the release in either file must decode. Prints m_a "
        "and m_b (last\nframe of FILE and of FILE_B) and shift_ppm = 1e6 |M_b/M_a - 1|.")
    command.add_argument("file_b", metavar="FILE_B")
    command.set_defaults(run=command_shift)

    command = commands.add_parser(
        "halves", help="Vint and S extremes, Vint crossings per half, spread of Co-only halves",
        description="Everything is taken from the rising edge of RST_N on. A half runs from "
        "one CMP edge\n(either direction, threshold VDDA/2) to the next. edges_max and "
        "edges_min are the\nlargest and smallest counts of Vint crossing Vmid inside one "
        "half, the crossing that\nends it included; one is healthy. s_excursion_mv is the "
        "largest |S - Vmid|.\n\nA frame runs from one rise of SEL_OFF to the next and splits "
        "into three channels\nof equal half counts. A half is Co-only when DRV_UP does not "
        "move inside it. The\nk-th Co-only high half of each channel is compared across the "
        "three channels, and\nso is the k-th low one; co_spread_high_ns and co_spread_low_ns "
        "are the largest\ndifferences over all frames, co_spread_ns the larger of the two.",
        epilog=HALVES_COLUMNS, formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("file")
    command.add_argument("--vdda", type=spice_number, default=3.3,
                         help="CMP logic level (default 3.3)")
    command.add_argument("--vddd", type=spice_number, default=1.2,
                         help="DRV_UP, SEL_OFF and RST_N logic level (default 1.2)")
    command.add_argument("--hysteresis-mv", type=float, default=5.0,
                         help="Vint crossing hysteresis each side of Vmid (default 5 mV)")
    command.set_defaults(run=command_halves)

    command = commands.add_parser(
        "swing", help="Vint against Vb1 and Vb2 over the first whole frame after the release",
        description="The frame runs from the comparator edge that opens it to the one that "
        "opens the\nnext, found from the first two rises of SEL_OFF after the release of "
        "RST_N (SEL_OFF\nrises at the end of a frame's first half). vint_above_vb1_mv is the "
        "largest\nVint - Vb1 and vint_below_vb2_mv the largest Vb2 - Vint inside it, in mV; "
        "both are\nnegative while Vint stays between the limits.",
        epilog="FILE is written by ngspice's wrdata with the vectors cmp, vint, vb1, vb2, "
        "sel_off and\nrst_n in this order; further vectors are ignored.",
        formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("file")
    command.add_argument("--vdda", type=spice_number, default=3.3,
                         help="CMP logic level (default 3.3)")
    command.add_argument("--vddd", type=spice_number, default=1.2,
                         help="SEL_OFF and RST_N logic level (default 1.2)")
    command.set_defaults(run=command_swing)

    command = commands.add_parser(
        "switch", help="largest charge through the S switch during one HOLD",
        description="Every whole HOLD pulse after VDDA has risen is integrated from the "
        "earlier of the\nS switch opening and the return starting to the later of the switch "
        "closing and\nthe return stopping. holds counts them, s_switch_fc is the largest "
        "magnitude in fC.\nLevels are half of VDDA's last value.",
        epilog="FILE is written by ngspice's wrdata with the vectors hold, s_on (high while "
        "the S\nswitch conducts), en (high while the return runs), vdda and the switch "
        "current in\nthis order; further vectors are ignored.",
        formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("file")
    command.set_defaults(run=command_switch)

    command = commands.add_parser(
        "violations", help="routing DRC and antenna violations of an ORFS run",
        description="Counts the entries of the detailed router's DRC report and checks them "
        "against the\nrouter's last 'Number of violations' in its log. Antenna violations are "
        "the pins of\nthe log's last antenna check. Prints drc_violations, antenna_violations "
        "and\nviolations, their sum.")
    command.add_argument("drc_report", help="5_route_drc.rpt")
    command.add_argument("route_log", help="5_2_route.log")
    command.add_argument("antenna_report", help="drt_antennas.log")
    command.set_defaults(run=command_violations)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (WaveformError, routing.ReportError) as error:
        print(f"zaptrace {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
