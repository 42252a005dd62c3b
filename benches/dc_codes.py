"""Codes, code error, over-range, start-up, ladder node range and bootstrap stress of the dc_codes bench."""

import os
from pathlib import Path

import numpy as np

from benches.records import read_wrdata, run_post
from benches.stress import device_stress, mos_terminals
from model.conversion import (LSB_VOLTS, MeasurementError, code8, estimate, first_good, high_pulses, overrange_error,
                              read_weights, words_from_waveform, worst_error)

LEVELS = [8, 248, 24, 232, 40, 216, 56, 200, 72, 184, 88, 168, 104, 152, 120, 136]
STARTUP = 3
LIMIT_LSB = 3
STRESS_TIME = 0.2e-9
SAMPLER_NODES = ["gate", "boost", "base", "enable", "track", "reset", "hold"]
SIDES = {"p": ("vinp", "topp"), "n": ("vinn", "topn")}
LADDER_NODES = [f"node{side}{k}" for side in "pn" for k in range(2, 10)]
NOMINAL_WEIGHTS = Path("benches/nominal_weights.txt")

# rail conversion just before a level: its name and its code
RAILS = {24: ("high", 255), 232: ("low", 0)}


def record_names():
    names = ["valid"] + [f"d{k}" for k in range(1, 10)] + ["vdd", "sample"]
    for side, (source, top) in SIDES.items():
        names += [source, top] + [f"{side}.{node}" for node in SAMPLER_NODES]
    return names + LADDER_NODES


def conversion_plan():
    """Every conversion of the record in order, as (kind, code): start-up, level, or a rail's name."""
    plan = [("startup", LEVELS[0])] * (STARTUP - 1)
    for level in LEVELS:
        if level in RAILS:
            plan.append(RAILS[level])
        plan.append(("level", level))
    return plan


def node_range(time, nodes, start, stop):
    """Lowest and highest voltage of a set of nodes from start to stop, each with its node's name."""
    time = np.asarray(time, dtype=float)
    if not nodes:
        raise MeasurementError("no nodes")
    if not start < stop:
        raise MeasurementError(f"empty window from {start:g} s to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points from {start:g} s to {stop:g} s")
    lowest, highest = None, None
    for name, values in nodes.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasurementError(f"node {name} does not match the time axis")
        if not np.isfinite(values[inside]).all():
            raise MeasurementError(f"node {name} holds a non-finite value")
        low, high = values[inside].min(), values[inside].max()
        if lowest is None or low < lowest[0]:
            lowest = (float(low), name)
        if highest is None or high > highest[0]:
            highest = (float(high), name)
    return lowest[0], lowest[1], highest[0], highest[1]


def print_range(label, time, nodes, start, stop):
    low, low_node, high, high_node = node_range(time, nodes, start, stop)
    print(f"ladder nodes {label}: lowest {low:.3f} V on {low_node}, highest {high:.3f} V on {high_node}")
    return low, high


def conversion_estimates(record):
    """Input estimates in LSB of every planned conversion in a record, with the nominal weights."""
    bits = np.column_stack([record[f"d{k}"] for k in range(1, 10)])
    words = words_from_waveform(record["time"], record["valid"], bits, 0.5 * record["vdd"].max())
    plan = conversion_plan()
    if len(words) != len(plan):
        raise MeasurementError(f"{len(words)} conversions in the record, expected {len(plan)}")
    return estimate(words, read_weights(NOMINAL_WEIGHTS))


def conversion_codes(record):
    """8-bit codes of every planned conversion in a record, reconstructed with the nominal weights."""
    return code8(conversion_estimates(record))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_wrdata(folder / "dc_codes.txt", record_names())
    time = record["time"]
    starts, ends = high_pulses(time, record["valid"], 0.5 * record["vdd"].max())
    plan = conversion_plan()
    codes = conversion_codes(record)
    expected = np.array([code for _, code in plan])
    startup = first_good(np.abs(codes - expected)[:STARTUP], LIMIT_LSB)

    levels = [index for index, (kind, _) in enumerate(plan) if kind == "level"]
    worst, where = worst_error(codes[levels], expected[levels])
    for index in levels:
        print(f"code_c{expected[index]:03d} = {codes[index]}")

    # Rails: the input is read halfway through the conversion, well after the step
    rail_errors = []
    windows = {}
    for index, (kind, end) in enumerate(plan):
        if kind not in ("high", "low"):
            continue
        middle = 0.5 * (starts[index - 1] + starts[index])
        volts = np.interp(middle, time, record["vinp"]) - np.interp(middle, time, record["vinn"])
        error = overrange_error(codes[index], end, volts / LSB_VOLTS + 127.5)
        rail_errors.append(error)
        windows[kind] = (starts[index - 1], ends[index + 1])
        print(f"code_overrange_{kind} = {codes[index]}")
        print(f"over-range {kind}: input {volts:.3f} V differential, code {codes[index]}, error {error:g} LSB")

    print(f"start-up codes: {' '.join(str(code) for code in codes[:STARTUP])}")
    print(f"worst_level = {expected[levels][where]}")
    print(f"code_error_lsb = {max([worst] + rail_errors):g}")
    print(f"startup_conversions = {startup}")

    # Ladder nodes from the first conversion's tracking on, then from the step
    # into each rail to the next level's word
    nodes = {name: record[name] for name in LADDER_NODES}
    first = starts[0] - (starts[1] - starts[0])
    low, high = print_range("over the conversions", time, nodes, first, ends[-1])
    print(f"ladder_node_min_v = {low:.4f}")
    print(f"ladder_node_max_v = {high:.4f}")
    for kind, (start, stop) in windows.items():
        low, high = print_range(f"around the {kind} rail", time, nodes, start, stop)
        print(f"overrange_{kind}_node_min_v = {low:.4f}")
        print(f"overrange_{kind}_node_max_v = {high:.4f}")

    devices = mos_terminals(Path("cells/sampler.spice"), "sampler")
    for side, (source, top) in SIDES.items():
        voltages = {"in": record[source], "out": record[top], "sample": record["sample"], "vdd": record["vdd"],
                    "vss": np.zeros_like(time)}
        voltages.update({node: record[f"{side}.{node}"] for node in SAMPLER_NODES})
        volts, device, pair = device_stress(time, voltages, devices, STRESS_TIME)
        print(f"largest bootstrap stress, {side} side: {device} {pair}")
        print(f"bootstrap_{side}_max_v = {volts:.4f}")


if __name__ == "__main__":
    run_post("dc_codes", main)
