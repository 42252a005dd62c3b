import numpy as np
import pytest

from model.conversion import MeasurementError
from model.sine import fit_sine, sine_sndr_db, spectral_peak
from model.spectrum import windowed_sfdr_db

N = 8192
n = np.arange(N)


def tone(periods, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * periods * n / N + phase)


# sine fit

def test_fit_finds_every_parameter_with_its_sign():
    record = 3.0 * np.cos(2 * np.pi * 7.37 * n / N) - 2.0 * np.sin(2 * np.pi * 7.37 * n / N) - 0.4
    fit = fit_sine(record)
    assert fit.frequency == pytest.approx(7.37 / N, rel=1e-9)
    assert fit.cosine == pytest.approx(3.0, abs=1e-9)
    assert fit.sine == pytest.approx(-2.0, abs=1e-9)
    assert fit.offset == pytest.approx(-0.4, abs=1e-9)
    assert fit.amplitude == pytest.approx(np.hypot(3, 2), abs=1e-9)
    assert fit.at(n) == pytest.approx(record, abs=1e-9)


@pytest.mark.parametrize("periods", [3.7, 7.37, 2007.4])
def test_spectral_peak_lies_within_a_tenth_of_a_bin(periods):
    assert spectral_peak(tone(periods, 1.0)) * N == pytest.approx(periods, abs=0.1)


@pytest.mark.parametrize("periods", [0.8, 7.37, 2007.4, 4095.2])
def test_fit_settles_from_the_spectral_peak(periods):
    assert fit_sine(tone(periods, 1.0)).frequency * N == pytest.approx(periods, rel=1e-9)


def test_fit_with_gaps_needs_a_start_and_uses_the_times():
    times = np.flatnonzero(n % 5 != 0)
    record = tone(7.37, 2.0)[times]
    with pytest.raises(MeasurementError, match="starting frequency"):
        fit_sine(record, times)
    assert fit_sine(record, times, 7.3 / N).frequency * N == pytest.approx(7.37, rel=1e-9)


def test_sndr_of_a_second_tone():
    # 1 against 0.01 rms-equal tones: 40 dB, not 43 (power) and not -40
    record = tone(7.37, 1.0) + tone(301.7, 0.01)
    assert sine_sndr_db(record) == pytest.approx(40.0, abs=0.01)


def test_sndr_of_white_noise():
    noise = np.random.default_rng(5).normal(0.0, 0.01, N)
    expected = 10 * np.log10(0.5 / np.mean(noise**2))
    assert sine_sndr_db(tone(31.2, 1.0) + noise + 0.7) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("record", [
    np.zeros(N), np.full(N, 3.0), tone(7.37, 1.0)[:10], tone(7.37, 1.0).reshape(-1, 2),
    np.append(tone(7.37, 1.0), np.nan),
], ids=["zero", "constant", "short", "matrix", "nan"])
def test_garbled_record_fails_the_sine_fit(record):
    with pytest.raises(MeasurementError):
        sine_sndr_db(record)


@pytest.mark.parametrize("frequency", [0.0, 0.5, -0.1])
def test_frequency_outside_the_band_fails(frequency):
    with pytest.raises(MeasurementError):
        fit_sine(tone(7.37, 1.0), frequency=frequency)


# windowed SFDR

def test_sfdr_of_one_spur_off_the_bins():
    record = tone(7.37, 1.0) + tone(22.11, 1e-3) + 0.5
    assert windowed_sfdr_db(record) == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("first,second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_picks_the_larger_spur_in_either_order(first, second):
    record = tone(501.3, 1.0) + tone(1207.6, first) + tone(3000.45, second)
    assert windowed_sfdr_db(record) == pytest.approx(-20 * np.log10(3e-3), abs=0.05)


def test_sfdr_sees_a_spur_beside_the_carrier():
    record = tone(100.5, 1.0) + tone(110.2, 1e-3)
    assert windowed_sfdr_db(record) == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("record", [
    np.zeros(N), tone(7.37, 1.0)[:40], np.append(tone(7.37, 1.0), np.inf), tone(7.37, 1.0).reshape(-1, 2),
    tone(2.5, 1.0),
], ids=["zero", "short", "inf", "matrix", "near_dc"])
def test_garbled_record_fails_the_windowed_sfdr(record):
    with pytest.raises(MeasurementError):
        windowed_sfdr_db(record)


def test_pure_tone_has_no_spur_to_report():
    # leakage of the window alone, 92 dB down, and never a division by zero
    assert windowed_sfdr_db(tone(7.37, 1.0)) > 90
