# Neumann sums over the drawn inductor centrelines
import argparse
import json
import math

import numpy as np

from . import spiral
from .inductor import METALS, height_um
from .spiral import GeometryError, Size

# mu0 / 4 pi in pH per um
MU0_4PI = 0.1

# Grover's geometric mean distance of a rectangle is 0.2235 (a + b).
GMD_RECTANGLE = 0.2235

QUADRATURE_POINTS = 32
TOUCH_UM = 1e-7

LAYERS = {name: {"bottom_um": height_um(name), "thickness_um": METALS[name]["thickness_um"]}
          for name in ("TopMetal1", "TopMetal2")}


def layer_height(layer):
    return LAYERS[layer]["bottom_um"] + LAYERS[layer]["thickness_um"] / 2


class Path:
    """Straight filaments in order of current flow, with the GMD of each cross-section."""

    def __init__(self, starts, ends, gmd, layers=None):
        self.starts = np.asarray(starts, dtype=float).reshape(-1, 3)
        self.ends = np.asarray(ends, dtype=float).reshape(-1, 3)
        self.gmd = np.asarray(gmd, dtype=float).reshape(-1)
        self.layers = list(layers) if layers is not None else ["?"] * len(self.gmd)
        if not (len(self.starts) == len(self.ends) == len(self.gmd) == len(self.layers)):
            raise GeometryError("path arrays differ in length")
        if not (np.all(np.isfinite(self.starts)) and np.all(np.isfinite(self.ends))):
            raise GeometryError("path has a coordinate that is not a finite number")
        if np.any(self.lengths() <= 0) or np.any(self.gmd <= 0):
            raise GeometryError("path has a filament of zero length or zero cross-section")

    def __len__(self):
        return len(self.gmd)

    def lengths(self):
        return np.linalg.norm(self.ends - self.starts, axis=1)

    def length(self, layer=None):
        lengths = self.lengths()
        if layer is None:
            return float(lengths.sum())
        return float(sum(length for length, name in zip(lengths, self.layers) if name == layer))

    def placed(self, origin_um=(0.0, 0.0), rotation_deg=0, mirror=False):
        """The path under a KLayout-style placement: mirror at the x axis, rotate, then move."""
        if rotation_deg not in (0, 90, 180, 270):
            raise GeometryError(f"rotation must be 0, 90, 180 or 270 degrees, got {rotation_deg!r}")
        if not isinstance(mirror, bool):
            raise GeometryError(f"mirror must be true or false, got {mirror!r}")
        try:
            origin = np.asarray(origin_um, dtype=float)
        except (TypeError, ValueError):
            origin = np.array([])
        if origin.shape != (2,) or not np.all(np.isfinite(origin)):
            raise GeometryError(f"origin must be two finite numbers in um, got {origin_um!r}")
        angle = math.radians(rotation_deg)
        cos, sin = round(math.cos(angle)), round(math.sin(angle))
        flip = -1.0 if mirror else 1.0
        matrix = np.array([[cos, -sin * flip, 0.0], [sin, cos * flip, 0.0], [0.0, 0.0, 1.0]])
        shift = np.array([origin[0], origin[1], 0.0])
        return Path(self.starts @ matrix.T + shift, self.ends @ matrix.T + shift, self.gmd, self.layers)


# double integral of 1/r over two straight filaments, in um
def _self(length, gmd):
    return 2 * (length * np.arcsinh(length / gmd) - np.sqrt(length ** 2 + gmd ** 2) + gmd)


def _antiderivative(u, distance):
    """u asinh(u/r) - sqrt(u^2 + r^2); on one line (r = 0) the log terms that cancel are left out."""
    u = np.asarray(u, dtype=float)
    distance = np.asarray(distance, dtype=float)
    safe = np.where(distance > 0, distance, 1.0)
    size = np.abs(u)
    on_line = np.where(size > 0, size * np.log(np.where(size > 0, size, 1.0)) - size, 0.0)
    return np.where(distance > 0, u * np.arcsinh(u / safe) - np.sqrt(u * u + distance * distance), on_line)


def _parallel(starts1, lengths1, starts2, lengths2, directions):
    offset = starts2 - starts1
    along = np.einsum("ij,ij->i", offset, directions)
    distance = np.linalg.norm(offset - along[:, None] * directions, axis=1)
    distance = np.where(distance < TOUCH_UM, 0.0, distance)
    overlap = (distance == 0) & (along < lengths1 - TOUCH_UM) & (along + lengths2 > TOUCH_UM)
    if np.any(overlap):
        raise GeometryError("two distinct filaments overlap along one line")
    return (_antiderivative(along + lengths2, distance) - _antiderivative(along + lengths2 - lengths1, distance)
            - _antiderivative(along, distance) + _antiderivative(along - lengths1, distance))


def _touching(common, far1, far2):
    """Grover's filaments that meet at a point, both taken away from it."""
    first = np.linalg.norm(far1 - common, axis=1)
    second = np.linalg.norm(far2 - common, axis=1)
    apart = np.linalg.norm(far1 - far2, axis=1)
    return 2 * (first * np.arctanh(second / (first + apart)) + second * np.arctanh(first / (second + apart)))


def _quadrature(starts1, ends1, starts2, ends2, points):
    nodes, weights = np.polynomial.legendre.leggauss(points)
    nodes = (nodes + 1) / 2
    weights = weights / 2
    span1 = ends1 - starts1
    length1 = np.linalg.norm(span1, axis=1)
    length2 = np.linalg.norm(ends2 - starts2, axis=1)
    samples = starts1[:, None, :] + nodes[None, :, None] * span1[:, None, :]
    to_start = np.linalg.norm(samples - starts2[:, None, :], axis=2)
    to_end = np.linalg.norm(samples - ends2[:, None, :], axis=2)
    total = to_start + to_end
    inner = np.log((total + length2[:, None]) ** 2 / (total ** 2 - length2[:, None] ** 2))
    return length1 * (inner @ weights)


def pair_matrix(path1, path2, points=QUADRATURE_POINTS):
    """Partial mutual inductances in pH between every filament of path1 and every one of path2.

    Filaments that lie on each other are given the partial self inductance of the wider one.
    """
    lengths1, lengths2 = path1.lengths(), path2.lengths()
    directions1 = (path1.ends - path1.starts) / lengths1[:, None]
    directions2 = (path2.ends - path2.starts) / lengths2[:, None]
    dots = directions1 @ directions2.T
    integral = np.zeros(dots.shape)
    remaining = np.abs(dots) >= 1e-12

    def near(points1, points2):
        return np.linalg.norm(points1[:, None, :] - points2[None, :, :], axis=2) < TOUCH_UM

    same = near(path1.starts, path2.starts) & near(path1.ends, path2.ends)
    flipped = near(path1.starts, path2.ends) & near(path1.ends, path2.starts)
    coincident = remaining & (same | flipped)
    first, second = np.nonzero(coincident)
    integral[first, second] = _self(lengths1[first], np.maximum(path1.gmd[first], path2.gmd[second]))
    remaining &= ~coincident

    # filaments that share an end
    for points1, far1, points2, far2 in ((path1.starts, path1.ends, path2.starts, path2.ends),
                                         (path1.starts, path1.ends, path2.ends, path2.starts),
                                         (path1.ends, path1.starts, path2.starts, path2.ends),
                                         (path1.ends, path1.starts, path2.ends, path2.starts)):
        touching = remaining & near(points1, points2)
        first, second = np.nonzero(touching)
        if len(first):
            integral[first, second] = _touching(points1[first], far1[first], far2[second])
        remaining &= ~touching

    # parallel filaments
    parallel = remaining & (np.abs(np.abs(dots) - 1) < 1e-12)
    first, second = np.nonzero(parallel)
    if len(first):
        forward = dots[first, second] > 0
        begin = np.where(forward[:, None], path2.starts[second], path2.ends[second])
        integral[first, second] = _parallel(path1.starts[first], lengths1[first], begin, lengths2[second],
                                            directions1[first])
    remaining &= ~parallel

    # every other pair by quadrature over the first filament
    first, second = np.nonzero(remaining)
    if len(first):
        integral[first, second] = _quadrature(path1.starts[first], path1.ends[first],
                                              path2.starts[second], path2.ends[second], points)
    return MU0_4PI * dots * integral


def self_inductance(path, points=QUADRATURE_POINTS):
    """Inductance of a path in pH: partial self terms plus every mutual term."""
    matrix = pair_matrix(path, path, points)
    lengths = path.lengths()
    np.fill_diagonal(matrix, MU0_4PI * _self(lengths, path.gmd))
    return float(matrix.sum())


def mutual_inductance(path1, path2, points=QUADRATURE_POINTS):
    """Mutual inductance in pH between two paths, each taken in its own direction of current."""
    return float(pair_matrix(path1, path2, points).sum())


# paths of a drawn PCell
def _gmd(size, layer, vertical=False):
    if vertical:
        return GMD_RECTANGLE * 2 * size.w
    return GMD_RECTANGLE * (size.w + LAYERS[layer]["thickness_um"])


def _key(layer, x, y):
    return (layer, round(x, 6), round(y, 6))


def _graph(size):
    drawn, vias = spiral.pieces(size)
    edges = {}

    def link(node1, node2, points):
        edges.setdefault(node1, []).append((node2, points))
        edges.setdefault(node2, []).append((node1, points[::-1]))

    for layer, points in drawn:
        placed = [(x, y, layer_height(layer), layer) for x, y in points]
        link(_key(layer, *points[0]), _key(layer, *points[-1]), placed)
    for x, y in vias:
        link(_key("TopMetal1", x, y), _key("TopMetal2", x, y),
             [(x, y, layer_height("TopMetal1"), "TopVia2"), (x, y, layer_height("TopMetal2"), "TopVia2")])
    return edges


def _walk(edges, start, stop):
    stack = [(start, [])]
    seen = set()
    while stack:
        node, trail = stack.pop()
        if node == stop:
            return trail
        seen.add(node)
        for following, points in edges.get(node, []):
            if following not in seen:
                stack.append((following, trail + [points]))
    raise GeometryError(f"no drawn path from {start} to {stop}")


def _path(size, trail):
    starts, ends, gmd, layers = [], [], [], []
    for points in trail:
        for first, second in zip(points[:-1], points[1:]):
            if math.dist(first[:3], second[:3]) < TOUCH_UM:
                continue
            vertical = first[3] == "TopVia2"
            starts.append(first[:3])
            ends.append(second[:3])
            gmd.append(_gmd(size, first[3], vertical))
            layers.append(first[3])
    return Path(starts, ends, gmd, layers)


def paths(size, leads=True):
    """Current paths of a PCell: la-lb, and for inductor3 also la-lc and lc-lb.

    Without leads, the paths start and end where the leads meet the inner turn and the outer bar.
    """
    edges = _graph(size)
    places = spiral.terminals(size)
    node = {name: _key(*place) for name, place in places.items()}
    if not leads:
        top = size.turn_bottom(0) + size.w / 2
        node["la"] = _key("TopMetal2", -size.lead_x, top)
        node["lb"] = _key("TopMetal2", size.lead_x, top)
        node["lc"] = node.get("mid")
    result = {"la-lb": _path(size, _walk(edges, node["la"], node["lb"]))}
    if size.pcell == "inductor3":
        result["la-lc"] = _path(size, _walk(edges, node["la"], node["lc"]))
        result["lc-lb"] = _path(size, _walk(edges, node["lc"], node["lb"]))
    return result


def coil(size, points=QUADRATURE_POINTS):
    """Neumann inductances of one PCell in pH, and k between the halves of an inductor3."""
    found = paths(size)
    result = {"l_ph": self_inductance(found["la-lb"], points),
              "length_um": {layer: found["la-lb"].length(layer) for layer in ("TopMetal2", "TopMetal1")}}
    if size.pcell == "inductor3":
        first = self_inductance(found["la-lc"], points)
        second = self_inductance(found["lc-lb"], points)
        mutual = mutual_inductance(found["la-lc"], found["lc-lb"], points)
        result.update(l_half_ph=(first + second) / 2, l_halves_ph=(first, second),
                      mutual_ph=mutual, k=mutual / math.sqrt(first * second))
    return result


# windings placed in a cell
WINDING_KEYS = ("name", "pcell", "w_um", "s_um", "d_um", "nr_r", "origin_um", "rotation_deg", "mirror")


def winding_size(winding):
    if not isinstance(winding, dict):
        raise GeometryError(f"a winding must be a mapping, got {winding!r}")
    missing = [key for key in WINDING_KEYS if key not in winding]
    if missing:
        raise GeometryError(f"winding {winding.get('name', '?')!r} has no {', '.join(missing)}")
    return Size(winding["pcell"], winding["w_um"], winding["s_um"], winding["d_um"], winding["nr_r"])


def winding_paths(winding):
    size = winding_size(winding)
    return {name: path.placed(winding["origin_um"], winding["rotation_deg"], winding["mirror"])
            for name, path in paths(size).items()}


def coupling(windings, points=QUADRATURE_POINTS):
    """Self and mutual inductances in pH of two placed windings, and their coupling factor."""
    if not isinstance(windings, (list, tuple)) or len(windings) != 2:
        raise GeometryError("coupling needs exactly two windings")
    placed = [winding_paths(winding) for winding in windings]
    first, second = (found["la-lb"] for found in placed)
    l_first = self_inductance(first, points)
    l_second = self_inductance(second, points)
    mutual = mutual_inductance(first, second, points)
    return {"l_ph": (l_first, l_second), "mutual_ph": mutual, "k": mutual / math.sqrt(l_first * l_second),
            "paths": placed}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Neumann inductance of a kit inductor PCell")
    parser.add_argument("pcell", choices=spiral.PCELLS)
    parser.add_argument("--w", type=float, default=2.0, help="width in um")
    parser.add_argument("--s", type=float, default=2.1, help="space in um")
    parser.add_argument("--d", type=float, help="inner diameter in um (default: the PCell's minimum)")
    parser.add_argument("--nr-r", type=int, default=None, help="turns")
    options = parser.parse_args(arguments)
    turns = options.nr_r if options.nr_r is not None else (1 if options.pcell == "inductor2" else 2)
    try:
        diameter = options.d
        if diameter is None:
            diameter = spiral.minimum_diameter(spiral.grid_fix(options.w / 2) * 2,
                                               spiral.grid_fix(options.s), turns)
        result = coil(Size(options.pcell, options.w, options.s, diameter, turns))
    except GeometryError as error:
        parser.exit(1, f"{error}\n")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
