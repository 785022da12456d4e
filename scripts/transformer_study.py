#!/usr/bin/env python3
# Transformer coupling study
import argparse
import glob
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler.model.inductor import ModelError  # noqa: E402
from ametripler.model.resonators import transformer_figures  # noqa: E402
from ametripler.model.spiral import GeometryError  # noqa: E402

COMMAND = "python3 scripts/transformer_study.py"
HEADER = ("cell", "arrangement", "L1 pH", "L2 pH", "Q1", "Q2", "k", "kQ", "loss dB")


def read_records(paths):
    records = []
    for path in paths:
        try:
            with open(path) as handle:
                records.append(json.load(handle))
        except (OSError, ValueError) as error:
            raise GeometryError(f"cannot read the record {path}: {error}") from error
    if not records:
        raise GeometryError("no transformer record was found; run make first")
    return records


def table(rows):
    lines = ["{:<22} {:<11} {:>7} {:>7} {:>6} {:>6} {:>8} {:>6} {:>8}".format(*HEADER)]
    for row in rows:
        lines.append("{:<22} {:<11} {:7.1f} {:7.1f} {:6.1f} {:6.1f} {:8.4f} {:6.3f} {:8.2f}".format(
            row["cell"], row["arrangement"], *row["l_ph"], *row["q"], row["k"], row["kq"],
            row["loss_db"]))
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="k and coupled-resonator loss of the transformer cells")
    parser.add_argument("records", nargs="*", help="sidecar records (default: build/sidecar/transformer_*.json)")
    parser.add_argument("--frequency", type=float, default=24e9, help="resonance in Hz")
    options = parser.parse_args(arguments)
    paths = options.records or sorted(glob.glob(os.path.join(ROOT, "build", "sidecar", "transformer_*.json")))
    try:
        rows = []
        for record in read_records(paths):
            print(f"study: {record.get('cell', '?')}", file=sys.stderr, flush=True)
            rows.append(transformer_figures(record, options.frequency))
    except (GeometryError, ModelError, KeyError, TypeError) as error:
        parser.exit(1, f"study: {error}\n")
    print(f"Windings of each cell at {options.frequency / 1e9:g} GHz and 27 C, from the project's inductor "
          "model; k from the Neumann sum over the drawn centrelines;")
    print("loss of the two windings as coupled resonators, both sides conjugate matched, "
          "at the model's Q (no substrate loss).")
    print(table(rows), end="")


if __name__ == "__main__":
    main()
