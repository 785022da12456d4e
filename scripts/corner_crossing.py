#!/usr/bin/env python3
# Tripler bench at a corner crossing
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler.kit import Kit, KitError  # noqa: E402

# transistors of one locked corner against the passives of the other
CROSSINGS = {
    "slow_bcs": {"mos": "mos_ss", "hbt": "hbt_wcs", "passive": "bcs", "process": "ss", "temperature": 125.0,
                 "vdd": 1.08, "vcc": 1.35},
    "fast_wcs": {"mos": "mos_ff", "hbt": "hbt_bcs", "passive": "wcs", "process": "ff", "temperature": -40.0,
                 "vdd": 1.32, "vcc": 1.65},
}
BENCHES = ("harmonics", "band", "edge", "overdrive", "supply", "match", "loop")


def header(kit, crossing, inductors, values=None):
    values = CROSSINGS[crossing] if values is None else values
    return "\n".join([
        f"* {crossing}",
        f".lib {kit.models}/cornerMOSlv.lib {values['mos']}",
        f".lib {kit.models}/cornerRES.lib res_{values['passive']}",
        f".lib {kit.models}/cornerCAP.lib cap_{values['passive']}",
        f".lib {kit.models}/cornerHBT.lib {values['hbt']}",
        ".option seed=1",
        f".temp {values['temperature']:g}",
        f".param vdd={values['vdd']:g}",
        f".param vcc={values['vcc']:g}",
        f".include {inductors}",
    ]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="run a tripler bench with the transistors of one corner and "
                                                 "the passives of the other")
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "spice", "tripler.spice"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "crossings"))
    options = parser.parse_args(arguments)
    if not os.path.isfile(options.netlist):
        print(f"crossing: {options.netlist} is not there; run make blocks first", file=sys.stderr)
        return 1
    try:
        kit = Kit()
    except KitError as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    values = CROSSINGS[options.crossing]
    folder = os.path.join(options.folder, options.crossing, options.bench)
    os.makedirs(folder, exist_ok=True)
    header_path = os.path.join(folder, "header.spice")
    with open(header_path, "w") as handle:
        handle.write(header(kit, options.crossing, os.path.join(ROOT, "models", "inductors.spice")))
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header_path,
                       SIGNOFF_NETLIST=os.path.abspath(options.netlist), SIGNOFF_TEMP=f"{values['temperature']:g}",
                       SIGNOFF_PROCESS=values["process"], SIGNOFF_VDD=f"{values['vdd']:g}",
                       SIGNOFF_VCC=f"{values['vcc']:g}", SIGNOFF_CORNER=options.crossing)
    print(f"crossing: {options.bench} at {options.crossing} in {folder}", flush=True)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tripler.py"), options.bench],
                          env=environment).returncode


if __name__ == "__main__":
    sys.exit(main())
