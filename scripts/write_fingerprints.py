#!/usr/bin/env python3
# Library fingerprint fixture
import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler.fingerprint import fingerprint, read  # noqa: E402
from ametripler.library import cells  # noqa: E402

NOTE = ("written by scripts/write_fingerprints.py from the library as built by make; "
        "do not edit, run the script again after a deliberate change of a drawing")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the library's geometry fingerprints")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--out", default=os.path.join(ROOT, "tests", "cases", "fingerprints.json"))
    options = parser.parse_args(arguments)

    # fingerprint every library cell as built
    table = {"note": NOTE, "cells": {}}
    for name in cells():
        layout, cell = read(os.path.join(options.build, "gds", f"{name}.gds"))
        if cell.name != name:
            parser.exit(1, f"{name}.gds holds the cell {cell.name}\n")
        table["cells"][name] = fingerprint(layout, cell)
        print(f"fingerprints: {name}, {len(table['cells'][name])} layers", flush=True)

    with open(options.out, "w") as handle:
        json.dump(table, handle, indent=1, sort_keys=True)
        handle.write("\n")
    print(f"fingerprints: wrote {options.out}", flush=True)


if __name__ == "__main__":
    main()
