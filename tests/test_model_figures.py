import numpy as np
import pytest

from model.adc import Parameters, convert
from model.conversion import MeasurementError, code10, estimate, register_weights
from model.figures import TEST_PERIODS, TEST_SAMPLES, TEST_VOLTS, evaluate, linearity, ramp, ramp_end_lsb, sine
from model.spectrum import sndr_db

BINARY = [128, 64, 32, 16, 8, 4, 2, 1, 0.5]
NOMINAL = np.array([133.3894, 69.4675, 37.4043, 20.1194, 10.8269, 5.8113, 3.1044, 1.6236, 0.7866])
BACKOFF_DB = 20 * np.log10(TEST_VOLTS / 0.8)


def ideal_sndr(bits):
    return 6.02 * bits + 1.76


# Listed miss: below 8 bits the error of a coherent sine is no longer uniform,
# and 6.02 N + 1.76 dB is 0.21 dB low for 6 bits, just outside the tolerance.
LOW_RESOLUTION = pytest.mark.xfail(strict=True, reason="6 bits reads 0.21 dB above 6.02 N + 1.76 dB")


@pytest.mark.parametrize("bits", [pytest.param(6, marks=LOW_RESOLUTION), 8, 9, 10, 12])
def test_ideal_quantizer_through_the_spectrum_code(bits):
    half = 2 ** (bits - 1)
    record = sine(TEST_SAMPLES, TEST_PERIODS, half - 0.5)
    codes = np.clip(np.floor(record), -half, half - 1) + 0.5
    assert sndr_db(codes, TEST_PERIODS) == pytest.approx(ideal_sndr(bits) + 20 * np.log10(1 - 0.5 / half), abs=0.2)


def test_binary_ladder_is_nine_bits_and_its_code_eight():
    # A binary ladder has no over-range, so it is calibrated on a smaller sine
    figures = evaluate(Parameters(BINARY), nominal=BINARY, calibration_volts=0.75)
    assert np.array_equal(figures["fitted_weights"], BINARY)
    assert figures["sndr_db"] == pytest.approx(ideal_sndr(9) + BACKOFF_DB, abs=0.2)
    assert figures["sndr_code_db"] == pytest.approx(ideal_sndr(8) + BACKOFF_DB, abs=0.2)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_datasheet_arrays():
    figures = evaluate(Parameters(NOMINAL))
    spectrum = figures["spectrum_dbfs"]
    assert len(spectrum) == len(figures["frequency_hz"]) == TEST_SAMPLES // 2 + 1
    assert int(np.argmax(spectrum)) == TEST_PERIODS
    assert spectrum[TEST_PERIODS] == pytest.approx(BACKOFF_DB, abs=0.05)
    assert figures["frequency_hz"][TEST_PERIODS] == figures["signal_hz"] == pytest.approx(4.9e6, abs=1e3)
    assert len(figures["codes"]) == len(figures["dnl_lsb"]) == len(figures["inl_per_code_lsb"]) == 254


def test_one_seed_one_answer():
    parameters = Parameters(NOMINAL, preamp_noise_mv=0.47, latch_noise_mv=0.3, ktc_mv=0.15)
    assert evaluate(parameters, seed=3)["sndr_db"] == evaluate(parameters, seed=3)["sndr_db"]
    assert evaluate(parameters, seed=3)["sndr_db"] != evaluate(parameters, seed=4)["sndr_db"]


def budget_sndr(noise_mv):
    """SNDR with the quiet ladder's error and noise added in power."""
    quiet = evaluate(Parameters(NOMINAL))["sndr_db"]
    signal = TEST_VOLTS**2 / 2
    return 10 * np.log10(signal / (signal / 10 ** (quiet / 10) + (noise_mv * 1e-3) ** 2))


@pytest.mark.parametrize("noise", [{"preamp_noise_mv": 1.2}, {"ktc_mv": 1.2}])
def test_noise_follows_the_budget(noise):
    # 1.2 mV takes about 2 dB from the quiet ladder's 51 dB
    assert evaluate(Parameters(NOMINAL, **noise))["sndr_db"] == pytest.approx(budget_sndr(1.2), abs=0.3)


def test_preamp_and_latch_noise_add_in_power():
    alone = evaluate(Parameters(NOMINAL, preamp_noise_mv=1.2))["sndr_db"]
    both = evaluate(Parameters(NOMINAL, preamp_noise_mv=0.72, latch_noise_mv=0.96))["sndr_db"]
    assert both == pytest.approx(alone, abs=1e-9)


def test_weight_over_its_redundancy_leaves_codes_missing():
    # w4 is 1.5 LSB over w5 + .. + w9 plus 1 LSB
    ladder = NOMINAL.copy()
    ladder[3] = NOMINAL[4:].sum() + 2.5
    assert evaluate(Parameters(NOMINAL))["dnl_min_lsb"] > -0.9
    assert evaluate(Parameters(ladder))["dnl_min_lsb"] == -1.0
    assert evaluate(Parameters(ladder, preamp_noise_mv=0.47, latch_noise_mv=0.3))["dnl_min_lsb"] == -1.0


def reconstructed_sndr(table):
    decisions = convert(sine(TEST_SAMPLES, TEST_PERIODS, TEST_VOLTS), Parameters(NOMINAL), np.random.default_rng(1))
    return sndr_db(code10(estimate(decisions, table)), TEST_PERIODS)


def test_wrong_table_fails_the_sndr_row():
    off_by_two = NOMINAL.copy()
    off_by_two[2] += 2
    swapped = NOMINAL.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    assert reconstructed_sndr(NOMINAL) > 50
    assert reconstructed_sndr(off_by_two) < 45
    assert reconstructed_sndr(swapped) < 45


def test_ramp_spans_the_calibrated_range():
    assert ramp_end_lsb(NOMINAL) == pytest.approx(1.1 * (NOMINAL[1:].sum() + NOMINAL[-1] / 2))
    heavy = NOMINAL.copy()
    heavy[0] = 160
    assert ramp_end_lsb(heavy) == pytest.approx(1.1 * (160 - NOMINAL[-1] / 2))
    assert ramp_end_lsb(BINARY) == pytest.approx(1.1 * 128)
    volts = ramp(140.0)
    assert len(volts) == 2 * 140 * 64
    assert volts[0] == pytest.approx(-140 * 1.6 / 256, rel=1e-3)
    assert volts[-1] == pytest.approx(140 * 1.6 / 256, rel=1e-3)


@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_calibration_a_few_percent_off_still_gives_linearity(scale):
    # A fixed ramp to 130 LSB left code 255 empty with weights 3% low. A
    # scale error moves no code width beyond the ladder's own 0.79 LSB step.
    dnl, inl = linearity(Parameters(NOMINAL), scale * NOMINAL, np.random.default_rng(1))
    assert len(dnl) == 254
    assert dnl.min() > -0.8
    assert np.abs(inl).max() < 0.9


def test_binary_ladder_refuses_the_usual_sine():
    # 0.79 V puts over a tenth of the record within 3 LSB of a binary ladder's ends
    with pytest.raises(MeasurementError, match="over full scale"):
        evaluate(Parameters(BINARY), nominal=BINARY)


NOISE = {"preamp_noise_mv": 0.31, "latch_noise_mv": 0.23, "ktc_mv": 0.13}


@pytest.mark.parametrize("offset_mv", [4.0, -4.0])
def test_blind_and_known_figures_side_by_side(offset_mv):
    figures = evaluate(Parameters(NOMINAL, offset_mv=offset_mv, **NOISE))
    for name in ("sndr", "sndr_code", "sfdr"):
        assert figures[f"{name}_known_db"] > 40
    assert figures["sndr_db"] == pytest.approx(figures["sndr_known_db"], abs=0.3)
    assert figures["sndr_db"] > 50
    assert figures["inl_known_lsb"] < 1 and figures["dnl_min_known_lsb"] > -0.9
    # both fits' weights are register values
    for weights in (figures["fitted_weights"], figures["known_weights"]):
        assert np.array_equal(weights, register_weights(weights))
    assert figures["fitted_offset_lsb"] == pytest.approx(offset_mv / 6.25, abs=0.1)
    assert figures["fitted_offset_lsb"] == pytest.approx(figures["known_offset_lsb"], abs=0.02)
    assert figures["fitted_amplitude_lsb"] == pytest.approx(0.79 / 0.00625 * figures["fitted_weights"][0] / 133.3894,
                                                            rel=2e-3)
    assert figures["fitted_frequency_hz"] == pytest.approx(7.37 / 8192 * 10e6, rel=1e-4)
    assert 5 < figures["condition"] < 20


def test_blind_fit_holds_w1_at_the_nominal_table():
    table = NOMINAL * 1.01
    figures = evaluate(Parameters(NOMINAL, **NOISE), nominal=table)
    assert figures["fitted_weights"][0] == register_weights(table)[0]
    assert figures["fitted_weights"][0] / figures["known_weights"][0] == pytest.approx(1.01, abs=1e-3)
    assert figures["sndr_known_rescaled_db"] == pytest.approx(figures["sndr_db"], abs=0.1)
