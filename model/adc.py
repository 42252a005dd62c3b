"""Behavioural converter: sampler, ladder and comparator with their errors."""

import math
from dataclasses import dataclass

import numpy as np

from model.conversion import BITS, LSB_VOLTS, MeasurementError


@dataclass(frozen=True)
class Parameters:
    """One corner of the converter.

    Weights are in LSB, b1 first. Noise figures are rms and input referred,
    the offset is the input at which the comparator trips, gain is the
    sampler's held voltage over its input, and distortion holds (a2 in 1/V,
    a3 in 1/V^2) of the held voltage.
    """

    weights: tuple
    offset_mv: float = 0.0
    preamp_noise_mv: float = 0.0
    latch_noise_mv: float = 0.0
    ktc_mv: float = 0.0
    distortion: tuple = (0.0, 0.0)
    gain: float = 1.0

    def __post_init__(self):
        weights = tuple(float(weight) for weight in np.ravel(self.weights))
        if len(weights) != BITS or not all(math.isfinite(weight) and weight > 0 for weight in weights):
            raise MeasurementError(f"the ladder needs {BITS} positive weights, got {weights}")
        distortion = tuple(float(term) for term in np.ravel(self.distortion))
        if len(distortion) != 2 or not all(map(math.isfinite, distortion)):
            raise MeasurementError(f"distortion must be (a2, a3), got {distortion}")
        noises = (self.preamp_noise_mv, self.latch_noise_mv, self.ktc_mv)
        if not all(math.isfinite(noise) and noise >= 0 for noise in noises) or not math.isfinite(self.offset_mv):
            raise MeasurementError("offset and noise must be finite, and noise not negative")
        if not (math.isfinite(self.gain) and self.gain > 0):
            raise MeasurementError(f"sampler gain must be positive, got {self.gain}")
        object.__setattr__(self, "weights", weights)
        object.__setattr__(self, "distortion", distortion)

    @property
    def decision_noise_mv(self):
        return math.hypot(self.preamp_noise_mv, self.latch_noise_mv)


def held(volts, parameters, rng):
    """Differential voltage held on the top plates, in volts."""
    a2, a3 = parameters.distortion
    linear = parameters.gain * volts
    distorted = linear + a2 * linear**2 + a3 * linear**3
    return distorted + rng.normal(0.0, parameters.ktc_mv * 1e-3, volts.shape)


def decision_residues(volts, parameters, rng):
    """Decisions d1..d9 (N x 9 of 0 and 1) and the residue in volts that each was taken on.

    The residue is the held sample less the DAC value and the threshold,
    before the decision noise is added.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size == 0 or not np.isfinite(volts).all():
        raise MeasurementError("inputs must be a non-empty vector of finite volts")

    weights = np.array(parameters.weights)
    sample = held(volts, parameters, rng) / LSB_VOLTS
    threshold = parameters.offset_mv * 1e-3 / LSB_VOLTS
    noise = parameters.decision_noise_mv * 1e-3 / LSB_VOLTS

    # DAC value sum(bj wj) - w1 starts at 0 in the sample state 1 0000 0000
    dac = np.zeros_like(sample)
    decisions = np.zeros((len(sample), BITS), dtype=int)
    residues = np.zeros((len(sample), BITS))
    for k in range(BITS):
        residues[:, k] = (sample - dac - threshold) * LSB_VOLTS
        decision = sample - dac + rng.normal(0.0, noise, sample.shape) > threshold
        decisions[:, k] = decision
        dac -= np.where(decision, 0.0, weights[k])
        if k + 1 < BITS:
            dac += weights[k + 1]
    return decisions, residues


def convert(volts, parameters, rng):
    """Decisions d1..d9 (N x 9 of 0 and 1) for differential inputs in volts."""
    return decision_residues(volts, parameters, rng)[0]
