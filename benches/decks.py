"""Project decks rerun by a command bench through the corner's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from model.conversion import MeasurementError

LEAF_CELLS = ("sampler", "ladder", "preamp", "latch")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PROBLEM = re.compile(r"\berror\b|\bfailed\b|\bnan\b|\binf\b|doAnalyses|singular|timestep too small", re.IGNORECASE)


class Corner:
    """The corner that signoff hands a command bench, with the kit's standard cells that its decks use."""

    def __init__(self, environ=os.environ):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "PDK_ROOT")
                   if not environ.get(key)]
        if missing:
            raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.temperature = float(environ["SIGNOFF_TEMP"])
        self.kit_cells = Path(environ["PDK_ROOT"]) / KIT_CELLS
        for path in (self.header, self.netlist, self.kit_cells):
            if not path.is_file():
                raise MeasurementError(f"no file at {path}")


def corner_deck(text, title, includes, root=ROOT, replacements=()):
    """A project deck rewritten to run through other model and cell files.

    The title line and the includes of the four leaf cells go, every other
    include becomes absolute, and each (old, new) line replacement must find
    its line exactly once.
    """
    lines = text.splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"deck for '{title}' has no body or does not end in .end")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(1).strip("\"'"))
            if path.parent.name == "cells" and path.suffix == ".spice" and path.stem in LEAF_CELLS:
                continue
            line = f".include {path if path.is_absolute() else Path(root) / path}"
        body.append(line.replace("$ROOT", str(root)))
    for old, new in replacements:
        places = [index for index, line in enumerate(body) if line.strip() == old.strip()]
        if len(places) != 1:
            raise MeasurementError(f"deck for '{title}': line {old!r} found {len(places)} times, expected once")
        body[places[0]] = new
    return "\n".join([title] + [f".include {path}" for path in includes] + body) + "\n"


def read_figures(log):
    """Every value printed as 'name = number' in an ngspice log, a list for each name."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def require(figures, names, deck):
    """One value for each name; a name missing or printed with two values fails."""
    values = []
    for name in names:
        found = set(figures.get(name, []))
        if len(found) != 1:
            raise MeasurementError(f"{deck} printed {len(found)} values of {name}, expected one")
        values.append(found.pop())
    return values


def log_problems(log):
    """Lines of an ngspice log that report an error, a failed measure or a bad number."""
    return [line.strip() for line in log.splitlines() if PROBLEM.search(line)]


def run_deck(corner, name, text):
    """Write a deck into the corner's folder, run ngspice there and return its log.

    Any error, failed measure or non-zero exit stops the bench.
    """
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    problems = log_problems(log)
    if problems:
        raise MeasurementError(f"{name}: ngspice reported {problems[0]!r}, see {name}.log")
    return log


def project_deck(corner, deck, title, replacements=()):
    """A deck of benches/ ready to run at the corner."""
    path = ROOT / deck
    if not path.is_file():
        raise MeasurementError(f"no deck at {path}")
    return corner_deck(path.read_text(), title, [corner.header, corner.kit_cells, corner.netlist],
                       replacements=replacements)
