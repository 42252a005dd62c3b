"""Codes, code error, start-up and bootstrap stress of the dc_codes bench."""

import os
from pathlib import Path

import numpy as np

from conversion import MeasurementError, code8, estimate, first_good, read_weights, words_from_waveform, worst_error
from records import read_wrdata, run_post
from stress import device_stress, mos_terminals

LEVELS = [8, 248, 24, 232, 40, 216, 56, 200, 72, 184, 88, 168, 104, 152, 120, 136]
STARTUP = 3
LIMIT_LSB = 3
STRESS_TIME = 0.2e-9
SAMPLER_NODES = ["gate", "boost", "base", "enable", "track", "reset", "hold"]
SIDES = {"p": ("vinp", "topp"), "n": ("vinn", "topn")}


def record_names():
    names = ["valid"] + [f"d{k}" for k in range(1, 10)] + ["vdd", "sample"]
    for side, (source, top) in SIDES.items():
        names += [source, top] + [f"{side}.{node}" for node in SAMPLER_NODES]
    return names


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_wrdata(folder / "dc_codes.txt", record_names())
    time = record["time"]
    bits = np.column_stack([record[f"d{k}"] for k in range(1, 10)])
    threshold = 0.5 * record["vdd"].max()
    words = words_from_waveform(time, record["valid"], bits, threshold)
    plan = [LEVELS[0]] * (STARTUP - 1) + LEVELS
    if len(words) != len(plan):
        raise MeasurementError(f"{len(words)} conversions in the record, expected {len(plan)}")

    weights = read_weights(Path("benches/nominal_weights.txt"))
    codes = code8(estimate(words, weights))
    errors = np.abs(codes - np.array(plan))

    startup = first_good(errors[:STARTUP], LIMIT_LSB)
    worst, where = worst_error(codes[STARTUP - 1:], np.array(LEVELS))
    for level, code in zip(LEVELS, codes[STARTUP - 1:]):
        print(f"code_c{level:03d} = {code}")
    print(f"start-up codes: {' '.join(str(code) for code in codes[:STARTUP])}")
    print(f"worst_level = {LEVELS[where]}")
    print(f"code_error_lsb = {worst:g}")
    print(f"startup_conversions = {startup}")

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
