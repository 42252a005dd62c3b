from pathlib import Path

import numpy as np
import pytest

from model.conversion import (MeasurementError, code8, code10, codes_from_waveform, estimate, first_good, high_pulses,
                              overrange_error, read_weights, register_values, register_weights, words_from_waveform, worst_error)

CASES = Path(__file__).parent / "cases"
BINARY = np.array([128, 64, 32, 16, 8, 4, 2, 1, 0.5])


def test_binary_table_reads_in_order():
    weights = read_weights(CASES / "weights_binary.txt")
    assert weights.tolist() == BINARY.tolist()


@pytest.mark.parametrize("name", ["weights_garbled.txt", "weights_short.txt", "no_such_file.txt"])
def test_bad_weight_tables_fail(name):
    with pytest.raises(MeasurementError):
        read_weights(CASES / name)


def test_estimate_known_words():
    assert estimate([1, 0, 0, 0, 0, 0, 0, 0, 0], BINARY) == pytest.approx(0.25)
    assert estimate([0, 1, 1, 1, 1, 1, 1, 1, 1], BINARY) == pytest.approx(-0.25)
    assert estimate([1] * 9, BINARY) == pytest.approx(127.75)
    assert estimate([0] * 9, BINARY) == pytest.approx(-127.75)


def test_estimate_catches_reversed_bit_order():
    # d9 alone must weigh 0.5, not 128
    assert estimate([0, 0, 0, 0, 0, 0, 0, 0, 1], BINARY) == pytest.approx(-127.25)


def test_estimate_catches_a_doubled_weight():
    wrong = BINARY.copy()
    wrong[1] *= 2
    word = [1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert estimate(word, BINARY) == pytest.approx(64.25)
    assert estimate(word, wrong) == pytest.approx(128.25)


def test_estimate_rejects_bad_decisions():
    with pytest.raises(MeasurementError):
        estimate([1, 0, 2, 0, 0, 0, 0, 0, 0], BINARY)
    with pytest.raises(MeasurementError):
        estimate([1, 0, 0], BINARY)


def test_codes_round_and_clip():
    assert code8(np.array([-0.25, 0.25, 127.75, -300.0, 300.0])).tolist() == [127, 128, 255, 0, 255]
    assert code10(np.array([0.3, -0.3, 0.0, 200.0])).tolist() == [513, 511, 512, 1023]


def test_word_ties_round_up_like_the_logic():
    # half to even would give 514 for 0.625 and 6 for -126.375
    assert code10(np.array([-1.625, 0.375, 0.625, -126.375])).tolist() == [506, 514, 515, 7]


def test_register_format():
    weights = np.array([132.6197, 69.0666, 37.1884, 20.0032, 10.7643, 5.7778, 3.0864, 1.6142, 0.015625])
    assert register_values(weights).tolist() == [4244, 2210, 1190, 640, 344, 185, 99, 52, 1]
    assert register_weights(weights)[0] == 4244 / 32
    assert register_values([255.96] + [1] * 8)[0] == 8191


@pytest.mark.parametrize("weights", [[256.0] + [1] * 8, [-0.1] + [1] * 8, [1] * 8, [float("nan")] * 9])
def test_register_format_refuses_what_it_cannot_hold(weights):
    with pytest.raises(MeasurementError):
        register_values(weights)


def _waveform(words, period=10e-9, step=0.1e-9):
    time = np.arange(0, period * (len(words) + 1), step)
    valid = np.zeros_like(time)
    bits = np.zeros((len(time), 9))
    for index, word in enumerate(words):
        start = (index + 0.5) * period
        # bits settle 1 ns after valid rises and change again 1 ns before it falls
        valid[(time >= start) & (time < start + 4e-9)] = 1.8
        bits[(time >= start + 1e-9) & (time < start + 3e-9)] = np.array(word) * 1.8
    return time, valid, bits


def test_words_read_in_middle_of_valid():
    words = [[1, 0, 1, 0, 1, 0, 1, 0, 1], [0, 1, 1, 0, 0, 1, 1, 0, 0]]
    time, valid, bits = _waveform(words)
    found = words_from_waveform(time, valid, bits, 0.9)
    assert found.tolist() == words


def test_words_skip_an_open_pulse():
    time, valid, bits = _waveform([[1] * 9])
    valid[-5:] = 1.8
    assert len(words_from_waveform(time, valid, bits, 0.9)) == 1


def test_words_fail_on_garbled_records():
    time, valid, bits = _waveform([[1] * 9])
    with pytest.raises(MeasurementError):
        words_from_waveform(time, valid, bits[:, :8], 0.9)
    bad = bits.copy()
    bad[3, 2] = np.nan
    with pytest.raises(MeasurementError):
        words_from_waveform(time, valid, bad, 0.9)
    with pytest.raises(MeasurementError):
        words_from_waveform(time[::-1], valid, bits, 0.9)


def test_worst_error_in_both_orders():
    assert worst_error([10, 7], [9, 10]) == (3.0, 1)
    assert worst_error([7, 10], [10, 9]) == (3.0, 0)
    with pytest.raises(MeasurementError):
        worst_error([], [])


def test_first_good_conversion():
    assert first_good([5, 2, 0, 1], 3) == 2
    assert first_good([0, 4, 0], 3) == 3
    assert first_good([1, 2], 3) == 1
    assert first_good([5, 5], 3) == 3
    with pytest.raises(MeasurementError):
        first_good([], 3)


def test_pulses_whole_only():
    time = np.arange(0, 10.0, 1.0)
    signal = np.array([1, 1, 0, 1, 1, 0, 0, 1, 0, 1], dtype=float)
    starts, ends = high_pulses(time, signal, 0.5)
    assert starts.tolist() == [3.0, 7.0]
    assert ends.tolist() == [5.0, 8.0]
    with pytest.raises(MeasurementError):
        high_pulses(time, signal[:5], 0.5)
    with pytest.raises(MeasurementError):
        high_pulses(time[::-1], signal, 0.5)


@pytest.mark.parametrize("code,end,level,error", [
    (255, 255, 415.5, 0.0),
    (254, 255, 415.5, 161.5),
    (0, 255, 415.5, 415.5),
    (0, 0, -160.5, 0.0),
    (1, 0, -160.5, 161.5),
    (255, 0, -160.5, 415.5),
])
def test_overrange_error(code, end, level, error):
    assert overrange_error(code, end, level) == pytest.approx(error)


@pytest.mark.parametrize("end,level", [(128, 415.5), (255, 200.0), (0, 10.0), (255, float("nan"))])
def test_overrange_error_rejects_a_bad_case(end, level):
    with pytest.raises(MeasurementError):
        overrange_error(end, end, level)


# the IP's own code, read at word_valid

PERIOD = 10e-9
STEPS = np.linspace(0, 60e-9, 1201)


def pulse(start, stop):
    """A 1 V pulse with 0.1 ns edges on the time grid of STEPS."""
    return np.interp(STEPS, [0, start, start + 0.1e-9, stop, stop + 0.1e-9, 1],
                     [0, 0, 1, 1, 0, 0])


def code_record(codes, word_delay=PERIOD, drop=None):
    """valid for one period at 12 ns and 32 ns, word_valid word_delay later, with the codes on eight bits."""
    valid = np.zeros_like(STEPS)
    word_valid = np.zeros_like(STEPS)
    bits = np.zeros((len(STEPS), 8))
    for index, (start, code) in enumerate(zip([12e-9, 32e-9], codes)):
        valid += pulse(start, start + PERIOD)
        if index == drop:
            continue
        word = pulse(start + word_delay, start + word_delay + PERIOD)
        word_valid += word
        for column in range(8):
            if (code >> (7 - column)) & 1:
                bits[:, column] += word
    return valid, word_valid, bits


def test_codes_read_most_significant_bit_first():
    assert codes_from_waveform(STEPS, *code_record([129, 6]), 0.5).tolist() == [129, 6]
    assert codes_from_waveform(STEPS, *code_record([6, 129]), 0.5).tolist() == [6, 129]
    assert codes_from_waveform(STEPS, *code_record([255, 0]), 0.5).tolist() == [255, 0]


@pytest.mark.parametrize("delay", [0.0, 0.5 * PERIOD, 2 * PERIOD])
def test_word_valid_must_follow_by_one_period(delay):
    with pytest.raises(MeasurementError):
        codes_from_waveform(STEPS, *code_record([129, 6], word_delay=delay), 0.5)


@pytest.mark.parametrize("drop", [0, 1])
def test_a_missing_word_fails(drop):
    with pytest.raises(MeasurementError):
        codes_from_waveform(STEPS, *code_record([129, 6], drop=drop), 0.5)


def test_garbled_code_record_fails():
    valid, word_valid, bits = code_record([129, 6])
    garbled = bits.copy()
    garbled[300, 2] = np.nan
    with pytest.raises(MeasurementError):
        codes_from_waveform(STEPS, valid, word_valid, garbled, 0.5)
    with pytest.raises(MeasurementError):
        codes_from_waveform(STEPS, valid, word_valid, bits[:-1], 0.5)
    with pytest.raises(MeasurementError):
        codes_from_waveform(STEPS, np.zeros_like(STEPS), np.zeros_like(STEPS), bits, 0.5)


def test_codes_at_two_clock_rates():
    # a word at a 10 ns clock, then one whose valid and word_valid last 14 ns
    valid = pulse(2e-9, 12e-9) + pulse(26e-9, 40e-9)
    word_valid = pulse(12e-9, 22e-9) + pulse(40e-9, 54e-9)
    bits = np.zeros((len(STEPS), 8))
    bits[:, 0] = pulse(12e-9, 22e-9)
    bits[:, 7] = pulse(40e-9, 54e-9)
    assert codes_from_waveform(STEPS, valid, word_valid, bits, 0.5).tolist() == [128, 1]
    # the second word 4 ns after its valid pulse ends
    late = pulse(12e-9, 22e-9) + pulse(44e-9, 58e-9)
    with pytest.raises(MeasurementError):
        codes_from_waveform(STEPS, valid, late, bits, 0.5)
