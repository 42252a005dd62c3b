"""Reading what an ngspice deck wrote with wrdata."""

import sys
from pathlib import Path

import numpy as np

from model.conversion import MeasurementError


def read_wrdata(path, names):
    """Columns of a wrdata file as a dict: 'time' and one entry per name.

    wrdata writes a time and value column for every vector, in the order the
    deck listed them; every time column must be the same.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no record at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable record: {error}") from None
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: record has fewer than two rows")
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not np.isfinite(table).all():
        raise MeasurementError(f"{path}: record holds a non-finite value")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise MeasurementError(f"{path}: vectors do not share one time axis")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def run_post(name, main):
    """Run a post script's main, turning a bad record into a non-zero exit."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
