from pathlib import Path

import numpy as np
import pytest

from benches.stress import device_stress, mos_terminals, sustained_max
from model.conversion import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 10e-9, 10001)


def pulse(start, width, height):
    return np.where((TIME >= start) & (TIME < start + width), height, 0.0)


def test_terminals_of_one_subcircuit_only():
    devices = mos_terminals(CASES / "stress_cell.spice", "pair")
    assert devices == {"xone": ("a", "b", "c"), "xtwo": ("vdd", "a", "b")}
    with pytest.raises(MeasurementError):
        mos_terminals(CASES / "stress_cell.spice", "nothing")
    with pytest.raises(MeasurementError):
        mos_terminals(CASES / "no_such.spice", "pair")


@pytest.mark.parametrize("first,second", [((1e-9, 0.1e-9, 3.0), (5e-9, 1e-9, 2.0)),
                                          ((5e-9, 1e-9, 2.0), (1e-9, 0.1e-9, 3.0))])
def test_short_spikes_do_not_count(first, second):
    signal = pulse(*first) + pulse(*second)
    assert sustained_max(TIME, signal, 0.2e-9) == pytest.approx(2.0)
    assert sustained_max(TIME, signal, 0.05e-9) == pytest.approx(3.0)


def test_stress_names_the_worst_pair():
    devices = {"xone": ("a", "b", "c"), "xtwo": ("vdd", "a", "b")}
    nodes = {"a": pulse(2e-9, 1e-9, 1.0), "b": pulse(2e-9, 1e-9, 2.5), "c": np.zeros_like(TIME),
             "vdd": np.full_like(TIME, 1.8)}
    volts, device, pair = device_stress(TIME, nodes, devices, 0.2e-9)
    assert (round(volts, 6), device, pair) == (2.5, "xone", "gs")
    nodes["c"] = np.full_like(TIME, -1.0)
    volts, device, pair = device_stress(TIME, nodes, devices, 0.2e-9)
    assert (round(volts, 6), device, pair) == (3.5, "xone", "gs")


def test_missing_node_fails():
    with pytest.raises(MeasurementError):
        device_stress(TIME, {"a": TIME}, {"xone": ("a", "b", "c")}, 0.2e-9)
    with pytest.raises(MeasurementError):
        sustained_max(TIME[:5], TIME[:5], 0.2e-9)
