#!/usr/bin/env python3
# MOS mirror ratio figure
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler.primitives import mos_mirror  # noqa: E402
from ametripler.wrdata import BenchError, read_operating_point  # noqa: E402

DRAIN_TOLERANCE_V = 1e-3


def columns(key):
    return (f"i(vsense_ref_{key})", f"i(vsense_out_{key})", f"v(ref_{key})", f"v(out_{key})")


def drawn_ratios():
    return {size: mos_mirror.ratio(mos_mirror.parameters(size)) for size in mos_mirror.SIZES}


def cell_error(values, key, drawn, shift=0.0):
    """Measured ratio of one mirror and its error against the drawn ratio in percent."""
    reference_current, output_current, reference, output = (values[name] for name in columns(key))
    if reference_current <= 0 or output_current <= 0:
        raise BenchError(f"mirror {key}: currents must flow in the mirror's own sense, read "
                         f"{reference_current:g} A and {output_current:g} A")
    offset = output - reference
    if abs(offset - shift) > DRAIN_TOLERANCE_V:
        raise BenchError(f"mirror {key}: output drain sits {1000 * offset:.2f} mV from the "
                         f"reference drain, not {1000 * shift:.2f} mV")
    measured = output_current / reference_current
    return measured, 100.0 * (measured / drawn - 1.0)


def worst(errors):
    """Key and magnitude of the largest error."""
    if not errors:
        raise BenchError("no mirror was measured")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, abs(errors[key])


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    ratios = drawn_ratios()
    names = [name for key in ratios for name in columns(key)]
    try:
        values = read_operating_point(os.path.join(folder, "mirror.dat"), names)
        measured = {key: cell_error(values, key, drawn) for key, drawn in ratios.items()}
    except BenchError as error:
        print(f"mirror_post: {error}", file=sys.stderr)
        return 1
    for key, (ratio, error) in measured.items():
        print(f"ratio_{key} = {ratio:.6f}")
        print(f"error_pct_{key} = {error:.4f}")
    key, magnitude = worst({key: error for key, (_, error) in measured.items()})
    print(f"largest error in mos_mirror_{key}")
    print(f"ratio_error_pct = {magnitude:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
