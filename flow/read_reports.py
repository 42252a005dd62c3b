"""Worst figures of the routed controller over its Liberty corners."""

import argparse
import json
import math
import sys

TIMING_NUMBERS = ("setup_slack", "hold_slack", "clock_to_output", "decision_input")
TIMING_TEXT = ("decision_source",)
ROUTE_DRC = "detailedroute__route__drc_errors"
ROUTE_ANTENNA = "detailedroute__antenna__violating__nets"
CELL_COUNT = "finish__design__instance__count__stdcell"
CELL_AREA = "finish__design__instance__area__stdcell"
TAP_COUNT = "finish__design__instance__count__class:tap_cell"
TAP_AREA = "finish__design__instance__area__class:tap_cell"
DIE_AREA = "finish__design__die__area"


class ReportError(Exception):
    pass


def read_timing(path):
    """The figures that flow/timing.tcl prints at the end of one corner's log."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")

    figures = {}
    for line in lines:
        name, _, value = line.partition(" ")
        if name not in TIMING_NUMBERS + TIMING_TEXT:
            continue
        if name in figures:
            raise ReportError(f"{path}: {name} given twice")
        if name in TIMING_TEXT:
            figures[name] = value.strip()
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise ReportError(f"{path}: unreadable {name} line: {line!r}")
        if not math.isfinite(figures[name]):
            raise ReportError(f"{path}: {name} is {value}")

    missing = [name for name in TIMING_NUMBERS + TIMING_TEXT if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return figures


def read_metrics(path):
    """A metrics JSON file of the stock flow, as a table."""
    try:
        metrics = json.load(open(path))
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def read_route(path):
    """Detailed-route DRC errors and nets with antenna violations, from the route step's metrics."""
    metrics = read_metrics(path)
    counts = []
    for key in (ROUTE_DRC, ROUTE_ANTENNA):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        counts.append(value)
    return tuple(counts)


def read_size(path):
    """Cells of the routed design and their area, tap cells left out, with the die area, from the final metrics.

    Fill cells are not counted among the standard cells there.
    """
    metrics = read_metrics(path)
    values = {}
    for key in (CELL_COUNT, CELL_AREA, TAP_COUNT, TAP_AREA, DIE_AREA):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise ReportError(f"{path}: no figure under {key}")
        values[key] = value
    cells = values[CELL_COUNT] - values[TAP_COUNT]
    area = values[CELL_AREA] - values[TAP_AREA]
    if cells <= 0 or area <= 0 or values[DIE_AREA] < values[CELL_AREA]:
        raise ReportError(f"{path}: cell count and areas do not add up")
    return {"cells": int(cells), "cell_area_um2": float(area), "die_area_um2": float(values[DIE_AREA])}


def worst(slow, fast):
    """Least slacks over every corner, latest clock-to-output over the slow ones."""
    if not slow or not fast:
        raise ReportError("need timing at slow and fast corners")
    corners = slow + fast
    sources = {(corner["decision_input"], corner["decision_source"]) for corner in corners}
    if len(sources) != 1:
        raise ReportError("the corners were timed with different decision inputs")
    return {
        "setup_slack_ns": min(corner["setup_slack"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack"] for corner in corners),
        "clock_to_output_ns": max(corner["clock_to_output"] for corner in slow),
        "decision_input_ns": corners[0]["decision_input"],
        "decision_source": corners[0]["decision_source"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route step")
    parser.add_argument("--size", required=True, help="metrics JSON of the final report")
    parser.add_argument("--slow", action="append", default=[], help="timing log at a slow corner")
    parser.add_argument("--fast", action="append", default=[], help="timing log at a fast corner")
    arguments = parser.parse_args(argv)

    try:
        slow = [read_timing(path) for path in arguments.slow]
        fast = [read_timing(path) for path in arguments.fast]
        figures = worst(slow, fast)
        drc, antenna = read_route(arguments.route)
        size = read_size(arguments.size)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for path, corner in zip(arguments.slow + arguments.fast, slow + fast):
        print(f"{path}: setup {corner['setup_slack']:.3f} ns, hold {corner['hold_slack']:.3f} ns, "
              f"clock to output {corner['clock_to_output']:.3f} ns")
    print(f"decision_input_ns = {figures['decision_input_ns']:.2f}")
    print(f"decision input from the {figures['decision_source']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"clock_to_output_ns = {figures['clock_to_output_ns']:.3f}")
    print(f"route_violations = {drc + antenna}")
    print(f"route violations are {drc} detailed-route DRC errors and {antenna} nets "
          "failing check_antennas after detailed routing")
    print(f"routed_cells = {size['cells']}")
    print(f"routed_cell_area_um2 = {size['cell_area_um2']:.1f}")
    print(f"routed cells and their area leave out tap and fill cells; the die is {size['die_area_um2']:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
