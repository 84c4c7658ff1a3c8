"""gm/ID tables of the sg13_hv devices, built with ngspice, and their lookup."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS = (0.45e-6, 0.6e-6, 1e-6, 2e-6, 4e-6)
WIDTH = 10e-6
VDS = (0.3, 1.65)
VGS_START = 0.2
VGS_STEP = 0.01

# corner name: (model section, temperature in C, supply in V)
CORNERS = {
    "tt": ("mos_tt", 27.0, 3.3),
    "ss": ("mos_ss", -40.0, 3.0),
    "ff": ("mos_ff", 125.0, 3.6),
}

PDK = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {PDK}/osdi/psp103.osdi
osdi {PDK}/osdi/r3_cmc.osdi
"""

COLUMNS = ("l", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "ft",
           "gm", "gds", "cgg")
QUANTITIES = ("id_per_w", "vgs", "gm_gds", "cgg_per_w", "ft")

# junction geometry of a single finger, as the kit's own default (z1 = 0.34 um)
DIFFUSION_LENGTH = 0.34e-6


class GmIdError(RuntimeError):
    pass


def corner_folder(folder, corner):
    """The tables of a corner sit in a folder named after it, given itself or by its parent."""
    folder = Path(folder)
    return folder if folder.name == corner else folder / corner


def vgs_top(corner):
    return max(3.3, CORNERS[corner][2])


def deck(device, corner):
    section, temperature, _ = CORNERS[corner]
    area = WIDTH * DIFFUSION_LENGTH
    perimeter = 2 * (WIDTH + DIFFUSION_LENGTH)
    lines = [
        f"gm/ID sweep of {device} at corner {corner}",
        f".lib {PDK}/models/cornerMOShv.lib {section}",
        f".temp {temperature:g}",
    ]

    # The PMOS sources are reversed so that both decks sweep positive magnitudes.
    if device.endswith("pmos"):
        lines += ["vg 0 g 0", "vd 0 d 0"]
    else:
        lines += ["vg g 0 0", "vd d 0 0"]

    vectors = ["v(g)", "v(d)"]
    for index, length in enumerate(LENGTHS, start=1):
        if device.endswith("pmos"):
            lines.append(f"vm{index} d{index} d 0")
        else:
            lines.append(f"vm{index} d d{index} 0")
        lines.append(
            f"xm{index} d{index} g 0 0 {device} w={WIDTH:.6g} l={length:.6g} ng=1"
            f" as={area:.6g} ad={area:.6g} ps={perimeter:.6g} pd={perimeter:.6g}")
        inner = f"@n.xm{index}.n{device}"
        vectors += [f"i(vm{index})"] + [f"{inner}[{name}]" for name in
                                        ("gm", "gds", "cgg", "cgsol", "cgdol")]

    vds_step = VDS[1] - VDS[0]
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc vg {VGS_START} {vgs_top(corner)} {VGS_STEP} vd {VDS[0]} {VDS[1]} {vds_step:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def run_sweep(device, corner, folder, ngspice="ngspice"):
    text, vectors = deck(device, corner)
    run = Path(folder)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "sweep.sp").write_text(text)

    try:
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=run, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError:
        raise GmIdError(f"ngspice not found ({ngspice})") from None
    log = result.stdout + result.stderr
    (run / "sweep.log").write_text(log)

    if not log.strip():
        raise GmIdError(f"ngspice printed nothing for {device} {corner} (deck in {run})")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise GmIdError(f"ngspice failed on {device} {corner}: {detail} (log in {run})")
    output = run / "sweep.dat"
    if not output.exists() or output.stat().st_size == 0:
        raise GmIdError(f"ngspice wrote no sweep data for {device} {corner} (log in {run})")

    lines = output.read_text().splitlines()
    header = lines[0].split()
    if header[1:] != vectors:
        raise GmIdError(f"unexpected columns from ngspice for {device} {corner}: {header}")
    data = np.array([line.split() for line in lines[1:]], dtype=float)
    points = int(round((vgs_top(corner) - VGS_START) / VGS_STEP)) + 1
    if data.shape != (points * len(VDS), len(header)):
        raise GmIdError(f"ngspice returned {data.shape} values for {device} {corner}, "
                        f"expected {points * len(VDS)} rows")
    if not np.all(np.isfinite(data)):
        raise GmIdError(f"non-finite values from ngspice for {device} {corner}")
    return data


def table_rows(data):
    vgs = np.abs(data[:, 1])
    vds = np.abs(data[:, 2])
    rows = []
    for index, length in enumerate(LENGTHS):
        base = 3 + 6 * index
        current, gm, gds, cgg, cgsol, cgdol = (data[:, base + k] for k in range(6))
        if np.any(current <= 0):
            raise GmIdError(f"drain current not positive at l={length:g}")

        # PSP's cgg is intrinsic only. Adding both overlaps matches an AC gate
        # capacitance to about 1 %.
        total = cgg + cgsol + cgdol
        for k in range(len(vgs)):
            rows.append((length, round(vds[k], 6), round(vgs[k], 6),
                         current[k] / WIDTH, gm[k] / current[k], gm[k] / gds[k],
                         total[k] / WIDTH, gm[k] / (2 * math.pi * total[k]),
                         gm[k], gds[k], total[k]))
    return rows


def check_gm(rows):
    """Largest relative gap between PSP's gm/ID and d ln(Id)/dVgs."""
    table = np.array(rows)
    worst = 0.0
    for length in LENGTHS:
        for vds in VDS:
            part = table[(table[:, 0] == length) & (np.abs(table[:, 1] - vds) < 1e-6)]
            vgs, current, gm_id = part[:, 2], part[:, 3], part[:, 4]

            # The log derivative stays accurate in weak inversion with 10 mV steps.
            numeric = np.gradient(np.log(current), vgs)

            # interior of the lookup branch, clear of the gm/ID peak
            region = (vgs > vgs[np.argmax(gm_id)] + 0.03) & (gm_id > 2)
            region[-1] = False
            if np.any(region):
                worst = max(worst, float(np.max(np.abs(numeric[region] / gm_id[region] - 1))))
    return worst


def build(out, corner="tt", ngspice="ngspice", keep=False):
    if corner not in CORNERS:
        raise GmIdError(f"unknown corner {corner}, use one of {', '.join(CORNERS)}")
    out = corner_folder(out, corner)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in DEVICES:
        scratch = Path(tempfile.mkdtemp(prefix=f"{device}_{corner}_", dir=out))
        data = run_sweep(device, corner, scratch, ngspice)
        rows = table_rows(data)

        # A gm that disagrees with dId/dVgs means the operating-point names are wrong.
        deviation = check_gm(rows)
        if deviation > 0.03:
            raise GmIdError(f"{device} {corner}: PSP gm differs from dId/dVgs by "
                            f"{100 * deviation:.1f} % (sweep kept in {scratch})")

        path = out / f"{device}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([f"{value:.8g}" for value in row])
        written.append(path)
        if not keep:
            shutil.rmtree(scratch)
    return written


class GmIdTable:
    """One device at one corner. Lengths and widths are in metres."""

    def __init__(self, path):
        self.path = Path(path)
        with open(self.path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None:
                raise GmIdError(f"{self.path} is empty")
            missing = [name for name in COLUMNS[:8] if name not in header]
            if missing:
                raise GmIdError(f"{self.path} lacks columns {missing}")
            values = np.array([[float(field) for field in row] for row in reader])
        if values.size == 0:
            raise GmIdError(f"{self.path} has no rows")
        self.columns = {name: values[:, header.index(name)] for name in header}
        self.lengths = np.unique(self.columns["l"])
        self.vds_values = np.unique(self.columns["vds"])

    def curve(self, length, vds):
        """The strong-to-weak branch at one grid length, sorted by rising gm/ID."""
        select = ((np.abs(self.columns["l"] - length) <= 1e-3 * length)
                  & (np.abs(self.columns["vds"] - vds) < 1e-3))
        order = np.argsort(self.columns["vgs"][select])
        curve = {name: values[select][order] for name, values in self.columns.items()}

        # Keep the branch above the gm/ID peak, where gm/ID falls with Vgs.
        peak = int(np.argmax(curve["gm_id"]))
        branch = {name: values[peak:][::-1] for name, values in curve.items()}
        running = np.maximum.accumulate(branch["gm_id"])
        keep = np.concatenate(([True], branch["gm_id"][1:] > running[:-1]))
        return {name: values[keep] for name, values in branch.items()}

    def at_length(self, length, gm_id, vds):
        curve = self.curve(length, vds)
        low, high = curve["gm_id"][0], curve["gm_id"][-1]
        if not low <= gm_id <= high:
            raise ValueError(f"gm/ID {gm_id} outside {low:.3g} to {high:.3g} at "
                             f"l={length:g}, vds={vds:g} in {self.path.name}")
        return {name: float(np.interp(gm_id, curve["gm_id"], curve[name]))
                for name in QUANTITIES}

    def at(self, l, gm_id, vds=1.65):
        if not 0 < l < 1e-3:
            raise ValueError(f"l={l} must be in metres")
        matches = [value for value in self.vds_values if abs(value - vds) < 1e-3]
        if not matches:
            raise ValueError(f"vds={vds} not in table, available: {list(self.vds_values)}")
        vds = matches[0]

        exact = [length for length in self.lengths if abs(length - l) <= 1e-6 * l]
        if exact:
            result = self.at_length(exact[0], gm_id, vds)
            result["interpolated"] = False
            return result
        if not self.lengths[0] < l < self.lengths[-1]:
            raise ValueError(f"l={l:g} outside {self.lengths[0]:g} to {self.lengths[-1]:g}")

        # between grid lengths, log-log in L except Vgs, which is linear
        upper = int(np.searchsorted(self.lengths, l))
        short, long = self.lengths[upper - 1], self.lengths[upper]
        first = self.at_length(short, gm_id, vds)
        second = self.at_length(long, gm_id, vds)
        weight = math.log(l / short) / math.log(long / short)
        result = {}
        for name in QUANTITIES:
            if name == "vgs":
                result[name] = first[name] + weight * (second[name] - first[name])
            else:
                result[name] = math.exp(math.log(first[name])
                                        + weight * math.log(second[name] / first[name]))
        result["interpolated"] = True
        return result

    def width(self, l, gm_id, current, vds=1.65):
        return abs(current) / self.at(l, gm_id, vds)["id_per_w"]


def load(device, corner="tt", folder="build/gmid"):
    path = corner_folder(folder, corner) / f"{device}.csv"
    if not path.exists():
        raise GmIdError(f"{path} not found, run python3 -m zaptrace.gmid build "
                        f"--out {folder} --corner {corner}")
    return GmIdTable(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zaptrace.gmid",
                                     description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser(
        "build", help="run the ngspice sweeps and write one CSV per device",
        description="DC sweep at W = 10 um, L = 0.45, 0.6, 1, 2 and 4 um, |Vds| = 0.3 and "
        "1.65 V, |Vgs| from 0.2 V in 10 mV steps, bulk at source. Writes "
        "CORNER/DEVICE.csv under the output folder (or DEVICE.csv when the folder is "
        "named after the corner), in SI units, PMOS values as magnitudes.")
    command.add_argument("--out", default="build/gmid")
    command.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    command.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    command.add_argument("--keep", action="store_true", help="keep the deck and log")
    args = parser.parse_args(argv)

    try:
        for path in build(args.out, args.corner, args.ngspice, args.keep):
            print(f"wrote {path}", file=sys.stderr)
    except GmIdError as error:
        print(f"zaptrace.gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
