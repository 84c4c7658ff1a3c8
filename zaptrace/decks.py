"""ngspice decks of a command bench, run on the cells that signoff hands over."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "common" / "simulation.toml"

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.IGNORECASE)
LIB = re.compile(r"^\s*\.lib\s", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

# ngspice says so in the log when a run or a measure went wrong, even with exit code 0
FAILURE = re.compile(r"error|timestep too small|aborted|failed|singular matrix|"
                     r"no such vector|not found|nan\b", re.IGNORECASE)

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class DeckError(RuntimeError):
    pass


class Cells:
    """The corner's header and cell netlist from signoff's environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER",
                                     "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise DeckError("not run by signoff: " + ", ".join(missing) + " not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.run_dir = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vddd = float(environ["SIGNOFF_VDDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.pdk_root = Path(environ.get("PDK_ROOT", "/opt/pdk"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise DeckError(f"{path}: missing")
        self.provided = set(name.lower() for name in
                            SUBCKT.findall(self.netlist.read_text()))

    def expand(self, path, seen=()):
        """Text of a deck with its includes inlined, minus the kit's models and the cells
        that the netlist brings (a level above the listed cells, such as zaptrace_cap, stays)."""
        path = Path(path).resolve()
        if path in seen:
            raise DeckError(f"{path}: included from itself")
        lines = []
        for line in path.read_text().splitlines():
            if LIB.match(line):
                continue
            match = INCLUDE.match(line)
            if match:
                target = (path.parent / match.group(1).strip("'\"")).resolve()
                if not target.is_file():
                    raise DeckError(f"{path}: include {match.group(1)} not found")
                defined = set(name.lower() for name in SUBCKT.findall(target.read_text()))
                if defined and defined <= self.provided:
                    continue
                lines.append(f"* from {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
                lines.extend(self.expand(target, seen + (path,)).splitlines()[1:])
                continue
            lines.append(line.replace("$ROOT", str(ROOT)))
        return "\n".join(lines) + "\n"

    def write(self, template, workdir, params=None):
        """Deck for one run: title, the corner's header and cells, the template's body, then
        the corner's supplies and the caller's parameters, which override the template's."""
        template = Path(template)
        body = self.expand(template)
        title, _, rest = body.partition("\n")
        if not title.startswith("*"):
            raise DeckError(f"{template}: first line must be a title comment")
        parts = [title, f".include {self.header}", f".include {self.netlist}"]
        if "sg13g2_" in rest:
            parts.append(".include " + str(self.pdk_root / "ihp-sg13g2" / "libs.ref" /
                                          "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"))
        end = re.search(r"^\.end\s*$", rest, re.IGNORECASE | re.MULTILINE)
        if not end:
            raise DeckError(f"{template}: no .end line")
        parts.append(rest[:end.start()].rstrip())
        overrides = {"vdd": self.vdd, "vddd": self.vddd, **(params or {})}
        parts.extend(f".param {name}={value!r}" for name, value in overrides.items())
        parts.append(".end")
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        deck = workdir / (template.stem + ".sp")
        deck.write_text("\n".join(parts) + "\n")
        return deck


def spiceinit(workdir, pdk_root):
    """ngspice start-up file: one thread, the kit's compiled models and the configuration's
    own simulator settings, as in signoff's deck runs."""
    config = tomllib.loads(CONFIG.read_text())
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk_root / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / 'osdi' / name}"
              for name in OSDI]
    lines += config.get("spice", {}).get("init", [])
    Path(workdir, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, expected, allowed=()):
    """Run a deck in its own folder; return its figures, every expected one finite."""
    deck = Path(deck)
    spiceinit(deck.parent, Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    return parse(text, expected, str(log), allowed)


def parse(text, expected, source="log", allowed=()):
    figures = {}
    for line in text.splitlines():
        if line.startswith(("Note:", "Warning:", "warning:")) or any(
                word in line for word in allowed):
            continue
        if FAILURE.search(line) and not FIGURE.match(line):
            raise DeckError(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DeckError(f"{source}: not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise DeckError(f"{source}: not finite: {line.strip()}")
            figures[match.group(1)] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise DeckError(f"{source}: no figure for " + ", ".join(missing))
    return figures
