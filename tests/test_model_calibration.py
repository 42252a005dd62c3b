import numpy as np
import pytest

from model.adc import Parameters, convert
from model.calibration import fit
from model.conversion import LSB_VOLTS, MeasurementError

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
