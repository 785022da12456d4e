# ngspice wrdata tables
import math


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
