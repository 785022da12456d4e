# Drawn geometry of the kit's inductor PCells
import json
import math
import numbers
import re

PCELLS = ("inductor2", "inductor3")
TERMINALS = {"inductor2": ("la", "lb", "sub"), "inductor3": ("la", "lc", "lb", "sub")}

# PCell limits and grids, in um
WIDTH_MIN = 2.0
SPACE_MIN = 2.1
PCELL_GRID = 0.005
PCELL_EPSILON = 0.001
DRAW_GRID = 0.01
LEAD_BOTTOM = -1.0
OUTER_BOTTOM = 30.0

# octagon ratios
TAN_EIGHTH = math.sqrt(2) - 1
OCTAGON_RATIO = 1 + math.sqrt(2)


class GeometryError(ValueError):
    pass


def grid_fix(value):
    return round(math.floor(value * (1 / PCELL_GRID) + PCELL_EPSILON) * PCELL_GRID, 6)


def minimum_diameter(w, s, turns):
    """Smallest inner diameter that the PCell draws for w, s and turns (its inductor_minD)."""
    root2 = math.sqrt(2)
    if turns == 1:
        return grid_fix((s + 2 * w) * OCTAGON_RATIO / 2 + 2 * DRAW_GRID) * 2
    cross = grid_fix(w / root2 + s / 2) + grid_fix(s * 0.4143)
    if turns == 2:
        return grid_fix((cross + 0.02 + w) * 2 * OCTAGON_RATIO + 0.01)
    return grid_fix((cross * 2 + 2 * s + 4 * w) * OCTAGON_RATIO)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)


def spice_number(text):
    """A SPICE value such as 0.13f, 2u or 33.303pH, in SI units."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise GeometryError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise GeometryError(f"{name} must be a finite number in um, got {value!r}")
    return float(value)


class Size:
    """PCell parameters as the PCell draws them, in um."""

    def __init__(self, pcell, w, s, d, nr_r):
        if pcell not in PCELLS:
            raise GeometryError(f"no inductor PCell {pcell!r}; use {' or '.join(PCELLS)}")
        if isinstance(nr_r, bool) or not isinstance(nr_r, numbers.Integral) or nr_r < 1:
            raise GeometryError(f"nr_r must be a positive whole number of turns, got {nr_r!r}")
        if pcell == "inductor3" and nr_r % 2:
            raise GeometryError(f"inductor3 needs an even nr_r, got {nr_r}: with an odd count the "
                                "PCell leaves the outer turn open and puts LC on a crossing")
        w, s, d = _number("w", w), _number("s", s), _number("d", d)
        if w < WIDTH_MIN or s < SPACE_MIN:
            raise GeometryError(f"w and s must be at least the PCell's {WIDTH_MIN} and "
                                f"{SPACE_MIN} um, got w={w} s={s}")
        self.pcell = pcell
        self.turns = int(nr_r)
        self.w = grid_fix(w / 2) * 2
        self.s = grid_fix(s)
        self.d_min = minimum_diameter(self.w, self.s, self.turns)
        if d < self.d_min - 1e-9:
            raise GeometryError(f"d={d} um is below the PCell's minimum {self.d_min} um for "
                                f"w={w} s={s} nr_r={nr_r}")

        # The PCell rounds d down to 10 nm and then raises it to the minimum, which may be off that grid.
        self.d = max(grid_fix(d / 2) * 2, self.d_min)

    def __repr__(self):
        return f"{self.pcell}(w={self.w}, s={self.s}, d={self.d}, nr_r={self.turns})"

    # drawn dimensions
    @property
    def x_cross(self):
        return grid_fix(self.w / math.sqrt(2) + self.s / 2)

    @property
    def x_via(self):
        return self.x_cross + grid_fix(self.s * 0.4143) + 2 * DRAW_GRID

    @property
    def corner(self):
        return grid_fix(self.w * 0.4143) + DRAW_GRID

    @property
    def lead_x(self):
        if self.turns > 2:
            return self.x_via + 1.5 * self.w + self.s
        return self.w + self.s if self.pcell == "inductor3" else (self.w + self.s) / 2

    @property
    def lead_layer(self):
        return "TopMetal2" if self.pcell == "inductor2" and self.turns == 1 else "TopMetal1"

    @property
    def via_count(self):
        """Cuts in each TopVia2 array: the PCell's nr_vias squared."""
        return round((self.w + 0.06) / 1.96 - 0.5) ** 2

    def turn_bottom(self, index):
        return self.turns * self.w + (self.turns - 1) * self.s + OUTER_BOTTOM - self.w - index * (self.w + self.s)

    def turn_diameter(self, index):
        return self.d + 2 * index * (self.s + self.w + DRAW_GRID)


def _half_turn(size, index, bottom_x, top_x):
    """Centreline of the right half of one turn, from its bottom end to its top end."""
    w = size.w
    d = size.turn_diameter(index)
    y2 = size.turn_bottom(index)
    side = grid_fix(d / (2 * OCTAGON_RATIO)) * 2
    leg = (d - side) / 2
    corner = size.corner
    inner = side / 2 + corner / 2
    outer = d / 2 + w / 2
    return [(bottom_x, y2 + w / 2), (inner, y2 + w / 2), (outer, y2 + w + leg - corner / 2),
            (outer, y2 + w + leg + side + corner / 2), (inner, y2 + 1.5 * w + d), (top_x, y2 + 1.5 * w + d)]


def _mirror(points):
    return [(-x, y) for x, y in points]


def pieces(size):
    """Centreline pieces as (layer, points) and via places as (x, y), all in the PCell's frame."""
    w, s, g = size.w, size.s, DRAW_GRID
    turns = size.turns
    x_via = size.x_via
    type2 = size.pcell == "inductor2"
    drawn = []
    vias = []
    ends = {}

    # turn ends: (right bottom, left bottom, right top, left top)
    for index in range(turns):
        if index == 0:
            bottom = (size.lead_x, size.lead_x)
        elif index % 2 == 0:
            bottom = (x_via, x_via + w / 2)
        elif index + 1 < turns:
            bottom = (x_via + w / 2 + g, x_via)
        else:
            bottom = (x_via, x_via)
        if index % 2:
            top = (x_via, x_via + w / 2)
        elif type2 and turns % 2 and index == turns - 1:
            top = (x_via, x_via)
        else:
            top = (x_via + w / 2, x_via)
        ends[index] = bottom + top
        right = _half_turn(size, index, bottom[0], top[0])
        left = _mirror(_half_turn(size, index, bottom[1], top[1]))
        drawn += [("TopMetal2", right), ("TopMetal2", left)]

    # crossings between turns
    for index in range(0, turns, 2):
        y2 = size.turn_bottom(index)
        d = size.turn_diameter(index)
        if index + 1 < turns:
            low = y2 + 1.5 * w + d
            high = y2 + 2.5 * w + s + d + 2 * g
            drawn.append(("TopMetal2", [(-x_via, low), (-w / 2 - (s - g) / 2, low),
                                        (w / 2 + s / 2 + 2.5 * g, high), (x_via, high)]))
            drawn.append(("TopMetal1", [(x_via + w / 2, low), (w / 2 + s / 2 + g, low),
                                        (-w / 2 - s / 2 - g, high), (-x_via - w / 2, high)]))
            vias += [(x_via + w / 2, low), (-x_via - w / 2, high)]
        elif type2 and turns % 2:
            top = y2 + 1.5 * w + d
            drawn.append(("TopMetal2", [(-x_via, top), (x_via, top)]))
        if index >= 2:
            low = y2 + w / 2
            high = y2 + 1.5 * w + s
            drawn.append(("TopMetal2", [(x_via, low), (w / 2 + s / 2 + g / 2, low),
                                        (-w / 2 - s / 2 + g / 2, high), (-x_via, high)]))
            drawn.append(("TopMetal1", [(-x_via - w / 2, low), (-w / 2 - s / 2 - g / 2, low),
                                        (w / 2 + s / 2 - g / 2, high), (x_via + w / 2 + g, high)]))
            vias += [(-x_via - w / 2, low), (x_via + w / 2 + g, high)]

    # outer bottom bar and centre tap
    bar = OUTER_BOTTOM + w / 2
    if turns % 2 == 0:
        drawn.append(("TopMetal2", [(x_via, bar), (0.0, bar)]))
        drawn.append(("TopMetal2", [(0.0, bar), (-x_via, bar)]))
    if not type2:
        drawn.append(("TopMetal2", [(0.0, LEAD_BOTTOM), (0.0, bar)]))

    # leads
    top = size.turn_bottom(0) + w / 2
    for x in (-size.lead_x, size.lead_x):
        drawn.append((size.lead_layer, [(x, LEAD_BOTTOM), (x, top)]))
        if size.lead_layer == "TopMetal1":
            vias.append((x, top))
    return drawn, vias


def terminals(size):
    lead = size.lead_layer
    places = {"la": (lead, -size.lead_x, LEAD_BOTTOM), "lb": (lead, size.lead_x, LEAD_BOTTOM)}
    if size.pcell == "inductor3":
        places["lc"] = ("TopMetal2", 0.0, LEAD_BOTTOM)
        places["mid"] = ("TopMetal2", 0.0, OUTER_BOTTOM + size.w / 2)
    return places


# drawn polygons written by scripts/dump_inductor_polygons.py
DRAWN_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2")
SAMPLE_UM = 0.5
EDGE_UM = 1e-3


def read_drawn(path):
    """Sizes and merged polygons of a polygon dump, refused if anything is missing or garbled."""
    try:
        with open(path) as handle:
            sizes = json.load(handle)["sizes"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GeometryError(f"cannot read the polygon dump {path}: {error}") from error
    if not isinstance(sizes, dict) or not sizes:
        raise GeometryError(f"polygon dump {path} holds no sizes")
    for name, entry in sizes.items():
        try:
            Size(entry["pcell"], entry["w_um"], entry["s_um"], entry["d_um"], entry["nr_r"])
            for layer in DRAWN_LAYERS:
                drawn = entry["layers"][layer]
                _number(f"{name} {layer} area", drawn["area_um2"])
                for polygon in drawn["polygons"]:
                    for ring in polygon:
                        if len(ring) < 3:
                            raise GeometryError(f"{name} {layer} has a ring of {len(ring)} points")
                        for point in ring:
                            if len(point) != 2:
                                raise GeometryError(f"{name} {layer} has a point {point!r}")
                            _number(f"{name} {layer} coordinate", point[0])
                            _number(f"{name} {layer} coordinate", point[1])
        except (KeyError, TypeError) as error:
            raise GeometryError(f"polygon dump {path}: size {name} lacks {error}") from error
    return sizes


def _on_edge(x, y, ring):
    for (x1, y1), (x2, y2) in zip(ring, ring[1:] + ring[:1]):
        dx, dy = x2 - x1, y2 - y1
        span = dx * dx + dy * dy
        t = 0.0 if span == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / span))
        if math.hypot(x - x1 - t * dx, y - y1 - t * dy) < EDGE_UM:
            return True
    return False


def _crossings(x, y, ring):
    inside = False
    for (x1, y1), (x2, y2) in zip(ring, ring[1:] + ring[:1]):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            inside = not inside
    return inside


def inside(x, y, polygons):
    """True if the point lies in one of the polygons (hull first, then holes) or on an edge."""
    for polygon in polygons:
        if _crossings(x, y, polygon[0]) and not any(_crossings(x, y, hole) for hole in polygon[1:]):
            return True
    return any(_on_edge(x, y, ring) for polygon in polygons for ring in polygon)


def check_centrelines(size, drawn):
    """Centreline points outside the drawn metal, and each metal's drawn area beside length times width."""
    lines, vias = pieces(size)
    outside = []
    length = {"TopMetal2": 0.0, "TopMetal1": 0.0}
    for layer, points in lines:
        polygons = drawn["layers"][layer]["polygons"]
        for (x1, y1), (x2, y2) in zip(points[:-1], points[1:]):
            span = math.hypot(x2 - x1, y2 - y1)
            length[layer] += span
            steps = max(1, math.ceil(span / SAMPLE_UM))
            for step in range(steps + 1):
                x = x1 + (x2 - x1) * step / steps
                y = y1 + (y2 - y1) * step / steps
                if not inside(x, y, polygons):
                    outside.append((layer, round(x, 4), round(y, 4)))
    for x, y in vias:
        for layer in ("TopMetal1", "TopMetal2"):
            if not inside(x, y, drawn["layers"][layer]["polygons"]):
                outside.append((f"via on {layer}", round(x, 4), round(y, 4)))

    # Each via landing holds half a w by w square beyond the centreline's end on both metals.
    landings = len(vias) * size.w ** 2 / 2
    area = {layer: (drawn["layers"][layer]["area_um2"], length[layer] * size.w + (landings if length[layer] else 0))
            for layer in length}
    return {"outside": outside, "area": area}
