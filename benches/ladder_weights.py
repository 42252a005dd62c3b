"""Weights, radices and redundancy of the ladder from a bit-step record."""

import numpy as np

from model.conversion import BITS, LSB_VOLTS, MeasurementError


def step_weights(time, differential, edges, before=1e-9, after=18e-9):
    """Weight of each bit in LSB from the top-plate step at its edge.

    Bit 1 leaves the sample state by clearing, which raises the differential
    top-plate voltage; every other bit is set, which lowers it. Both give a
    positive weight.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if len(edges) != BITS:
        raise MeasurementError(f"{len(edges)} edges, expected {BITS}")
    if time.shape != differential.shape or time.ndim != 1 or not np.isfinite(differential).all():
        raise MeasurementError("time and differential voltage must be matching finite vectors")
    if min(edges) - before < time[0] or max(edges) + after > time[-1]:
        raise MeasurementError("a bit edge lies outside the record")
    steps = np.interp(np.array(edges) + after, time, differential) - np.interp(np.array(edges) - before, time, differential)
    signs = np.array([1.0] + [-1.0] * (BITS - 1))
    weights = signs * steps / LSB_VOLTS
    if np.any(weights <= 0):
        raise MeasurementError(f"a bit moved the top plate the wrong way or not at all: {np.round(weights, 3)}")
    return weights


def radices(weights):
    weights = np.asarray(weights, dtype=float)
    return weights[:-1] / weights[1:]


def redundancy_margins(weights):
    """Sum of lower weights plus 1 LSB, less each bit's own weight."""
    weights = np.asarray(weights, dtype=float)
    lower = np.concatenate((np.cumsum(weights[::-1])[::-1][1:], [0.0]))
    return lower + 1.0 - weights
