import numpy as np
import pytest

from benches.power import mode_windows
from model.conversion import MeasurementError

# nine fast conversions of 100 ns, a mode change, then nine slow ones of 500 ns
FAST = 202.2e-9 + 100e-9 * np.arange(9)
SLOW = 1335.5e-9 + 500e-9 * np.arange(9)
EDGES = np.concatenate([FAST, SLOW])
MODES = np.concatenate([np.ones(9, dtype=bool), np.zeros(9, dtype=bool)])


def test_windows_span_eight_conversions_each():
    fast, slow = mode_windows(EDGES, MODES)
    assert fast == pytest.approx((202.2e-9, 1002.2e-9))
    assert slow == pytest.approx((1335.5e-9, 5335.5e-9))


def test_earlier_conversions_are_left_out():
    edges = np.concatenate([[102.2e-9], EDGES, [5835.5e-9]])
    modes = np.concatenate([[True], MODES, [False]])
    fast, slow = mode_windows(edges, modes)
    assert fast == pytest.approx((202.2e-9, 1002.2e-9))
    assert slow == pytest.approx((1835.5e-9, 5835.5e-9))


@pytest.mark.parametrize("drop", [0, 8, 9, 17])
def test_one_conversion_short_fails(drop):
    with pytest.raises(MeasurementError):
        mode_windows(np.delete(EDGES, drop), np.delete(MODES, drop))


def test_garbled_modes_or_edges_fail():
    with pytest.raises(MeasurementError):
        mode_windows(EDGES, MODES[::-1])
    with pytest.raises(MeasurementError):
        mode_windows(EDGES, MODES[:-1])
    with pytest.raises(MeasurementError):
        mode_windows(EDGES[::-1], MODES)
