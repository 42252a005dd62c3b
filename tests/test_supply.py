import numpy as np
import pytest

from benches.supply import average_power
from model.conversion import MeasurementError

TIME = np.array([0.0, 0.1, 0.15, 0.5, 0.9, 1.0, 1.7, 2.0]) * 1e-6


def test_constant_draw_on_uneven_steps():
    volts = np.full_like(TIME, 1.8)
    amps = np.full_like(TIME, 1e-3)
    assert average_power(TIME, [volts], [amps], 0.0, 2e-6) == pytest.approx(1.8e-3)


def test_square_draw_averages_to_half():
    time = np.linspace(0, 2e-6, 2001)
    amps = np.where(time < 1e-6, 2e-3, 0.0)
    volts = np.full_like(time, 1.8)
    assert average_power(time, [volts], [amps], 0.0, 2e-6) == pytest.approx(1.8e-3, rel=2e-3)
    assert average_power(time, [volts], [amps], 1e-6 + 1e-9, 2e-6) == pytest.approx(0.0, abs=1e-9)


def test_two_supplies_with_a_returning_one():
    volts = [np.full_like(TIME, 1.8), np.full_like(TIME, 1.4)]
    amps = [np.full_like(TIME, 1e-3), np.full_like(TIME, -0.5e-3)]
    assert average_power(TIME, volts, amps, 0.2e-6, 1.8e-6) == pytest.approx(1.1e-3)
    flipped = [amps[0], -amps[1]]
    assert average_power(TIME, volts, flipped, 0.2e-6, 1.8e-6) == pytest.approx(2.5e-3)


def test_bad_windows_and_records_fail():
    volts = np.full_like(TIME, 1.8)
    amps = np.full_like(TIME, 1e-3)
    with pytest.raises(MeasurementError):
        average_power(TIME, [volts], [amps], 1e-6, 3e-6)
    with pytest.raises(MeasurementError):
        average_power(TIME, [volts], [amps[:-1]], 0.0, 1e-6)
    bad = amps.copy()
    bad[2] = np.inf
    with pytest.raises(MeasurementError):
        average_power(TIME, [volts], [bad], 0.0, 1e-6)
