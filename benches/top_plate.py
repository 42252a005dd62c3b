"""Sampled top-plate capacitance of the ladder, reduced from its netlist, and its kT/C noise."""

import math
import re

import numpy as np

from model.conversion import MeasurementError

BOLTZMANN = 1.380649e-23
MIM = "sky130_fd_pr__cap_mim_m3_1"
INTERNAL_NODES = [f"node{side}{k}" for side in "pn" for k in range(2, 10)]
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
CORNER_TERM = r"\{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\s*\}"


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def kit_mim(header, parameter_text):
    """Area capacitance (F/um2) and edge growth dw (um) of the kit's MIM model at a corner.

    The model is C = ca (w + dw)(l + dw): area ca and, per um of perimeter,
    ca dw / 2. header is the corner's model header, parameter_text the
    parameters_cap file that it includes.
    """
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*([-+\d.eE]+)", header, re.MULTILINE | re.IGNORECASE)
    process = re.search(r"^\.param\s+MC_PR_SWITCH\s*=\s*([-+\d.eE]+)", header, re.MULTILINE | re.IGNORECASE)
    if not factor or not process:
        raise MeasurementError("the header sets no corner_factor or MC_PR_SWITCH")
    if float(process.group(1)) != 0:
        raise MeasurementError("process variation is on, so the MIM capacitance is not the corner's")
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*{CORNER_TERM}", parameter_text, re.MULTILINE)
        if not match:
            raise MeasurementError(f"no {name} in the kit's capacitor parameters")
        values.append(float(match.group(1)) + float(factor.group(1)) * float(match.group(2)))
    area, growth = values
    if not (1e-16 < area < 1e-14 and 0 <= growth < 1e-6):
        raise MeasurementError(f"MIM parameters out of range: {area:g} F/um2, {growth:g} m")
    return area, growth * 1e6


def capacitor_parameter_file(header):
    """Path of the parameters_cap file that a corner's header includes."""
    paths = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(paths) != 1:
        raise MeasurementError(f"the header includes {len(paths)} capacitor parameter files, expected one")
    return paths[0]


def ladder_capacitors(lines, area, growth):
    """Every capacitor of the ladder as (node, node, farads): MIM units and extracted or wire capacitors."""
    capacitors = []
    for line in lines:
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("c"):
            if len(fields) < 4 or "=" in fields[3]:
                raise MeasurementError(f"unread capacitor: {line!r}")
            capacitors.append((fields[1], fields[2], spice_number(fields[3])))
        elif name.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            cell = nodes.pop()
            if cell != MIM:
                if "cap" in cell:
                    raise MeasurementError(f"unknown capacitor cell {cell}")
                continue
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            if len(nodes) != 2 or "w" not in parameters or "l" not in parameters:
                raise MeasurementError(f"unread MIM unit: {line!r}")
            width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
            count = spice_number(parameters.get("m", "1"))
            capacitors.append((nodes[0], nodes[1], count * area * (width + growth) * (length + growth)))
    if not capacitors:
        raise MeasurementError("the ladder holds no capacitor")
    return capacitors


def reduced_capacitance(capacitors, port, floating):
    """Capacitance seen at port with the floating nodes free and every other node at AC ground."""
    nodes = [port] + list(floating)
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, value in capacitors:
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"bad capacitance {value} between {first} and {second}")
        for node in (first, second):
            if node in index:
                matrix[index[node], index[node]] += value
        if first in index and second in index and first != second:
            matrix[index[first], index[second]] -= value
            matrix[index[second], index[first]] -= value
    missing = [node for node in nodes if matrix[index[node], index[node]] <= 0]
    if missing:
        raise MeasurementError(f"no capacitance on {', '.join(missing)}")
    inner = matrix[1:, 1:]
    coupling = matrix[0, 1:]
    return float(matrix[0, 0] - coupling @ np.linalg.solve(inner, coupling)) if len(floating) else float(matrix[0, 0])


def top_plate_capacitances(capacitors):
    """Capacitance at topp and at topn, each with the other plate driven and the 16 internal nodes free."""
    return [reduced_capacitance(capacitors, top, INTERNAL_NODES) for top in ("topp", "topn")]


def ktc_mv(positive, negative, temperature):
    """Differential rms sampled noise in mV of two plates (F) at a temperature in C."""
    if not (positive > 0 and negative > 0):
        raise MeasurementError("sampled capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temperature + 273.15) * (1 / positive + 1 / negative)) * 1e3
