"""Whole converter on 16 DC levels and two rail inputs at one corner, and the error model against it."""

import argparse
from pathlib import Path

import numpy as np

from benches.decks import Corner, project_deck, read_figures, require, run_deck
from benches.distortion import input_gain
from benches.model import SAMPLER_SAMPLES, SAMPLER_STEP, simulate_sampler, simulate_weights, view
from benches.records import read_wrdata, run_post
from benches.sampler import INPUT_PEAK_V, SIGNAL_CYCLES
from benches.stress import device_stress, mos_terminals
from model.adc import Parameters, decision_residues
from model.conversion import (BITS, LSB_VOLTS, MeasurementError, code8, codes_from_waveform, estimate, first_good,
                              high_pulses, ideal_level_volts, overrange_error, read_weights, register_weights,
                              words_from_waveform, worst_error)

LEVELS = [8, 248, 24, 232, 40, 216, 56, 200, 72, 184, 88, 168, 104, 152, 120, 136]
STARTUP = 3
LIMIT_LSB = 3
STRESS_TIME = 0.2e-9
SAMPLER_NODES = ["gate", "boost", "base", "enable", "track", "reset", "hold"]
SIDES = {"p": ("vinp", "topp"), "n": ("vinn", "topn")}
LADDER_NODES = [f"node{side}{k}" for side in "pn" for k in range(2, 10)]
CODE_BITS = [f"code{bit}" for bit in range(7, -1, -1)]
NOMINAL_WEIGHTS = Path("benches/nominal_weights.txt")
SEED = 1

# rail conversion just before a level: its name and its code
RAILS = {24: ("high", 255), 232: ("low", 0)}


def record_names():
    names = ["valid"] + [f"d{k}" for k in range(1, 10)] + ["vdd", "sample"]
    for side, (source, top) in SIDES.items():
        names += [source, top] + [f"{side}.{node}" for node in SAMPLER_NODES]
    return names + LADDER_NODES + ["word_valid"] + CODE_BITS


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


def conversion_words(record):
    """Decisions d1..d9 of every planned conversion in a record."""
    bits = np.column_stack([record[f"d{k}"] for k in range(1, 10)])
    words = np.asarray(words_from_waveform(record["time"], record["valid"], bits, 0.5 * record["vdd"].max()))
    plan = conversion_plan()
    if len(words) != len(plan):
        raise MeasurementError(f"{len(words)} conversions in the record, expected {len(plan)}")
    return words


def conversion_codes(record):
    """The IP's own code of every planned conversion in a record."""
    bits = np.column_stack([record[name] for name in CODE_BITS])
    codes = codes_from_waveform(record["time"], record["valid"], record["word_valid"], bits, 0.5 * record["vdd"].max())
    plan = conversion_plan()
    if len(codes) != len(plan):
        raise MeasurementError(f"{len(codes)} codes in the record, expected {len(plan)}")
    return codes


def code_mismatches(codes, reconstructed):
    """Conversions (from 0) whose code differs from the one reconstructed from their decisions."""
    codes, reconstructed = np.asarray(codes), np.asarray(reconstructed)
    if codes.shape != reconstructed.shape or codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("codes and reconstructed codes must be non-empty lists of one length")
    return np.flatnonzero(codes != reconstructed)


def level_rows(values):
    """Rows of a per-conversion array that belong to the 16 levels, in the order of LEVELS."""
    plan = conversion_plan()
    values = np.asarray(values)
    if len(values) != len(plan):
        raise MeasurementError(f"{len(values)} conversions, expected {len(plan)}")
    return values[[index for index, (kind, _) in enumerate(plan) if kind == "level"]]


def sampler_gain(corner):
    """Linear gain of the sampler at the corner, from the sampler deck's held samples."""
    return input_gain(simulate_sampler(corner), SIGNAL_CYCLES, INPUT_PEAK_V)


def model_decisions(weights, gain):
    """Decisions of the 16 levels from the model, with the residue in volts that each was taken on.

    The model runs noise-free with zero offset and no sampler distortion, as
    the transistor run has no noise and no mismatch, but with the sampler's
    linear gain.
    """
    parameters = Parameters(weights, gain=gain)
    return decision_residues(ideal_level_volts(np.array(LEVELS)), parameters, np.random.default_rng(SEED))


def largest_difference(first, second):
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.size == 0:
        raise MeasurementError("two lists of one non-zero length are needed")
    return np.abs(first - second).max()


def parting_residues(transistor_words, model_words, residues, differing):
    """Where the two words of each marked row first part: (row, decision 1..9, model residue in mV)."""
    transistor_words, model_words = np.asarray(transistor_words), np.asarray(model_words)
    residues, differing = np.asarray(residues, dtype=float), np.asarray(differing)
    rows = len(differing)
    if differing.shape != (rows,) or differing.dtype != bool or rows == 0:
        raise MeasurementError("the differing rows must be marked in one non-empty list of booleans")
    for name, matrix in (("transistor", transistor_words), ("model", model_words), ("residue", residues)):
        if matrix.shape != (rows, BITS):
            raise MeasurementError(f"{name} matrix is {matrix.shape}, expected ({rows}, {BITS})")
    for name, words in (("transistor", transistor_words), ("model", model_words)):
        if not np.isin(words, (0, 1)).all():
            raise MeasurementError(f"{name} decisions must be 0 or 1")
    if not np.isfinite(residues).all():
        raise MeasurementError("residues must be finite")

    partings = []
    for row in np.flatnonzero(differing):
        parted = np.flatnonzero(transistor_words[row] != model_words[row])
        if parted.size == 0:
            raise MeasurementError(f"row {row} is marked as differing, but its decisions are equal")
        partings.append((int(row), int(parted[0]) + 1, float(residues[row, parted[0]] * 1e3)))
    return partings


def largest_residue(partings):
    """Largest magnitude of the residues in mV, zero without partings."""
    return max((abs(residue) for _, _, residue in partings), default=0.0)


def print_codes(record, words, codes):
    time = record["time"]
    starts, ends = high_pulses(time, record["valid"], 0.5 * record["vdd"].max())
    plan = conversion_plan()

    # the IP's own code against the one from its decisions and the registers' nominal table
    reconstructed = code8(estimate(words, register_weights(read_weights(NOMINAL_WEIGHTS))))
    differing = code_mismatches(codes, reconstructed)
    for index in differing:
        kind, code = plan[index]
        print(f"FAIL conversion {index + 1} ({kind} {code}): the IP gives code {codes[index]}, "
              f"its decisions {''.join(map(str, words[index]))} give {reconstructed[index]}")
    print(f"code_mismatches = {len(differing)}")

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


def print_agreement(corner, netlist, transistor_words, transistor_codes):
    ladder = view(netlist, "ladder")
    weights = simulate_weights(corner)
    print(f"weights: radix deck (benches/radix.sp), {ladder}")
    for k, weight in enumerate(weights, start=1):
        print(f"w{k}_lsb = {weight:.4f}")

    gain = sampler_gain(corner)
    print(f"sampler gain: sampler deck (benches/sampler.sp) with a {SAMPLER_STEP} step limit and "
          f"{SAMPLER_SAMPLES} held samples, {view(netlist, 'sampler')}, linear term of the cubic fit")
    print(f"sampler_gain = {gain:.5f}")

    table = register_weights(read_weights(NOMINAL_WEIGHTS))
    model_words, residues = model_decisions(weights, gain)
    transistors, model = estimate(transistor_words, table), estimate(model_words, table)
    model_codes = code8(model)
    print(f"transistor codes: the IP's own codes in the dc_codes deck (benches/dc_codes.sp), {ladder}, "
          "nominal weight table in the register format")
    print("model codes: the weights and sampler gain above, noise-free, zero offset, no sampler distortion, "
          "nominal weight table in the register format")
    for level, transistor, modelled, x_transistor, x_model in zip(LEVELS, transistor_codes, model_codes,
                                                                   transistors, model):
        print(f"code_transistor_c{level:03d} = {transistor}")
        print(f"code_model_c{level:03d} = {modelled}")
        print(f"level {level}: x transistors {x_transistor:.4f} LSB, model {x_model:.4f} LSB")
    print(f"agreement_lsb = {int(largest_difference(model_codes, transistor_codes))}")
    print(f"agreement_x_lsb = {largest_difference(model, transistors):.4f}")

    # Model residue at the first decision where the words part. A level whose
    # codes differ on equal decisions is the IP's own error, which
    # code_mismatches counts.
    differing = model_codes != transistor_codes
    parted = (np.asarray(transistor_words) != model_words).any(axis=1)
    for row in np.flatnonzero(differing & ~parted):
        print(f"level {LEVELS[row]}: equal decisions, IP code {transistor_codes[row]}, model code {model_codes[row]}")
    partings = parting_residues(transistor_words, model_words, residues, differing & parted)
    for row, decision, residue in partings:
        print(f"level {LEVELS[row]}: transistors {''.join(map(str, transistor_words[row]))}, "
              f"model {''.join(map(str, model_words[row]))}, first apart at d{decision}, "
              f"model residue {residue:.3f} mV")
    if partings:
        print(f"agreement_residue_mv = {largest_residue(partings):.3f}")
    else:
        print("model and transistors give every level the same code, so no residue")
        print("agreement_residue_mv = 0")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--converter-only", action="store_true",
                        help="the converter alone, without radix, sampler and model")
    arguments = parser.parse_args()

    corner = Corner()
    log = run_deck(corner, "dc_codes", project_deck(corner, "benches/dc_codes.sp", "dc_codes at the corner"))
    record = read_wrdata(corner.folder / "dc_codes.txt", record_names())
    words = conversion_words(record)
    codes = conversion_codes(record)
    print(f"hold_delay_ns = {require(read_figures(log), ['hold_delay_ns'], 'dc_codes')[0]:g}")
    print_codes(record, words, codes)
    if arguments.converter_only:
        print("converter alone: no radix, sampler or model run")
        return

    print_agreement(corner, corner.netlist.read_text(), level_rows(words), level_rows(codes))


if __name__ == "__main__":
    run_post("dc_codes", main)
