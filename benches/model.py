"""Error model at one corner, with its parameters simulated from the blocks at that corner."""

import os
from pathlib import Path

import numpy as np

from benches.decks import Corner, project_deck, read_figures, require, run_deck
from benches.distortion import cubic_fit, harmonic_dbc, input_gain
from benches.ladder_weights import step_weights
from benches.radix import EDGES, NODES
from benches.records import read_wrdata, run_post
from benches.sampler import INPUT_PEAK_V, SIGNAL_CYCLES, held_samples
from benches.netlist import subckt_lines
from benches.top_plate import capacitor_parameter_file, kit_mim, ktc_mv, ladder_capacitors, top_plate_capacitances
from model.adc import Parameters
from model.calibrate import record_figures, write_record
from model.conversion import MeasurementError, register_values
from model.figures import CALIBRATION_PERIODS, CALIBRATION_PHASE, CALIBRATION_SAMPLES, CALIBRATION_VOLTS, evaluate

SEED = 1

# With every block extracted, the held record's HD3 at tt reads -92.4 dBc at
# a 1 ns step limit, -96.6 dBc at 250 ps and -86.7 dBc at 125 ps, so at this
# level it is the integrator's rather than the sampler's. It stays 20 dB below
# the model's own SFDR, and 1 ns takes less than half the time of 250 ps.
SAMPLER_STEP = "1n"
# The gain and the cubic need no coherent record: two settling conversions and
# 50 held samples, fitted at the known input frequency, serve.
SAMPLER_SAMPLES = 50
SAMPLER_STOP = "5260n"
LATCH_SETTLE_V = 0.01


def view(netlist, cell):
    """How the corner's netlist holds a cell, for the source lines."""
    return f"extracted {cell}" if f"* {cell}, extracted" in netlist else f"{cell} schematic"


def simulate_weights(corner):
    run_deck(corner, "radix", project_deck(corner, "benches/radix.sp", "radix at the corner"))
    record = read_wrdata(corner.folder / "radix.txt", ["topp", "topn"] + NODES)
    return step_weights(record["time"], record["topp"] - record["topn"], EDGES)


def simulate_preamp(corner):
    text = project_deck(corner, "benches/preamp_noise.sp", "preamp noise at the corner")
    log = run_deck(corner, "preamp_noise", text)
    return require(read_figures(log), ["noise_fast_mv", "gain_lf", "preamp_cm_v"], "preamp_noise")


def simulate_latch(corner, common_mode):
    text = project_deck(corner, "benches/latch_noise.sp", "latch noise at the corner",
                        replacements=[(".param incm = 1.48", f".param incm = {common_mode:.4f}")])
    log = run_deck(corner, "latch_noise", text)
    noise, integration, first, half = require(read_figures(log), ["latch_noise_mv", "latch_integration_ps",
                                                                  "latch_first_v", "latch_half_v"], "latch_noise")
    # The clock search can end at a rail without finding the operating point.
    if abs(first - half) > LATCH_SETTLE_V:
        raise MeasurementError(f"latch first stage at {first:.3f} V after the clock search, not at {half:.3f} V")
    return noise, integration


def simulate_offset(corner):
    text = project_deck(corner, "benches/comparator.sp", "comparator at the corner",
                        replacements=[("set timing = 1", "set timing = 0")])
    log = run_deck(corner, "comparator", text)
    return require(read_figures(log), ["offset_mv"], "comparator")[0]


def simulate_sampler(corner):
    """Held samples of the sampler deck at the corner, SAMPLER_SAMPLES of them at a SAMPLER_STEP limit."""
    text = project_deck(corner, "benches/sampler.sp", "sampler at the corner",
                        replacements=[("set maxstep = 250p", f"set maxstep = {SAMPLER_STEP}"),
                                      ("tran 20p 10260n 0 $maxstep uic", f"tran 20p {SAMPLER_STOP} 0 $maxstep uic")])
    run_deck(corner, "sampler", text)
    return held_samples(corner.folder / "sampler.txt", SAMPLER_SAMPLES)


def sampled_capacitance(corner, netlist):
    header = corner.header.read_text()
    parameters = Path(capacitor_parameter_file(header))
    if not parameters.is_file():
        raise MeasurementError(f"no kit capacitor parameters at {parameters}")
    area, growth = kit_mim(header, parameters.read_text())
    return top_plate_capacitances(ladder_capacitors(subckt_lines(netlist, "ladder"), area, growth))


def main():
    corner = Corner()
    netlist = corner.netlist.read_text()
    ladder = view(netlist, "ladder")

    weights = simulate_weights(corner)
    print(f"weights: radix deck (benches/radix.sp), bit steps in a transient, {ladder}")
    for k, weight in enumerate(weights, start=1):
        print(f"w{k}_lsb = {weight:.4f}")

    preamp_noise, gain, common_mode = simulate_preamp(corner)
    print(f"preamp noise: benches/preamp_noise.sp, .noise in fast mode over the low-frequency gain, "
          f"{view(netlist, 'preamp')}, an estimate")
    print(f"preamp_noise_mv = {preamp_noise:.4f}")
    print(f"preamp_gain = {gain:.4f}")

    latch_input, integration = simulate_latch(corner, common_mode)
    latch_noise = latch_input / gain
    print(f"latch noise: benches/latch_noise.sp, .noise of the input stage weighted by its integration time, "
          f"over the preamp gain, {view(netlist, 'latch')}, an estimate")
    print(f"latch_integration_ps = {integration:.2f}")
    print(f"latch_input_noise_mv = {latch_input:.4f}")
    print(f"latch_noise_mv = {latch_noise:.4f}")

    positive, negative = sampled_capacitance(corner, netlist)
    ktc = ktc_mv(positive, negative, corner.temperature)
    print(f"kT/C: capacitors of the {ladder} from the netlist, internal nodes free and driven plates at AC ground, "
          f"at {corner.temperature:g} C")
    print(f"top_capacitance_p_ff = {positive * 1e15:.2f}")
    print(f"top_capacitance_n_ff = {negative * 1e15:.2f}")
    print(f"ktc_mv = {ktc:.4f}")

    offset = simulate_offset(corner)
    print(f"offset: comparator deck (benches/comparator.sp), bisection, {view(netlist, 'preamp')} and "
          f"{view(netlist, 'latch')}, no mismatch in a corner run")
    print(f"offset_mv = {offset:.4f}")

    held = simulate_sampler(corner)
    fit = cubic_fit(held, SIGNAL_CYCLES)
    print(f"sampler distortion: sampler deck (benches/sampler.sp) with a {SAMPLER_STEP} step limit and "
          f"{SAMPLER_SAMPLES} held samples, {view(netlist, 'sampler')}, cubic fit of the held samples on their "
          f"fundamental at the input frequency")
    gain = input_gain(held, SIGNAL_CYCLES, INPUT_PEAK_V)
    print(f"sampler_gain = {gain:.5f}")
    print(f"a2_per_v = {fit['a2']:.6g}")
    print(f"a3_per_v2 = {fit['a3']:.6g}")
    print(f"hd2_dbc = {harmonic_dbc(held, SIGNAL_CYCLES, 2):.2f}")
    print(f"hd3_dbc = {harmonic_dbc(held, SIGNAL_CYCLES, 3):.2f}")

    parameters = Parameters(weights, offset_mv=offset, preamp_noise_mv=preamp_noise, latch_noise_mv=latch_noise,
                            ktc_mv=ktc, distortion=(fit["a2"], fit["a3"]), gain=gain)
    figures = evaluate(parameters, seed=SEED)
    print(f"model: seed {SEED}, parameters above; blind calibration on a {CALIBRATION_VOLTS} V sine of "
          f"{CALIBRATION_PERIODS} periods in {CALIBRATION_SAMPLES} conversions, w1 held at the nominal table's "
          f"(benches/nominal_weights.txt); known-input fit of the same conversions beside it; weights of both "
          f"rounded to the register format")
    for name in ("sndr_db", "sndr_code_db", "sfdr_db", "inl_lsb", "dnl_min_lsb"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("sndr_known_db", "sndr_code_known_db", "sfdr_known_db", "inl_known_lsb", "dnl_min_known_lsb"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"sndr_blind_less_known_db = {figures['sndr_db'] - figures['sndr_known_db']:.3f}")
    print(f"sndr_known_rescaled_db = {figures['sndr_known_rescaled_db']:.3f}")
    print(f"blind_scale = {figures['fitted_weights'][0] / figures['known_weights'][0]:.5f}")
    print(f"fitted_frequency_hz = {figures['fitted_frequency_hz']:.2f}")
    print(f"fitted_amplitude_lsb = {figures['fitted_amplitude_lsb']:.3f}")
    print(f"fitted_offset_lsb = {figures['fitted_offset_lsb']:.4f}")
    print(f"known_offset_lsb = {figures['known_offset_lsb']:.4f}")
    print(f"condition = {figures['condition']:.2f}")
    registers = register_values(figures["fitted_weights"])
    for k, (weight, value) in enumerate(zip(figures["fitted_weights"], registers), start=1):
        print(f"fitted_w{k}_lsb = {weight:.5f}")
        print(f"fitted_w{k}_register = {value}")
    for k, weight in enumerate(figures["known_weights"], start=1):
        print(f"known_w{k}_lsb = {weight:.5f}")

    corner_name = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    record = corner.folder / "calibration_record.txt"
    write_record(record, figures["calibration_decisions"], [
        f"written by benches/model.py at {corner_name}, seed {SEED}",
        f"{CALIBRATION_VOLTS} V sine of {CALIBRATION_PERIODS} periods, phase {CALIBRATION_PHASE} rad, in "
        f"{CALIBRATION_SAMPLES} conversions; nine decisions a line, d1 first",
    ])
    own = record_figures(figures["calibration_decisions"])
    print(f"calibration record: {record.name}, its own figures as make calibrate gives them")
    for name in ("sndr_db", "sfdr_db", "inl_lsb", "dnl_min_lsb"):
        print(f"record_{name} = {own[name]:.3f}")

    np.savez(corner.folder / "model_plots.npz", weights_lsb=weights, fitted_weights_lsb=figures["fitted_weights"],
             frequency_hz=figures["frequency_hz"], spectrum_dbfs=figures["spectrum_dbfs"],
             signal_hz=figures["signal_hz"], codes=figures["codes"], dnl_lsb=figures["dnl_lsb"],
             inl_lsb=figures["inl_per_code_lsb"], known_weights_lsb=figures["known_weights"],
             known_dnl_lsb=figures["dnl_known_per_code_lsb"], known_inl_lsb=figures["inl_known_per_code_lsb"])


if __name__ == "__main__":
    run_post("model", main)
