from pathlib import Path

import pytest

from benches.records import read_wrdata
from model.conversion import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_two_vectors_in_order():
    record = read_wrdata(CASES / "record_two_vectors.txt", ["first", "second"])
    assert record["time"].tolist() == [0.0, 1e-9, 3e-9]
    assert record["first"].tolist() == [1.0, 1.5, 1.7]
    assert record["second"].tolist() == [2.0, 2.5, 2.7]


@pytest.mark.parametrize("name,names", [
    ("record_two_vectors.txt", ["only"]),
    ("record_cut.txt", ["first", "second"]),
    ("no_such_record.txt", ["first"]),
])
def test_bad_records_fail(name, names):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, names)
