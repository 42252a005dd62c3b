"""Sampler distortion from a coherently held record: harmonics and a cubic on the fundamental."""

import numpy as np

from model.conversion import MeasurementError
from model.spectrum import power_spectrum


def fundamental_terms(samples, signal_bin):
    """Cosine and sine amplitudes of the record's fundamental, fitted with DC, and its time basis."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if not 0 < signal_bin < count / 2:
        raise MeasurementError(f"signal bin {signal_bin} is outside a record of {count} samples")
    phase = 2 * np.pi * signal_bin * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return coefficients[1:], basis[:, 1:]


def fundamental(samples, signal_bin):
    """The record's own fundamental, fitted as a sine and cosine at the signal bin, without DC."""
    terms, basis = fundamental_terms(samples, signal_bin)
    return basis @ terms


def cubic_fit(samples, signal_bin):
    """Fit samples as c0 + c1 u + c2 u^2 + c3 u^3 on the fitted fundamental u.

    Returns the four coefficients and the distortion of the held voltage,
    v + a2 v^2 + a3 v^3, as a2 = c2 / c1^2 (1/V) and a3 = c3 / c1^3 (1/V^2).
    """
    samples = np.asarray(samples, dtype=float)
    power_spectrum(samples)
    carrier = fundamental(samples, signal_bin)
    if np.abs(carrier).max() <= 1e-3 * np.abs(samples - samples.mean()).max():
        raise MeasurementError("no carrier at the signal bin")
    basis = np.column_stack([np.ones(len(samples)), carrier, carrier ** 2, carrier ** 3])
    c0, c1, c2, c3 = np.linalg.lstsq(basis, samples, rcond=None)[0]
    if c1 <= 0:
        raise MeasurementError(f"the fit's gain is {c1:g}, not positive")
    return {"c0": c0, "c1": c1, "c2": c2, "c3": c3, "a2": c2 / c1 ** 2, "a3": c3 / c1 ** 3}


def input_gain(samples, signal_bin, input_peak):
    """Linear gain g of the held voltage g v + a2 (g v)^2 + a3 (g v)^3 over an input v of the given peak.

    The cubic fit's c1 scales the record's own fundamental, which a3 has
    already compressed, back to the linear term.
    """
    if not (np.isfinite(input_peak) and input_peak > 0):
        raise MeasurementError(f"input peak must be positive, got {input_peak}")
    fit = cubic_fit(samples, signal_bin)
    terms, _ = fundamental_terms(samples, signal_bin)
    return float(fit["c1"] * np.hypot(*terms)) / input_peak


def harmonic_dbc(samples, signal_bin, order):
    """Power of a harmonic, folded into the first Nyquist zone, over the carrier in dB."""
    spectrum = power_spectrum(samples)
    count = len(np.asarray(samples))
    place = (order * signal_bin) % count
    place = min(place, count - place)
    if order < 2 or place in (0, signal_bin):
        raise MeasurementError(f"harmonic {order} of bin {signal_bin} falls on DC or on the carrier")
    if spectrum[signal_bin] <= 0 or spectrum[place] <= 0:
        raise MeasurementError("no carrier or an empty harmonic bin")
    return 10 * np.log10(spectrum[place] / spectrum[signal_bin])
