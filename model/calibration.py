"""Least-squares calibration of the ladder weights and the offset, on a known input or a blind sine."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.conversion import BITS, LSB_VOLTS, MeasurementError, estimate, read_weights
from model.sine import SETTLED_RADIANS, fit_sine, linear_terms, spectral_peak

NOMINAL_TABLE = Path(__file__).resolve().parent.parent / "benches" / "nominal_weights.txt"
FULL_SCALE_LSB = 128

# blind fit refusals
MINIMUM_CONVERSIONS = 256
END_MARGIN_LSB = 3
MOST_LEFT_OUT = 0.1
LEAST_AMPLITUDE = 0.75
# Condition number of the joint solve's matrix (c2..c9, 1, cos, sin) with
# every column scaled to unit length: 10 to 11 in a good record.
LARGEST_CONDITION = 50
REFINEMENTS = 10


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


def nominal_weights():
    return read_weights(NOMINAL_TABLE)


@dataclass(frozen=True)
class BlindFit:
    """Weights in LSB, w1 held at its nominal value, and the sine they were fitted with.

    The offset is referred to the input with the sign of the known-input fit,
    taking the sine to have no offset of its own. Amplitude and offset are in
    LSB of the fitted weights, the frequency in cycles per conversion, and the
    condition number is that of the final solve's matrix with every column
    scaled to unit length.
    """

    weights: np.ndarray
    offset_lsb: float
    amplitude_lsb: float
    frequency: float
    condition: float
    used: int


def checked_decisions(decisions):
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[1] != BITS:
        raise MeasurementError(f"decisions must be N x {BITS}")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasurementError("decisions must be 0 or 1")
    if len(decisions) < MINIMUM_CONVERSIONS:
        raise MeasurementError(f"{len(decisions)} conversions, fewer than the {MINIMUM_CONVERSIONS} a blind fit needs")
    stuck = [k + 1 for k in range(BITS) if np.all(decisions[:, k] == decisions[0, k])]
    if stuck:
        raise MeasurementError(f"bit {stuck[0]} never changes in the calibration record")
    return decisions.astype(int)


def column_scaled_condition(system):
    scaled = system / np.linalg.norm(system, axis=0)
    singular = np.linalg.svd(scaled, compute_uv=False)
    return float(singular[0] / singular[-1]) if singular[-1] > 0 else float("inf")


def blind_fit(decisions, nominal, frequency=None):
    """Weights fitted jointly with a sine of unknown amplitude, phase, offset and frequency.

    The model is sum(ck wk) + o = a cos(2 pi f n) + b sin(2 pi f n). The scale
    is not observable without a known amplitude, so w1 is held at its nominal
    value; SNDR, INL and DNL do not depend on it. A rough frequency in cycles
    per conversion can be given; otherwise the spectral peak of the nominal
    estimate starts the search.
    """
    decisions = checked_decisions(decisions)
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (BITS,) or not (np.isfinite(nominal).all() and (nominal > 0).all()):
        raise MeasurementError(f"the nominal table needs {BITS} positive weights")

    # Below w1 - w2 (about 64 LSB) d2 is the complement of d1, and the solve
    # would return w2 = w1 and the lower weights at zero at full rank.
    pairs = {(1, 1), (0, 0)} - set(map(tuple, decisions[:, :2].tolist()))
    if pairs:
        missing = " and ".join(f"({first}, {second})" for first, second in sorted(pairs))
        raise MeasurementError(f"no (d1, d2) = {missing} in the record: the sine is too small to set the scale")

    # leave out conversions near the ends, where a clipped sample fits no sine
    rough = estimate(decisions, nominal)
    low = estimate(np.zeros(BITS, dtype=int), nominal)
    high = estimate(np.ones(BITS, dtype=int), nominal)
    inside = (rough > low + END_MARGIN_LSB) & (rough < high - END_MARGIN_LSB)
    left_out = len(rough) - int(inside.sum())
    if left_out > MOST_LEFT_OUT * len(rough):
        raise MeasurementError(f"{left_out} of {len(rough)} conversions lie within {END_MARGIN_LSB} LSB of an end "
                               f"of the range, more than {MOST_LEFT_OUT:.0%}: the sine is over full scale")
    times = np.flatnonzero(inside).astype(float)

    # frequency from the nominal estimate
    start = spectral_peak(rough) if frequency is None else float(frequency)
    first = fit_sine(rough[inside], times, start)
    refuse_small(first.amplitude, "of the nominal estimate")

    # joint solve, refining the frequency through a linearized term
    rows = coefficients(decisions[inside])
    target = -rows[:, 0] * nominal[0]
    fixed = np.column_stack([rows[:, 1:], np.ones(len(times))])
    frequency, a, b = first.frequency, first.cosine, first.sine
    for _ in range(REFINEMENTS):
        cosine, sine = linear_terms(times, frequency)
        slope = -2 * np.pi * times * (b * cosine - a * sine)
        system = np.column_stack([fixed, -cosine, -sine, slope])
        a, b, step = np.linalg.lstsq(system, target, rcond=None)[0][-3:]
        frequency += step
        if not 0 < frequency < 0.5:
            raise MeasurementError("joint fit ran the frequency out of the band")
        if abs(2 * np.pi * step * (times[-1] - times[0])) < SETTLED_RADIANS:
            break
    else:
        raise MeasurementError(f"joint fit's frequency did not settle in {REFINEMENTS} refinements")

    cosine, sine = linear_terms(times, frequency)
    system = np.column_stack([fixed, -cosine, -sine])
    solution, _, rank, _ = np.linalg.lstsq(system, target, rcond=None)
    condition = column_scaled_condition(system)
    if rank < system.shape[1] or condition > LARGEST_CONDITION:
        raise MeasurementError(f"joint fit is ill-conditioned: condition number {condition:.3g} (rank {rank} of "
                               f"{system.shape[1]}), over {LARGEST_CONDITION}")
    amplitude = float(np.hypot(solution[-2], solution[-1]))
    refuse_small(amplitude, "of the joint fit")
    weights = np.concatenate([[nominal[0]], solution[:BITS - 1]])
    return BlindFit(weights, float(solution[BITS - 1]), amplitude, float(frequency), condition, len(times))


def refuse_small(amplitude, which):
    if amplitude < LEAST_AMPLITUDE * FULL_SCALE_LSB:
        raise MeasurementError(f"the sine {which} is {amplitude / FULL_SCALE_LSB:.3f} of full scale, under "
                               f"{LEAST_AMPLITUDE}: too small for a blind fit")
