import re
from pathlib import Path

import pytest

from benches.write_reset_weights import INCLUDE, TABLE, include_text, main
from model.conversion import MeasurementError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def literals(text):
    return [int(value) for value in re.findall(r"13'd(\d+)", text)]


def test_committed_include_is_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    target = tmp_path / "nominal_weights.svh"
    main(TABLE, target)
    assert target.read_text() == (ROOT / INCLUDE).read_text()


def test_first_line_names_generator_and_table(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    target = tmp_path / "nominal_weights.svh"
    main(TABLE, target)
    first = target.read_text().splitlines()[0]
    assert "benches/write_reset_weights.py" in first and TABLE in first


def test_values_round_half_up_w1_first():
    # 1/64 LSB is half a register step and rounds up; 3/64 rounds up to 2 steps
    weights = [200.0, 100.5, 50.25, 25.0, 12.5, 6.0, 3.0, 3 / 64, 1 / 64]
    assert literals(include_text(weights)) == [6400, 3216, 1608, 800, 400, 192, 96, 2, 1]


def test_register_width_and_order_in_the_vector():
    text = include_text([255.96875] + [1.0] * 8)
    assert "logic [116:0] NOMINAL_WEIGHTS" in text
    assert literals(text)[0] == 8191


def test_weight_beyond_the_register_fails():
    with pytest.raises(MeasurementError):
        include_text([256.0] + [1.0] * 8)


@pytest.mark.parametrize("table", ["weights_garbled.txt", "weights_short.txt", "no_such_table.txt"])
def test_bad_table_fails(table, tmp_path):
    with pytest.raises(MeasurementError):
        main(CASES / table, tmp_path / "nominal_weights.svh")
