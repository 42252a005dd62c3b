"""Average power drawn from supplies over a window of a transient."""

import numpy as np

from model.conversion import MeasurementError


def average_power(time, voltages, currents, start, stop):
    """Mean of sum(v * i) over [start, stop], by the trapezoidal rule.

    Currents are taken as flowing out of each supply into the circuit, so
    power drawn is positive. Time steps may be uneven.
    """
    time = np.asarray(time, dtype=float)
    voltages = np.atleast_2d(np.asarray(voltages, dtype=float))
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be a rising vector")
    if voltages.shape != currents.shape or voltages.shape[1] != len(time):
        raise MeasurementError("one voltage and one current per supply, each over the whole record")
    if not (np.isfinite(voltages).all() and np.isfinite(currents).all()):
        raise MeasurementError("record holds a non-finite value")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start}..{stop} is not inside the record")

    power = (voltages * currents).sum(axis=0)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, power)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return energy / (stop - start)
