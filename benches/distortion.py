"""Sampler distortion from held samples of a sine at a known frequency: harmonics and a cubic on the fundamental."""

import numpy as np

from model.conversion import MeasurementError

HARMONICS = 3
# At 0.49 periods a sample the basis has a condition number of 1.41 on 100
# samples, 1.46 on 50 and 26 on 20. A harmonic that aliases onto DC or onto
# another harmonic makes it singular.
LARGEST_CONDITION = 10.0
SMALLEST_RECORD = 8


def harmonic_phasors(samples, cycles):
    """DC and the complex amplitudes of harmonics 1 to 3 of a record, fitted together at a known frequency.

    The input runs `cycles` periods per sample, and harmonic h holds the
    amplitude p of Re(p exp(2 pi i h cycles n)) at sample n. The record need
    not hold a whole number of periods, because the harmonics are fitted
    jointly rather than read from a spectrum.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < SMALLEST_RECORD:
        raise MeasurementError(f"a record needs at least {SMALLEST_RECORD} samples")
    if not np.isfinite(samples).all():
        raise MeasurementError("record holds a non-finite sample")
    if not (np.isfinite(cycles) and 0 < cycles < 0.5):
        raise MeasurementError(f"input frequency of {cycles} periods per sample is not between DC and Nyquist")

    phase = 2 * np.pi * cycles * np.arange(len(samples))
    columns = [np.ones(len(samples))]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    condition = np.linalg.cond(basis)
    if not condition <= LARGEST_CONDITION:
        raise MeasurementError(f"harmonics of {cycles} periods per sample cannot be told apart in {len(samples)} "
                               f"samples (condition number {condition:.3g})")

    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    phasors = coefficients[1::2] - 1j * coefficients[2::2]
    return coefficients[0], phasors


def cubic_fit(samples, cycles):
    """Fit samples as c0 + c1 u + c2 u^2 + c3 u^3 on the fitted fundamental u.

    Returns the four coefficients and the distortion of the held voltage,
    v + a2 v^2 + a3 v^3, as a2 = c2 / c1^2 (1/V) and a3 = c3 / c1^3 (1/V^2).
    A cubic of a sine of amplitude U has c2 U^2 / 2 in phase at the second
    harmonic, c3 U^3 / 4 at the third and 3 c3 U^3 / 4 at the fundamental, so
    the coefficients follow from the harmonics' parts in phase with the
    fundamental.
    """
    samples = np.asarray(samples, dtype=float)
    dc, phasors = harmonic_phasors(samples, cycles)
    amplitude = np.abs(phasors[0])
    if amplitude <= 1e-3 * np.abs(samples - samples.mean()).max():
        raise MeasurementError("no carrier at the input frequency")

    rotation = phasors[0] / amplitude
    second = (phasors[1] / rotation ** 2).real
    third = (phasors[2] / rotation ** 3).real
    c2 = 2 * second / amplitude ** 2
    c3 = 4 * third / amplitude ** 3
    c1 = 1 - 0.75 * c3 * amplitude ** 2
    c0 = dc - 0.5 * c2 * amplitude ** 2
    if c1 <= 0:
        raise MeasurementError(f"the fit's gain is {c1:g}, not positive")
    return {"c0": c0, "c1": c1, "c2": c2, "c3": c3, "a2": c2 / c1 ** 2, "a3": c3 / c1 ** 3,
            "amplitude": amplitude}


def input_gain(samples, cycles, input_peak):
    """Linear gain g of the held voltage g v + a2 (g v)^2 + a3 (g v)^3 over an input v of the given peak.

    The cubic fit's c1 scales the record's own fundamental, which a3 has
    already compressed, back to the linear term.
    """
    if not (np.isfinite(input_peak) and input_peak > 0):
        raise MeasurementError(f"input peak must be positive, got {input_peak}")
    fit = cubic_fit(samples, cycles)
    return float(fit["c1"] * fit["amplitude"]) / input_peak


def harmonic_dbc(samples, cycles, order):
    """Amplitude of harmonic 2 or 3, wherever it aliases, over the carrier in dB."""
    if order not in (2, 3):
        raise MeasurementError(f"harmonic {order} is not fitted, only 2 and 3")
    _, phasors = harmonic_phasors(samples, cycles)
    carrier, harmonic = np.abs(phasors[0]), np.abs(phasors[order - 1])
    if carrier <= 0 or harmonic <= 0:
        raise MeasurementError("no carrier or an empty harmonic")
    return 20 * np.log10(harmonic / carrier)
