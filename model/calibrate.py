"""Blind calibration of a record of decisions: register values to write and the figures they give."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model.calibration import blind_fit, nominal_weights
from model.conversion import (BITS, MeasurementError, code8, code10, estimate, read_weights, register_values,
                              register_weights)
from model.linearity import dnl_min_lsb, inl_lsb, sine_density
from model.sine import fit_sine, sine_sndr_db
from model.spectrum import windowed_sfdr_db


def write_record(path, decisions, comments=()):
    """Nine decisions a line, d1 first, after '#' comment lines."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[1] != BITS or not np.isin(decisions, (0, 1)).all():
        raise MeasurementError(f"a record holds rows of {BITS} decisions of 0 or 1")
    lines = [f"# {comment}" for comment in comments]
    lines += [" ".join(map(str, row)) for row in decisions.astype(int).tolist()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Decisions (N x 9) of a record file; '#' lines may only come first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no record at {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.lstrip().startswith("#") and not rows:
            continue
        fields = line.split()
        if len(fields) != BITS or any(field not in ("0", "1") for field in fields):
            raise MeasurementError(f"{path}:{number}: expected {BITS} decisions of 0 or 1, got {line!r}")
        rows.append([int(field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no decisions in the record")
    return np.array(rows, dtype=int)


def record_figures(decisions, nominal=None, frequency=None):
    """Blind fit of a record, then SNDR, SFDR, INL and DNL of the record itself with the register weights.

    SNDR comes from a sine fit of the 10-bit words, SFDR from their windowed
    spectrum, and INL and DNL from the 8-bit codes against the sine fitted to
    the words.
    """
    nominal = nominal_weights() if nominal is None else nominal
    fit = blind_fit(decisions, nominal, frequency)
    weights = register_weights(fit.weights)

    x = estimate(decisions, weights)
    words = code10(x)
    levels = (words - 512) / 4
    sine = fit_sine(levels, frequency=fit.frequency)
    codes, dnl, inl = sine_density(code8(x), sine.at(np.arange(len(levels))))
    return {
        "fit": fit,
        "registers": register_values(fit.weights),
        "weights": weights,
        "sndr_db": sine_sndr_db(levels, fit.frequency),
        "sfdr_db": windowed_sfdr_db(words),
        "inl_lsb": inl_lsb(inl),
        "dnl_min_lsb": dnl_min_lsb(dnl),
        "first_code": int(codes[0]),
        "last_code": int(codes[-1]),
    }


def report(figures):
    fit = figures["fit"]
    lines = [f"w{k} = {value}" for k, value in enumerate(figures["registers"], start=1)]
    lines += [f"w{k}_lsb = {weight:.5f}" for k, weight in enumerate(figures["weights"], start=1)]
    lines += [
        f"offset_lsb = {fit.offset_lsb:.4f}",
        f"amplitude_lsb = {fit.amplitude_lsb:.3f}",
        f"frequency_per_conversion = {fit.frequency:.9f}",
        f"condition = {fit.condition:.2f}",
        f"conversions_fitted = {fit.used}",
        f"sndr_db = {figures['sndr_db']:.3f}",
        f"sfdr_db = {figures['sfdr_db']:.2f}",
        f"inl_lsb = {figures['inl_lsb']:.3f}",
        f"dnl_min_lsb = {figures['dnl_min_lsb']:.3f}",
        f"first_code = {figures['first_code']}",
        f"last_code = {figures['last_code']}",
    ]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", type=Path, help="record of decisions, nine a line, d1 first")
    parser.add_argument("--table", type=Path, help="nominal weight table (default: the committed one)")
    parser.add_argument("--frequency", type=float, help="rough input frequency in cycles per conversion")
    options = parser.parse_args(arguments)
    try:
        if options.record is None:
            raise MeasurementError("no record given: make calibrate RECORD=file")
        nominal = read_weights(options.table) if options.table else None
        decisions = read_record(options.record)
        lines = report(record_figures(decisions, nominal, options.frequency))
    except MeasurementError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    print(f"blind calibration of {options.record}, {len(decisions)} conversions")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
