"""SFDR of the sampler bench from the held differential top-plate voltage."""

import os
from pathlib import Path

import numpy as np

from benches.records import read_wrdata, run_post
from benches.distortion import input_gain
from model.conversion import MeasurementError
from model.spectrum import sample_at, sfdr_db, sndr_db

SAMPLES = 100
SIGNAL_BIN = 49
SIGNAL_CYCLES = SIGNAL_BIN / SAMPLES
SETTLING_CONVERSIONS = 2
READ_DELAY = 5e-9
# the deck's two 0.4 V sines in opposite phase
INPUT_PEAK_V = 0.8


def falling_edges(time, signal, threshold):
    below = signal < threshold
    index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_samples(path, count=SAMPLES):
    """The last held differential top-plate voltages of a sampler record, after the settling conversions."""
    record = read_wrdata(path, ["topp", "topn", "sample", "vdd"])
    time = record["time"]
    edges = falling_edges(time, record["sample"], 0.5 * record["vdd"].max())
    instants = edges + READ_DELAY
    instants = instants[instants <= time[-1]]
    if len(instants) < count + SETTLING_CONVERSIONS:
        raise MeasurementError(f"{len(instants)} sampling instants in the record, expected at least "
                               f"{SETTLING_CONVERSIONS} settling conversions and {count} samples")
    return sample_at(time, record["topp"] - record["topn"], instants[-count:])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    held = held_samples(folder / "sampler.txt")
    print(f"held_peak_v = {np.abs(held).max():.4f}")
    print(f"sndr_db = {sndr_db(held, SIGNAL_BIN):.2f}")
    print(f"sfdr_db = {sfdr_db(held, SIGNAL_BIN):.2f}")
    print(f"gain = {input_gain(held, SIGNAL_CYCLES, INPUT_PEAK_V):.5f}")


if __name__ == "__main__":
    run_post("sampler", main)
