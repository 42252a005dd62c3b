import numpy as np
import pytest

from benches.dc_codes import (LEVELS, NOMINAL_WEIGHTS, code_mismatches, conversion_plan,
                              largest_difference, largest_residue, level_rows, model_decisions, node_range,
                              parting_residues)
from model.conversion import MeasurementError, code8, estimate, read_weights, register_weights

TIME = np.linspace(0, 10e-9, 101)
WORD = [1, 0, 1, 1, 0, 0, 1, 0, 1]


def test_plan_puts_each_rail_before_its_level():
    plan = conversion_plan()
    assert len(plan) == 2 + len(LEVELS) + 2
    assert plan[:3] == [("startup", 8), ("startup", 8), ("level", 8)]
    assert [code for kind, code in plan if kind == "level"] == LEVELS
    assert plan[plan.index(("high", 255)) + 1] == ("level", 24)
    assert plan[plan.index(("low", 0)) + 1] == ("level", 232)
    assert plan.index(("high", 255)) < plan.index(("low", 0))


def test_range_names_the_extreme_nodes():
    rising = np.linspace(0.2, 1.9, len(TIME))
    flat = np.full_like(TIME, 0.9)
    dip = np.where((TIME > 4e-9) & (TIME < 5e-9), -0.05, 0.9)
    assert node_range(TIME, {"nodep9": rising, "noden2": flat, "noden9": dip}, 0, 10e-9) == \
        pytest.approx((-0.05, "noden9", 1.9, "nodep9"))
    assert node_range(TIME, {"noden9": dip, "noden2": flat, "nodep9": rising}, 0, 10e-9) == \
        pytest.approx((-0.05, "noden9", 1.9, "nodep9"))


def test_range_keeps_to_its_window():
    rising = np.linspace(0.0, 1.0, len(TIME))
    low, _, high, _ = node_range(TIME, {"nodep2": rising}, 2e-9, 4e-9)
    assert (low, high) == pytest.approx((0.2, 0.4))


def test_range_fails_on_bad_input():
    good = np.full_like(TIME, 0.9)
    with pytest.raises(MeasurementError):
        node_range(TIME, {}, 0, 10e-9)
    with pytest.raises(MeasurementError):
        node_range(TIME, {"nodep2": good[:50]}, 0, 10e-9)
    garbled = good.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError):
        node_range(TIME, {"nodep2": garbled}, 0, 10e-9)
    with pytest.raises(MeasurementError):
        node_range(TIME, {"nodep2": good}, 5e-9, 5e-9)
    with pytest.raises(MeasurementError):
        node_range(TIME, {"nodep2": good}, 20e-9, 30e-9)


# model against transistors

def test_level_rows_skip_startup_and_rails():
    plan = conversion_plan()
    rows = level_rows(np.arange(len(plan)))
    assert [plan[row] for row in rows] == [("level", level) for level in LEVELS]
    with pytest.raises(MeasurementError):
        level_rows(np.arange(len(plan) - 1))


def test_model_with_the_table_weights_hits_every_level():
    table = read_weights(NOMINAL_WEIGHTS)
    decisions, residues = model_decisions(table, 1.0)
    assert code8(estimate(decisions, table)).tolist() == LEVELS
    assert np.array_equal(decisions, (residues > 0).astype(int))


def test_model_with_the_register_table_hits_every_level():
    table = register_weights(read_weights(NOMINAL_WEIGHTS))
    decisions, _ = model_decisions(table, 1.0)
    assert code8(estimate(decisions, table)).tolist() == LEVELS


def test_model_gain_pulls_the_end_levels_in():
    # 1% low gain moves level 248 (120.5 LSB from the centre) down by 1.2 LSB
    table = read_weights(NOMINAL_WEIGHTS)
    decisions, _ = model_decisions(table, 0.99)
    codes = dict(zip(LEVELS, code8(estimate(decisions, table))))
    assert (codes[8], codes[248]) == (9, 247)


def test_largest_difference_either_way():
    assert largest_difference([8, 248, 24], [8, 246, 25]) == 2
    assert largest_difference([8, 246, 25], [8, 248, 24]) == 2
    assert largest_difference([10, 20], [11, 20]) == 1
    assert largest_difference([1.25, -3.5], [1.0, -3.0]) == 0.5
    assert largest_difference([1.0, -3.0], [1.25, -3.5]) == 0.5
    with pytest.raises(MeasurementError):
        largest_difference([1, 2], [1])
    with pytest.raises(MeasurementError):
        largest_difference([], [])


def parted(decision, transistor_bit):
    """A word pair that first differs at the given decision (1..9), the transistors' bit given there."""
    transistor = list(WORD)
    model = list(WORD)
    transistor[decision - 1] = transistor_bit
    model[decision - 1] = 1 - transistor_bit
    model[decision:] = [1 - bit for bit in model[decision:]]
    return transistor, model


def test_residue_is_read_where_the_words_first_part():
    residues = np.arange(1, 10) * 1e-4
    transistor, model = parted(4, 1)
    [(row, decision, residue)] = parting_residues([transistor], [model], [residues], [True])
    assert (row, decision) == (0, 4)
    assert residue == pytest.approx(0.4)


@pytest.mark.parametrize("transistor_bit", [0, 1])
def test_parting_in_either_direction(transistor_bit):
    residues = np.full(9, -0.25e-3) if transistor_bit else np.full(9, 0.25e-3)
    transistor, model = parted(7, transistor_bit)
    partings = parting_residues([WORD, transistor], [WORD, model], [residues, residues], [False, True])
    [(row, decision, residue)] = partings
    assert (row, decision) == (1, 7)
    assert residue == pytest.approx(-0.25 if transistor_bit else 0.25)
    assert largest_residue(partings) == pytest.approx(0.25)


def test_largest_residue_either_order():
    assert largest_residue([(0, 2, 0.3), (3, 5, -0.8)]) == pytest.approx(0.8)
    assert largest_residue([(3, 5, -0.8), (0, 2, 0.3)]) == pytest.approx(0.8)
    assert largest_residue([(0, 2, 0.9), (3, 5, -0.8)]) == pytest.approx(0.9)


def test_no_differing_level_has_no_residue():
    residues = np.full((2, 9), 1e-3)
    partings = parting_residues([WORD, WORD], [WORD, WORD], residues, [False, False])
    assert partings == []
    assert largest_residue(partings) == 0


def test_parting_fails_on_bad_input():
    transistor, model = parted(3, 1)
    residues = np.full(9, 1e-4)
    with pytest.raises(MeasurementError):
        parting_residues([transistor, WORD], [model], [residues, residues], [True, False])
    with pytest.raises(MeasurementError):
        parting_residues([transistor], [model], [residues], [True, False])
    with pytest.raises(MeasurementError):
        parting_residues([transistor[:8]], [model[:8]], [residues[:8]], [True])
    with pytest.raises(MeasurementError):
        parting_residues([transistor[:3] + [2] + transistor[4:]], [model], [residues], [True])
    with pytest.raises(MeasurementError):
        parting_residues([transistor], [model], [np.full(9, np.nan)], [True])
    with pytest.raises(MeasurementError):
        parting_residues([transistor], [model], [residues], [1])
    with pytest.raises(MeasurementError):
        parting_residues([], [], np.zeros((0, 9)), [])
    # marked as differing with equal words
    with pytest.raises(MeasurementError):
        parting_residues([WORD], [WORD], [residues], [True])


def test_mismatches_found_either_way():
    assert code_mismatches([8, 248, 24], [8, 247, 24]).tolist() == [1]
    assert code_mismatches([8, 247, 24], [8, 248, 24]).tolist() == [1]
    assert code_mismatches([8, 248, 24], [9, 248, 25]).tolist() == [0, 2]
    assert code_mismatches([8, 248], [8, 248]).tolist() == []
    with pytest.raises(MeasurementError):
        code_mismatches([8, 248], [8])
    with pytest.raises(MeasurementError):
        code_mismatches([], [])
