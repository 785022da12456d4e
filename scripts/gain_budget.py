#!/usr/bin/env python3
# Tripler gain budget by stage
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
from ametripler.analysis import spectrum  # noqa: E402
from ametripler.kit import Kit, KitError  # noqa: E402

FREQUENCY_HZ = 8e9
POWER_DBM = 0.5

# how far the stage sum may stand from the conversion gain of the same run
AGREEMENT_DB = 0.05

# points along the chain: name, harmonic of the input, and one net or a differential pair
POINTS = [
    ("source", 1, ("v(source)",)),
    ("base", 1, ("v(xdut.base_a)", "v(xdut.base_b)")),
    ("tank", 3, ("v(xdut.tank_a)", "v(xdut.tank_b)")),
    ("amp_base", 3, ("v(xdut.amp_base_a)", "v(xdut.amp_base_b)")),
    ("out", 3, ("v(xdut.out_a)", "v(xdut.out_b)")),
    ("load", 3, ("v(rf_out)",)),
]
VECTORS = [net for _, _, nets in POINTS for net in nets]

# each stage reads the point after it over the point before it
STAGES = [
    ("input_db", "input network"),
    ("generator_db", "generator"),
    ("interstage_db", "inter-stage"),
    ("amplifier_db", "amplifier and output tank"),
    ("balun_db", "output balun"),
]
ROWS = [("bias_code", "bias code"), ("class_c_ma", "class-C current (mA)")] + \
    [(key, f"{label} (dB)") for key, label in STAGES] + \
    [("sum_db", "sum of stages (dB)"), ("conv_gain_db", "conversion gain (dB)")]
FIGURES = [key for key, _ in ROWS]

ONE_RUN = """
import sys
sys.path.insert(0, {benches!r})
sys.path.insert(0, {scripts!r})
import tripler as bench
import gain_budget
sys.exit(gain_budget.corner_run(bench))
"""


class BudgetError(ValueError):
    pass


# arithmetic
def amplitudes(time, columns, frequency, periods):
    """Peak amplitude at each point of the chain, the source's as half its EMF."""
    missing = [name for name in VECTORS if name not in columns]
    if missing:
        raise BudgetError(f"the run saved no {', '.join(missing)}")
    windows = {}
    for name in VECTORS:
        try:
            windows[name] = spectrum.window(time, columns[name], frequency, periods)
        except spectrum.SpectrumError as error:
            raise BudgetError(f"{name}: {error}") from error

    values = {}
    for point, harmonic, nets in POINTS:
        signal = windows[nets[0]] - windows[nets[1]] if len(nets) == 2 else windows[nets[0]]
        (phasor,) = spectrum.phasors(signal, periods, [harmonic])
        values[point] = abs(phasor) / 2 if point == "source" else abs(phasor)
        if not values[point] > 0:
            raise BudgetError(f"{' - '.join(nets)} holds nothing at harmonic {harmonic}")
    return values


def check_agreement(total, conversion, limit=AGREEMENT_DB):
    if not (math.isfinite(total) and math.isfinite(conversion)):
        raise BudgetError(f"the stage sum {total} dB or the conversion gain {conversion} dB is not a number")
    if abs(total - conversion) > limit:
        raise BudgetError(f"the stages add up to {total:.4f} dB but the conversion gain reads {conversion:.4f} dB, "
                          f"{abs(total - conversion):.4f} dB apart against {limit:g} dB")


def budget(time, columns, frequency, periods, power_dbm):
    """Stage gains in dB as voltage ratios, their sum and the run's conversion gain."""
    values = amplitudes(time, columns, frequency, periods)
    names = [point for point, _, _ in POINTS]
    figures = {key: 20 * math.log10(values[after] / values[before])
               for (key, _), before, after in zip(STAGES, names, names[1:])}
    figures["sum_db"] = sum(figures[key] for key, _ in STAGES)

    # take the conversion gain as the harmonics bench does
    output = spectrum.window(time, columns["v(rf_out)"], frequency, periods)
    figures["conv_gain_db"] = spectrum.harmonic_figures(output, periods, power_dbm)["conv_gain_db"]
    check_agreement(figures["sum_db"], figures["conv_gain_db"])
    figures["amplitudes"] = values
    return figures


# one corner, run inside the bench's environment
def corner_run(bench):
    failures = (bench.Failure, bench.SimulationError, bench.BenchError, bench.spectrum.SpectrumError,
                bench.servo.ServoError, bench.biasmap.BiasMapError, bench.tripler.TriplerError, BudgetError)
    try:
        corner = bench.Corner()

        # run again with the longer settle time while the output still moves, as the harmonics bench does
        guess = None
        for attempt, settle in enumerate(bench.SETTLE_S):
            tag = "budget" if attempt == 0 else "budget_long"
            samples, columns, _, state = bench.transient(corner, tag, FREQUENCY_HZ, POWER_DBM, settle_s=settle,
                                                         guess=guess)
            result = bench.analyse(corner, samples, columns, FREQUENCY_HZ, POWER_DBM, state)
            guess = state["ic_v"]
            if abs(result["settle_db"]) <= spectrum.SETTLE_LIMIT_DB:
                break
            print(f"budget: {tag} still moves {result['settle_db']:+.4f} dB between blocks after "
                  f"{settle * 1e9:g} ns", flush=True)
        bench.checked(result, tag)
        figures = budget(samples, columns, FREQUENCY_HZ, bench.PERIODS, POWER_DBM)
    except failures as error:
        print(f"budget: {error}", file=sys.stderr, flush=True)
        return 1

    for point, value in figures.pop("amplitudes").items():
        print(f"budget: {point} amplitude {value * 1e3:.3f} mV", flush=True)
    print(f"settle_ns = {settle * 1e9:g}")
    print(f"settle_db = {result['settle_db']:.6f}")
    print(f"bias_code = {corner.code}")
    print(f"class_c_ma = {result['class_c_ma']:.6f}")
    for key, value in figures.items():
        print(f"{key} = {value:.6f}")
    sys.stdout.flush()
    return 0


# runs
def parse_run(text):
    """The figures that one corner's run printed."""
    try:
        values = corner_crossing.read_figures(text, FIGURES)
    except corner_crossing.RunError as error:
        raise BudgetError(str(error)) from None
    if values["bias_code"] != int(values["bias_code"]):
        raise BudgetError(f"bias code {values['bias_code']} is not a whole number")
    values["bias_code"] = int(values["bias_code"])
    check_agreement(values["sum_db"], values["conv_gain_db"])
    return values


def run_one(job):
    label, values, folder, header, netlist = job
    script = ONE_RUN.format(benches=os.path.join(ROOT, "benches"), scripts=os.path.join(ROOT, "scripts"))

    # drop a mismatch seed inherited from the shell, so that every run is nominal
    result = corner_crossing.run_at_corner([sys.executable, "-c", script], label, values, folder, header, netlist,
                                           keep_seed=False)
    try:
        return label, parse_run(corner_crossing.checked_output(result)), None
    except (corner_crossing.RunError, BudgetError) as error:
        return label, None, str(error)


# table
def cell(key, figures):
    if figures is None:
        return "failed"
    if key == "bias_code":
        return str(figures[key])
    return f"{figures[key]:.3f}" if key == "class_c_ma" else f"{figures[key]:+.2f}"


def cells(results):
    """Heading and rows of the table, stages as rows and corners as columns."""
    labels = [label for label in corner_crossing.LOCKED if label in results]
    return ["stage"] + labels, [[name] + [cell(key, results[label]) for label in labels] for key, name in ROWS]


def table(results):
    heading, rows = cells(results)
    widths = [max(len(entry) for entry in column) for column in zip(heading, *rows)]
    return ["  ".join(f"{entry:<{widths[0]}}" if index == 0 else f"{entry:>{widths[index]}}"
                      for index, entry in enumerate(entries)).rstrip() for entries in [heading] + rows]


def rst_table(results, title):
    heading, rows = cells(results)
    return corner_crossing.list_table(title, [heading] + rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="run the tripler once at each locked corner and print its gain "
                                                 "budget by stage")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "spice", "tripler.spice"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "gain_budget"))
    parser.add_argument("--rst", help="also write the table as a reStructuredText list-table to this file")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    netlist = os.path.abspath(options.netlist)
    folder = os.path.abspath(options.folder)
    try:
        if not os.path.isfile(netlist):
            raise BudgetError(f"{netlist} is not there; run make blocks first")
        corners = corner_crossing.locked_corners()
        kit = Kit()
    except (BudgetError, corner_crossing.CornerError, KitError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    # write each corner's header
    jobs = []
    for label, values in corners.items():
        corner_folder = os.path.join(folder, label)
        os.makedirs(corner_folder, exist_ok=True)
        header = os.path.join(corner_folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(corner_crossing.header(kit, label, os.path.join(ROOT, "models", "inductors.spice"), values))
        jobs.append((label, values, corner_folder, header, netlist))
    print(f"budget: {len(jobs)} corners of {netlist} at {FREQUENCY_HZ / 1e9:g} GHz and {POWER_DBM:g} dBm, "
          f"{options.jobs} at once, in {folder}", flush=True)

    # run the corners
    started = time.monotonic()
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(run_one, job) for job in jobs]):
            label, figures, failure = future.result()
            results[label] = figures
            if failure:
                failures[label] = failure
                print(f"budget: {label} failed: {failure}", flush=True)
            else:
                print(f"budget: {label} done, code {figures['bias_code']}, class-C {figures['class_c_ma']:.3f} mA, "
                      f"stages {figures['sum_db']:+.3f} dB, conversion gain {figures['conv_gain_db']:+.3f} dB",
                      flush=True)
    seconds = time.monotonic() - started

    # print the table, and write it as reStructuredText on request
    print()
    print("\n".join(table(results)))
    for label, failure in failures.items():
        print(f"budget: {label} failed: {failure}", file=sys.stderr)
    print(f"budget: {len(jobs)} corners in {seconds:.0f} s, {len(failures)} failed", flush=True)
    if options.rst:
        with open(options.rst, "w") as handle:
            handle.write(rst_table(results, f"Gain budget at {FREQUENCY_HZ / 1e9:g} GHz and {POWER_DBM:g} dBm "
                                            "available input"))
        print(f"budget: wrote {options.rst}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
