"""Chopper-cycle period of the model against the transistors at 10 pF: python3 -m zaptrace.model_bench"""

import argparse
import resource
import sys

from . import model, model_params, periods
from .decks import ROOT, Cells, DeckError, run
from .wrdata import WaveformError, read_wrdata

TRANSISTOR_DECK = ROOT / "benches" / "model_tran.sp"

# The capacitors of benches/model_tran.sp. Cx equals Coff so that the model's frames decode:
# with Cx 0 the sensor channel would be shorter than half the offset channel and look like a
# frame marker.
SENSOR = {"coff": 10e-12, "cref": 15e-12, "cx": 10e-12, "cp1": 0.0, "cp2": 5e-12}

def first_cycle(time, out, rst_n, vddd):
    """The two rising-to-rising intervals of OUT that follow the release and their sum, the
    chopper cycle of the channel that the release opens."""
    release = periods.release_time(time, rst_n, vddd)
    edges = periods.rising_edges(time, out, vddd)
    edges = edges[edges >= release]
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} rising edges of OUT after the release, 3 needed")
    first, second = edges[1] - edges[0], edges[2] - edges[1]

    # Each interval holds two periods, and the first also both hidden halves at half current,
    # so it is normally the longer one, by two Co halves (some 9 us at 10 pF). Hidden halves at
    # full current make the two about equal, which must still be measured, so only a ratio past
    # 1.5 either way is refused, as a frame marker beside a reference interval gives.
    if not second / 1.5 < first < 1.5 * second:
        raise WaveformError(f"intervals {first * 1e6:.4f} and {second * 1e6:.4f} us after the "
                            "release are not the two halves of one chopper cycle")
    return first, second, first + second


def transistor_cycle(cells, workdir):
    deck = cells.write(TRANSISTOR_DECK, workdir, dict(SENSOR))
    run(deck, [])
    time, values = read_wrdata(deck.parent / "out.txt", vectors=2)
    return first_cycle(time, values[0], values[1], cells.vddd)


def model_cycle(params_path, workdir):
    bench = {f"{name}_f": value for name, value in SENSOR.items()}
    figures = model.run_model(model.load_params(params_path), bench, 2, workdir)
    return figures.cycles[0]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zaptrace.model_bench", description=__doc__)
    parser.parse_args(argv)
    try:
        cells = Cells()
        params_path = cells.run_dir / "params.json"
        start = child_cpu()
        if model_params.main(["--out", str(params_path)]) != 0:
            return 1
        blocks = child_cpu()
        first, second, transistors = transistor_cycle(cells, cells.run_dir / "transistors")
        print(f"blocks_cpu_s = {blocks - start:.1f}")
        print(f"transistor_cpu_s = {child_cpu() - blocks:.1f}")
        print(f"transistor_half1_s = {first:.9g}")
        print(f"transistor_half2_s = {second:.9g}")
        print(f"period_transistors_s = {transistors:.9g}")
        model_period = model_cycle(params_path, cells.run_dir / "model")
    except (DeckError, WaveformError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"period_model_s = {model_period:.9g}")
    print(f"period_err_pct = {abs(model_period / transistors - 1) * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
