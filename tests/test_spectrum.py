import numpy as np
import pytest

from model.conversion import MeasurementError
from model.spectrum import sample_at, sfdr_db, sndr_db

N = 100
BIN = 49
n = np.arange(N)


def tone(bin_, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + 0.3)


def test_sfdr_of_one_spur():
    # HD2 of 49 in 100 aliases to bin 2
    record = tone(BIN, 1.0) + tone(2, 1e-3) + 0.9
    assert sfdr_db(record, BIN) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("first,second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_picks_the_larger_spur_in_either_order(first, second):
    record = tone(BIN, 1.0) + tone(3, first) + tone(5, second)
    assert sfdr_db(record, BIN) == pytest.approx(-20 * np.log10(3e-3), abs=0.01)


def test_sndr_sums_every_spur():
    record = tone(BIN, 1.0) + tone(3, 1e-2) + tone(5, 1e-2)
    assert sndr_db(record, BIN) == pytest.approx(40 - 10 * np.log10(2), abs=0.01)


def test_nyquist_tone_counts_once():
    # 100 sin at bin 2007 of 4096 against a unit tone at Nyquist: 5000 to 1
    n = np.arange(4096)
    record = 100 * np.sin(2 * np.pi * 2007 * n / 4096) + np.cos(np.pi * n)
    assert sndr_db(record, 2007) == pytest.approx(36.99, abs=0.005)
    assert sfdr_db(record, 2007) == pytest.approx(36.99, abs=0.005)


def test_odd_record_has_no_nyquist_bin():
    n = np.arange(101)
    record = 100 * np.sin(2 * np.pi * 49 * n / 101) + np.sin(2 * np.pi * 50 * n / 101)
    assert sndr_db(record, 49) == pytest.approx(40.0, abs=0.005)


def test_missing_or_garbled_records_fail():
    with pytest.raises(MeasurementError):
        sfdr_db([], BIN)
    with pytest.raises(MeasurementError):
        sfdr_db(np.full(N, 0.9), BIN)
    bad = tone(BIN, 1.0)
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        sfdr_db(bad, BIN)
    with pytest.raises(MeasurementError):
        sfdr_db(tone(BIN, 1.0), 0)
    with pytest.raises(MeasurementError):
        sfdr_db(tone(BIN, 1e-3) + tone(7, 1.0), BIN)


def test_sample_at_reads_the_right_instant():
    time = np.array([0.0, 1.0, 3.0])
    signal = np.array([0.0, 1.0, 5.0])
    assert sample_at(time, signal, [0.5, 2.0]).tolist() == [0.5, 3.0]
    with pytest.raises(MeasurementError):
        sample_at(time, signal, [4.0])
