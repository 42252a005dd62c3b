"""Foreground least-squares calibration of the ladder weights and the offset."""

import numpy as np

from model.conversion import BITS, LSB_VOLTS, MeasurementError


def coefficients(decisions):
    """Rows c1..c9 with x = sum(ck wk): c1 = d1 - 1, c9 = d9 + 1/2."""
    rows = np.array(decisions, dtype=float)
    rows[:, 0] -= 1.0
    rows[:, -1] += 0.5
    return rows


def fit(decisions, volts):
    """Weights in LSB and offset in LSB that best map decisions onto the known input.

    The model is x_known = sum(ck wk) + o with no gain term, because the
    weights carry the gain: a gain would make the system rank-deficient and
    hide a common scale error.
    """
    decisions = np.asarray(decisions)
    volts = np.asarray(volts, dtype=float)
    if decisions.ndim != 2 or decisions.shape[1] != BITS or decisions.shape[0] != volts.shape[0] or volts.ndim != 1:
        raise MeasurementError(f"decisions must be N x {BITS} with one known input each")
    if not np.isfinite(volts).all() or not np.isin(decisions, (0, 1)).all():
        raise MeasurementError("known inputs must be finite and decisions 0 or 1")
    stuck = [k + 1 for k in range(BITS) if np.all(decisions[:, k] == decisions[0, k])]
    if stuck:
        raise MeasurementError(f"bit {stuck[0]} never changes in the calibration record")

    system = np.column_stack([coefficients(decisions), np.ones(len(volts))])
    solution, _, rank, _ = np.linalg.lstsq(system, volts / LSB_VOLTS, rcond=None)
    if rank < BITS + 1:
        raise MeasurementError(f"calibration system has rank {rank} of {BITS + 1}")
    return solution[:BITS], float(solution[BITS])
