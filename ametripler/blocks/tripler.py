# Tripler schematic
import argparse
import json
import math
import numbers
import os
import tomllib

from ametripler.blocks.hierarchy import devices
from ametripler.primitives import hbt_pair
from ametripler.schematic import Netlist, render

PARAMETERS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tripler.toml")
NAME = "tripler"
PORTS = ["rf_in", "rf_out", "bias_code4", "bias_code3", "bias_code2", "bias_code1", "bias_code0",
         "vcc", "vdd", "vss"]
SECTIONS = ("input", "generator", "amplifier", "output", "decoupling", "bias")

# pairs drawn by hbt_pair: cell name, section, key
PAIRS = {
    "generator": ("tripler_generator_pair", "generator", "pair"),
    "generator_cascode": ("tripler_generator_cascode", "generator", "cascode"),
    "amplifier": ("tripler_amplifier_pair", "amplifier", "pair"),
    "amplifier_cascode": ("tripler_amplifier_cascode", "amplifier", "cascode"),
}

# pairs whose emitters face vss or a degeneration resistor, read by vce_min_ce_v
COMMON_EMITTER = ("x_generator", "x_amplifier")


class TriplerError(ValueError):
    pass


def _size(where, value, keys):
    if not isinstance(value, dict) or set(value) - set(keys) - {"m", "b"} or set(keys) - set(value):
        raise TriplerError(f"{where} must give exactly {', '.join(keys)} (and m or b), got {value!r}")
    for key, number in value.items():
        if isinstance(number, bool) or not isinstance(number, numbers.Real) or not math.isfinite(number) \
                or number < 0 or (number == 0 and key not in ("b",)):
            raise TriplerError(f"{where}: {key} must be a positive number, got {number!r}")
    if "m" in value and (not isinstance(value["m"], int) or value["m"] < 1):
        raise TriplerError(f"{where}: m must be a positive integer, got {value['m']!r}")
    return dict(value, m=value.get("m", 1), b=value.get("b", 0))


def _check(values):
    for section in SECTIONS:
        if not isinstance(values.get(section), dict):
            raise TriplerError(f"tripler parameters: section [{section}] is missing")
    for section in SECTIONS[:-1]:
        for key, value in values[section].items():
            where = f"[{section}] {key}"
            if not isinstance(value, dict):
                continue
            if "nr_r" in value:
                if not isinstance(value["nr_r"], int):
                    raise TriplerError(f"{where}: nr_r must be an integer")
                values[section][key] = _size(where, value, ("w", "s", "d", "nr_r"))
            elif "units" in value:
                if not all(isinstance(value.get(name), int) for name in ("units", "nx")) or set(value) != {"units", "nx"}:
                    raise TriplerError(f"{where}: a pair gives integer units and nx, got {value!r}")
            else:
                values[section][key] = _size(where, value, ("w", "l"))
    return values


def load(path=PARAMETERS):
    try:
        with open(path, "rb") as handle:
            values = tomllib.load(handle)
    except OSError as error:
        raise TriplerError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise TriplerError(f"{path}: {error}") from error
    return _check(values)


def netlist(values):
    cells = Netlist()
    context = {section: dict(values[section]) for section in SECTIONS}
    for role, (cell, section, key) in PAIRS.items():
        pair = values[section][key]
        name, text = hbt_pair.schematic({"name": cell, "units_a": pair["units"], "units_b": pair["units"],
                                         "nx": pair["nx"]})
        cells.add(name, text)
        context[section][f"{key}_cell"] = name
    cells.add("tripler_bias", render("tripler_bias.spice.j2", values["bias"], []))
    cells.add(NAME, render("tripler.spice.j2", context, list(SECTIONS)))
    return cells


def schematic(values=None):
    values = load() if values is None else values
    return NAME, netlist(values).text()


def hbt_devices(text, instance="xdut", nets=None):
    """Collector and emitter nets of every npn13G2, once for each net pair, as a bench probes them."""
    found = {}
    for device in devices(text, NAME, "npn13G2", instance, nets):
        collector, _, emitter, _ = device["nets"]
        if collector == emitter:
            continue
        common_emitter = any(f".{pair}." in device["path"] + "." for pair in COMMON_EMITTER)
        key = (collector, emitter)
        entry = found.setdefault(key, {"collector": collector, "emitter": emitter,
                                       "common_emitter": common_emitter, "devices": []})
        entry["devices"].append(device["path"])
    if not found:
        raise TriplerError("the tripler holds no npn13G2 with a collector apart from its emitter")
    return list(found.values())


def build(build_dir):
    name, text = schematic()
    spice = os.path.join(build_dir, "spice", f"{name}.spice")
    record = os.path.join(build_dir, "sidecar", f"{name}.json")
    for path in (spice, record):
        os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(spice, "w") as handle:
        handle.write(text)
    print(f"tripler: wrote {spice}", flush=True)
    with open(record, "w") as handle:
        json.dump({"cell": name, "ports": PORTS, "hbt": hbt_devices(text)}, handle, indent=1)
        handle.write("\n")
    print(f"tripler: wrote {record}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the tripler schematic and its record")
    parser.add_argument("--build", default="build")
    options = parser.parse_args(arguments)
    try:
        build(options.build)
    except (ValueError, RuntimeError) as error:
        parser.exit(1, f"tripler: {error}\n")


if __name__ == "__main__":
    main()
