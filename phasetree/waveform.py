"""Reading ngspice wrdata tables."""
import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or spectrum that cannot give the figure asked for."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty table")
    names = [_plain(name) for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    table = {}
    for index, name in enumerate(names):
        # wrdata repeats the scale when it is also asked for by name
        if name in table and not np.array_equal(table[name], data[:, index]):
            raise MeasurementError(f"{path}: column {name} twice, with different values")
        table[name] = data[:, index]
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no column {name}") from None


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name
