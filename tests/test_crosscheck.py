"""Spectrum and code-density figures of model/ against the adctoolbox package."""

import adctoolbox
import numpy as np
import pytest

from model.adc import Parameters
from model.figures import TEST_PERIODS, TEST_SAMPLES, evaluate, sine
from model.linearity import code_density
from model.spectrum import sfdr_db, sndr_db

NOMINAL = np.array([133.3894, 69.4675, 37.4043, 20.1194, 10.8269, 5.8113, 3.1044, 1.6236, 0.7866])
# tt decision noise, kT/C and offset of the model bench's parameters
TT_NOISE = dict(preamp_noise_mv=0.34, latch_noise_mv=0.26, ktc_mv=0.13, offset_mv=0.8)


def over_redundancy():
    """w4 1.5 LSB over the lower weights plus one LSB: codes go missing."""
    ladder = NOMINAL.copy()
    ladder[3] = NOMINAL[4:].sum() + 2.5
    return ladder


def wide_gap():
    """w2 3 LSB over the lower weights plus one LSB: a gap near mid-scale."""
    ladder = NOMINAL.copy()
    ladder[1] = NOMINAL[2:].sum() + 4
    return ladder


RECORDS = {
    "tt with noise": Parameters(NOMINAL, **TT_NOISE),
    "over redundancy": Parameters(over_redundancy(), **TT_NOISE),
    "wide gap": Parameters(wide_gap()),
}


def toolbox_spectrum(record):
    # Rectangular window and no side bins: a coherent record's own bins
    return adctoolbox.analyze_spectrum(np.asarray(record, dtype=float), win_type="boxcar", side_bin=0,
                                       create_plot=False, show_label=False)


def toolbox_density(codes):
    return adctoolbox.analyze_inl_from_ramp(codes, num_bits=8, create_plot=False)


def test_ideal_quantizer():
    record = np.clip(np.floor(sine(TEST_SAMPLES, TEST_PERIODS, 127.5)), -128, 127) + 0.5
    toolbox = toolbox_spectrum(record)
    assert sndr_db(record, TEST_PERIODS) == pytest.approx(toolbox["sndr_dbc"], abs=1e-3)
    assert sfdr_db(record, TEST_PERIODS) == pytest.approx(toolbox["sfdr_dbc"], abs=1e-3)


def test_nyquist_tone():
    n = np.arange(4096)
    record = 100 * np.sin(2 * np.pi * 2007 * n / 4096) + np.cos(np.pi * n)
    toolbox = toolbox_spectrum(record)
    assert sndr_db(record, 2007) == pytest.approx(toolbox["sndr_dbc"], abs=1e-3)
    assert sfdr_db(record, 2007) == pytest.approx(toolbox["sfdr_dbc"], abs=1e-3)


@pytest.mark.parametrize("name", RECORDS)
def test_calibrated_words(name):
    figures = evaluate(RECORDS[name])
    toolbox = toolbox_spectrum(figures["words"])
    assert figures["sndr_db"] == pytest.approx(toolbox["sndr_dbc"], abs=1e-3)
    assert figures["sfdr_db"] == pytest.approx(toolbox["sfdr_dbc"], abs=1e-3)


@pytest.mark.parametrize("name", RECORDS)
def test_code_density(name):
    figures = evaluate(RECORDS[name])
    dnl, inl = code_density(figures["ramp_codes"])
    toolbox = toolbox_density(figures["ramp_codes"])
    assert np.array_equal(toolbox["code"], np.arange(1, 255))
    np.testing.assert_allclose(dnl, toolbox["dnl"], rtol=0, atol=1e-12)
    # The toolbox's transition INL has one more point, the zero below code 1
    np.testing.assert_allclose(np.concatenate([[0.0], inl]), toolbox["inl"], rtol=0, atol=1e-12)


def test_bad_ladders_are_bad():
    assert evaluate(RECORDS["over redundancy"])["dnl_min_lsb"] == -1.0
    assert evaluate(RECORDS["wide gap"])["dnl_min_lsb"] == -1.0
    assert evaluate(RECORDS["wide gap"])["inl_lsb"] > 1.0
