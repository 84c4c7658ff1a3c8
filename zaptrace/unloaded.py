"""Copies of drawn blocks' subcircuits without their estimated wire loads, for LVS."""

import argparse
import re
import sys
from pathlib import Path

WIRE_LOAD = re.compile(r"^\s*x\S*\s+\S+\s+\S+\s+cparasitic\b", re.I)
HEADING = re.compile(r"^\*\s*estimated wire loads\s*$", re.I)


class NetlistError(Exception):
    pass


def unloaded(text, name="netlist"):
    """The text without cparasitic instances and their heading; the number of loads dropped."""
    if not re.search(r"^\.subckt\s", text, re.I | re.M):
        raise NetlistError(f"{name} holds no .subckt")
    lines, kept, dropped = text.split("\n"), [], 0
    for number, line in enumerate(lines):
        if WIRE_LOAD.match(line):
            if number + 1 < len(lines) and lines[number + 1].startswith("+"):
                raise NetlistError(f"{name}: the wire load on line {number + 1} continues on the next line")
            dropped += 1
        elif not HEADING.match(line):
            kept.append(line)
    if "cparasitic" in "\n".join(kept).lower():
        raise NetlistError(f"{name}: a cparasitic is left that is not a plain two-node instance")
    text = "\n".join(kept)
    text = re.sub(r"\n{3,}", "\n\n", text)
    return re.sub(r"(?im)\n\n(\.ends\b)", r"\n\1", text), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zaptrace.unloaded", description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for the copies")
    parser.add_argument("files", nargs="+", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for path in args.files:
            if not path.is_file():
                raise NetlistError(f"{path} does not exist")
            text, dropped = unloaded(path.read_text(), str(path))
            note = f"* written by zaptrace.unloaded from {path}, without its {dropped} estimated wire loads\n"
            (args.out / path.name).write_text(note + text)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
