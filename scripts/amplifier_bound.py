#!/usr/bin/env python3
# Amplifier swing against gain: the means tried on the schematic
import argparse
import concurrent.futures
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import corner_crossing  # noqa: E402
from ametripler.blocks import tripler  # noqa: E402
from ametripler.kit import Kit, KitError  # noqa: E402

# (name, what it changes); each is drawn from the parameter file with one change
VARIANTS = [
    ("as_built", "none (30 ohm output tap feed, 20 ohm emitter resistors)"),
    ("tap_none", "output tap on vcc, without its feed resistor"),
    ("tap_20", "output tap feed 20 ohm"),
    ("tap_40", "output tap feed 40 ohm"),
    ("emitter_25", "emitter resistors 25 ohm"),
    ("emitter_30", "emitter resistors 30 ohm"),
    ("tank_670", "670 ohm rppd across the output tank"),
    ("tank_1320", "1.32 kohm rppd across the output tank"),
    ("replica_45", "amplifier replica source 45 units in place of 53"),
    ("replica_38", "amplifier replica source 38 units in place of 53"),
]

# the two cases: the swing at fast and 9 GHz with 3 dB more input, the gain at slow and 8 GHz
CASES = [
    ("fast", {"mos": "mos_ff", "hbt": "hbt_bcs", "passive": "bcs", "process": "ff", "temperature": -40.0,
              "vdd": 1.32, "vcc": 1.65}, 9e9, 3.5, "vce_max_v"),
    ("slow", {"mos": "mos_ss", "hbt": "hbt_wcs", "passive": "wcs", "process": "ss", "temperature": 125.0,
              "vdd": 1.08, "vcc": 1.35}, 8e9, 0.5, "conv_gain_db"),
]

ONE_RUN = """
import sys
sys.path.insert(0, {benches!r})
import tripler as bench
corner = bench.Corner()
result = bench.harmonic_run(corner, "case", {frequency!r}, {power!r}, retry=False)
print("{figure} = %.4f" % result["{figure}"])
"""


def variant(name):
    values = tripler.load()
    if name.startswith("emitter_"):
        length = {"emitter_25": 0.75, "emitter_30": 1.0}[name]
        values["amplifier"]["emitter_resistor"] = dict(values["amplifier"]["emitter_resistor"], l=length)
    if name in ("tap_20", "tap_40"):
        length = {"tap_20": 2.81, "tap_40": 5.89}[name]
        values["output"]["tap_resistor"] = dict(values["output"]["tap_resistor"], l=length)
    if name.startswith("replica_"):
        values["bias"]["replica_source_units"] = int(name.split("_")[1])
    text = tripler.netlist(values).text()
    if name == "tap_none":
        lines = [line for line in text.splitlines() if not line.startswith("xr_output_tap ")]
        if len(lines) != len(text.splitlines()) - 1:
            raise RuntimeError("the tripler netlist has no single output tap feed to remove")
        text = "\n".join(line.replace(" output_tap ", " vcc ") for line in lines) + "\n"
    if name.startswith("tank_"):
        length = {"tank_670": 5.0, "tank_1320": 10.0}[name]
        anchor = "* output lattice balun"
        if text.count(anchor) != 1:
            raise RuntimeError("the tripler template has no single output lattice comment to add the load before")
        text = text.replace(anchor, f"xr_output_load out_a out_b vss rppd w=2.0u l={length}u\n{anchor}")
    return text


def run_case(job):
    name, netlist, case, folder, kit = job
    label, values, frequency, power, figure = case
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(corner_crossing.header(kit, label, os.path.join(ROOT, "models", "inductors.spice"), values))
    script = ONE_RUN.format(benches=os.path.join(ROOT, "benches"), frequency=frequency, power=power, figure=figure)
    result = corner_crossing.run_at_corner([sys.executable, "-c", script], label, values, folder, header, netlist)
    for line in result.stdout.splitlines():
        if line.startswith(f"{figure} = "):
            return name, label, float(line.split("=")[1])
    raise RuntimeError(f"{name} at {label}: {(result.stderr or result.stdout).strip()[-300:]}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="run the amplifier's swing and the slow gain for each variant")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "amplifier_bound"))
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(arguments)
    try:
        kit = Kit()
    except KitError as error:
        print(f"amplifier: {error}", file=sys.stderr)
        return 1
    jobs = []
    for name, _ in VARIANTS:
        netlist = os.path.join(options.folder, name, "tripler.spice")
        os.makedirs(os.path.dirname(netlist), exist_ok=True)
        with open(netlist, "w") as handle:
            handle.write(variant(name))
        for case in CASES:
            jobs.append((name, netlist, case, os.path.join(options.folder, name, case[0]), kit))
    print(f"amplifier: {len(jobs)} runs, {options.jobs} at once, in {options.folder}", flush=True)
    figures = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
            for name, label, value in pool.map(run_case, jobs):
                figures[(name, label)] = value
                print(f"amplifier: {name} at {label} done", flush=True)
    except RuntimeError as error:
        print(f"amplifier: {error}", file=sys.stderr)
        return 1
    print(f"{'change':<52} {'vce_max_v fast 9 GHz 3.5 dBm':>30} {'conv_gain_db slow 8 GHz':>25}")
    for name, about in VARIANTS:
        print(f"{about:<52} {figures[(name, 'fast')]:>30.3f} {figures[(name, 'slow')]:>25.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
