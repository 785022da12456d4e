# Coupled two-winding model for studies
import math
import re
from dataclasses import dataclass

import numpy as np

from . import inductor, neumann, spiral
from .inductor import EPSILON0, FUNCTIONS, METALS, ModelError, TCR, TNOM
from .spiral import GeometryError

# TopMetal2's own oxide in the kit's typical ITF, which continues the stack of inductor.DIELECTRICS
COVER = [("oxTopMetal2", 1.5, 4.1), ("oxTopMetal2", 1.5, 4.1)]

# A square conductor of side a has the equivalent radius 0.59 a; the lines take it on the mean side.
EQUIVALENT_RADIUS = 0.295

# image terms are summed until the next one is below this fraction
SERIES_TOLERANCE = 1e-12

PARALLEL = 1e-9
OVERLAP_UM = 1e-6

# Only TopMetal2 lies under air, as the line formula assumes, so TopMetal1 pieces are left out.
LAYER = "TopMetal2"
BRANCHES = {"inductor2": (("la", "lb", "la-lb"),),
            "inductor3": (("la", "lc", "la-lc"), ("lc", "lb", "lc-lb"))}

# names that the model expressions may use besides their own
BUILTINS = {"floor", "sqrt", "exp", "ln", "asinh", "pow", "max", "min", "abs", "ternary_fcn"}
NAME = re.compile(r"\b([a-z_][a-z0-9_]*)\b")


@dataclass(frozen=True)
class Coupled:
    text: str
    ports: tuple
    k: float
    capacitance: dict


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    layer: str
    width: float
    fractions: tuple
    terminals: tuple

    def direction(self):
        span = np.subtract(self.end, self.start)
        return span / np.linalg.norm(span)

    def length(self):
        return float(np.linalg.norm(np.subtract(self.end, self.start)))


# line over the stack
def slab():
    """Height in um and mean relative permittivity of the dielectric from the substrate plane to TopMetal2's top."""
    height = inductor.height_um("TopMetal2") + METALS["TopMetal2"]["thickness_um"]
    return height, height / (inductor.oxide_um("TopMetal2") + sum(t / er for _, t, er in COVER))


def potential_coefficient(distance_um, height_um, permittivity):
    """Potential in m/F at distance_um from a line charge on top of a grounded slab, with air above.

    The slab's images form the series of (1 + K) (-K)^(n-1) at depths 2 n h with K = (er - 1)/(er + 1),
    about a medium of the mean permittivity eps0 (er + 1)/2.
    """
    distance = np.asarray(distance_um, dtype=float)
    if np.any(~np.isfinite(distance)) or np.any(distance <= 0):
        raise ModelError(f"distance must be positive, got {distance_um!r}")
    if not (height_um > 0 and permittivity >= 1):
        raise ModelError(f"slab of {height_um} um and er {permittivity} is not a dielectric on a plane")
    ratio = (permittivity - 1) / (permittivity + 1)
    terms = 1 if ratio == 0 else max(1, math.ceil(math.log(SERIES_TOLERANCE) / math.log(ratio)))
    depth = 2 * height_um * np.arange(1, terms + 1)
    weights = (1 + ratio) * (-ratio) ** np.arange(terms)
    images = np.log(np.hypot(distance[..., None], depth)) @ weights
    return (images - np.log(distance)) / (math.pi * EPSILON0 * (permittivity + 1))


def line_capacitance(first_width, second_width, distance, height=None, permittivity=None,
                     thickness=None):
    """Capacitance in F/m between two parallel lines of the given widths, centre to centre distance in um."""
    stack_height, stack_permittivity = slab()
    height = stack_height if height is None else height
    permittivity = stack_permittivity if permittivity is None else permittivity
    thickness = METALS["TopMetal2"]["thickness_um"] if thickness is None else thickness
    radii = [EQUIVALENT_RADIUS * (width + thickness) for width in (first_width, second_width)]
    if distance - (first_width + second_width) / 2 <= 0:
        raise GeometryError(f"lines {first_width} and {second_width} um wide {distance} um apart touch")
    first, second, mutual = potential_coefficient([*radii, distance], height, permittivity)
    return float(mutual / (first * second - mutual * mutual))


# facing segments
def segments(winding):
    """TopMetal2 lines of a placed winding, each with its place along its branch and the branch's terminals."""
    size = neumann.winding_size(winding)
    placed = neumann.winding_paths(winding)
    found, seen = [], set()
    for first, second, key in BRANCHES[size.pcell]:
        path = placed[key]
        lengths = path.lengths()
        along = np.concatenate([[0.0], np.cumsum(lengths)]) / lengths.sum()
        for index, layer in enumerate(path.layers):
            if layer != LAYER:
                continue
            start = tuple(round(float(value), 6) for value in path.starts[index][:2])
            end = tuple(round(float(value), 6) for value in path.ends[index][:2])

            # the centre-tap lead lies on both halves of an inductor3
            if (start, end) in seen or (end, start) in seen:
                continue
            seen.add((start, end))
            found.append(Segment(start, end, layer, size.w, (along[index], along[index + 1]), (first, second)))
    return found


def _cross(first, second):
    return first[0] * second[1] - first[1] * second[0]


def _crosses(point, other, segment):
    """True if the open line from point to other crosses the segment."""
    start, end = np.asarray(segment.start), np.asarray(segment.end)
    span, reach = np.subtract(other, point), end - start
    denominator = _cross(span, reach)
    if abs(denominator) < PARALLEL:
        return False
    offset = start - point
    along = _cross(offset, reach) / denominator
    across = _cross(offset, span) / denominator
    return 1e-9 < along < 1 - 1e-9 and -1e-9 <= across <= 1 + 1e-9


def _meet(first, second):
    """True if two segments that are not parallel cross or touch."""
    start, span = np.asarray(first.start), np.subtract(first.end, first.start)
    reach = np.subtract(second.end, second.start)
    denominator = _cross(span, reach)
    if abs(denominator) < PARALLEL:
        return False
    offset = np.subtract(second.start, start)
    along, across = _cross(offset, reach) / denominator, _cross(offset, span) / denominator
    return -1e-9 <= along <= 1 + 1e-9 and -1e-9 <= across <= 1 + 1e-9


def facing(first, second, obstacles=()):
    """Overlap of two coplanar parallel segments as (t0, t1, distance), or None if they do not face.

    t0 and t1 run along the first segment in um. The pair does not face if another segment crosses
    the line between the middles of the overlap. Segments that cross or overlap are refused.
    """
    if first.layer != second.layer:
        return None
    direction = first.direction()
    if abs(_cross(direction, second.direction())) > PARALLEL:
        if _meet(first, second):
            raise GeometryError(f"the windings cross on {first.layer} near {first.start} and {second.start}")
        return None
    origin = np.asarray(first.start)
    ends = sorted(float(np.dot(np.subtract(point, origin), direction)) for point in (second.start, second.end))
    low, high = max(0.0, ends[0]), min(first.length(), ends[1])
    if high - low <= OVERLAP_UM:
        return None
    offset = _cross(direction, np.subtract(second.start, origin))
    distance = abs(offset)
    if distance - (first.width + second.width) / 2 <= 0:
        raise GeometryError(f"the windings touch on {first.layer} near {first.start} and {second.start}")
    middle = origin + direction * (low + high) / 2
    across = middle + np.array([-direction[1], direction[0]]) * offset
    if any(_crosses(middle, across, other) for other in obstacles
           if other is not first and other is not second and other.layer == first.layer):
        return None
    return low, high, distance


def _place(segment, point):
    """Fraction along the segment's branch at a point of the segment."""
    share = float(np.dot(np.subtract(point, segment.start), segment.direction())) / segment.length()
    return segment.fractions[0] + (segment.fractions[1] - segment.fractions[0]) * min(1.0, max(0.0, share))


def terminal_capacitance(first_lines, second_lines, height=None, permittivity=None):
    """Capacitance in F between the terminals of two sets of lines, from the pairs that face.

    Returns {(first terminal, second terminal): farad}. A point at fraction u of its branch
    weighs 1 - u on the branch's first terminal and u on its second.
    """
    obstacles = list(first_lines) + list(second_lines)
    result = {}
    for first in first_lines:
        for second in second_lines:
            found = facing(first, second, obstacles)
            if found is None:
                continue
            low, high, distance = found
            per_metre = line_capacitance(first.width, second.width, distance, height, permittivity)

            # Simpson's rule is exact for the product of two linear weights
            origin, direction = np.asarray(first.start), first.direction()
            weights = {}
            for share, factor in ((0.0, 1), (0.5, 4), (1.0, 1)):
                point = origin + direction * (low + (high - low) * share)
                foot = second.start + second.direction() * np.dot(point - second.start, second.direction())
                u, v = _place(first, point), _place(second, foot)
                for name_a, weight_a in zip(first.terminals, (1 - u, u)):
                    for name_b, weight_b in zip(second.terminals, (1 - v, v)):
                        weights[name_a, name_b] = weights.get((name_a, name_b), 0.0) + factor * weight_a * weight_b
            for pair, weight in weights.items():
                result[pair] = result.get(pair, 0.0) + per_metre * (high - low) * 1e-6 * weight / 6
    return result


def _ordered(windings):
    if not isinstance(windings, (list, tuple)):
        raise GeometryError(f"windings must be a list of one primary and one secondary, got {windings!r}")
    roles = sorted(str(winding.get("name")) if isinstance(winding, dict) else repr(winding) for winding in windings)
    if roles != ["primary", "secondary"]:
        raise GeometryError(f"windings must be one primary and one secondary, got {roles}")
    return sorted(windings, key=lambda winding: winding["name"])


def winding_capacitance(windings):
    """Capacitance in F from each primary terminal to each secondary terminal of two placed windings."""
    ordered = _ordered(windings)
    found = terminal_capacitance(*(segments(winding) for winding in ordered))
    names = [[name for name in spiral.TERMINALS[neumann.winding_size(winding).pcell] if name != "sub"]
             for winding in ordered]
    return {(first, second): float(found.get((first, second), 0.0)) for first in names[0] for second in names[1]}


# subcircuit
def _prefixed(expression, names, prefix):
    return NAME.sub(lambda match: prefix + match.group(1) if match.group(1) in names else match.group(1), expression)


def device_parameters(pcell, fit):
    """Parameters and defaults of the per-device subcircuit, from its .subckt line."""
    words = inductor.subcircuit(pcell, fit)[0].split()
    return dict(word.split("=", 1) for word in words if "=" in word)


def _own_names(pcell, parameters, listed, values):
    """Names of one winding's parameters and expressions, refused if an expression uses another name."""
    functions = BUILTINS | {name for name, _, _ in FUNCTIONS}
    names = set(parameters)
    for name, expression in listed:
        unknown = set(NAME.findall(expression)) - names - functions
        if unknown:
            raise ModelError(f"{pcell} expression {name} uses {', '.join(sorted(unknown))}, "
                             "which the coupled model does not define")
        names.add(name)
    for value in values:
        unknown = set(NAME.findall(value)) - names - functions
        if unknown:
            raise ModelError(f"{pcell} element value {value} uses {', '.join(sorted(unknown))}")
    return names


def _length(value):
    return f"{value!r}e-6"


def coupled_model(windings, name="coupled_windings", fit=None):
    """ngspice subcircuit of two placed windings coupled by their mutual inductance and capacitance.

    Each winding keeps its own lumped model. The K lines between them take k from the Neumann sum
    between the branches (la-lb of an inductor2, la-lc and lc-lb of an inductor3), and capacitors
    join the terminals of the two with the capacitance of their facing lines. The ports are the
    primary's terminals, the secondary's and sub, and the parameter cwind scales the capacitors.
    """
    windings = _ordered(windings)
    fit = fit or inductor.load_fit()
    found = neumann.coupling(windings)
    capacitance = winding_capacitance(windings)
    ports, body, branches = [], [], []
    for winding, placed in zip(windings, found["paths"]):
        prefix = winding["name"][0] + "_"
        size = neumann.winding_size(winding)
        listed = inductor.expressions(size.pcell, fit)
        parts, couplings = inductor.elements(size.pcell)
        parameters = device_parameters(size.pcell, fit)
        if not {"w", "s", "d", "nr_r"} <= set(parameters):
            raise ModelError(f"{size.pcell} subcircuit has parameters {sorted(parameters)}, without w, s, d and nr_r")
        parameters.update(w=_length(size.w), s=_length(size.s), d=_length(size.d), nr_r=str(size.turns))
        names = _own_names(size.pcell, parameters, listed,
                           [part[4] for part in parts] + [coupling[3] for coupling in couplings])
        ports += [prefix + terminal for terminal in spiral.TERMINALS[size.pcell] if terminal != "sub"]

        # this winding's own model, every name prefixed
        body.append(".param " + " ".join(f"{prefix}{key}={value}" for key, value in parameters.items()))
        for item, expression in listed:
            body.append(f".param {prefix}{item}={{{_prefixed(expression, names, prefix)}}}")
        for kind, element, first, second, value in parts:
            nodes = " ".join(node if node == "sub" else prefix + node for node in (first, second))
            model = " ind_tcr r=" if kind == "R" else " "
            body.append(f"{element[0]}{prefix}{element[1:]} {nodes}{model}{{{_prefixed(value, names, prefix)}}}")
        for element, first, second, value in couplings:
            body.append(f"k{prefix}{element[1:]} l{prefix}{first[1:]} l{prefix}{second[1:]} "
                        f"{{{_prefixed(value, names, prefix)}}}")
        if size.pcell == "inductor3":
            branches.append([(placed["la-lc"], f"l{prefix}half_a", f"{prefix}lhalf", f"{prefix}lsera"),
                             (placed["lc-lb"], f"l{prefix}half_b", f"{prefix}lhalf", f"{prefix}lserb")])
        else:
            branches.append([(placed["la-lb"], f"l{prefix}coil", f"{prefix}ltotal", f"{prefix}lser")])

    # couple every branch of one winding to every branch of the other
    for first_path, first_element, first_l, first_series in branches[0]:
        for second_path, second_element, second_l, second_series in branches[1]:
            mutual = neumann.mutual_inductance(first_path, second_path)
            k = mutual / math.sqrt(neumann.self_inductance(first_path) * neumann.self_inductance(second_path))
            body.append(f"k_{first_element[1:]}_{second_element[1:]} {first_element} {second_element} "
                        f"{{{round(k, 6)!r}*sqrt({first_l}*{second_l}/({first_series}*{second_series}))}}")

    # capacitance between the windings
    for (first, second), farad in capacitance.items():
        if farad > 0:
            body.append(f"c_w_{first}_{second} p_{first} s_{second} {{cwind*{farad:.6e}}}")

    total = sum(capacitance.values())
    lines = [f"* {name}: two windings coupled by a Neumann sum and by the capacitance of their facing lines",
             f"* Written by ametripler.model.coupled.coupled_model, k = {found['k']:.4f}, "
             f"{total * 1e15:.3f} fF between the windings. For studies only.",
             *(f".func {item}({','.join(arguments)}) {{{text}}}" for item, arguments, text in FUNCTIONS),
             f".subckt {name} {' '.join(ports)} sub cwind=1", *body,
             f".model ind_tcr r tc1={TCR!r} tnom={TNOM!r}", f".ends {name}"]
    return Coupled("\n".join(lines) + "\n", tuple(ports) + ("sub",), found["k"], capacitance)
