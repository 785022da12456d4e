#!/usr/bin/env python3
# HBT pair offset figure
import math
import os
import sys

COLUMNS = ("v(b_a)", "v(b_b)", "i(vsense_a)", "i(vsense_b)", "v(c_a)", "v(c_b)", "v(reference)")
CURRENT_TOLERANCE = 1e-3
SERVO_TOLERANCE_V = 0.01


class BenchError(RuntimeError):
    pass


def read_table(path):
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
    missing = [name for name in COLUMNS if name not in header]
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


def offset_mv(values):
    current_a, current_b = values["i(vsense_a)"], values["i(vsense_b)"]
    if current_a <= 0 or current_b <= 0:
        raise BenchError(f"collector currents must flow into the pair: {current_a:g} A, {current_b:g} A")
    if abs(current_a - current_b) > CURRENT_TOLERANCE * max(current_a, current_b):
        raise BenchError(f"collector currents differ: {current_a:g} A and {current_b:g} A")
    for side in ("a", "b"):
        error = values[f"v(c_{side})"] - values["v(reference)"]
        if abs(error) > SERVO_TOLERANCE_V:
            raise BenchError(f"base servo of side {side} is out of regulation by {1000 * error:.1f} mV")
    return 1000.0 * (values["v(b_a)"] - values["v(b_b)"])


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = read_table(os.path.join(folder, "pair.dat"))
        offset = offset_mv(values)
    except BenchError as error:
        print(f"pair_post: {error}", file=sys.stderr)
        return 1
    print(f"collector_ua = {1e6 * values['i(vsense_a)']:.4f}")
    print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
