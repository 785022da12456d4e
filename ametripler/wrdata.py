# ngspice wrdata tables
import math

import numpy as np


class BenchError(RuntimeError):
    pass


def read_operating_point(path, names):
    """Named values of a wrdata table that holds a header and one operating point."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) != 2:
        raise BenchError(f"{path}: expected a header and one operating point, found {len(lines)} lines")
    header, row = lines
    if len(header) != len(row):
        raise BenchError(f"{path}: {len(header)} names but {len(row)} values")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    values = {}
    for name, text in zip(header, row):
        try:
            values[name] = float(text)
        except ValueError as error:
            raise BenchError(f"{path}: {name} is not a number: {text!r}") from error
        if not math.isfinite(values[name]):
            raise BenchError(f"{path}: {name} is {text}")
    return values


def read_waveforms(path, names, scale="time"):
    """The scale (time or frequency) and named columns of a wrdata table written with wr_vecnames and
    wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise BenchError(f"{path}: empty table")

    # check the header
    header = lines[0][1]
    if header[0] != scale:
        raise BenchError(f"{path}: first column is {header[0]!r}, expected {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise BenchError(f"{path}: expected at least two samples, found {len(rows)}")

    # parse the rows
    table = np.empty((len(rows), len(header)))
    for index, (number, row) in enumerate(rows):
        if len(row) != len(header):
            raise BenchError(f"{path}: line {number} holds {len(row)} values for {len(header)} names")
        for column, (name, text) in enumerate(zip(header, row)):
            try:
                value = float(text)
            except ValueError as error:
                raise BenchError(f"{path}: line {number}: {name} is not a number: {text!r}") from error
            if not math.isfinite(value):
                raise BenchError(f"{path}: line {number}: {name} is {text}")
            table[index, column] = value

    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise BenchError(f"{path}: {scale} does not increase at line {rows[backward[0] + 1][0]}")
    return time.copy(), {name: table[:, header.index(name)].copy() for name in names}
