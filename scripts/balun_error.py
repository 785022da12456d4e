#!/usr/bin/env python3
# Balun error study
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler import balun
from ametripler.kit import Kit, KitError


def format_row(network, point):
    paper = ""
    if point.frequency in network.papers:
        amplitude, phase = balun.PAPER_ERRORS[network.papers[point.frequency]]
        paper = f"{network.papers[point.frequency]}: {amplitude:.3f}, {phase:.3f} deg"
    return (f"{network.name:<20} {point.frequency / 1e9:>6.2f} GHz {point.amplitude:>+9.4f} "
            f"{point.phase:>+9.3f} {balun.decibels(point.s11):>8.1f}   {paper}")


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="amplitude and phase error of the planned baluns and the nested transformers, eq. (5)")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "balun"))
    parser.add_argument("--inductors", default=os.path.join(ROOT, "models", "inductors.spice"),
                        help="file that defines the inductor2 subcircuit of the lattices")
    parser.add_argument("--records", default=os.path.join(ROOT, "build", "sidecar"),
                        help="folder of the transformer sidecar records that make writes")
    parser.add_argument("--cases", nargs="+", choices=list(balun.CASES), default=list(balun.CASES))
    options = parser.parse_args(arguments)
    started = time.monotonic()

    # load the kit's capacitor models and the inductor model
    try:
        header = balun.model_header(Kit(), options.inductors)
    except (KitError, balun.BalunError) as error:
        print(f"balun_error: {error}", file=sys.stderr)
        return 1

    # build, size and simulate each network in its own folder
    results, missing = [], []
    for case in options.cases:
        folder = os.path.join(options.build, case)
        print(f"balun_error: building {case} in {folder}", flush=True)
        try:
            network = balun.CASES[case](header, folder, options.records)
            print(f"balun_error:   ports terminated in "
                  f"{', '.join(f'{ohm:g}' for ohm in network.port_ohms)} ohm", flush=True)
            for note in network.notes:
                print(f"balun_error:   {note}", flush=True)
            for role, element in network.elements:
                print(f"balun_error:   {role:<20} {element.describe()}", flush=True)
            print(f"balun_error: simulating {network.name} at "
                  f"{', '.join(f'{f / 1e9:g}' for f in network.frequencies)} GHz", flush=True)
            results.append((network, balun.simulate(network, folder)))
        except balun.BalunError as error:
            print(f"balun_error: {case} not run: {error}", flush=True)
            missing.append((case, str(error)))

    # print the table, the paper's figures beside the centre rows
    print()
    print("A_err = |S21/S31| - 1, phi_err = arg(S21/S31) - 180 deg in (-180, 180], "
          "each port terminated in its reference impedance")
    print(f"{'network':<20} {'frequency':>10} {'A_err':>9} {'phi_err':>9} {'S11 dB':>8}   paper, for comparison only")
    for network, points in results:
        for point in points:
            print(format_row(network, point))
    for case, reason in missing:
        print(f"{case:<20} not run: {reason}")
    print(f"balun_error: {len(results)} of {len(options.cases)} networks run in "
          f"{time.monotonic() - started:.1f} s")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
