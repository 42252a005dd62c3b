import numpy as np
import pytest

from model.conversion import MeasurementError
from model.linearity import code_density, dnl_min_lsb, inl_lsb

HITS = 64


def quantize(moves=None, hits=HITS, start=-2, stop=258):
    """Codes of a fine ramp through a quantizer whose transition into code k sits at k LSB.

    moves shifts given transitions, in LSB.
    """
    transitions = np.arange(1.0, 256.0)
    for code, shift in (moves or {}).items():
        transitions[code - 1] += shift
    ramp = start + (np.arange((stop - start) * hits) + 0.5) / hits
    return np.searchsorted(transitions, ramp, side="right")


def test_ideal_quantizer_is_flat():
    dnl, inl = code_density(quantize())
    assert len(dnl) == 254
    assert np.abs(dnl).max() == pytest.approx(0.0, abs=1e-12)
    assert np.abs(inl).max() == pytest.approx(0.0, abs=1e-12)


def test_moved_transition():
    # transition into code 101 half an LSB early: code 100 narrow, 101 wide
    dnl, inl = code_density(quantize({101: -0.5}))
    assert dnl[99] == pytest.approx(-0.5)
    assert dnl[100] == pytest.approx(0.5)
    assert inl[99] == pytest.approx(-0.5)
    assert inl_lsb(inl) == pytest.approx(0.5)
    assert np.abs(np.delete(inl, 99)).max() == pytest.approx(0.0, abs=1e-12)


def test_gain_step_bows_the_end_point_line():
    # codes 1 to 127 at 60/64 LSB, 128 to 254 at 68/64 LSB
    transitions = np.concatenate([1 + np.arange(128) * 60 / 64, 120.0625 + np.arange(1, 128) * 68 / 64])
    ramp = -2 + (np.arange(260 * HITS) + 0.5) / HITS
    dnl, inl = code_density(np.searchsorted(transitions, ramp, side="right"))
    assert dnl[:127] == pytest.approx(np.full(127, -1 / 16))
    assert dnl[127:] == pytest.approx(np.full(127, 1 / 16))
    assert inl_lsb(inl) == pytest.approx(127 / 16)


def test_missing_code():
    dnl, _ = code_density(quantize({51: -1.0}))
    assert dnl_min_lsb(dnl) == -1.0


@pytest.mark.parametrize("first,second", [(0.25, -0.75), (-0.75, 0.25)])
def test_worst_in_either_order(first, second):
    dnl, inl = code_density(quantize({60: first, 200: second}))
    assert inl_lsb(inl) == pytest.approx(0.75)
    assert dnl_min_lsb(dnl) == pytest.approx(-0.75)


@pytest.mark.parametrize("codes", [
    quantize().astype(float),
    quantize().reshape(-1, 2),
    np.array([], dtype=int),
    np.append(quantize(), 256),
    np.append(quantize(), -1),
    quantize(stop=250),
    quantize(start=3),
    quantize(hits=4),
], ids=["float", "matrix", "empty", "above", "below", "short_top", "short_bottom", "sparse"])
def test_garbled_codes_fail(codes):
    with pytest.raises(MeasurementError):
        code_density(codes)
