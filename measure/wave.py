import math

import numpy as np


class DataError(ValueError):
    pass


def read(path, complex_columns=False, ordered=True):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name.

    With complex_columns, a name that appears twice is read as real and imaginary parts.
    A table that is no sweep (ordered=False) may have a first column in any order.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")
    names, rows = lines[0], lines[1:]
    try:
        values = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise DataError(f"{path}: unparsed data line ({error})") from error
    if values.ndim != 2 or values.shape[1] != len(names):
        raise DataError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: non-finite value")
    if ordered and np.any(np.diff(values[:, 0]) < 0):
        raise DataError(f"{path}: scale column is not monotonic")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if complex_columns and index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            if name in columns:
                raise DataError(f"{path}: column {name} appears twice")
            columns[name] = values[:, index]
            index += 1
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise DataError(f"missing column {name}") from None


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise DataError(f"time {when:g} lies outside the record")
    return float(np.interp(when, time, signal))


def print_figure(name, value):
    if value is None or not math.isfinite(value):
        raise DataError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}")
