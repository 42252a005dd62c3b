"""Model against transistors on the 16 DC levels at one corner."""

import numpy as np

from benches.dc_codes import LEVELS, NOMINAL_WEIGHTS, conversion_codes, conversion_plan, record_names
from benches.decks import Corner, project_deck, run_deck
from benches.model import simulate_weights, view
from benches.records import read_wrdata, run_post
from model.adc import Parameters, convert
from model.conversion import MeasurementError, code8, estimate, ideal_level_volts, read_weights

SEED = 1


def transistor_codes(corner):
    """Codes of the 16 levels from the whole converter, in the order of LEVELS."""
    run_deck(corner, "dc_codes", project_deck(corner, "benches/dc_codes.sp", "dc_codes at the corner"))
    codes = conversion_codes(read_wrdata(corner.folder / "dc_codes.txt", record_names()))
    found = {code: codes[index] for index, (kind, code) in enumerate(conversion_plan()) if kind == "level"}
    return np.array([found[level] for level in LEVELS])


def model_codes(weights):
    """Codes of the 16 levels from the model with the given weights, read with the nominal table.

    The model runs noise-free with zero offset and no sampler distortion, as
    the transistor run has no noise and no mismatch.
    """
    parameters = Parameters(weights)
    decisions = convert(ideal_level_volts(np.array(LEVELS)), parameters, np.random.default_rng(SEED))
    return code8(estimate(decisions, read_weights(NOMINAL_WEIGHTS)))


def largest_difference(first, second):
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.size == 0:
        raise MeasurementError("two code lists of one non-zero length are needed")
    return int(np.abs(first - second).max())


def main():
    corner = Corner()
    ladder = view(corner.netlist.read_text(), "ladder")

    weights = simulate_weights(corner)
    print(f"weights: radix deck (benches/radix.sp), {ladder}")
    for k, weight in enumerate(weights, start=1):
        print(f"w{k}_lsb = {weight:.4f}")

    transistors = transistor_codes(corner)
    model = model_codes(weights)
    print(f"transistor codes: dc_codes deck (benches/dc_codes.sp), {ladder}, nominal weight table")
    print("model codes: the weights above, noise-free, zero offset, no sampler distortion, nominal weight table")
    for level, transistor, modelled in zip(LEVELS, transistors, model):
        print(f"code_transistor_c{level:03d} = {transistor}")
        print(f"code_model_c{level:03d} = {modelled}")
    print(f"agreement_lsb = {largest_difference(model, transistors)}")


if __name__ == "__main__":
    run_post("agreement", main)
