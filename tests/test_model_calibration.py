import numpy as np
import pytest

from model.adc import Parameters, convert
from model.calibration import blind_fit, fit
from model.conversion import LSB_VOLTS, MeasurementError, code10, estimate, register_weights
from model.figures import evaluate
from model.spectrum import sndr_db

NOMINAL = np.array([133.3894, 69.4675, 37.4043, 20.1194, 10.8269, 5.8113, 3.1044, 1.6236, 0.7866])
RADIX_186 = np.array([140, 75, 40.3, 21.6, 11.7, 6.3, 3.5, 1.75, 0.88])
NOISE = {"preamp_noise_mv": 0.47, "latch_noise_mv": 0.3, "ktc_mv": 0.15}

# The fit is held to this on every weight and on the offset
TOLERANCE_LSB = 0.1

KNOWN = 0.79 * np.sin(2 * np.pi * 7 * np.arange(8192) / 8192)


def fitted(weights, seed=1, **errors):
    rng = np.random.default_rng(seed)
    return fit(convert(KNOWN, Parameters(weights, **errors), rng), KNOWN)


def matches(weights, table):
    return np.abs(np.asarray(weights) - table).max() <= TOLERANCE_LSB


@pytest.mark.parametrize("table", [NOMINAL, RADIX_186], ids=["nominal", "radix_1.86"])
@pytest.mark.parametrize("errors", [{}, NOISE], ids=["quiet", "noisy"])
def test_fit_recovers_a_sub_binary_ladder(table, errors):
    weights, offset = fitted(table, **errors)
    assert matches(weights, table)
    assert offset == pytest.approx(0.0, abs=TOLERANCE_LSB)


@pytest.mark.parametrize("offset_mv", [4.0, -4.0])
def test_fit_finds_the_offset_with_its_sign(offset_mv):
    _, offset = fitted(NOMINAL, offset_mv=offset_mv, **NOISE)
    assert offset == pytest.approx(offset_mv * 1e-3 / LSB_VOLTS, abs=TOLERANCE_LSB)


def wrong_tables():
    off_by_two = NOMINAL.copy()
    off_by_two[2] += 2
    doubled = NOMINAL.copy()
    doubled[4] *= 2
    swapped = NOMINAL.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    reversed_order = NOMINAL[::-1].copy()
    return [off_by_two, doubled, swapped, reversed_order, NOMINAL * 1.004, NOMINAL * 0.996]


@pytest.mark.parametrize("table", wrong_tables(),
                         ids=["w3_plus_2", "w5_doubled", "b2_b3_swapped", "reversed", "scaled_up", "scaled_down"])
def test_wrong_table_is_outside_the_tolerance(table):
    weights, _ = fitted(NOMINAL, **NOISE)
    assert not matches(weights, table)


def test_fit_sees_a_common_scale_error():
    weights, _ = fitted(NOMINAL * 1.004, **NOISE)
    assert matches(weights, NOMINAL * 1.004)
    assert not matches(weights, NOMINAL)


def record():
    return convert(KNOWN, Parameters(NOMINAL), np.random.default_rng(1))


def test_stuck_bit_fails():
    decisions = record()
    decisions[:, 4] = 1
    with pytest.raises(MeasurementError, match="bit 5"):
        fit(decisions, KNOWN)


def test_rank_deficient_record_fails():
    # b9 copying b8 makes c9 = c8 + 1/2, a sum of two other columns
    decisions = record()
    decisions[:, 8] = decisions[:, 7]
    with pytest.raises(MeasurementError, match="rank"):
        fit(decisions, KNOWN)


@pytest.mark.parametrize("garble", ["columns", "length", "value", "nan"])
def test_garbled_record_fails(garble):
    decisions, known = record(), KNOWN.copy()
    if garble == "columns":
        decisions = decisions[:, :8]
    elif garble == "length":
        known = known[:-1]
    elif garble == "value":
        decisions[10, 3] = 2
    else:
        known[10] = np.nan
    with pytest.raises(MeasurementError):
        fit(decisions, known)


# blind fit

CALIBRATION = 0.79 * np.sin(2 * np.pi * 7.37 * np.arange(8192) / 8192 + 0.6)
FREQUENCY = 7.37 / 8192
TT_NOISE = {"preamp_noise_mv": 0.31, "latch_noise_mv": 0.23, "ktc_mv": 0.13}
FF_HOT = np.array([131.3387, 68.2245, 36.4882, 19.4916, 10.4190, 5.5547, 2.9484, 1.5329, 0.7393])


def conversions(table, volts=CALIBRATION, seed=1, **errors):
    return convert(volts, Parameters(table, **errors), np.random.default_rng(seed))


def rescaled(weights, table):
    """Weights at the scale of a table, for comparing a blind fit, whose w1 is held, with the truth."""
    return np.asarray(weights) * table[0] / weights[0]


def word_sndr(table, weights):
    test = sine_record(0.755)
    decisions = convert(test, Parameters(table, **TT_NOISE), np.random.default_rng(2))
    return sndr_db(code10(estimate(decisions, register_weights(weights))), 2007)


def sine_record(volts):
    return volts * np.sin(2 * np.pi * 2007 * np.arange(4096) / 4096)


def test_blind_fit_recovers_the_ladder_and_the_sine():
    result = blind_fit(conversions(NOMINAL, offset_mv=2.0, **TT_NOISE), NOMINAL)
    assert result.weights[0] == NOMINAL[0]
    assert matches(result.weights, NOMINAL)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert result.amplitude_lsb == pytest.approx(0.79 / LSB_VOLTS, rel=1e-3)
    assert result.offset_lsb == pytest.approx(2.0e-3 / LSB_VOLTS, abs=TOLERANCE_LSB)
    assert result.used == 8192
    assert 5 < result.condition < 20


def test_blind_fit_scale_follows_the_held_weight():
    result = blind_fit(conversions(NOMINAL, **TT_NOISE), NOMINAL * 1.01)
    assert matches(result.weights, NOMINAL * 1.01)
    assert result.amplitude_lsb == pytest.approx(1.01 * 0.79 / LSB_VOLTS, rel=1e-3)


def test_weight_off_by_two_is_fitted():
    ladder = NOMINAL.copy()
    ladder[2] += 2
    result = blind_fit(conversions(ladder, **TT_NOISE), NOMINAL)
    assert matches(result.weights, ladder)
    assert word_sndr(ladder, result.weights) > 50
    assert word_sndr(ladder, NOMINAL) < 45


def test_table_in_a_swapped_bit_order_still_fits():
    # the table only holds w1 and gives the first estimate
    table = NOMINAL.copy()
    table[[1, 2]] = table[[2, 1]]
    result = blind_fit(conversions(NOMINAL, **TT_NOISE), table)
    assert matches(result.weights, NOMINAL)
    assert word_sndr(NOMINAL, table) < 30


def test_ladder_in_a_swapped_bit_order_fits_as_the_known_input_does():
    # b5 and b6 swapped leave codes missing, so no fit returns the ladder
    # itself, and the blind fit must find what the known input finds
    ladder = NOMINAL.copy()
    ladder[[4, 5]] = ladder[[5, 4]]
    decisions = conversions(ladder, **TT_NOISE)
    known, _ = fit(decisions, CALIBRATION)
    result = blind_fit(decisions, NOMINAL)
    assert matches(rescaled(result.weights, known), known)
    assert word_sndr(ladder, result.weights) > word_sndr(ladder, NOMINAL) + 5


def test_record_in_reversed_bit_order_is_refused():
    decisions = conversions(NOMINAL, **TT_NOISE)[:, ::-1]
    with pytest.raises(MeasurementError, match="too small"):
        blind_fit(decisions, NOMINAL)


@pytest.mark.parametrize("error", [1.01, 0.99], ids=["high", "low"])
def test_frequency_guess_one_percent_off(error):
    result = blind_fit(conversions(NOMINAL, **TT_NOISE), NOMINAL, frequency=error * FREQUENCY)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert matches(result.weights, NOMINAL)


def test_sine_half_a_db_over_full_scale_recovers():
    # ff_hot clips the lower peaks; the fit leaves 9.9% of the record out
    over = 0.8 * 10 ** (0.5 / 20)
    decisions = conversions(FF_HOT, CALIBRATION / 0.79 * over, **TT_NOISE)
    result = blind_fit(decisions, NOMINAL)
    assert 0.85 * 8192 < result.used < 0.95 * 8192
    clean, _ = fit(conversions(FF_HOT, **TT_NOISE), CALIBRATION)
    assert word_sndr(FF_HOT, result.weights) == pytest.approx(word_sndr(FF_HOT, clean), abs=0.3)
    assert word_sndr(FF_HOT, result.weights) > 50


def test_sine_a_db_over_full_scale_is_refused():
    decisions = conversions(FF_HOT, CALIBRATION / 0.79 * 0.8 * 10 ** (1 / 20), **TT_NOISE)
    with pytest.raises(MeasurementError, match="over full scale"):
        blind_fit(decisions, NOMINAL)


@pytest.mark.parametrize("volts,reason", [(0.35, r"\(d1, d2\)"), (0.55, "too small")], ids=["0.35V", "0.55V"])
def test_small_sine_is_refused(volts, reason):
    with pytest.raises(MeasurementError, match=reason):
        blind_fit(conversions(NOMINAL, CALIBRATION / 0.79 * volts, **TT_NOISE), NOMINAL)


def test_short_record_is_refused():
    with pytest.raises(MeasurementError, match="fewer than"):
        blind_fit(conversions(NOMINAL, **TT_NOISE)[:200], NOMINAL)


def test_ill_conditioned_record_is_refused():
    # b6 copying b5 but in 10 conversions leaves two columns nearly alike
    decisions = conversions(NOMINAL, **TT_NOISE)
    differ = np.flatnonzero(decisions[:, 4] != decisions[:, 5])
    decisions[differ[10:], 5] = decisions[differ[10:], 4]
    with pytest.raises(MeasurementError, match="condition number"):
        blind_fit(decisions, NOMINAL)


def test_missing_codes_are_fitted_and_leave_dnl_at_minus_one():
    # w4 1.5 LSB over the lower weights plus 1 LSB. Across the gap the least
    # squares leave w5..w9 about 0.1 LSB heavy, the known input as well.
    ladder = NOMINAL.copy()
    ladder[3] = NOMINAL[4:].sum() + 2.5
    decisions = conversions(ladder, **TT_NOISE)
    known, _ = fit(decisions, CALIBRATION)
    result = blind_fit(decisions, NOMINAL)
    assert matches(rescaled(result.weights, known), known)
    assert np.abs(result.weights - ladder).max() < 0.15
    assert evaluate(Parameters(ladder, **TT_NOISE), nominal=NOMINAL)["dnl_min_lsb"] == -1.0


def test_planted_short_section_gives_a_dnl_figure():
    # extracted weights of the ladder with four series units in section 3, tt
    ladder = np.array([133.8858, 70.7723, 40.0215, 17.5796, 9.4601, 5.0778, 2.7125, 1.4186, 0.6873])
    figures = evaluate(Parameters(ladder, offset_mv=0.078, **TT_NOISE))
    assert figures["dnl_min_lsb"] == -1.0
    assert figures["inl_lsb"] > 1.0


@pytest.mark.parametrize("garble", ["columns", "value", "nominal", "nominal_length"])
def test_garbled_blind_input_fails(garble):
    decisions, table = conversions(NOMINAL), NOMINAL.copy()
    if garble == "columns":
        decisions = decisions[:, :8]
    elif garble == "value":
        decisions[10, 3] = 2
    elif garble == "nominal":
        table[4] = np.nan
    else:
        table = table[:8]
    with pytest.raises(MeasurementError):
        blind_fit(decisions, table)


def test_constant_record_is_refused():
    with pytest.raises(MeasurementError, match="never changes"):
        blind_fit(np.tile([1, 0, 1, 1, 0, 0, 1, 0, 1], (1000, 1)), NOMINAL)
