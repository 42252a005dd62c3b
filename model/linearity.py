"""Code-density INL and DNL of 8-bit codes, from a ramp past both ends or from a sine."""

import numpy as np

from model.conversion import MeasurementError

CODES = 256
MINIMUM_HITS = 8
MINIMUM_SINE_CODES = 16


def code_density(codes):
    """DNL and INL in LSB of codes 1 to 254.

    The end codes collect the over-range and are dropped. DNL is each code's
    hits over the mean less one, and INL at a code's upper transition is the
    running sum of DNL. That sum ends at zero, so INL is measured from the
    end-point line through the transitions into code 1 and out of code 254;
    no best-fit line is removed.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be a non-empty vector of integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError(f"codes must lie in 0 to {CODES - 1}")

    hits = np.bincount(codes, minlength=CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the ramp must drive the converter past both end codes")
    inner = hits[1:-1]
    if inner.mean() < MINIMUM_HITS:
        raise MeasurementError(f"{inner.mean():.1f} hits a code on average, fewer than {MINIMUM_HITS}")

    dnl = inner / inner.mean() - 1
    return dnl, np.cumsum(dnl)


def inl_lsb(inl):
    """Largest INL magnitude."""
    return float(np.abs(inl).max())


def dnl_min_lsb(dnl):
    """Least DNL, -1 where a code is missing."""
    return float(np.min(dnl))


def sine_density(codes, levels):
    """DNL and INL in LSB from the codes of a sine and the fitted sine's value at each sample.

    As in the histogram test of IEEE 1241, the transition into code k is the
    input that as many samples of the fitted sine lie below as codes lie
    below k. Sorting the fitted values, rather than using the arcsine law,
    lets the record hold a part period. Codes run from the lowest code hit
    plus one to the highest less one, within 1 to 254; levels are in LSB of
    the codes, so code k ideally starts at k - 128. Returns those codes,
    their DNL, and the INL at their transitions, the lowest code's lower one
    first.
    """
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be a non-empty vector of integers")
    if levels.shape != codes.shape or not np.isfinite(levels).all():
        raise MeasurementError("the fitted sine needs one finite value for each code")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError(f"codes must lie in 0 to {CODES - 1}")

    hits = np.bincount(codes, minlength=CODES)
    first = max(int(codes.min()) + 1, 1)
    last = min(int(codes.max()) - 1, CODES - 2)
    measured = np.arange(first, last + 1)
    if len(measured) < MINIMUM_SINE_CODES:
        raise MeasurementError(f"the sine spans {len(measured)} whole codes, fewer than {MINIMUM_SINE_CODES}")
    if hits[measured].mean() < MINIMUM_HITS:
        raise MeasurementError(f"{hits[measured].mean():.1f} hits a code on average, fewer than {MINIMUM_HITS}")

    # midway between the last fitted value below a transition and the first above
    below = np.cumsum(hits)[first - 1:last + 1]
    ordered = np.sort(levels)
    transitions = 0.5 * (ordered[below - 1] + ordered[below])
    dnl = np.diff(transitions) - 1
    inl = transitions - (np.arange(first, last + 2) - CODES // 2)
    return measured, dnl, inl
