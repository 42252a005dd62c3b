"""Model against transistors on the 16 DC levels at one corner."""

import numpy as np

from benches.dc_codes import LEVELS, NOMINAL_WEIGHTS, conversion_estimates, conversion_plan, record_names
from benches.decks import Corner, project_deck, run_deck
from benches.distortion import input_gain
from benches.model import SAMPLER_STEP, simulate_sampler, simulate_weights, view
from benches.records import read_wrdata, run_post
from benches.sampler import INPUT_PEAK_V, SIGNAL_BIN
from model.adc import Parameters, convert
from model.conversion import MeasurementError, code8, estimate, ideal_level_volts, read_weights

SEED = 1


def transistor_estimates(corner):
    """Input estimates in LSB of the 16 levels from the whole converter, in the order of LEVELS."""
    run_deck(corner, "dc_codes", project_deck(corner, "benches/dc_codes.sp", "dc_codes at the corner"))
    estimates = conversion_estimates(read_wrdata(corner.folder / "dc_codes.txt", record_names()))
    found = {code: estimates[index] for index, (kind, code) in enumerate(conversion_plan()) if kind == "level"}
    return np.array([found[level] for level in LEVELS])


def model_estimates(weights, gain):
    """Input estimates in LSB of the 16 levels from the model, read with the nominal table.

    The model runs noise-free with zero offset and no sampler distortion, as
    the transistor run has no noise and no mismatch, but with the sampler's
    linear gain.
    """
    parameters = Parameters(weights, gain=gain)
    decisions = convert(ideal_level_volts(np.array(LEVELS)), parameters, np.random.default_rng(SEED))
    return estimate(decisions, read_weights(NOMINAL_WEIGHTS))


def largest_difference(first, second):
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.size == 0:
        raise MeasurementError("two lists of one non-zero length are needed")
    return np.abs(first - second).max()


def main():
    corner = Corner()
    netlist = corner.netlist.read_text()
    ladder = view(netlist, "ladder")

    weights = simulate_weights(corner)
    print(f"weights: radix deck (benches/radix.sp), {ladder}")
    for k, weight in enumerate(weights, start=1):
        print(f"w{k}_lsb = {weight:.4f}")

    gain = input_gain(simulate_sampler(corner), SIGNAL_BIN, INPUT_PEAK_V)
    print(f"sampler gain: sampler deck (benches/sampler.sp) with a {SAMPLER_STEP} step limit, "
          f"{view(netlist, 'sampler')}, linear term of the cubic fit")
    print(f"sampler_gain = {gain:.5f}")

    transistors = transistor_estimates(corner)
    model = model_estimates(weights, gain)
    transistor_codes, model_codes = code8(transistors), code8(model)
    print(f"transistor codes: dc_codes deck (benches/dc_codes.sp), {ladder}, nominal weight table")
    print("model codes: the weights and sampler gain above, noise-free, zero offset, no sampler distortion, "
          "nominal weight table")
    for level, transistor, modelled, x_transistor, x_model in zip(LEVELS, transistor_codes, model_codes,
                                                                   transistors, model):
        print(f"code_transistor_c{level:03d} = {transistor}")
        print(f"code_model_c{level:03d} = {modelled}")
        print(f"level {level}: x transistors {x_transistor:.4f} LSB, model {x_model:.4f} LSB")
    print(f"agreement_lsb = {int(largest_difference(model_codes, transistor_codes))}")
    print(f"agreement_x_lsb = {largest_difference(model, transistors):.4f}")


if __name__ == "__main__":
    run_post("agreement", main)
