#!/usr/bin/env python3
# Coupled windings in the extracted view
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler.model.neumann import coupling  # noqa: E402

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/spice/{{cell}}.spice"

[[cell]]
name = "{cell}"
extracted = "{netlist}"

[spice]
include = ["models/inductors.spice"]
"""


def coupled_netlist(text, cell, k):
    """The extracted netlist with one K line between the coil inductors of its two windings."""
    devices = re.findall(r"^(x\S+)\s.*\binductor2\b", text, re.MULTILINE | re.IGNORECASE)
    if len(devices) != 2:
        raise SystemExit(f"attempt: {cell} holds {len(devices)} inductor2 devices, not two")
    line = f"k_windings {devices[0]}.lcoil {devices[1]}.lcoil {k:.4f}"
    ends = re.search(rf"^\.ends\s+{re.escape(cell)}\s*$", text, re.MULTILINE | re.IGNORECASE)
    if ends is None:
        raise SystemExit(f"attempt: the extracted netlist of {cell} has no .ends line")
    return text[:ends.start()] + line + "\n" + text[ends.start():], line


def main(arguments=None):
    parser = argparse.ArgumentParser(description="run signoff's lvs and pex on an extracted transformer "
                                                 "whose windings are coupled by a K line")
    parser.add_argument("cell", nargs="?", default="transformer_side_m")
    options = parser.parse_args(arguments)
    cell = options.cell
    os.chdir(ROOT)

    # couple the windings with the Neumann k of the drawn cell
    with open(f"build/sidecar/{cell}.json") as handle:
        record = json.load(handle)
    k = coupling(sorted(record["windings"], key=lambda winding: winding["name"]))["k"]
    with open(f"build/pex/{cell}.spice") as handle:
        text, line = coupled_netlist(handle.read(), cell, k)
    folder = os.path.join("build", "attempt_coupled")
    os.makedirs(folder, exist_ok=True)
    status = {}
    for name, body in (("plain", None), ("coupled", text)):
        netlist = f"build/pex/{cell}.spice" if body is None else os.path.join(folder, f"{cell}.spice")
        if body is not None:
            with open(netlist, "w") as handle:
                handle.write(body)
            print(f"attempt: added '{line}' to {netlist}", flush=True)
        config = os.path.join(folder, f"{name}.toml")
        with open(config, "w") as handle:
            handle.write(CONFIG.format(cell=cell, netlist=netlist))

        # run signoff's lvs and pex
        command = ["signoff", "run", config, "--only", "lvs,pex", "-v"]
        print(f"attempt: {' '.join(command)}", flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="", flush=True)
        status[name] = result.returncode

    # the plain extraction must pass for the refusal to mean anything
    if status["plain"] != 0:
        print("attempt: the extraction without the K line does not pass either", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
