import numpy as np
import pytest

from benches.ladder_weights import radices, redundancy_margins, step_weights
from model.conversion import LSB_VOLTS, MeasurementError

BINARY = np.array([128, 64, 32, 16, 8, 4, 2, 1, 0.5])
EDGES = [100e-9 + 40e-9 * k for k in range(9)]


def staircase(weights):
    time = np.linspace(0, 500e-9, 50001)
    differential = np.zeros_like(time)
    for k, (edge, weight) in enumerate(zip(EDGES, weights)):
        sign = 1.0 if k == 0 else -1.0
        window = (time >= edge) & (time < edge + 20e-9)
        differential[window] += sign * weight * LSB_VOLTS
    return time, differential


def test_weights_from_steps():
    time, differential = staircase(BINARY)
    assert step_weights(time, differential, EDGES) == pytest.approx(BINARY, abs=1e-9)


def test_a_bit_stepping_the_wrong_way_fails():
    time, differential = staircase(BINARY)
    with pytest.raises(MeasurementError):
        step_weights(time, -differential, EDGES)
    with pytest.raises(MeasurementError):
        step_weights(time, differential, EDGES[:8])
    with pytest.raises(MeasurementError):
        step_weights(time[:1000], differential[:1000], EDGES)


def test_binary_radix_and_margins():
    assert radices(BINARY) == pytest.approx([2.0] * 8)
    assert redundancy_margins(BINARY) == pytest.approx([0.5] * 9)


def test_margins_find_a_short_bit_in_either_place():
    high = BINARY.copy()
    high[2] += 0.7
    assert redundancy_margins(high)[2] == pytest.approx(-0.2)
    assert redundancy_margins(high)[1] == pytest.approx(1.2)
    low = BINARY.copy()
    low[6] += 0.7
    assert redundancy_margins(low)[6] == pytest.approx(-0.2)
    assert redundancy_margins(low).min() == pytest.approx(-0.2)
