import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.adc import Parameters, convert
from model.calibrate import main, read_record, record_figures, write_record
from model.conversion import MeasurementError
from model.figures import calibration_sine, evaluate

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = np.array([132.6197, 69.0666, 37.1884, 20.0032, 10.7643, 5.7778, 3.0864, 1.6142, 0.7821])
TT_NOISE = {"preamp_noise_mv": 0.31, "latch_noise_mv": 0.23, "ktc_mv": 0.13}


def decisions(volts=0.79, table=NOMINAL):
    return convert(calibration_sine(volts), Parameters(table, **TT_NOISE), np.random.default_rng(1))


def test_record_round_trip(tmp_path):
    record = decisions()
    write_record(tmp_path / "record.txt", record, ["written by a test", "second comment"])
    lines = (tmp_path / "record.txt").read_text().splitlines()
    assert lines[:2] == ["# written by a test", "# second comment"]
    assert lines[2] == " ".join(map(str, record[0]))
    assert np.array_equal(read_record(tmp_path / "record.txt"), record)


@pytest.mark.parametrize("text,reason", [
    ("", "no decisions"),
    ("# only a comment\n", "no decisions"),
    ("1 0 1 1 0 0 1 0\n", r":1: expected 9"),
    ("1 0 1 1 0 0 1 0 1\n1 0 1 1 0 2 1 0 1\n", r":2: expected 9"),
    ("1 0 1 1 0 0 1 0 1\n# late comment\n", r":2: expected 9"),
    ("1,0,1,1,0,0,1,0,1\n", r":1: expected 9"),
    ("1 0 1 1 0 0 1 0 1 1\n", r":1: expected 9"),
], ids=["empty", "comment_only", "eight", "two", "late_comment", "commas", "ten"])
def test_garbled_record_fails(tmp_path, text, reason):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=reason):
        read_record(path)


def test_missing_or_binary_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no record"):
        read_record(tmp_path / "absent.txt")
    (tmp_path / "binary.txt").write_bytes(bytes(range(256)))
    with pytest.raises(MeasurementError, match="not a text file"):
        read_record(tmp_path / "binary.txt")


def test_record_figures_match_the_model():
    # the model's own calibration record, measured as a lab record would be
    parameters = Parameters(NOMINAL, offset_mv=0.08, **TT_NOISE)
    model = evaluate(parameters, nominal=NOMINAL)
    figures = record_figures(model["calibration_decisions"], NOMINAL)
    assert np.array_equal(figures["weights"], model["fitted_weights"])
    assert np.array_equal(figures["registers"], np.round(model["fitted_weights"] * 32).astype(int))
    # the record's sine is 0.4 dB larger than the test record's
    assert figures["sndr_db"] == pytest.approx(model["sndr_db"] + 0.4, abs=0.5)
    assert figures["sfdr_db"] > 62
    assert figures["inl_lsb"] < 1.0
    assert -0.95 < figures["dnl_min_lsb"] < -0.4


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.calibrate", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_tool_prints_registers_and_figures(tmp_path):
    write_record(tmp_path / "record.txt", decisions())
    result = run(tmp_path / "record.txt")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert [f"w{k}" for k in range(1, 10)] == [name for name in figures if name[1:].isdigit()]
    assert int(figures["w1"]) == 4244
    assert float(figures["w1_lsb"]) == 4244 / 32
    for name in ("sndr_db", "sfdr_db", "inl_lsb", "dnl_min_lsb", "condition", "amplitude_lsb", "offset_lsb"):
        float(figures[name])
    assert float(figures["sndr_db"]) > 50


@pytest.mark.parametrize("case", ["short", "constant", "small", "garbled", "absent"])
def test_tool_fails_on_a_bad_record(tmp_path, case):
    path = tmp_path / "record.txt"
    if case == "short":
        write_record(path, decisions()[:100])
    elif case == "constant":
        write_record(path, np.tile([1, 0, 1, 1, 0, 0, 1, 0, 1], (1000, 1)))
    elif case == "small":
        write_record(path, decisions(0.35))
    elif case == "garbled":
        write_record(path, decisions())
        path.write_text(path.read_text().replace("1 0", "1 x", 1))
    result = run(path)
    assert result.returncode != 0
    assert result.stderr.startswith("calibrate: ")
    assert "w1 =" not in result.stdout


def test_tool_without_a_record_fails():
    assert main([]) != 0
    result = subprocess.run(["make", "--no-print-directory", "calibrate"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no record given" in result.stderr


# The record that benches/model.py wrote at tt, and what that run printed:
# its rows and the record's own figures.
TT_RECORD = ROOT / "tests" / "cases" / "calibration_record_tt.txt"
TT_REGISTERS = [4244, 2210, 1190, 640, 344, 184, 97, 50, 25]
TT_RECORD_FIGURES = {"sndr_db": 51.253, "sfdr_db": 73.421, "inl_lsb": 0.528, "dnl_min_lsb": -0.740}
TT_ROWS = {"sndr_db": 50.920, "sfdr_db": 73.325, "inl_lsb": 0.580, "dnl_min_lsb": -0.751}


def test_committed_tt_record_gives_what_the_bench_printed():
    assert TT_RECORD.read_text().startswith("# written by benches/model.py at tt: signoff sim signoff/adc.toml model")
    figures = record_figures(read_record(TT_RECORD))
    assert figures["registers"].tolist() == TT_REGISTERS
    assert figures["fit"].condition == pytest.approx(10.33, abs=0.01)
    for name, value in TT_RECORD_FIGURES.items():
        assert figures[name] == pytest.approx(value, abs=0.002)


def test_committed_tt_record_is_near_the_rows():
    # a 0.79 V sine against the rows' -0.5 dBFS one, and 8192 samples of a
    # sine histogram against 64 a code of a ramp
    figures = record_figures(read_record(TT_RECORD))
    assert figures["sndr_db"] == pytest.approx(TT_ROWS["sndr_db"] + 0.4, abs=0.2)
    assert figures["sfdr_db"] == pytest.approx(TT_ROWS["sfdr_db"], abs=3)
    assert figures["inl_lsb"] == pytest.approx(TT_ROWS["inl_lsb"], abs=0.1)
    assert figures["dnl_min_lsb"] == pytest.approx(TT_ROWS["dnl_min_lsb"], abs=0.1)


def test_tool_reads_the_committed_record():
    result = run(TT_RECORD)
    assert result.returncode == 0, result.stderr
    assert "w1 = 4244\n" in result.stdout and "sndr_db = 51.253\n" in result.stdout
