"""Terminal voltages of MOS devices held for longer than a given time."""

import re
from pathlib import Path

import numpy as np

from benches.netlist import subckt_lines
from model.conversion import MeasurementError

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)


def mos_terminals(netlist, subckt):
    """Drain, gate and source node of every MOS in one subcircuit, by instance name."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"no netlist at {path}")
    devices = {}
    for line in subckt_lines(path.read_text(), subckt):
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 5 and MOS.fullmatch(words[5]):
            devices[words[0].lower()] = tuple(words[1:4])
    if not devices:
        raise MeasurementError(f"{path}: no MOS found in subcircuit {subckt}")
    return devices


def sustained_max(time, signal, duration):
    """Largest value that the signal holds or exceeds for at least 'duration'.

    This is the largest over every window of that length of the window's
    least value.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or len(time) < 2:
        raise MeasurementError("time and signal must be matching vectors")
    if np.any(np.diff(time) <= 0) or not np.isfinite(signal).all():
        raise MeasurementError("record must rise in time and be finite")
    if duration <= 0 or time[-1] - time[0] < duration:
        raise MeasurementError("record shorter than the duration")
    # a grid of a twentieth of the duration bounds the error and the memory
    step = duration / 20
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    width = max(1, int(round(duration / step)))
    windows = np.lib.stride_tricks.sliding_window_view(values, width + 1)
    return float(windows.min(axis=1).max())


def device_stress(time, node_voltage, devices, duration):
    """Largest |Vgs|, |Vgd| and |Vds| held for 'duration', over every device.

    node_voltage maps a node name to its waveform. Returns (volts, device, pair).
    """
    worst = (-np.inf, "", "")
    for name, (drain, gate, source) in sorted(devices.items()):
        for label, first, second in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
            if first not in node_voltage or second not in node_voltage:
                raise MeasurementError(f"no waveform for node {first if first not in node_voltage else second} of {name}")
            difference = np.abs(node_voltage[first] - node_voltage[second])
            value = sustained_max(time, difference, duration)
            if value > worst[0]:
                worst = (value, name, label)
    return worst
