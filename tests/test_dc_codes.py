import numpy as np
import pytest

from benches.dc_codes import LEVELS, conversion_plan, node_range
from model.conversion import MeasurementError

TIME = np.linspace(0, 10e-9, 101)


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
