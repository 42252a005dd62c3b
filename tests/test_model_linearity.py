import numpy as np
import pytest

from model.conversion import MeasurementError
from model.linearity import code_density, dnl_min_lsb, inl_lsb, sine_density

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


# sine histogram

SINE_SAMPLES = 2**16


def sine_levels(amplitude=129.0, offset=0.3, periods=11.37, samples=SINE_SAMPLES):
    return offset + amplitude * np.sin(2 * np.pi * periods * np.arange(samples) / samples + 0.4)


def sine_codes(levels, moves=None):
    """Codes of a quantizer whose transition into code k sits at k - 128, some moved by given LSB."""
    transitions = np.arange(1.0, 256.0) - 128
    for code, shift in (moves or {}).items():
        transitions[code - 1] += shift
    return np.searchsorted(transitions, levels, side="right")


def test_ideal_quantizer_under_a_sine_is_flat():
    levels = sine_levels()
    codes, dnl, inl = sine_density(sine_codes(levels), levels)
    assert codes[0] == 1 and codes[-1] == 254
    assert len(dnl) == 254 and len(inl) == 255
    assert np.abs(dnl).max() < 0.01
    assert np.abs(inl).max() < 0.01


def test_moved_transition_under_a_sine():
    # transition into code 101 half an LSB early: code 100 narrow, 101 wide
    levels = sine_levels()
    codes, dnl, inl = sine_density(sine_codes(levels, {101: -0.5}), levels)
    assert dnl[codes == 100][0] == pytest.approx(-0.5, abs=0.01)
    assert dnl[codes == 101][0] == pytest.approx(0.5, abs=0.01)
    # INL at the transition into code 101, the 101st from that into code 1
    assert inl[100] == pytest.approx(-0.5, abs=0.01)
    assert inl_lsb(inl) == pytest.approx(0.5, abs=0.01)


def test_small_sine_measures_only_its_whole_codes():
    levels = sine_levels(amplitude=60.0, offset=0.0)
    codes, dnl, _ = sine_density(sine_codes(levels), levels)
    assert codes[0] == 69 and codes[-1] == 186
    assert np.abs(dnl).max() < 0.01


def test_missing_code_under_a_sine():
    levels = sine_levels()
    _, dnl, _ = sine_density(sine_codes(levels, {51: -1.0}), levels)
    assert dnl_min_lsb(dnl) == -1.0


@pytest.mark.parametrize("first,second", [(0.25, -0.75), (-0.75, 0.25)])
def test_sine_worst_in_either_order(first, second):
    levels = sine_levels()
    _, dnl, inl = sine_density(sine_codes(levels, {60: first, 200: second}), levels)
    assert inl_lsb(inl) == pytest.approx(0.75, abs=0.01)
    assert dnl_min_lsb(dnl) == pytest.approx(-0.75, abs=0.01)


def test_wrong_fitted_amplitude_shows():
    # a fitted sine 2% too large reads every code 2% wide
    levels = sine_levels()
    _, dnl, _ = sine_density(sine_codes(levels), 1.02 * levels)
    assert np.median(dnl) == pytest.approx(0.02, abs=0.005)


@pytest.mark.parametrize("garble", ["float", "length", "nan", "above", "narrow", "sparse", "empty"])
def test_garbled_sine_record_fails(garble):
    levels = sine_levels()
    codes = sine_codes(levels)
    if garble == "float":
        codes = codes.astype(float)
    elif garble == "length":
        levels = levels[:-1]
    elif garble == "nan":
        levels[5] = np.nan
    elif garble == "above":
        codes[7] = 256
    elif garble == "narrow":
        levels = sine_levels(amplitude=5.0)
        codes = sine_codes(levels)
    elif garble == "sparse":
        levels = sine_levels(samples=1000)
        codes = sine_codes(levels)
    else:
        codes, levels = codes[:0], levels[:0]
    with pytest.raises(MeasurementError):
        sine_density(codes, levels)
