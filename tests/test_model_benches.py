import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches.decks import corner_deck, log_problems, read_figures, require
from benches.distortion import cubic_fit, harmonic_dbc, input_gain
from benches.model import view
from benches.netlist import subckt_lines
from benches.sampler import INPUT_PEAK_V
from benches.top_plate import (capacitor_parameter_file, kit_mim, ktc_mv, ladder_capacitors, reduced_capacitance,
                               spice_number, top_plate_capacitances)
from model.conversion import MeasurementError

C = 100e-15
SAMPLES = 100
SIGNAL_BIN = 49


# deck rewriting

DECK = """comparator: a deck
.param T = 8n
.include cells/preamp.spice
.include cells/latch.spice
.include cells/comparator.spice
.model controller d_cosim simulation = "$ROOT/build/cosim/sar_ctrl.so"
.control
set maxstep = 250p
tran 20p 100n 0 $maxstep uic
.endc
.end
"""


def test_deck_loses_its_title_and_leaf_cells():
    text = corner_deck(DECK, "comparator at ss", ["/kit/header.spice", "/run/cells.spice"], root="/project")
    lines = text.splitlines()
    assert lines[:3] == ["comparator at ss", ".include /kit/header.spice", ".include /run/cells.spice"]
    assert "comparator: a deck" not in text
    assert "preamp.spice" not in text and "latch.spice" not in text
    assert ".include /project/cells/comparator.spice" in lines
    assert 'simulation = "/project/build/cosim/sar_ctrl.so"' in text
    assert lines[-1] == ".end"


def test_deck_replacement_must_match_once():
    text = corner_deck(DECK, "sampler", [], replacements=[("set maxstep = 250p", "set maxstep = 1n")])
    assert "set maxstep = 1n" in text and "250p" not in text
    with pytest.raises(MeasurementError):
        corner_deck(DECK, "sampler", [], replacements=[("set maxstep = 50p", "set maxstep = 1n")])
    with pytest.raises(MeasurementError):
        corner_deck(DECK.replace(".end\n", ""), "sampler", [])


def test_figures_and_log_problems():
    log = "\n".join([
        "noise_fast_mv = 0.343076",
        "bandwidth_hz        =  1.090660e+09",
        "integration         =  1.0e-10 targ=  1.1e-09 trig=  1.0e-09",
        "decision = 1.8",
        "decision = 0.0",
        "offset_mv = -2.5e-1",
    ])
    figures = read_figures(log)
    assert require(figures, ["noise_fast_mv", "offset_mv", "bandwidth_hz"], "deck") == [0.343076, -0.25, 1.09066e9]
    assert "integration" not in figures
    with pytest.raises(MeasurementError):
        require(figures, ["decision"], "deck")
    with pytest.raises(MeasurementError):
        require(figures, ["gain_lf"], "deck")
    assert log_problems(log) == []
    assert log_problems("Error: no such vector spread\nok = 1") == ["Error: no such vector spread"]
    assert log_problems("meas tran decidepositive failed!") != []
    assert log_problems("latch_noise_mv = nan") != []


# capacitance of the top plate

def test_c_2c_section_by_hand():
    # top: 2C shunt to a driven plate, C in series to node, node: 2C shunt and 2C termination
    network = [("top", "plate1", 2 * C), ("top", "node", C), ("node", "plate2", 2 * C), ("node", "vcm", 2 * C)]
    assert reduced_capacitance(network, "top", ["node"]) == pytest.approx(2 * C + C * 4 * C / (5 * C), rel=1e-12)
    assert reduced_capacitance(network, "top", []) == pytest.approx(3 * C, rel=1e-12)


def test_two_sided_ladder_and_its_noise():
    network = []
    for side in "pn":
        network.append((f"top{side}", f"plate{side}1", 2 * C))
        network.append((f"top{side}", f"node{side}2", C))
        for k in range(2, 10):
            network.append((f"node{side}{k}", f"plate{side}{k}", 2 * C))
            network.append((f"node{side}{k}", f"node{side}{k + 1}" if k < 9 else "vcm", C if k < 9 else 2 * C))
    # series and parallel from the termination up: node 9 sees 4C, each node above 2C plus C in series
    look_in = 4 * C
    for _ in range(2, 9):
        look_in = 2 * C + C * look_in / (C + look_in)
    top = 2 * C + C * look_in / (C + look_in)
    assert top == pytest.approx((2 + (1 + math.sqrt(3)) / (2 + math.sqrt(3))) * C, rel=1e-4)
    positive, negative = top_plate_capacitances(network)
    assert positive == pytest.approx(top, rel=1e-12)
    assert negative == pytest.approx(top, rel=1e-12)
    assert ktc_mv(positive, negative, 27) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / top) * 1e3, rel=1e-12)
    assert ktc_mv(positive, negative, -40) < ktc_mv(positive, negative, 105)
    with pytest.raises(MeasurementError):
        top_plate_capacitances([item for item in network if "noden5" not in item[:2]])
    with pytest.raises(MeasurementError):
        ktc_mv(0.0, negative, 27)


def test_ktc_at_known_values():
    # 500 fF each side at 300 K: sqrt(2 k T / C) = 0.12872 mV
    assert ktc_mv(500e-15, 500e-15, 26.85) == pytest.approx(0.128716, rel=1e-4)
    assert ktc_mv(250e-15, 1e-9, 26.85) == pytest.approx(0.128716, rel=2e-3)


NETLIST = """* cells
.subckt ladder topp topn vss
X0 topp nodep2 sky130_fd_pr__cap_mim_m3_1 l=6.93 w=6.93
X1 nodep2 platep2 sky130_fd_pr__cap_mim_m3_1
+ l=2 w=2
X2 platep2 b2 vrefn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 topp vss 2.5f
Cw1 nodep2 vss 1.5e-15
.ends ladder
.subckt sampler in out
C1 in out 1p
.ends sampler
"""


def test_ladder_capacitors_from_a_netlist():
    area, growth = 2e-15, 0.15
    capacitors = ladder_capacitors(subckt_lines(NETLIST, "ladder"), area, growth)
    assert capacitors == [("topp", "nodep2", pytest.approx(area * 7.08 ** 2, rel=1e-12)),
                          ("nodep2", "platep2", pytest.approx(area * 2.15 ** 2, rel=1e-12)),
                          ("topp", "vss", pytest.approx(2.5e-15)),
                          ("nodep2", "vss", pytest.approx(1.5e-15))]
    assert spice_number("100.25f") == pytest.approx(1.0025e-13)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasurementError):
        subckt_lines(NETLIST, "preamp")
    with pytest.raises(MeasurementError):
        ladder_capacitors(["Cw0 topp vss"], area, growth)
    with pytest.raises(MeasurementError):
        ladder_capacitors(["Cw0 topp vss twofF"], area, growth)
    with pytest.raises(MeasurementError):
        ladder_capacitors(["X5 a b sky130_fd_pr__cap_mim_m3_1 w=2"], area, growth)
    with pytest.raises(MeasurementError):
        ladder_capacitors(["X6 a b sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield"], area, growth)


HEADER = """* ss_hot
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include /pdk/continuous/parameters_cap_high.spice
.temp 105
"""

PARAMETERS = """* capacitor parameters
.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


def test_kit_mim_at_a_corner():
    assert capacitor_parameter_file(HEADER) == "/pdk/continuous/parameters_cap_high.spice"
    area, growth = kit_mim(HEADER, PARAMETERS)
    assert area == pytest.approx(2.23e-15, rel=1e-12)
    assert growth == pytest.approx(0.245, rel=1e-12)
    low = PARAMETERS.replace("*2.3e-16", "*-2.2e-16").replace("*9.5e-08", "*-9.5e-08")
    assert kit_mim(HEADER, low) == (pytest.approx(1.78e-15), pytest.approx(0.055))
    with pytest.raises(MeasurementError):
        kit_mim(HEADER.replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"), PARAMETERS)
    with pytest.raises(MeasurementError):
        kit_mim(HEADER, PARAMETERS.replace("sw_cap_mim_dw", "sw_cap_mim_dx"))
    with pytest.raises(MeasurementError):
        capacitor_parameter_file(HEADER.replace("parameters_cap_high", "models_cap"))


# sampler distortion

CYCLES = SIGNAL_BIN / SAMPLES


def held_record(a2, a3, amplitude=0.8, offset=0.01, count=SAMPLES):
    volts = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(count) + 0.3)
    return offset + volts + a2 * volts ** 2 + a3 * volts ** 3


@pytest.mark.parametrize("a2, a3", [(2e-3, -5e-3), (-5e-3, 2e-3), (0.0, 0.0)])
def test_cubic_fit_recovers_the_polynomial(a2, a3):
    fit = cubic_fit(held_record(a2, a3), CYCLES)
    assert fit["a2"] == pytest.approx(a2, abs=1e-9)
    assert fit["a3"] == pytest.approx(a3, abs=1e-9)


def test_cubic_fit_of_a_scaled_record_keeps_a2_a3_in_volts():
    # twice the gain: the held voltage 2(v + a2 v^2 + a3 v^3) is u + a2/2 u^2 + a3/4 u^3 in u = 2v
    fit = cubic_fit(2 * held_record(4e-3, -8e-3), CYCLES)
    assert fit["a2"] == pytest.approx(2e-3, abs=1e-9)
    assert fit["a3"] == pytest.approx(-2e-3, abs=1e-9)


@pytest.mark.parametrize("gain", [0.996, 1.004])
def test_input_gain_reads_the_fundamental(gain):
    # offset and distortion move neither the fundamental nor the gain
    assert input_gain(held_record(2e-3, -5e-3, amplitude=0.8 * gain), CYCLES, 0.8) == pytest.approx(gain, abs=1e-9)
    assert input_gain(held_record(0.0, 0.0, amplitude=0.4 * gain), CYCLES, 0.4) == pytest.approx(gain, abs=1e-9)


@pytest.mark.parametrize("count", [50, 34])
def test_short_record_fitted_at_the_input_frequency(count):
    # 50 samples hold 24.5 input periods, 34 hold 16.66: neither is coherent
    record = held_record(-3e-3, 6e-3, amplitude=0.8 * 0.997, count=count)
    fit = cubic_fit(record, CYCLES)
    assert fit["a2"] == pytest.approx(-3e-3, abs=1e-9)
    assert fit["a3"] == pytest.approx(6e-3, abs=1e-9)
    assert fit["c0"] == pytest.approx(0.01, abs=1e-9)
    assert input_gain(record, CYCLES, 0.8) == pytest.approx(0.997, abs=1e-9)


def test_garbled_gain_records_fail():
    with pytest.raises(MeasurementError):
        input_gain(held_record(0.0, 0.0), CYCLES, 0.0)
    # a bin passed where periods per sample belong
    with pytest.raises(MeasurementError):
        input_gain(held_record(0.0, 0.0), SIGNAL_BIN, 0.8)
    record = held_record(0.0, 0.0)
    record[3] = np.inf
    with pytest.raises(MeasurementError):
        input_gain(record, CYCLES, 0.8)


@pytest.mark.parametrize("count", [SAMPLES, 50])
def test_harmonics_alias_where_they_fall(count):
    phase = 2 * np.pi * CYCLES * np.arange(count)
    record = np.cos(phase) + 1e-2 * np.cos(2 * phase) + 1e-3 * np.cos(3 * phase)
    assert harmonic_dbc(record, CYCLES, 2) == pytest.approx(-40, abs=1e-6)
    assert harmonic_dbc(record, CYCLES, 3) == pytest.approx(-60, abs=1e-6)
    swapped = np.cos(phase) + 1e-3 * np.cos(2 * phase + 1) + 1e-2 * np.cos(3 * phase - 2)
    assert harmonic_dbc(swapped, CYCLES, 2) == pytest.approx(-60, abs=1e-6)
    assert harmonic_dbc(swapped, CYCLES, 3) == pytest.approx(-40, abs=1e-6)
    with pytest.raises(MeasurementError):
        harmonic_dbc(record, CYCLES, 4)


def test_harmonics_that_cannot_be_told_apart_fail():
    # the third harmonic of a third of the sample rate lands on DC, the second of a quarter on Nyquist
    for cycles in (1 / 3, 0.25):
        record = np.cos(2 * np.pi * cycles * np.arange(SAMPLES) + 0.3)
        with pytest.raises(MeasurementError):
            cubic_fit(record, cycles)
    # 20 samples leave the aliased harmonics 0.4 periods apart from DC and the carrier
    with pytest.raises(MeasurementError):
        cubic_fit(held_record(1e-3, 1e-3, count=20), CYCLES)


def test_garbled_sampler_records_fail():
    record = held_record(1e-3, 1e-3)
    record[10] = np.nan
    with pytest.raises(MeasurementError):
        cubic_fit(record, CYCLES)
    with pytest.raises(MeasurementError):
        cubic_fit(np.zeros(SAMPLES), CYCLES)
    with pytest.raises(MeasurementError):
        cubic_fit(held_record(1e-3, 1e-3), 0.6)
    with pytest.raises(MeasurementError):
        cubic_fit(held_record(1e-3, 1e-3)[:5], CYCLES)
    off_bin = np.sin(2 * np.pi * 20 * np.arange(SAMPLES) / SAMPLES)
    with pytest.raises(MeasurementError):
        cubic_fit(off_bin, CYCLES)


# source lines

def test_source_lines_name_the_view():
    netlist = "* The cells of bench model\n* ladder, extracted by Magic\n.subckt ladder a\n.ends\n* sampler\n"
    assert view(netlist, "ladder") == "extracted ladder"
    assert view(netlist, "sampler") == "sampler schematic"


def test_sampler_input_peak_matches_the_deck():
    # The gain divides by INPUT_PEAK_V, so the deck's two sines must add up to it
    deck = (Path(__file__).resolve().parent.parent / "benches/sampler.sp").read_text()
    amplitudes = [float(value) for value in re.findall(r"^vinput[pn] \S+ 0 sin\(\{vcm\} (\S+) 4\.9meg\)", deck, re.M)]
    assert len(amplitudes) == 2
    assert amplitudes[0] - amplitudes[1] == pytest.approx(INPUT_PEAK_V)
