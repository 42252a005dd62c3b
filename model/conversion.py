"""Conversion arithmetic of the sub-binary SAR: weights, decisions and codes."""

import math
from pathlib import Path

import numpy as np

BITS = 9
LSB_VOLTS = 1.6 / 256

# weight registers: unsigned, 8 integer and 5 fractional bits
WEIGHT_FRACTION_BITS = 5
WEIGHT_REGISTER_BITS = 13

# a word_valid pulse must follow its valid pulse by one period, within this share of it
WORD_DELAY_TOLERANCE = 0.1


class MeasurementError(Exception):
    """A record that cannot give a figure."""


def read_weights(path):
    """Nine weights in LSB, one per line after '#' comments, b1 first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no weight table at {path}")
    weights = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] != f"w{len(weights) + 1}":
            raise MeasurementError(f"{path}:{number}: expected 'w{len(weights) + 1} value', got {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {fields[1]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}:{number}: weight must be positive, got {value}")
        weights.append(value)
    if len(weights) != BITS:
        raise MeasurementError(f"{path}: {len(weights)} weights, expected {BITS}")
    return np.array(weights)


def estimate(decisions, weights):
    """Input estimate in LSB: x = sum(dk wk) - w1 + w9/2."""
    decisions = np.asarray(decisions)
    weights = np.asarray(weights, dtype=float)
    if decisions.shape[-1] != BITS or weights.shape != (BITS,):
        raise MeasurementError("decisions and weights must have nine entries")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasurementError("decisions must be 0 or 1")
    return decisions @ weights - weights[0] + weights[-1] / 2


def code8(x):
    """8-bit output code."""
    return np.clip(np.floor(x) + 128, 0, 255).astype(int)


def code10(x):
    """Corrected word at a quarter LSB, rounded half up as the logic does."""
    return np.clip(np.floor(4 * np.asarray(x, dtype=float) + 0.5) + 512, 0, 1023).astype(int)


def register_values(weights):
    """Weights in LSB as the registers hold them, rounded half up to 1/32 LSB."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,) or not np.isfinite(weights).all():
        raise MeasurementError(f"{BITS} finite weights are needed")
    values = np.floor(weights * 2**WEIGHT_FRACTION_BITS + 0.5).astype(int)
    largest = 2**WEIGHT_REGISTER_BITS - 1
    if values.min() < 0 or values.max() > largest:
        raise MeasurementError(f"a weight lies outside the register range 0 to {largest / 2**WEIGHT_FRACTION_BITS} LSB: "
                               f"{weights.tolist()}")
    return values


def register_weights(weights):
    """Weights in LSB rounded to the register format."""
    return register_values(weights) / 2**WEIGHT_FRACTION_BITS


def ideal_level_volts(code):
    """Differential input at the centre of an 8-bit code."""
    return (np.asarray(code) - 127.5) * LSB_VOLTS


def high_pulses(time, signal, threshold):
    """Start and end times of every whole high pulse of a signal.

    A pulse already high at the first point or still high at the last is not
    whole and is left out.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or len(time) < 2 or signal.shape != time.shape:
        raise MeasurementError("time and signal must be matching vectors")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")

    high = signal > threshold
    edges = np.diff(high.astype(int))
    rises = np.flatnonzero(edges == 1) + 1
    falls = np.flatnonzero(edges == -1) + 1
    starts, ends = [], []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        starts.append(time[rise])
        ends.append(time[later[0]])
    return np.array(starts), np.array(ends)


def words_from_waveform(time, valid, bits, threshold):
    """Decision words read in the middle of every high pulse of 'valid'.

    bits has one column per decision, d1 first. A pulse still open at the
    end of the record is not a word.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.shape != (len(time), BITS):
        raise MeasurementError(f"bits must have {BITS} columns, one row per time point")
    if not np.isfinite(bits).all():
        raise MeasurementError("waveform holds a non-finite value")
    starts, ends = high_pulses(time, valid, threshold)
    words = []
    for middle in 0.5 * (starts + ends):
        row = [np.interp(middle, time, bits[:, k]) > threshold for k in range(BITS)]
        words.append(np.array(row, dtype=int))
    return np.array(words, dtype=int).reshape(-1, BITS)


def codes_from_waveform(time, valid, word_valid, bits, threshold):
    """The IP's own code of every conversion, read in the middle of its word_valid pulse.

    bits has one column per code bit, the most significant first. Each
    conversion's word_valid pulse must start as its valid pulse ends, one
    clock period after it starts, so records with two clock rates serve.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != len(time) or bits.shape[1] == 0:
        raise MeasurementError("code bits must have one row per time point and at least one column")
    if not np.isfinite(bits).all():
        raise MeasurementError("waveform holds a non-finite value")
    starts, ends = high_pulses(time, valid, threshold)
    word_starts, word_ends = high_pulses(time, word_valid, threshold)
    if len(starts) == 0:
        raise MeasurementError("no valid pulse in the record")
    if len(word_starts) != len(starts):
        raise MeasurementError(f"{len(word_starts)} word_valid pulses for {len(starts)} valid pulses")
    periods = ends - starts
    late = np.abs(word_starts - ends) > WORD_DELAY_TOLERANCE * periods
    if late.any():
        index = int(np.argmax(late))
        raise MeasurementError(f"word_valid pulse {index + 1} does not follow its valid pulse by its period of "
                               f"{periods[index] * 1e9:.3f} ns")
    weights = 2 ** np.arange(bits.shape[1] - 1, -1, -1)
    codes = []
    for middle in 0.5 * (word_starts + word_ends):
        high = [np.interp(middle, time, bits[:, column]) > threshold for column in range(bits.shape[1])]
        codes.append(int(np.dot(high, weights)))
    return np.array(codes, dtype=int)


def worst_error(codes, ideal):
    """Largest code error in LSB and where it is, the first such place on a tie."""
    codes = np.asarray(codes)
    ideal = np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise MeasurementError("codes and ideal codes must be non-empty and of one length")
    errors = np.abs(codes - ideal)
    where = int(np.argmax(errors))
    return float(errors[where]), where


def first_good(errors, limit):
    """Number (from 1) of the first conversion from which every error stays within limit.

    Returns len(errors) + 1 when no such conversion is in the record.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no conversions")
    for index in range(len(errors)):
        if np.all(errors[index:] <= limit):
            return index + 1
    return len(errors) + 1


def overrange_error(code, end, level):
    """Code error of a conversion whose input lies past one end of the range.

    end is that end's code (0 or 255) and level the input in code units,
    (Vd / LSB) + 127.5. The end code is right and has no error; any other code
    is wrong by its whole distance from the input.
    """
    if end not in (0, 255):
        raise MeasurementError(f"an over-range code must be 0 or 255, not {end}")
    level = float(level)
    if not math.isfinite(level):
        raise MeasurementError("over-range input is not a number")
    if (end == 255 and level <= 255.5) or (end == 0 and level >= -0.5):
        raise MeasurementError(f"input at {level:.1f} LSB does not lie past code {end}")
    return 0.0 if int(code) == end else abs(level - int(code))
