"""Datasheet figures of the model at one corner: calibration, spectrum and linearity."""

import numpy as np

from model.adc import convert
from model.calibration import blind_fit, fit, nominal_weights
from model.conversion import LSB_VOLTS, code8, code10, estimate, register_weights
from model.linearity import code_density, dnl_min_lsb, inl_lsb
from model.spectrum import power_spectrum, sfdr_db, sndr_db

SAMPLE_RATE = 10e6
FULL_SCALE_VOLTS = 128 * LSB_VOLTS

# The blind fit is told none of the calibration sine: a part period, a phase
# and no offset of its own, so it sees only the converter's.
CALIBRATION_SAMPLES = 8192
CALIBRATION_PERIODS = 7.37
CALIBRATION_PHASE = 0.6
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


def sine(samples, periods, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * periods * np.arange(samples) / samples + phase)


def calibration_sine(amplitude=CALIBRATION_VOLTS):
    return sine(CALIBRATION_SAMPLES, CALIBRATION_PERIODS, amplitude, CALIBRATION_PHASE)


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


KNOWN_NAMES = {"sndr_db": "sndr_known_db", "sndr_code_db": "sndr_code_known_db", "sfdr_db": "sfdr_known_db",
               "inl_lsb": "inl_known_lsb", "dnl_min_lsb": "dnl_min_known_lsb"}


def measured(test, ramp_decisions, weights):
    """Figures of one set of weights on the test record and the ramp."""
    x = estimate(test, weights)
    words = code10(x)
    codes = code8(estimate(ramp_decisions, weights))
    dnl, inl = code_density(codes)
    return {
        "sndr_db": sndr_db(words, TEST_PERIODS),
        "sndr_code_db": sndr_db(code8(x), TEST_PERIODS),
        "sfdr_db": sfdr_db(words, TEST_PERIODS),
        "inl_lsb": inl_lsb(inl),
        "dnl_min_lsb": dnl_min_lsb(dnl),
        "words": words,
        "ramp_codes": codes,
        "dnl_lsb": dnl,
        "inl_per_code_lsb": inl,
    }


def evaluate(parameters, seed=1, nominal=None, calibration_volts=CALIBRATION_VOLTS):
    """Calibrate on one sine record, then measure SNDR, SFDR, INL and DNL.

    The figures come from the blind fit; the known-input fit's, on the same
    conversions, carry the suffix _known. Both fits' weights are rounded to
    the register format first. nominal is the table that the blind fit holds
    w1 at and starts from, the committed one unless given, and
    calibration_volts the calibration sine's peak.
    """
    rng = np.random.default_rng(seed)
    nominal = nominal_weights() if nominal is None else np.asarray(nominal, dtype=float)

    # calibration
    volts = calibration_sine(calibration_volts)
    calibration = convert(volts, parameters, rng)
    known_fit, known_offset = fit(calibration, volts)
    known = register_weights(known_fit)
    blind = blind_fit(calibration, nominal)
    weights = register_weights(blind.weights)
    # the known-input weights at the blind fit's scale, to tell its scale from its ratios
    rescaled = register_weights(known_fit * blind.weights[0] / known_fit[0])

    # near-Nyquist record and a ramp that the fits never saw
    test = convert(sine(TEST_SAMPLES, TEST_PERIODS, TEST_VOLTS), parameters, rng)
    span = max(ramp_end_lsb(weights), ramp_end_lsb(known))
    ramp_decisions = convert(ramp(span), parameters, rng)

    figures = measured(test, ramp_decisions, weights)
    cross = measured(test, ramp_decisions, known)
    for name, known_name in KNOWN_NAMES.items():
        figures[known_name] = cross[name]
    figures.update({
        "sndr_known_rescaled_db": sndr_db(code10(estimate(test, rescaled)), TEST_PERIODS),
        "dnl_known_per_code_lsb": cross["dnl_lsb"],
        "inl_known_per_code_lsb": cross["inl_per_code_lsb"],
        "known_offset_lsb": known_offset,
        "fitted_weights": weights,
        "fitted_offset_lsb": blind.offset_lsb,
        "fitted_amplitude_lsb": blind.amplitude_lsb,
        "fitted_frequency_hz": blind.frequency * SAMPLE_RATE,
        "condition": blind.condition,
        "known_weights": known,
        "calibration_decisions": calibration,
        "signal_hz": TEST_PERIODS * SAMPLE_RATE / TEST_SAMPLES,
        "frequency_hz": np.arange(TEST_SAMPLES // 2 + 1) * SAMPLE_RATE / TEST_SAMPLES,
        "spectrum_dbfs": spectrum_dbfs(figures["words"]),
        "codes": np.arange(1, 255),
    })
    return figures
