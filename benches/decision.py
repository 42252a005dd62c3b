"""Worst comparator decision time at the slow cold corner, for the controller's input delay.

The flow runs once, with the typical header that signoff gives a bench of no
corner, so the slow cold header is made from it with the kit files of that
corner of the lock.
"""

import math
import sys
import tomllib
from pathlib import Path

from benches.decks import ROOT, Corner, corner_deck, read_figures, require, run_deck
from benches.model import view
from benches.records import run_post
from model.conversion import MeasurementError

LIMITS = ROOT / "signoff/adc.limits.toml"
CORNER = "ss_cold"
# The bench's own step limits read the regeneration up to 0.03 ns early
STEP = "10p"
KIT_NAMES = {"process": {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"},
             "res": {"typical": "nom", "high": "high", "low": "low"},
             "rescap": {"typical": "typical", "high": "high", "low": "low"}}


def locked_corner(text, name):
    """Process, resistor and capacitor corner, temperature and supply of a corner of the lock."""
    found = [corner for corner in tomllib.loads(text).get("corner", []) if corner.get("name") == name]
    if len(found) != 1:
        raise MeasurementError(f"corner {name} found {len(found)} times in the limits, expected once")
    corner = found[0]
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    if corner.get("process") not in KIT_NAMES["process"] or res not in KIT_NAMES["res"] or cap not in KIT_NAMES["res"]:
        raise MeasurementError(f"corner {name} has no kit files: {corner}")
    return {"process": corner["process"], "res": res, "cap": cap, "temp": float(corner["temp"]),
            "vdd": float(corner["vdd"])}


def corner_header(typical, corner):
    """The typical header with each corner line swapped, each found exactly once."""
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    rescap = f"res_{KIT_NAMES['rescap'][res]}__cap_{KIT_NAMES['rescap'][cap]}"
    swaps = [("parameters_fet_tt.spice", f"parameters_fet_{process}.spice"),
             ("parameters_res_nom.spice", f"parameters_res_{KIT_NAMES['res'][res]}.spice"),
             ("parameters_cap_nom.spice", f"parameters_cap_{KIT_NAMES['res'][cap]}.spice"),
             ("corners/tt.spice", f"corners/{process}.spice"),
             ("corners/tt/specialized_cells.spice", f"corners/{process}/specialized_cells.spice"),
             ("rescap/res_typical__cap_typical.spice", f"rescap/{rescap}.spice"),
             ("rescap/res_typical__cap_typical__lin.spice", f"rescap/{rescap}__lin.spice")]
    lines = typical.splitlines()
    for old, new in swaps:
        places = [index for index, line in enumerate(lines) if line.strip().endswith("/" + old)]
        if len(places) != 1:
            raise MeasurementError(f"typical header holds {old} {len(places)} times, expected once")
        lines[places[0]] = lines[places[0]].replace(old, new)
    for prefix, value in ((".temp", f".temp {corner['temp']:g}"), (".param vdd=", f".param vdd={corner['vdd']:g}")):
        places = [index for index, line in enumerate(lines) if line.strip().startswith(prefix)]
        if len(places) != 1:
            raise MeasurementError(f"typical header holds {prefix} {len(places)} times, expected once")
        lines[places[0]] = value
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        raise MeasurementError("usage: python3 -m benches.decision DECISION.tcl")
    corner = Corner()
    netlist = corner.netlist.read_text()
    header = corner.folder / f"{CORNER}_header.spice"
    header.write_text(corner_header(corner.header.read_text(), locked_corner(LIMITS.read_text(), CORNER)))

    # finer step limits, no offset search
    deck = ROOT / "benches/comparator.sp"
    replacements = [(f"set {mode}max = {step}", f"set {mode}max = {STEP}")
                    for mode, step in (("fast", "50p"), ("slow", "100p"))]
    replacements.append(("set search = 1", "set search = 0"))
    text = corner_deck(deck.read_text(), f"comparator at {CORNER}", [header, corner.kit_cells, corner.netlist],
                       replacements=replacements)
    log = run_deck(corner, "comparator_decision", text)
    fast, slow = require(read_figures(log), ["decision_fast_ns", "decision_slow_ns"], "comparator")
    worst = max(fast, slow)
    if not (math.isfinite(worst) and worst > 0):
        raise MeasurementError(f"decision time {worst} ns is not a time")
    source = (f"comparator bench at {CORNER} with a {STEP} step limit, worst of decision_fast_ns {fast:.3f} and "
              f"decision_slow_ns {slow:.3f}, {view(netlist, 'preamp')} and {view(netlist, 'latch')}")
    print(f"decision_fast_{CORNER}_ns = {fast:.4f}")
    print(f"decision_slow_{CORNER}_ns = {slow:.4f}")
    Path(sys.argv[1]).write_text(f"set comparator_decision_ns {worst:.4f}\nset comparator_source \"{source}\"\n")


if __name__ == "__main__":
    run_post("decision", main)
