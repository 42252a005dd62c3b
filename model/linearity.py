"""Code-density INL and DNL of 8-bit codes from a ramp past both ends."""

import numpy as np

from model.conversion import MeasurementError

CODES = 256
MINIMUM_HITS = 8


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
