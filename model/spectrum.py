"""Spectral figures of a record, coherently sampled or windowed."""

import numpy as np

from model.conversion import MeasurementError


def power_spectrum(samples):
    """One-sided power per bin of a real record, DC removed, no window.

    Every bin between DC and Nyquist folds its negative-frequency twin into
    itself, the Nyquist bin of an even record has no twin, so it counts half.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise MeasurementError("a record needs at least eight samples")
    if not np.isfinite(samples).all():
        raise MeasurementError("record holds a non-finite sample")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr_db(samples, signal_bin):
    """Carrier over the largest other bin, in dB.

    The record must hold an exact whole number of input periods, so the
    carrier sits in one bin and needs no window.
    """
    spectrum = power_spectrum(samples)
    if not 0 < signal_bin < len(spectrum) - 1:
        raise MeasurementError(f"signal bin {signal_bin} is outside the record's spectrum")
    carrier = spectrum[signal_bin]
    rest = np.delete(spectrum[1:], signal_bin - 1)
    spur = rest.max()
    if carrier <= 0 or carrier < spur:
        raise MeasurementError("the carrier is not the largest tone: no input reached the record")
    if spur <= 0:
        raise MeasurementError("no spur at all: the record is not a simulation")
    return 10 * np.log10(carrier / spur)


def sndr_db(samples, signal_bin):
    """Carrier over everything else but DC, in dB."""
    spectrum = power_spectrum(samples)
    if not 0 < signal_bin < len(spectrum) - 1:
        raise MeasurementError(f"signal bin {signal_bin} is outside the record's spectrum")
    carrier = spectrum[signal_bin]
    rest = spectrum[1:].sum() - carrier
    if carrier <= 0 or rest <= 0:
        raise MeasurementError("no carrier or no error in the record")
    return 10 * np.log10(carrier / rest)


# 4-term Blackman-Harris: leakage stays 92 dB down from 4 bins off a tone
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
WINDOWED_SAMPLES = 64


def blackman_harris(samples):
    angle = 2 * np.pi * np.arange(samples) / samples
    return sum((-1) ** order * weight * np.cos(order * angle) for order, weight in enumerate(BLACKMAN_HARRIS))


def windowed_sfdr_db(samples):
    """Carrier over the largest spur of a record of any frequency, in dB.

    A tone's power is the sum of its peak bin and LOBE_BINS bins either side.
    The spur is looked for outside the carrier's bins and those of DC.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < WINDOWED_SAMPLES:
        raise MeasurementError(f"a windowed spectrum needs at least {WINDOWED_SAMPLES} samples")
    if not np.isfinite(samples).all():
        raise MeasurementError("record holds a non-finite sample")
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(len(samples)))) ** 2
    spectrum[0] = 0.0

    def lobe(bin_):
        return slice(max(bin_ - LOBE_BINS, 0), bin_ + LOBE_BINS + 1)

    peak = int(np.argmax(spectrum))
    carrier = spectrum[lobe(peak)].sum()
    if carrier <= 0:
        raise MeasurementError("no carrier in the record")
    if peak <= LOBE_BINS:
        raise MeasurementError(f"the carrier lies within {LOBE_BINS} bins of DC: too few periods in the record")
    spectrum[:LOBE_BINS + 1] = 0.0
    spectrum[lobe(peak)] = 0.0
    spur = spectrum[lobe(int(np.argmax(spectrum)))].sum()
    if spur <= 0:
        raise MeasurementError("no spur at all: the record is not a conversion")
    return 10 * np.log10(carrier / spur)


def sample_at(time, signal, instants):
    """Signal read at given instants, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and signal must be matching vectors")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, signal)
