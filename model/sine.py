"""Least-squares sine fit of a record whose frequency is known only roughly."""

from dataclasses import dataclass

import numpy as np

from model.conversion import MeasurementError

MINIMUM_SAMPLES = 16
MAXIMUM_ITERATIONS = 20
# settled once the last frequency step moves the phase at the record's end by under a microradian
SETTLED_RADIANS = 1e-6


@dataclass(frozen=True)
class SineFit:
    """offset + cosine cos(2 pi f n) + sine sin(2 pi f n), f in cycles per sample."""

    frequency: float
    cosine: float
    sine: float
    offset: float

    @property
    def amplitude(self):
        return float(np.hypot(self.cosine, self.sine))

    def at(self, times):
        angle = 2 * np.pi * self.frequency * np.asarray(times, dtype=float)
        return self.offset + self.cosine * np.cos(angle) + self.sine * np.sin(angle)


def checked_record(samples, times=None):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < MINIMUM_SAMPLES:
        raise MeasurementError(f"a sine fit needs a vector of at least {MINIMUM_SAMPLES} samples")
    if not np.isfinite(samples).all():
        raise MeasurementError("record holds a non-finite sample")
    if times is None:
        return samples, np.arange(len(samples), dtype=float)
    times = np.asarray(times, dtype=float)
    if times.shape != samples.shape or not np.isfinite(times).all() or np.any(np.diff(times) <= 0):
        raise MeasurementError("sample times must be finite, rising and one for each sample")
    return samples, times


def spectral_peak(samples):
    """Frequency of the largest tone in cycles per sample, from a Hann-windowed spectrum.

    Parabolic interpolation on the log magnitude around the peak bin puts it
    within a few hundredths of a bin once the record holds a few periods,
    close enough to start a fit.
    """
    samples, _ = checked_record(samples)
    window = np.hanning(len(samples) + 1)[:-1]
    magnitude = np.abs(np.fft.rfft((samples - samples.mean()) * window))
    peak = 1 + int(np.argmax(magnitude[1:-1]))
    if magnitude[peak] <= 1e-9 * np.abs(samples).max(initial=0.0) * len(samples):
        raise MeasurementError("no tone in the record")
    left, centre, right = np.log(np.maximum(magnitude[peak - 1:peak + 2], 1e-300))
    curvature = left - 2 * centre + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return (peak + float(np.clip(shift, -0.5, 0.5))) / len(samples)


def linear_terms(times, frequency):
    angle = 2 * np.pi * frequency * times
    return np.cos(angle), np.sin(angle)


def fit_sine(samples, times=None, frequency=None):
    """Four-parameter sine fit (IEEE 1057): offset, cosine, sine and frequency.

    The frequency starts from the spectral peak or from the given guess, and
    each Gauss-Newton step solves the linearized problem by least squares.
    """
    samples, times = checked_record(samples, times)
    if frequency is None:
        if np.any(np.diff(times) != 1):
            raise MeasurementError("a record with gaps needs a starting frequency")
        frequency = spectral_peak(samples)
    frequency = float(frequency)
    if not 0 < frequency < 0.5:
        raise MeasurementError(f"frequency {frequency} is not between 0 and half the sample rate")
    span = times[-1] - times[0]

    cosine, sine = linear_terms(times, frequency)
    system = np.column_stack([cosine, sine, np.ones_like(times)])
    a, b, _ = np.linalg.lstsq(system, samples, rcond=None)[0]
    for _ in range(MAXIMUM_ITERATIONS):
        slope = 2 * np.pi * times * (b * cosine - a * sine)
        system = np.column_stack([cosine, sine, np.ones_like(times), slope])
        a, b, _, step = np.linalg.lstsq(system, samples, rcond=None)[0]
        frequency += step
        if not 0 < frequency < 0.5:
            raise MeasurementError("sine fit ran out of the band: no sine in the record")
        cosine, sine = linear_terms(times, frequency)
        if abs(2 * np.pi * step * span) < SETTLED_RADIANS:
            break
    else:
        raise MeasurementError(f"sine fit did not settle in {MAXIMUM_ITERATIONS} steps")

    system = np.column_stack([cosine, sine, np.ones_like(times)])
    a, b, c = np.linalg.lstsq(system, samples, rcond=None)[0]
    return SineFit(frequency, float(a), float(b), float(c))


def sine_sndr_db(samples, frequency=None):
    """Fitted sine's power over the power of what the fit leaves, in dB."""
    samples, times = checked_record(samples)
    fit = fit_sine(samples, frequency=frequency)
    error = np.mean((samples - fit.at(times)) ** 2)
    if fit.amplitude == 0 or error == 0:
        raise MeasurementError("no sine or no error in the record")
    return 10 * np.log10(fit.amplitude**2 / 2 / error)
