"""Spectral figures of a coherently sampled record."""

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
