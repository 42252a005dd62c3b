import numpy as np
import pytest

from model.adc import Parameters, convert, decision_residues, held
from model.conversion import LSB_VOLTS, MeasurementError, code8, estimate

BINARY = [128, 64, 32, 16, 8, 4, 2, 1, 0.5]
NOMINAL = [133.3894, 69.4675, 37.4043, 20.1194, 10.8269, 5.8113, 3.1044, 1.6236, 0.7866]


def rng():
    return np.random.default_rng(1)


def test_binary_ladder_is_an_ideal_quantizer():
    levels = np.arange(-127.9, 127.9, 0.37) * LSB_VOLTS
    x = estimate(convert(levels, Parameters(BINARY), rng()), BINARY)
    assert np.abs(x - levels / LSB_VOLTS).max() <= 0.25 + 1e-9
    assert np.array_equal(code8(x), np.floor(levels / LSB_VOLTS).astype(int) + 128)


def test_first_decision_compares_with_zero():
    levels = np.array([0.05, -0.05]) * LSB_VOLTS
    decisions = convert(levels, Parameters(NOMINAL), rng())
    assert decisions[:, 0].tolist() == [1, 0]


def test_worked_sub_binary_word():
    # 50 LSB: keep b1, drop b2 (69.5), keep b3 (37.4), drop b4 (57.5), keep b5 (48.2),
    # drop b6 (54.0) and b7 (51.3), keep b8 (49.9), drop b9 (50.6)
    decisions = convert(np.array([50 * LSB_VOLTS]), Parameters(NOMINAL), rng())
    assert decisions[0].tolist() == [1, 0, 1, 0, 1, 0, 0, 1, 0]
    assert estimate(decisions, NOMINAL)[0] == pytest.approx(37.4043 + 10.8269 + 1.6236 + 0.7866 / 2)


def test_residues_of_a_worked_word():
    # 50.3 LSB on the binary ladder against DAC values 0, 64, 32, 48, 56, 52, 50, 51, 50.5
    decisions, residues = decision_residues(np.array([50.3 * LSB_VOLTS]), Parameters(BINARY), rng())
    assert decisions[0].tolist() == [1, 0, 1, 1, 0, 0, 1, 0, 0]
    assert residues[0] / LSB_VOLTS == pytest.approx([50.3, -13.7, 18.3, 2.3, -5.7, -1.7, 0.3, -0.7, -0.2])


def test_residues_take_off_gain_and_offset():
    parameters = Parameters(BINARY, offset_mv=2.0, gain=0.5)
    decisions, residues = decision_residues(np.array([0.1]), parameters, rng())
    assert residues[0, 0] == pytest.approx(0.05 - 2e-3)
    assert residues[0, 1] == pytest.approx(0.05 - 64 * LSB_VOLTS - 2e-3)
    assert np.array_equal(decisions, (residues > 0).astype(int))


def test_convert_gives_the_decisions_of_the_residues():
    parameters = Parameters(NOMINAL, preamp_noise_mv=0.7, ktc_mv=0.4, distortion=(0.01, -0.02), gain=0.98)
    volts = np.linspace(-0.8, 0.8, 501)
    decisions, _ = decision_residues(volts, parameters, rng())
    assert np.array_equal(convert(volts, parameters, rng()), decisions)


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_offset_is_the_trip_point(offset_mv):
    levels = np.array([offset_mv - 0.5, offset_mv + 0.5]) * 1e-3
    decisions = convert(levels, Parameters(NOMINAL, offset_mv=offset_mv), rng())
    assert decisions[:, 0].tolist() == [0, 1]


def test_decision_noise_adds_in_power():
    assert Parameters(NOMINAL, preamp_noise_mv=3.0, latch_noise_mv=4.0).decision_noise_mv == pytest.approx(5.0)


def test_decision_noise_spreads_the_first_decision():
    # one sigma above the trip point, so d1 is 1 in 84.1% of the conversions
    parameters = Parameters(NOMINAL, preamp_noise_mv=1.2, latch_noise_mv=1.6)
    decisions = convert(np.full(20000, 2e-3), parameters, rng())
    assert decisions[:, 0].mean() == pytest.approx(0.841, abs=0.01)


def test_ktc_noise_on_the_held_value():
    parameters = Parameters(NOMINAL, ktc_mv=2.0)
    assert held(np.zeros(20000), parameters, rng()).std() == pytest.approx(2e-3, rel=0.03)


def test_sampler_distortion_terms():
    parameters = Parameters(NOMINAL, distortion=(0.1, 0.4))
    assert held(np.array([0.5, -0.5]), parameters, rng()).tolist() == pytest.approx([0.575, -0.525])


def test_sampler_gain_comes_before_the_distortion():
    assert held(np.array([0.4, -0.4]), Parameters(NOMINAL, gain=0.5), rng()).tolist() == pytest.approx([0.2, -0.2])
    parameters = Parameters(NOMINAL, distortion=(0.1, 0.4), gain=0.5)
    assert held(np.array([1.0, -1.0]), parameters, rng()).tolist() == pytest.approx([0.575, -0.525])


def test_sampler_gain_moves_the_codes():
    # 1% low gain at 100 LSB reads one LSB low
    volts = np.array([100.5 * 1.6 / 256])
    high = convert(volts, Parameters(BINARY), rng())
    low = convert(volts, Parameters(BINARY, gain=0.99), rng())
    assert estimate(high, BINARY)[0] == 100.25
    assert estimate(low, BINARY)[0] == 99.25


@pytest.mark.parametrize("fields", [
    {"weights": NOMINAL, "gain": 0.0},
    {"weights": NOMINAL, "gain": -1.0},
    {"weights": NOMINAL, "gain": np.nan},
    {"weights": NOMINAL[:8]},
    {"weights": NOMINAL[:8] + [-0.8]},
    {"weights": NOMINAL[:8] + [np.nan]},
    {"weights": NOMINAL, "preamp_noise_mv": -0.1},
    {"weights": NOMINAL, "offset_mv": np.inf},
    {"weights": NOMINAL, "distortion": (0.1, 0.2, 0.3)},
])
def test_garbled_parameters_fail(fields):
    with pytest.raises(MeasurementError):
        Parameters(**fields)


@pytest.mark.parametrize("volts", [np.zeros((4, 2)), np.array([0.1, np.nan]), np.array([])])
def test_garbled_inputs_fail(volts):
    with pytest.raises(MeasurementError):
        convert(volts, Parameters(NOMINAL), rng())
