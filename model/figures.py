"""Datasheet figures of the model at one corner: calibration, spectrum and linearity."""

import numpy as np

from model.adc import convert
from model.calibration import fit
from model.conversion import LSB_VOLTS, code8, code10, estimate
from model.linearity import code_density, dnl_min_lsb, inl_lsb
from model.spectrum import power_spectrum, sfdr_db, sndr_db

SAMPLE_RATE = 10e6
FULL_SCALE_VOLTS = 128 * LSB_VOLTS

CALIBRATION_SAMPLES = 8192
CALIBRATION_PERIODS = 7
# Inside the range of -134 to +134 LSB with room for a few sigma of offset
CALIBRATION_VOLTS = 0.79

TEST_SAMPLES = 4096
TEST_PERIODS = 2007
# -0.5 dBFS, so the untrimmed offset does not clip the 8-bit code
TEST_VOLTS = FULL_SCALE_VOLTS * 10 ** (-0.5 / 20)

RAMP_HITS = 64
# The ramp runs 10% past the calibrated range on each side, so a calibration
# whose gain is a few percent off still drives both end codes.
RAMP_MARGIN = 1.1


def sine(samples, periods, amplitude):
    return amplitude * np.sin(2 * np.pi * periods * np.arange(samples) / samples)


def ramp_end_lsb(weights):
    """Half-span of the code-density ramp, past both ends of the range that the weights give."""
    weights = np.asarray(weights, dtype=float)
    low = weights[0] - weights[-1] / 2
    high = weights[1:].sum() + weights[-1] / 2
    return RAMP_MARGIN * max(low, high, 128.0)


def ramp(end_lsb):
    steps = np.arange(int(np.ceil(2 * end_lsb * RAMP_HITS))) + 0.5
    return (steps / RAMP_HITS - end_lsb) * LSB_VOLTS


def ramp_codes(parameters, weights, rng):
    """8-bit codes of the code-density ramp, read with the given weights."""
    volts = ramp(ramp_end_lsb(weights))
    return code8(estimate(convert(volts, parameters, rng), weights))


def linearity(parameters, weights, rng):
    """Code-density DNL and INL of the 8-bit codes read with the given weights."""
    return code_density(ramp_codes(parameters, weights, rng))


def spectrum_dbfs(words):
    """Spectrum of a corrected-word record against a full-scale sine, in dBFS."""
    full_scale = (4 * 128 * len(words) / 2) ** 2
    # floor keeps empty bins plottable
    return 10 * np.log10(power_spectrum(words) / full_scale + 1e-20)


def evaluate(parameters, seed=1):
    """Calibrate on one sine record, then measure SNDR, SFDR, INL and DNL."""
    rng = np.random.default_rng(seed)

    # calibration
    known = sine(CALIBRATION_SAMPLES, CALIBRATION_PERIODS, CALIBRATION_VOLTS)
    weights, offset = fit(convert(known, parameters, rng), known)

    # near-Nyquist record the fit never saw
    test = sine(TEST_SAMPLES, TEST_PERIODS, TEST_VOLTS)
    x = estimate(convert(test, parameters, rng), weights)
    words = code10(x)

    # code density on the calibrated 8-bit codes
    codes = ramp_codes(parameters, weights, rng)
    dnl, inl = code_density(codes)

    return {
        "sndr_db": sndr_db(words, TEST_PERIODS),
        "sndr_code_db": sndr_db(code8(x), TEST_PERIODS),
        "sfdr_db": sfdr_db(words, TEST_PERIODS),
        "inl_lsb": inl_lsb(inl),
        "dnl_min_lsb": dnl_min_lsb(dnl),
        "fitted_weights": weights,
        "fitted_offset_lsb": offset,
        "signal_hz": TEST_PERIODS * SAMPLE_RATE / TEST_SAMPLES,
        "frequency_hz": np.arange(TEST_SAMPLES // 2 + 1) * SAMPLE_RATE / TEST_SAMPLES,
        "spectrum_dbfs": spectrum_dbfs(words),
        "words": words,
        "ramp_codes": codes,
        "codes": np.arange(1, 255),
        "dnl_lsb": dnl,
        "inl_per_code_lsb": inl,
    }
