#!/usr/bin/env python3
# Common-mode resonance of the centre-tapped coils
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import corner_crossing  # noqa: E402
from ametripler import biasmap  # noqa: E402
from ametripler.blocks import tripler  # noqa: E402
from ametripler.blocks.hierarchy import HierarchyError, subcircuits  # noqa: E402
from ametripler.kit import Kit, KitError  # noqa: E402
from ametripler.model import neumann  # noqa: E402
from ametripler.model.inductor import METALS  # noqa: E402
from ametripler.model.spiral import GeometryError  # noqa: E402
from ametripler.ngspice import SimulationError, run  # noqa: E402
from ametripler.wrdata import BenchError, read_waveforms  # noqa: E402

TOP = tripler.NAME
GROUND = "vss"
SUPPLIES = ("vss", "vcc", "vdd")
CAPACITORS = ("cap_cmim",)
RESISTORS = ("rppd", "rhigh", "rsil")
CORNERS = corner_crossing.LOCKED
PACKAGE_H = 0.5e-9
PORT_OHM = 50.0

# coils under study and the kind of resonance each one shows to a common-mode current
COILS = {"xl_generator": "tank", "xl_output": "tank", "xl_trap": "trap"}
SCALES = (0.5, 1.0, 2.0)

# the tap's own decoupling alone on a route, or every cmim and resistor from the tap to a supply on one each
VIEWS = {"own": "own decoupling", "every": "every return"}

# planned vss routes on TopMetal1 from the decoupling cmim to the emitters, in um
ROUTES = {
    "tank": {"length": 150.0, "width": 20.0, "to": "class-C or amplifier emitters"},
    "trap": {"length": 40.0, "width": 20.0, "to": "class-C emitters"},
}
ROUTE_METAL = "TopMetal1"

# The cmim plates are 40 nm apart and carry the current one way together, so the row of squares
# is taken as one thin sheet. The squares sit at the kit's Mim.b space.
CMIM_SPACE_UM = 0.6
CMIM_PLATE_UM = 0.5

# sweeps, and how far a resonance must stand out of both sweep ends
SWEEPS = {"tank": (10e9, 200e9), "trap": (4e9, 16e9)}
POINTS_PER_DECADE = 200
PROMINENCE_DB = 1.0
TANK_FLOOR_HZ = 40e9


class StudyError(RuntimeError):
    pass


# coils and their tap decoupling, read from the netlist
def _micron(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise StudyError(f"size {text!r} is not a number of um")
    return float(match.group(1))


def coil(text, name, top=TOP):
    """The coil's two ends, its tap and the tap's decoupling cmim to vss, from the netlist."""
    try:
        cells = subcircuits(text)
    except HierarchyError as error:
        raise StudyError(f"the netlist does not parse: {error}") from error
    if top not in cells:
        raise StudyError(f"the netlist holds no subcircuit {top}")
    instances = {words[0].lower(): words for words in cells[top]["instances"]}
    if name not in instances:
        raise StudyError(f"{top} holds no coil {name}")
    nodes = [word for word in instances[name][1:] if "=" not in word]
    if len(nodes) != 5 or nodes[-1] != "inductor3":
        raise StudyError(f"{name} is not a centre-tapped inductor3")
    end_a, tap, end_b = nodes[:3]
    if tap in SUPPLIES:
        raise StudyError(f"the tap of {name} is on {tap}, so it has no decoupling to study")

    # take the cmims named after the coil as the tap's own decoupling
    stem = name[len("xl_"):] if name.startswith("xl_") else name
    pattern = re.compile(rf"xc_{re.escape(stem)}(_tap)?(_\d+)?")
    capacitors = []
    for key, words in instances.items():
        positional = [word for word in words[1:] if "=" not in word]
        if not pattern.fullmatch(key) or positional[-1:] != ["cap_cmim"]:
            continue
        if sorted(positional[:2]) != sorted([tap, GROUND]):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            capacitors.append({"name": key, "w_um": _micron(sizes["w"]), "l_um": _micron(sizes["l"])})
        except KeyError as error:
            raise StudyError(f"{key} gives no {error}") from error
    if not capacitors:
        raise StudyError(f"no cmim named xc_{stem} or xc_{stem}_tap joins the tap {tap} of {name} to {GROUND}")

    # list what else the tap feeds, because the first view gives those paths no route inductance
    chosen = {name} | {capacitor["name"] for capacitor in capacitors}
    others = sorted(key for key, words in instances.items()
                    if key not in chosen and tap in [word for word in words[1:] if "=" not in word][:-1])

    # group the other cmims and resistors to a supply by name without the unit number, one route a group
    groups, kept = {}, []
    for key in others:
        positional = [word for word in instances[key][1:] if "=" not in word]
        model = positional[-1]
        far = [node for node in positional[:2] if node != tap]
        if model not in CAPACITORS + RESISTORS or tap not in positional[:2] or len(far) != 1 \
                or far[0] not in SUPPLIES:
            kept.append(f"{key} ({model})")
            continue
        kind = "cmim" if model in CAPACITORS else "resistor"
        label = re.sub(r"_\d+$", "", key[1:])
        group = groups.setdefault(label, {"label": label, "members": [], "far": far[0], "kind": kind,
                                          "node": f"{label}_route", "inductor": f"l_route_{label}"})
        if (group["far"], group["kind"]) != (far[0], kind):
            raise StudyError(f"the {label} units on {tap} do not all run to {group['far']} as {group['kind']}s")
        group["members"].append(key)
    own = {"label": stem, "members": [capacitor["name"] for capacitor in capacitors], "far": GROUND,
           "kind": "cmim", "node": f"{stem}_return", "inductor": f"l_return_{stem}"}
    returns = [own] + list(groups.values())

    # refuse a return node that the cell already uses
    nets = set(cells[top]["ports"]) | {word for words in cells[top]["instances"]
                                       for word in [word for word in words[1:] if "=" not in word][:-1]}
    added = [group["node"] for group in returns]
    clashes = sorted(set(added) & nets) + sorted({node for node in added if added.count(node) > 1})
    if clashes:
        raise StudyError(f"the return node {clashes[0]} of {name} is already in use in {top}")
    return {"name": name, "stem": stem, "ends": (end_a, end_b), "tap": tap, "capacitors": capacitors,
            "others": others, "returns": returns, "kept": kept}


def with_return(text, found, henry, drive=False, top=TOP, view="own"):
    """A copy of the netlist with an inductor between the tap decoupling and vss, and optionally a
    common-mode current of 1 A into the two coil ends together.

    The view "every" also puts an inductor of the same value at the supply end of every other
    group of cmims and resistors from the tap to a supply.
    """
    if view not in VIEWS:
        raise StudyError(f"no view {view!r}")
    groups = found["returns"] if view == "every" else found["returns"][:1]
    owners = {member: group for group in groups for member in group["members"]}
    lines, inside, moved, closed = [], False, set(), False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            inside = True
        elif inside and keyword == ".ends":
            lines += [f"{group['inductor']} {group['node']} {group['far']} {henry:.6e}" for group in groups]
            if drive:
                for side, end in zip("ab", found["ends"]):
                    lines.append(f"i_common_{side} {GROUND} {end} dc 0 ac 0.5")
            inside, closed = False, True
        elif inside and keyword in owners:
            group = owners[keyword]
            if sorted(words[1:3]) != sorted([found["tap"], group["far"]]):
                raise StudyError(f"{keyword} does not hold both its nodes on its first line")
            words[words.index(group["far"], 1, 3)] = group["node"]
            line = " ".join(words)
            moved.add(keyword)
        lines.append(line)
    if not closed or moved != set(owners):
        raise StudyError(f"the return of {found['name']} could not be placed in {top}")
    return "\n".join(lines) + "\n"


# return inductance
def route_inductance(found, length_um, width_um):
    """Partial inductance in H of the tap's return: the cmim plates, then a vss strip to the
    emitters, laid end to end.

    The squares of the decoupling are placed side by side across the route, so the current
    crosses one square's length on a plate as wide as the row.
    """
    lengths = [capacitor["l_um"] for capacitor in found["capacitors"]]
    across = sum(capacitor["w_um"] for capacitor in found["capacitors"]) + CMIM_SPACE_UM * (len(lengths) - 1)
    pieces = [(max(lengths), across, CMIM_PLATE_UM),
              (length_um, width_um, METALS[ROUTE_METAL]["thickness_um"])]
    starts, ends, gmd, position = [], [], [], 0.0
    for length, width, thickness in pieces:
        starts.append([position, 0.0, 0.0])
        position += length
        ends.append([position, 0.0, 0.0])
        gmd.append(neumann.GMD_RECTANGLE * (width + thickness))
    try:
        return neumann.self_inductance(neumann.Path(starts, ends, gmd)) * 1e-12
    except GeometryError as error:
        raise StudyError(f"the return route of {found['name']} is not a path: {error}") from error


# resonance
def resonance(frequency, impedance, kind):
    """Frequency and |Z| of the common-mode peak (tank) or minimum (trap) inside the sweep.

    The extreme sample and its two neighbours are fitted with a parabola in log |Z| over log f.
    """
    if kind not in SWEEPS:
        raise StudyError(f"no resonance kind {kind!r}")
    frequency = np.asarray(frequency, dtype=float)
    size = np.abs(np.asarray(impedance))
    if len(frequency) < 3 or len(size) != len(frequency):
        raise StudyError("the sweep holds fewer than three points")
    if not np.all(np.isfinite(size)) or not np.all(size > 0):
        raise StudyError("the sweep holds an impedance that is zero or not a number")
    level = 20 * np.log10(size)
    sign = 1.0 if kind == "tank" else -1.0
    index = int(np.argmax(sign * level))
    word = "peak" if kind == "tank" else "minimum"
    if index in (0, len(level) - 1) or min(sign * (level[index] - level[0]),
                                           sign * (level[index] - level[-1])) < PROMINENCE_DB:
        raise StudyError(f"no impedance {word} inside {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    x = np.log(frequency[index - 1:index + 2])
    y = level[index - 1:index + 2]
    curve = np.polyfit(x - x[1], y, 2)
    offset = -curve[1] / (2 * curve[0]) if curve[0] != 0 else 0.0
    offset = min(max(offset, x[0] - x[1]), x[2] - x[1])
    return float(math.exp(x[1] + offset)), float(10 ** (np.polyval(curve, offset) / 20))


def spread(rows, name, corner, view):
    """Change of one coil's resonance from the smallest to the largest return, in % of the middle one."""
    chosen = sorted((row for row in rows if row["coil"] == name and row["corner"] == corner and row["view"] == view),
                    key=lambda row: row["scale"])
    if len(chosen) < 3:
        raise StudyError(f"{name} at {corner} in the {VIEWS.get(view, view)} view has {len(chosen)} returns, "
                         "so it has no spread")
    return (chosen[-1]["frequency_hz"] - chosen[0]["frequency_hz"]) / chosen[len(chosen) // 2]["frequency_hz"] * 100


def meets(kind, frequency):
    return frequency > TANK_FLOOR_HZ if kind == "tank" else True


def lowest(rows, name, view):
    """The row of one coil and view with the lowest resonance."""
    chosen = [row for row in rows if row["coil"] == name and row["view"] == view]
    if not chosen:
        raise StudyError(f"no row holds {name} in the {VIEWS.get(view, view)} view")
    return min(chosen, key=lambda row: row["frequency_hz"])


# runs
# KLU is left out because the whole netlist's operating point failed under it at the fast
# corner once the replica loop was damped; the default solver converges.
def control(found, start, stop, output="zcm.dat"):
    end_a, end_b = (f"v(xdut.{end})" for end in found["ends"])
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"ac dec {POINTS_PER_DECADE} {start:.6e} {stop:.6e}",
        f"let zcm = ({end_a} + {end_b}) / 2 - v({GROUND})",
        "set wr_vecnames",
        "set wr_singlescale",
        "set numdgt=12",
        f"wrdata {output} real(zcm) imag(zcm)",
        ".endc",
    ]) + "\n"


def deck(header_path, netlist_path, found, values, code, start, stop):
    lines = [f"* Common-mode impedance of {found['name']} at the quiescent point",
             f".include {header_path}",
             f".include {netlist_path}",
             "",
             "* supplies and ground through the package",
             f"vvcc vcc_pad 0 dc {values['vcc']:g}",
             f"lvcc vcc_pad vcc {PACKAGE_H:g}",
             f"vvdd vdd_pad 0 dc {values['vdd']:g}",
             f"lvdd vdd_pad vdd {PACKAGE_H:g}",
             "vvss vss_pad 0 dc 0",
             f"lvss vss_pad vss {PACKAGE_H:g}",
             "",
             f"* bias code {code}"]
    lines += [f"ebit{4 - index} bias_code{4 - index} vss vdd vss {bit}"
              for index, bit in enumerate(biasmap.bits(code))]
    lines += ["", "* input and output ports terminated, no drive",
              f"rport_in rf_in vss {PORT_OHM:g}",
              f"rport_out rf_out vss {PORT_OHM:g}",
              f"xdut {' '.join(tripler.PORTS)} {TOP}", ""]
    return "\n".join(lines) + "\n" + control(found, start, stop) + ".end\n"


def read_impedance(path, start, stop):
    try:
        frequency, columns = read_waveforms(path, ["real(zcm)", "imag(zcm)"], scale="frequency")
    except BenchError as error:
        raise StudyError(str(error)) from error
    expected = math.log10(stop / start) * POINTS_PER_DECADE + 1
    if abs(len(frequency) - expected) > 2 or not (frequency[0] >= start * 0.999 and frequency[-1] <= stop * 1.001):
        raise StudyError(f"{path}: the sweep gave {len(frequency)} points from {frequency[0]:.4g} to "
                         f"{frequency[-1]:.4g} Hz, expected about {expected:.0f} from {start:.4g} to {stop:.4g} Hz")
    return frequency, columns["real(zcm)"] + 1j * columns["imag(zcm)"]


def measure(text, folder, kind, start, stop):
    """Run one deck and return the resonance it shows."""
    run(text, folder, outputs=["zcm.dat"])
    return resonance(*read_impedance(os.path.join(folder, "zcm.dat"), start, stop), kind)


def study(netlist, folder, kit, corner_names=CORNERS, coil_names=tuple(COILS), scales=SCALES, views=tuple(VIEWS)):
    corners = corner_crossing.locked_corners(names=corner_names)
    with open(netlist) as handle:
        text = handle.read()
    found = {name: coil(text, name) for name in coil_names}
    estimates = {name: route_inductance(found[name], ROUTES[COILS[name]]["length"], ROUTES[COILS[name]]["width"])
                 for name in coil_names}
    for name in coil_names:
        route = ROUTES[COILS[name]]
        names = ", ".join(capacitor["name"] for capacitor in found[name]["capacitors"])
        print(f"common mode: {name} tap {found[name]['tap']} through {names}, then {route['length']:g} um of "
              f"{route['width']:g} um vss to the {route['to']}: {estimates[name] * 1e12:.1f} pH", flush=True)
        others = found[name]["others"]
        if others:
            listed = ", ".join(others[:4]) + (", ..." if len(others) > 4 else "")
            print(f"common mode: {found[name]['tap']} also joins {len(others)} other instances ({listed}), "
                  f"which the {VIEWS['own']} view leaves without route inductance", flush=True)
        for group in found[name]["returns"][1:]:
            members = group["members"]
            listed = (members[0] if len(members) == 1
                      else f"{len(members)} {group['kind']}s {members[0]} to {members[-1]}")
            verb = "gets" if len(members) == 1 else "get"
            print(f"common mode: in the {VIEWS['every']} view {listed} from {found[name]['tap']} to {group['far']} "
                  f"{verb} a route of the same inductance at the {group['far']} end", flush=True)
        if found[name]["kept"]:
            print(f"common mode: in both views {found[name]['tap']} keeps {', '.join(found[name]['kept'])} as drawn, "
                  "because coils, device pins and parts to signal nets get no route", flush=True)
    rows = []
    for corner, values in corners.items():
        code = biasmap.corner_code(values["temperature"], values["process"])
        header_path = os.path.join(folder, corner, "header.spice")
        os.makedirs(os.path.dirname(header_path), exist_ok=True)
        with open(header_path, "w") as handle:
            handle.write(corner_crossing.header(kit, corner, os.path.join(ROOT, "models", "inductors.spice"), values))
        for name in coil_names:
            kind = COILS[name]
            start, stop = SWEEPS[kind]
            for scale in scales:
                henry = scale * estimates[name]
                for view in views:
                    run_folder = os.path.join(folder, corner, f"{found[name]['stem']}_{view}_{scale:g}x")
                    os.makedirs(run_folder, exist_ok=True)
                    copy = os.path.join(run_folder, "tripler.spice")
                    with open(copy, "w") as handle:
                        handle.write(with_return(text, found[name], henry, drive=True, view=view))
                    print(f"common mode: {corner}, {name}, {VIEWS[view]}, return {scale:g} x "
                          f"{estimates[name] * 1e12:.1f} pH", flush=True)
                    frequency, size = measure(deck(header_path, copy, found[name], values, code, start, stop),
                                              run_folder, kind, start, stop)
                    rows.append({"corner": corner, "coil": name, "kind": kind, "tap": found[name]["tap"],
                                 "view": view, "scale": scale, "return_ph": henry * 1e12, "frequency_hz": frequency,
                                 "impedance_ohm": size, "meets": meets(kind, frequency)})
                    print(f"common mode: {kind} resonance {frequency / 1e9:.2f} GHz, |Z| {size:.1f} ohm", flush=True)
    return rows


# reports
HEADER = ("corner", "coil", "tap", "view", "return", "resonance", "impedance", "result")


def cells(row):
    kind = "peak" if row["kind"] == "tank" else "minimum"
    floor = f"{TANK_FLOOR_HZ / 1e9:g} GHz"
    verdict = (f"above {floor}" if row["meets"] else f"at or below {floor}") if row["kind"] == "tank" else "trap"
    return (row["corner"], row["coil"], row["tap"], VIEWS[row["view"]],
            f"{row['scale']:g} x, {row['return_ph']:.1f} pH",
            f"{row['frequency_hz'] / 1e9:.2f} GHz {kind}", f"{row['impedance_ohm']:.1f} ohm", verdict)


def table(rows):
    body = [HEADER] + [cells(row) for row in rows]
    widths = [max(len(line[column]) for line in body) for column in range(len(HEADER))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in body) + "\n"


def rst(rows, title):
    return corner_crossing.list_table(title, [HEADER] + [cells(row) for row in rows])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="common-mode resonance of the tripler's centre-tapped coils "
                                                 "with the tap's return inductance bracketed")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "spice", "tripler.spice"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "common_mode"))
    parser.add_argument("--rst", help="also write the table as an RST list-table to this file")
    options = parser.parse_args(arguments)
    if not os.path.isfile(options.netlist):
        print(f"common mode: {options.netlist} is not there; run make blocks first", file=sys.stderr)
        return 1
    try:
        rows = study(os.path.abspath(options.netlist), os.path.abspath(options.folder), Kit())
    except (StudyError, corner_crossing.CornerError, SimulationError, KitError, biasmap.BiasMapError) as error:
        print(f"common mode: {error}", file=sys.stderr)
        return 1

    # report every row before the verdict
    print(table(rows), end="")
    for name in COILS:
        for view in VIEWS:
            row = lowest(rows, name, view)
            moves = ", ".join(f"{spread(rows, name, corner, view):+.1f} % at {corner}" for corner in CORNERS)
            print(f"common mode: {VIEWS[view]}, lowest {row['kind']} resonance of {name} "
                  f"{row['frequency_hz'] / 1e9:.2f} GHz at {row['corner']}, {row['scale']:g} x return; from "
                  f"{min(SCALES):g} x to {max(SCALES):g} x return it moves {moves}")
    if options.rst:
        with open(options.rst, "w") as handle:
            handle.write(rst(rows, "Common-mode resonance of the centre-tapped coils, from "
                                   "``python3 scripts/common_mode.py``"))
    missed = [row for row in rows if not row["meets"]]
    if missed:
        counts = ", ".join(f"{sum(row['view'] == view for row in missed)} in the {VIEWS[view]} view" for view in VIEWS)
        print(f"common mode: {len(missed)} tank rows at or below {TANK_FLOOR_HZ / 1e9:g} GHz ({counts})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
