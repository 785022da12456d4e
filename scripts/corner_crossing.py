#!/usr/bin/env python3
# Tripler bench at a corner crossing
import argparse
import math
import os
import subprocess
import sys
import tomllib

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

# locked corners and what a header can carry of them
LIMITS = os.path.join(ROOT, "signoff", "tripler.limits.toml")
LOCKED = ("tt", "slow", "fast")
CORNER_FIELDS = {"name", "process", "hbt", "res", "cap", "vdd", "temp", "params"}
CORNER_PARAMS = {"vcc"}


class CornerError(ValueError):
    pass


class RunError(ValueError):
    pass


def corner_values(path, entry):
    """One corner entry of a limits file, laid out as CROSSINGS."""
    name = entry["name"]
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise CornerError(f"{path}: corner {name} has params {params!r}, not a table")

    # refuse what the header would drop
    unknown = sorted(set(entry) - CORNER_FIELDS) + sorted(f"params.{key}" for key in set(params) - CORNER_PARAMS)
    if unknown:
        raise CornerError(f"{path}: corner {name} has fields the header cannot carry: {', '.join(unknown)}")

    # require one passive corner for both resistors and capacitors
    passive = entry.get("res", "typ")
    if entry.get("cap", "typ") != passive:
        raise CornerError(f"{path}: corner {name} has res {passive} but cap {entry.get('cap', 'typ')}")

    # check the model sections and the numbers
    words = {"process": entry.get("process"), "hbt": entry.get("hbt", "typ"), "res": passive}
    numbers = {"temp": entry.get("temp"), "vdd": entry.get("vdd"), "params.vcc": params.get("vcc")}
    for key, value in list(words.items()) + list(numbers.items()):
        if value is None:
            raise CornerError(f"{path}: corner {name} lacks {key}")
    for key, value in words.items():
        if not isinstance(value, str) or not value.isidentifier():
            raise CornerError(f"{path}: corner {name} has {key} {value!r}, which is no model section")
    for key, value in numbers.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{path}: corner {name} has {key} {value!r}, which is not a number")
    return {"mos": f"mos_{words['process']}", "hbt": f"hbt_{words['hbt']}", "passive": passive,
            "process": words["process"], "temperature": float(numbers["temp"]), "vdd": float(numbers["vdd"]),
            "vcc": float(numbers["params.vcc"])}


def locked_corners(path=None, names=LOCKED):
    """Header values of the named corners of a limits file, in the order of names."""
    path = LIMITS if path is None else path
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except OSError as error:
        raise CornerError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")

    # read every corner, so that a garbled one fails even where it is not asked for
    found = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path} has a corner without a name")
        if name in found:
            raise CornerError(f"{path} has two corners named {name}")
        found[name] = corner_values(path, entry)
    missing = [name for name in names if name not in found]
    if missing:
        raise CornerError(f"{path} has no corner {', '.join(missing)}")
    return {name: found[name] for name in names}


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


def corner_environment(label, values, folder, header, netlist, keep_seed=True):
    """The SIGNOFF_* variables from which a bench takes its corner, header, netlist and run folder."""
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                       SIGNOFF_TEMP=f"{values['temperature']:g}", SIGNOFF_PROCESS=values["process"],
                       SIGNOFF_VDD=f"{values['vdd']:g}", SIGNOFF_VCC=f"{values['vcc']:g}", SIGNOFF_CORNER=label)
    if not keep_seed:
        environment.pop("SIGNOFF_SEED", None)
    return environment


def run_at_corner(command, label, values, folder, header, netlist, keep_seed=True):
    """Run a command in a corner's environment and keep its output as run.log in the run folder."""
    os.makedirs(folder, exist_ok=True)
    environment = corner_environment(label, values, folder, header, netlist, keep_seed)
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result


def checked_output(result):
    """Standard output of a run that exited cleanly."""
    if result.returncode != 0:
        lines = (result.stderr or result.stdout).strip().splitlines() or ["no output"]
        raise RunError(f"exit {result.returncode}: {lines[-1]}")
    return result.stdout


def read_figures(text, names):
    """Figures printed as "name = value" between other lines, each exactly once and finite."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator or name not in names:
            continue
        if name in values:
            raise RunError(f"{name} is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise RunError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise RunError(f"{name} is {value}")
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"the run printed no {', '.join(missing)}")
    return values


def list_table(title, rows):
    """A reStructuredText list-table whose first row is the heading."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for entries in rows:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    return "\n".join(lines) + "\n"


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
    environment = corner_environment(options.crossing, values, folder, header_path, os.path.abspath(options.netlist))
    print(f"crossing: {options.bench} at {options.crossing} in {folder}", flush=True)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tripler.py"), options.bench],
                          env=environment).returncode


if __name__ == "__main__":
    sys.exit(main())
