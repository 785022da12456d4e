# Geometry check of guard rings, shields and mirror pairs
import argparse
import json
import math
import numbers
import os
import sys

# Largest XOR area of one device layer about a pair's axis. A unit moved by one 5 nm grid
# step leaves four 5 nm slivers of its height, 0.0032 um2 for a 0.16 um contact, so this is
# below the smallest real asymmetry and above rounding.
PAIR_TOLERANCE_UM2 = 0.001

KINDS = ("guard_rings", "shields", "pairs")
SHIELD_PARTS = ("lower", "upper", "below")
SHIELD_WORDS = {
    ("horizontal", "lower"): "lower side",
    ("horizontal", "upper"): "upper side",
    ("vertical", "lower"): "left side",
    ("vertical", "upper"): "right side",
}


class GeometryError(ValueError):
    """An input that cannot be checked: a missing or garbled layout or record."""


def _pya():
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    return pya


# record reading
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise GeometryError(f"{where} is not a number: {value!r}")
    return float(value)


def _box(value, where):
    if not isinstance(value, list) or len(value) != 4:
        raise GeometryError(f"{where} is not a box [left, bottom, right, top]: {value!r}")
    left, bottom, right, top = (_number(item, where) for item in value)
    if left >= right or bottom >= top:
        raise GeometryError(f"{where} is empty or inverted: {value!r}")
    return left, bottom, right, top


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise GeometryError(f"{where} is not a name: {value!r}")
    return value


def _layers(value, where):
    if not isinstance(value, list) or not value:
        raise GeometryError(f"{where} lists no layer")
    return [_text(item, where) for item in value]


def _entries(geometry, kind, where):
    entries = geometry.get(kind)
    if not isinstance(entries, list):
        raise GeometryError(f"{where}.{kind} is missing or not a list")
    names = []
    for number, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise GeometryError(f"{where}.{kind}[{number}] is not an object")
        names.append(_text(entry.get("name"), f"{where}.{kind}[{number}].name"))
    if len(set(names)) != len(names):
        raise GeometryError(f"{where}.{kind} names an entry twice")
    return entries


def read_record(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise GeometryError(f"cannot read the record {path}: {error.strerror}") from error
    except ValueError as error:
        raise GeometryError(f"the record {path} is not JSON: {error}") from error
    if not isinstance(record, dict):
        raise GeometryError(f"the record {path} is not an object")
    _text(record.get("cell"), f"{path}: cell")
    geometry = record.get("geometry")
    if not isinstance(geometry, dict):
        raise GeometryError(f"the record {path} has no geometry section")
    unknown = sorted(set(geometry) - set(KINDS))
    if unknown:
        raise GeometryError(f"the record {path} has an unknown geometry kind {', '.join(unknown)}")
    for kind in KINDS:
        _entries(geometry, kind, f"{path}: geometry")
    return record


# layout reading
class Layout:
    def __init__(self, path, kit):
        pya = _pya()
        if not os.path.isfile(path):
            raise GeometryError(f"the layout {path} does not exist")
        self.pya = pya
        self.kit = kit
        self.layout = pya.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise GeometryError(f"cannot read the layout {path}: {error}") from error
        tops = list(self.layout.each_top_cell())
        if len(tops) != 1:
            raise GeometryError(f"the layout {path} has {len(tops)} top cells, not one")
        self.top = self.layout.cell(tops[0])
        self.dbu = self.layout.dbu
        self._regions = {}

    def units(self, value_um):
        return int(round(value_um / self.dbu))

    def box(self, box_um):
        return self.pya.Box(*(self.units(value) for value in box_um))

    def microns(self, box):
        return [round(value * self.dbu, 4) for value in (box.left, box.bottom, box.right, box.top)]

    def region(self, name):
        if name not in self._regions:
            layer, _, purpose = name.partition(".")
            try:
                numbers_ = self.kit.layer(layer, purpose or "drawing")
            except Exception as error:
                raise GeometryError(f"layer {name}: {error}") from error
            index = self.layout.find_layer(*numbers_)
            if index is None:
                region = self.pya.Region()
            else:
                region = self.pya.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self._regions[name] = region
        return self._regions[name]


def _place(layout, region):
    left, bottom, right, top = layout.microns(region.bbox())
    return f"({left:g}, {bottom:g}; {right:g}, {top:g}) um"


def _contains(outer, inner):
    return (outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2]
            and outer[3] >= inner[3])


# guard rings
def _encloses(layout, shapes, region_box):
    pya = layout.pya
    for polygon in shapes.each():
        for hole in range(polygon.holes()):
            inside = pya.Region(pya.Polygon(list(polygon.each_point_hole(hole))))
            if (pya.Region(region_box) - inside).is_empty():
                return True
    return False


def check_ring(layout, cell, ring):
    name = ring["name"]
    where = f"{cell}: guard ring {name}"
    layers = _layers(ring.get("layers"), f"{where}: layers")
    outer = _box(ring.get("outer_um"), f"{where}: outer_um")
    inner = _box(ring.get("inner_um"), f"{where}: inner_um")
    region = _box(ring.get("region_um"), f"{where}: region_um")
    if not all(outer[side] < inner[side] for side in (0, 1)) or \
            not all(outer[side] > inner[side] for side in (2, 3)):
        raise GeometryError(f"{where}: inner_um is not inside outer_um")
    if not _contains(inner, region):
        raise GeometryError(f"{where}: region_um is not inside inner_um")

    findings = []
    pya = layout.pya
    band = pya.Region(layout.box(outer)) - pya.Region(layout.box(inner))
    for layer in layers:
        shapes = layout.region(layer)
        missing = band - shapes
        if not missing.is_empty():
            findings.append(f"{cell}: guard ring {name} on {layer} is open: "
                            f"{missing.area() * layout.dbu ** 2:.4g} um2 of its band is missing "
                            f"at {_place(layout, missing)}")
        elif not _encloses(layout, shapes, layout.box(region)):
            findings.append(f"{cell}: guard ring {name} on {layer} is not a closed ring around "
                            f"its region {_place(layout, pya.Region(layout.box(region)))}")
    return findings


# shields
def _spans(box, route, direction):
    if direction == "horizontal":
        return box[0] <= route[0] and box[2] >= route[2]
    return box[1] <= route[1] and box[3] >= route[3]


def check_shield(layout, cell, shield):
    name = shield["name"]
    where = f"{cell}: shield {name}"
    direction = shield.get("direction")
    if direction not in ("horizontal", "vertical"):
        raise GeometryError(f"{where}: direction must be horizontal or vertical, got {direction!r}")
    route_layer = _text(shield.get("route_layer"), f"{where}: route_layer")
    route = _box(shield.get("route_um"), f"{where}: route_um")
    parts = {}
    for part in SHIELD_PARTS:
        entry = shield.get(part)
        if not isinstance(entry, dict):
            raise GeometryError(f"{where}: {part} is missing")
        parts[part] = (_text(entry.get("layer"), f"{where}: {part}.layer"),
                       _box(entry.get("box_um"), f"{where}: {part}.box_um"))
        if not _spans(parts[part][1], route, direction):
            raise GeometryError(f"{where}: the recorded {part} shield does not span the route")

    # sides on opposite sides of the route, plane across it
    across = (1, 3) if direction == "horizontal" else (0, 2)
    low, high = across
    if parts["lower"][1][high] > route[low] or parts["upper"][1][low] < route[high]:
        raise GeometryError(f"{where}: the recorded side shields do not lie on both sides of the route")
    below = parts["below"][1]
    if below[low] > route[low] or below[high] < route[high]:
        raise GeometryError(f"{where}: the recorded plane below does not reach across the route")

    findings = []
    pya = layout.pya
    route_box = layout.box(route)
    if (pya.Region(route_box) & layout.region(route_layer)).is_empty():
        findings.append(f"{cell}: shield {name}: no route wire on {route_layer} in "
                        f"{_place(layout, pya.Region(route_box))}")
    for part in SHIELD_PARTS:
        layer, box = parts[part]
        missing = pya.Region(layout.box(box)) - layout.region(layer)
        if missing.is_empty():
            continue
        words = SHIELD_WORDS.get((direction, part), "plane below")
        findings.append(f"{cell}: shield {name} on {layer} does not run the whole route on the "
                        f"{words}: {missing.area() * layout.dbu ** 2:.4g} um2 missing at "
                        f"{_place(layout, missing)}")
    return findings


# mirror pairs
def pair_xor(layout, pair, where):
    """XOR area in um2 of each listed layer with its mirror image about the pair's axis."""
    axis = pair.get("axis")
    if axis not in ("vertical", "horizontal"):
        raise GeometryError(f"{where}: axis must be vertical or horizontal, got {axis!r}")
    position = _number(pair.get("axis_um"), f"{where}: axis_um")
    box = _box(pair.get("box_um"), f"{where}: box_um")
    layers = _layers(pair.get("layers"), f"{where}: layers")
    twice = 2 * position / layout.dbu
    if abs(twice - round(twice)) > 1e-6:
        raise GeometryError(f"{where}: the axis at {position} um is not on a half database unit")
    twice = int(round(twice))
    low, high = (box[0], box[2]) if axis == "vertical" else (box[1], box[3])
    if layout.units(low) + layout.units(high) != twice:
        raise GeometryError(f"{where}: box_um is not symmetric about the axis at {position} um")

    pya = layout.pya
    if axis == "vertical":
        mirror = pya.Trans(pya.Trans.M90, pya.Vector(twice, 0))
    else:
        mirror = pya.Trans(pya.Trans.M0, pya.Vector(0, twice))
    compared = pya.Region(layout.box(box))
    areas = {}
    for layer in layers:
        shapes = layout.region(layer) & compared
        difference = shapes ^ shapes.transformed(mirror)
        areas[layer] = (difference.area() * layout.dbu ** 2, difference, shapes.is_empty())
    return position, areas


def largest(areas):
    """Layer with the largest area; the first listed wins a tie."""
    if not areas:
        raise GeometryError("no layer to compare")
    worst = None
    for layer, area in areas.items():
        if worst is None or area > areas[worst]:
            worst = layer
    return worst, areas[worst]


def check_pair(layout, cell, pair):
    name = pair["name"]
    where = f"{cell}: pair {name}"
    position, areas = pair_xor(layout, pair, where)
    findings = []
    if all(empty for _, _, empty in areas.values()):
        findings.append(f"{cell}: pair {name} has no shapes in its device layers "
                        f"{', '.join(areas)}")
        return findings, None
    line = "x" if pair["axis"] == "vertical" else "y"
    for layer, (area, difference, _) in areas.items():
        if area > PAIR_TOLERANCE_UM2:
            findings.append(f"{cell}: pair {name} is not mirror symmetric in {layer} about "
                            f"{line} = {position:g} um: XOR area {area:.4g} um2 "
                            f"(tolerance {PAIR_TOLERANCE_UM2:g}) at {_place(layout, difference)}")
    return findings, largest({layer: area for layer, (area, _, _) in areas.items()})


# one cell
def check_cell(layout_path, record_path, kit):
    record = read_record(record_path)
    layout = Layout(layout_path, kit)
    cell = record["cell"]
    if layout.top.name != cell:
        raise GeometryError(f"the record {record_path} is of {cell}, the layout's top cell is "
                            f"{layout.top.name}")
    geometry = record["geometry"]
    findings, notes = [], []
    for ring in geometry["guard_rings"]:
        findings += check_ring(layout, cell, ring)
    for shield in geometry["shields"]:
        findings += check_shield(layout, cell, shield)
    for pair in geometry["pairs"]:
        found, worst = check_pair(layout, cell, pair)
        findings += found
        if worst is not None:
            notes.append(f"{pair['name']}: largest XOR {worst[1]:.4g} um2 in {worst[0]}")
    # Keep the words of the findings out of this line: a fault's test looks for them.
    counts = [len(geometry[kind]) for kind in KINDS]
    summary = (f"{cell}: {counts[0]} rings, {counts[1]} routes and {counts[2]} pairs checked"
               + "".join(f"; {note}" for note in notes))
    return findings, summary


def run(cells, build_dir, kit):
    """Check each cell; returns the findings and the errors, printing progress."""
    findings, errors = [], []
    for cell in cells:
        layout_path = os.path.join(build_dir, "gds", f"{cell}.gds")
        record_path = os.path.join(build_dir, "sidecar", f"{cell}.json")
        try:
            found, summary = check_cell(layout_path, record_path, kit)
        except GeometryError as error:
            errors.append(f"{cell}: {error}")
            print(f"geometry: ERROR {cell}: {error}", flush=True)
            continue
        findings += found
        for finding in found:
            print(f"geometry: FAIL {finding}", flush=True)
        print(f"geometry: {summary}", flush=True)
    return findings, errors


def main(arguments=None):
    from ametripler.kit import Kit, KitError

    parser = argparse.ArgumentParser(description="check guard rings, shields and mirror pairs")
    parser.add_argument("cells", nargs="*", help="library cells, such as mos_mirror_s")
    parser.add_argument("--library", action="store_true", help="every cell of the library")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default="ihp-sg13g2")
    options = parser.parse_args(arguments)
    if options.library:
        from ametripler.library import cells as library_cells
        names = library_cells()
    else:
        names = options.cells
    if not names:
        parser.error("name at least one cell, or --library")
    try:
        kit = Kit(options.kit)
    except KitError as error:
        print(f"geometry: ERROR {error}", file=sys.stderr)
        return 2
    findings, errors = run(names, options.build, kit)
    if errors:
        print(f"geometry: ERROR {len(errors)} of {len(names)} cells could not be checked",
              flush=True)
        return 2
    if findings:
        print(f"geometry: FAIL {len(findings)} findings in {len(names)} cells", flush=True)
        return 1
    print(f"geometry: PASS {len(names)} cells", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
