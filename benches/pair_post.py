#!/usr/bin/env python3
# HBT pair offset figure
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler.wrdata import BenchError, read_operating_point  # noqa: E402

COLUMNS = ("v(b_a)", "v(b_b)", "i(vsense_a)", "i(vsense_b)", "v(c_a)", "v(c_b)", "v(reference)")
CURRENT_TOLERANCE = 1e-3
SERVO_TOLERANCE_V = 0.01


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
        values = read_operating_point(os.path.join(folder, "pair.dat"), COLUMNS)
        offset = offset_mv(values)
    except BenchError as error:
        print(f"pair_post: {error}", file=sys.stderr)
        return 1
    print(f"collector_ua = {1e6 * values['i(vsense_a)']:.4f}")
    print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
