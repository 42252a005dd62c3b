"""Figures of the radix bench, and the weight table that make weights commits."""

import os
from pathlib import Path

import numpy as np

from benches.ladder_weights import radices, redundancy_margins, step_weights
from benches.records import read_wrdata, run_post
from model.conversion import read_weights

EDGES = [180e-9 + 40e-9 * k for k in range(9)]
RANGE_START = 160e-9
NODES = [f"{side}{k}" for side in "pn" for k in range(2, 10)]
TABLE = Path("benches/nominal_weights.txt")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_wrdata(folder / "radix.txt", ["topp", "topn"] + NODES)
    time = record["time"]
    weights = step_weights(time, record["topp"] - record["topn"], EDGES)

    for k, weight in enumerate(weights, start=1):
        print(f"w{k}_lsb = {weight:.4f}")
    for k, radix in enumerate(radices(weights), start=1):
        print(f"radix{k} = {radix:.4f}")
    margins = redundancy_margins(weights)
    for k, margin in enumerate(margins, start=1):
        print(f"margin{k}_lsb = {margin:.4f}")
    print(f"redundancy_lsb = {margins.min():.4f}")
    print(f"upper_range_lsb = {weights[0]:.3f}")
    print(f"lower_range_lsb = {weights[1:].sum():.3f}")

    late = time >= RANGE_START
    nodes = np.array([record[name][late] for name in NODES])
    print(f"node_min_v = {nodes.min():.4f}")
    print(f"node_max_v = {nodes.max():.4f}")

    (folder / "weights.txt").write_text("".join(f"w{k} {weight:.4f}\n" for k, weight in enumerate(weights, start=1)))
    if TABLE.is_file() or not os.environ.get("JABIRU_FIRST_TABLE"):
        nominal = read_weights(TABLE)
        print(f"table_deviation_lsb = {np.abs(weights - nominal).max():.4f}")


if __name__ == "__main__":
    run_post("radix", main)
