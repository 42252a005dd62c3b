"""Converter power in fast and slow mode, and the codes around the mode change."""

import os
from pathlib import Path

import numpy as np

from benches.records import read_wrdata, run_post
from benches.supply import average_power
from model.conversion import MeasurementError, codes_from_waveform

CONVERSIONS = 8
LEVEL = 88
LIMIT_LSB = 3
SUPPLIES = [("vdd", "i_vdd"), ("vrefp", "i_vrefp"), ("vrefn", "i_vrefn"), ("vcm", "i_vcm")]


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return time[index]


def mode_windows(edges, fast_mode, conversions=CONVERSIONS):
    """Start and stop of the last whole conversions in each mode, from the rises of valid.

    The conversion that the mode change cuts through ends at the first slow
    rise, so a slow window may start there.
    """
    edges = np.asarray(edges, dtype=float)
    fast_mode = np.asarray(fast_mode, dtype=bool)
    if edges.ndim != 1 or edges.shape != fast_mode.shape or np.any(np.diff(edges) <= 0):
        raise MeasurementError("rises of valid must be in time order, with one mode each")
    fast, slow = edges[fast_mode], edges[~fast_mode]
    if len(fast) and len(slow) and fast[-1] > slow[0]:
        raise MeasurementError("the converter went back to fast mode after slow mode")
    if len(fast) < conversions + 1 or len(slow) < conversions + 1:
        raise MeasurementError(f"{len(fast)} fast and {len(slow)} slow conversions, too few to average")
    return (fast[-conversions - 1], fast[-1]), (slow[-conversions - 1], slow[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code_bits = [f"code{bit}" for bit in range(7, -1, -1)]
    names = ["valid", "mode"] + [name for pair in SUPPLIES for name in pair] + ["word_valid"] + code_bits
    record = read_wrdata(folder / "power.txt", names)
    time = record["time"]
    threshold = 0.5 * record["vdd"].max()

    # valid rises once a conversion, so successive rises bound whole conversions
    edges = rising_edges(time, record["valid"], threshold)
    fast_mode = np.interp(edges, time, record["mode"]) > threshold
    fast_window, slow_window = mode_windows(edges, fast_mode)

    # ngspice gives a source's current into its positive node, so drawn current is its negative
    voltages = [record[volts] for volts, _ in SUPPLIES]
    currents = [-record[amps] for _, amps in SUPPLIES]
    fast_power = average_power(time, voltages, currents, *fast_window)
    slow_power = average_power(time, voltages, currents, *slow_window)

    # the IP's own codes, one for each whole conversion
    bits = np.column_stack([record[name] for name in code_bits])
    codes = codes_from_waveform(time, record["valid"], record["word_valid"], bits, threshold)
    if len(codes) != len(edges) - (record["valid"][-1] > threshold):
        raise MeasurementError("codes and conversions do not line up")
    first_slow = int(np.count_nonzero(fast_mode))

    # power means nothing unless the converter was converting in both modes
    settled = {"fast": codes[first_slow - 1], "slow": codes[-1]}
    for mode, code in settled.items():
        if abs(code - LEVEL) > LIMIT_LSB:
            raise MeasurementError(f"last {mode} code is {code} for level {LEVEL}: the converter is not converting")
    print(f"power_fast_mw = {fast_power * 1e3:.4f}")
    print(f"power_slow_mw = {slow_power * 1e3:.4f}")
    print(f"first_code_after_change = {codes[first_slow]}")
    print(f"second_code_after_change = {codes[first_slow + 1]}")
    print(f"code_error_fast_lsb = {abs(codes[first_slow - 1] - LEVEL)}")
    print(f"code_error_slow_lsb = {abs(codes[-1] - LEVEL)}")


if __name__ == "__main__":
    run_post("power", main)
