import re
from pathlib import Path

import numpy as np
import pytest

from benches.decks import corner_deck
from benches.model import SAMPLER_SAMPLES, SAMPLER_STEP, SAMPLER_STOP
from benches.sampler import READ_DELAY, SAMPLES, SETTLING_CONVERSIONS, held_samples
from benches.top_plate import spice_number
from model.conversion import MeasurementError

DECK = Path(__file__).resolve().parent.parent / "benches/sampler.sp"
FRAME = 100e-9


def write_record(path, conversions, held=None):
    """A wrdata record of a 10 MS/s sample clock, each held value settling 1 ns after its falling edge."""
    held = np.arange(conversions, dtype=float) / 100 if held is None else held
    time = np.arange(0, conversions * FRAME, 0.5e-9)
    phase = (time % FRAME) / FRAME
    sample = np.where(phase < 0.25, 1.8, 0.0)
    index = np.clip(np.floor((time - 26e-9) / FRAME).astype(int), 0, conversions - 1)
    difference = np.where(time < 26e-9, -1.0, held[index])
    columns = [time, 0.9 + difference / 2, time, 0.9 - difference / 2, time, sample, time, np.full_like(time, 1.8)]
    np.savetxt(path, np.column_stack(columns))
    return held


def test_held_samples_skip_the_settling_conversions(tmp_path):
    held = write_record(tmp_path / "sampler.txt", 12)
    assert held_samples(tmp_path / "sampler.txt", 10) == pytest.approx(held[2:], abs=1e-12)
    assert held_samples(tmp_path / "sampler.txt", 4) == pytest.approx(held[-4:], abs=1e-12)


def test_short_sampler_records_fail(tmp_path):
    write_record(tmp_path / "sampler.txt", 11)
    with pytest.raises(MeasurementError):
        held_samples(tmp_path / "sampler.txt", 10)
    with pytest.raises(MeasurementError):
        held_samples(tmp_path / "missing.txt", 10)


def test_model_record_holds_its_samples_and_the_settling_conversions():
    text = corner_deck(DECK.read_text(), "sampler", [], replacements=[
        ("set maxstep = 250p", f"set maxstep = {SAMPLER_STEP}"),
        ("tran 20p 10260n 0 $maxstep uic", f"tran 20p {SAMPLER_STOP} 0 $maxstep uic")])
    period = spice_number(re.search(r"^\.param T = (\S+)", text, re.M).group(1))
    stop = spice_number(re.search(r"^tran \S+ (\S+) ", text, re.M).group(1))
    # the first sample falls at the end of cycle 1, 14 clock periods in
    instants = np.arange(14 * period, stop, 12 * period) + READ_DELAY
    assert np.count_nonzero(instants <= stop) == SAMPLER_SAMPLES + SETTLING_CONVERSIONS
    deck_stop = spice_number(re.search(r"^tran \S+ (\S+) ", DECK.read_text(), re.M).group(1))
    instants = np.arange(14 * period, deck_stop, 12 * period) + READ_DELAY
    assert np.count_nonzero(instants <= deck_stop) == SAMPLES + SETTLING_CONVERSIONS

