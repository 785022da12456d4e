#!/usr/bin/env python3
# Class-C current against bias code
import argparse
import concurrent.futures
import math
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import corner_crossing  # noqa: E402
from ametripler import biasmap  # noqa: E402
from ametripler.kit import Kit, KitError  # noqa: E402

FREQUENCIES_HZ = (7.5e9, 9e9)
POWER_DBM = 0.5
CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
FIGURES = ("target_ma", "class_c_ma")
HEADINGS = ["corner", "input (GHz)", "code", "target (mA)", "class-C (mA)", "error (%)", "note"]

ONE_RUN = """
import sys
sys.path.insert(0, {benches!r})
import tripler as bench
corner = bench.Corner()
result = bench.checked(bench.harmonic_run(corner, "run", {frequency!r}, {power!r}, code={code!r}), "run")
for name in {figures!r}:
    print("%s = %.6f" % (name, result[name]), flush=True)
"""


class TableError(ValueError):
    pass


def codes_option(text):
    """Bias codes from a comma-separated list such as 0,4,8."""
    codes = []
    for word in text.split(","):
        try:
            code = int(word.strip())
        except ValueError:
            raise argparse.ArgumentTypeError(f"{word.strip()!r} is not a bias code") from None
        if not 0 <= code < biasmap.BIAS_CODES:
            raise argparse.ArgumentTypeError(f"bias code {code} is outside 0..{biasmap.BIAS_CODES - 1}")
        codes.append(code)
    return tuple(codes)


def run_codes(codes, map_code):
    return sorted(set(codes) | {map_code, biasmap.nominal_code()})


def mark(code, map_code):
    notes = []
    if code == map_code:
        notes.append("map")
    if code == biasmap.nominal_code():
        notes.append("nominal")
    return ", ".join(notes)


def error_pct(target, measured):
    """Class-C current above its target in percent of the target."""
    if not (math.isfinite(target) and math.isfinite(measured)):
        raise TableError(f"target {target} mA and class-C current {measured} mA must both be numbers")
    if target <= 0:
        raise TableError(f"target {target} mA is not a positive current")
    return (measured / target - 1) * 100


def parse_run(text):
    """Target and class-C current in mA from the printed figures of one run."""
    try:
        values = corner_crossing.read_figures(text, FIGURES)
    except corner_crossing.RunError as error:
        raise TableError(str(error)) from None
    return values["target_ma"], values["class_c_ma"]


def run_one(job):
    """One settled harmonic run, as a table row."""
    label, values, frequency, code, map_code, folder, header, netlist = job
    row = {"corner": label, "frequency": frequency, "code": code, "mark": mark(code, map_code), "failure": None}
    script = ONE_RUN.format(benches=os.path.join(ROOT, "benches"), frequency=frequency, power=POWER_DBM,
                            code=code, figures=FIGURES)

    # drop a mismatch seed inherited from the shell, so that every run is nominal
    result = corner_crossing.run_at_corner([sys.executable, "-c", script], label, values, folder, header, netlist,
                                           keep_seed=False)
    try:
        row["target"], row["measured"] = parse_run(corner_crossing.checked_output(result))
        row["error"] = error_pct(row["target"], row["measured"])
    except (corner_crossing.RunError, TableError) as error:
        row["failure"] = str(error)
    return row


def cells(row):
    measured = ("failed", "", "") if row["failure"] else \
        (f"{row['target']:.3f}", f"{row['measured']:.3f}", f"{row['error']:+.2f}")
    return [row["corner"], f"{row['frequency'] / 1e9:g}", str(row["code"]), *measured, row["mark"]]


def table(rows):
    widths = [max(len(heading), 7) for heading in HEADINGS]
    lines = ["  ".join(f"{heading:>{width}}" for heading, width in zip(HEADINGS, widths)).rstrip()]
    for row in rows:
        lines.append("  ".join(f"{cell:>{width}}" for cell, width in zip(cells(row), widths)).rstrip())
    return lines


def rst_table(rows, title):
    return corner_crossing.list_table(title, [HEADINGS] + [cells(row) for row in rows])


def ordered(rows):
    return sorted(rows, key=lambda row: (corner_crossing.LOCKED.index(row["corner"]), row["frequency"], row["code"]))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="run the tripler at each locked corner over bias codes and print "
                                                 "the class-C current against its target")
    parser.add_argument("--codes", type=codes_option, default=CODES,
                        help="comma-separated codes; the map's code and the nominal code are always added")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "spice", "tripler.spice"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "bias_table"))
    parser.add_argument("--rst", help="also write the table as a reStructuredText list-table to this file")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    netlist = os.path.abspath(options.netlist)
    folder = os.path.abspath(options.folder)
    try:
        if not os.path.isfile(netlist):
            raise TableError(f"{netlist} is not there; run make blocks first")
        corners = corner_crossing.locked_corners()
        kit = Kit()
    except (TableError, corner_crossing.CornerError, KitError) as error:
        print(f"bias table: {error}", file=sys.stderr)
        return 1

    # write each corner's header and list its runs
    jobs = []
    for label, values in corners.items():
        os.makedirs(os.path.join(folder, label), exist_ok=True)
        header = os.path.join(folder, label, "header.spice")
        with open(header, "w") as handle:
            handle.write(corner_crossing.header(kit, label, os.path.join(ROOT, "models", "inductors.spice"), values))
        map_code = biasmap.corner_code(values["temperature"], values["process"])
        for frequency in FREQUENCIES_HZ:
            for code in run_codes(options.codes, map_code):
                run_folder = os.path.join(folder, label, f"{frequency / 1e9:g}GHz", f"code_{code:02d}")
                jobs.append((label, values, frequency, code, map_code, run_folder, header, netlist))
    print(f"bias table: {len(jobs)} runs of {netlist}, {options.jobs} at once, in {folder}", flush=True)

    # run the codes, a few at once
    started = time.monotonic()
    rows = []
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(run_one, job) for job in jobs]):
            row = future.result()
            rows.append(row)
            state = f"failed: {row['failure']}" if row["failure"] else f"{row['error']:+.2f} %"
            print(f"bias table: {len(rows)} of {len(jobs)}, {row['corner']} {row['frequency'] / 1e9:g} GHz "
                  f"code {row['code']}, {state}", flush=True)
    minutes = (time.monotonic() - started) / 60
    rows = ordered(rows)

    # print the table, and write it as reStructuredText on request
    print()
    print("\n".join(table(rows)))
    failed = [row for row in rows if row["failure"]]
    for row in failed:
        print(f"bias table: {row['corner']} {row['frequency'] / 1e9:g} GHz code {row['code']} failed: "
              f"{row['failure']}", file=sys.stderr)
    print(f"bias table: {len(rows)} runs in {minutes:.1f} min, {len(failed)} failed", flush=True)
    if options.rst:
        with open(options.rst, "w") as handle:
            handle.write(rst_table(rows, f"Class-C current against bias code at {POWER_DBM:g} dBm input"))
        print(f"bias table: wrote {options.rst}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
