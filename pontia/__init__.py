# SPDX-License-Identifier: Apache-2.0
import math
import os
import sys

import numpy as np


class MeasurementError(ValueError):
    """A record or an argument that no figure can be measured from."""


def checked_record(time, value):
    """Return time and value as float arrays after checking them for measurement."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    if time.ndim != 1 or value.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional")
    if len(time) != len(value):
        raise MeasurementError(f"time has {len(time)} points but value has {len(value)}")
    if len(time) < 2:
        raise MeasurementError(f"record has {len(time)} points, at least 2 are needed")
    if not np.all(np.isfinite(time)):
        raise MeasurementError("time holds NaN or infinite points")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("value holds NaN or infinite points")

    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"time does not increase at point {index} (t = {time[index]:g} s)")
    return time, value


def read_wrdata(path):
    """Read an ngspice wrdata file and return time and an array of shape (points, vectors)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")

    rows = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            if len(fields) != len(rows[0]):
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns where line 1 has {len(rows[0])}")

    if not rows:
        raise MeasurementError(f"{path}: empty file")
    columns = len(rows[0])
    if columns % 2:
        raise MeasurementError(f"{path}: {columns} columns, wrdata writes a time and a value column per vector")

    # Every vector of one wrdata call carries its own copy of the time column.
    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, columns, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasurementError(f"{path}: time column {column + 1} differs from column 1")

    values = table[:, 1::2]
    for vector in range(values.shape[1]):
        checked_record(time, values[:, vector])
    return time, values


def read_vector(path, column=0):
    """Read one vector of a wrdata file, counted from 0."""
    time, values = read_wrdata(path)
    if not 0 <= column < values.shape[1]:
        raise MeasurementError(f"{path}: vector {column} asked for, the file has {values.shape[1]}")
    return time, values[:, column]


def format_figure(name, number):
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not a finite number")
    return f"{name} = {number:.6g}"


def report(program, measure):
    """Print the figures that measure() returns as (name, number) pairs, or the error that it raises.

    Returns the exit status of a command-line measurement.
    """
    try:
        lines = [format_figure(name, number) for name, number in measure()]
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
