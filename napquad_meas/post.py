"""Shared part of the benches' post scripts."""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, load


def edge_time(time, values, which=0):
    """Time of a rising crossing of values through halfway between their extremes.

    which picks the crossing as a list index would: 0 is the first, -1 the last.
    """
    middle = (values.min() + values.max()) / 2
    above = values > middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        raise MeasurementError("no rising edge found")
    i = index[which]
    return time[i] + (middle - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def run(filename, columns, measure):
    """Load the run's waveform, print each figure as 'name = value', exit 1 on any failure."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        figures = measure(load(folder / filename, columns))
    except MeasurementError as error:
        sys.exit(f"measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
