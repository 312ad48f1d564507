"""Reading ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that can't be measured."""


def load(path, names):
    """Return {name: array} for the time column and each named vector.

    The file is what ngspice writes with wr_singlescale and wr_vecnames set:
    one header line of vector names, then one row of numbers per time point.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 16:
        raise MeasurementError(f"{path}: only {len(rows)} data rows")

    table = np.array(rows)
    time = table[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names]}
