# Lumped model of the kit's inductor PCells
import argparse
import json
import math
import numbers
import os

import numpy as np

from . import spiral
from .spiral import GeometryError, Size

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODEL_FILE = os.path.join(ROOT, "models", "inductors.spice")
FIT_FILE = os.path.join(ROOT, "models", "inductor_fit.json")
ITF_FILE = os.path.join("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
COMMAND = "python3 -m ametripler.model.inductor"

# metal stack from the kit's typical ITF, bottom up from the substrate plane, in um
DIELECTRICS = [
    ("fox", 0.4, 3.95), ("nitride", 0.04, 6.5), ("dummyOx", 0.64, 4.1), ("ox1", 0.92, 4.1),
    ("ox2", 1.03, 4.1), ("ox3", 1.03, 4.1), ("ox4", 1.03, 4.1), ("ox5", 1.34, 4.1),
    ("oxTopMetal1", 4.8, 4.1),
]
METALS = {
    "TopMetal1": {"on": "ox5", "thickness_um": 2.0, "sheet_ohm": 0.018},
    "TopMetal2": {"on": "oxTopMetal1", "thickness_um": 3.0, "sheet_ohm": 0.011},
}
TOPVIA2_OHM = 1.1

# Mohan's current-sheet coefficients for octagons
MOHAN = (1.07, 2.29, 0.0, 0.19)

# Sakurai and Tamaru's line over a plane: C/eps = 1.15 W/H + 2.80 (T/H)^0.222
SAKURAI = (1.15, 2.80, 0.222)

# assumed aluminium temperature coefficient of resistivity, per K about 27 C
TCR = 3.8e-3
TNOM = 27.0

# The ladder's internal inductance is taken out of the series inductance at this frequency.
REFERENCE_HZ = 24e9

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
GMD_RECTANGLE = 0.2235
TAN_EIGHTH = spiral.TAN_EIGHTH
ROOT2 = math.sqrt(2)

# skin ladder fit range in (a / delta)^2, which covers 3.6 to 101 GHz for w from 2 um up
LADDER_RANGE = (0.3, 120.0)
LADDER_SECTIONS = 3

# coupling fit grid
FIT_TURNS = (2, 4, 6)
FIT_WIDTHS = (2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
FIT_SPACES = (2.1, 3.0)
FIT_DIAMETERS = (1.0, 1.3, 2.0)
FIT_LARGE_DIAMETERS = (150.0, 250.0)


# agreement asked of the model
NEUMANN_TOLERANCE = 0.10
ESTIMATE_TOLERANCE = 0.15
COUPLING_TOLERANCE = 0.03


class ModelError(RuntimeError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def relative_error(value, reference):
    return _positive("value", value) / _positive("reference", reference) - 1


def agrees(value, reference, tolerance):
    """True if value lies within the relative tolerance of reference, on either side."""
    return abs(relative_error(value, reference)) <= _positive("tolerance", tolerance)


def coupling_agrees(value, reference, tolerance=COUPLING_TOLERANCE):
    for name, number in (("k", value), ("reference k", reference)):
        if isinstance(number, bool) or not isinstance(number, numbers.Real) or not -1 < number < 1:
            raise ModelError(f"{name} must lie between -1 and 1, got {number!r}")
    return abs(value - reference) <= _positive("tolerance", tolerance)


# stack
def _below(layer):
    top = METALS[layer]["on"]
    names = [name for name, _, _ in DIELECTRICS]
    return DIELECTRICS[:names.index(top) + 1]


def height_um(layer):
    return sum(thickness for _, thickness, _ in _below(layer))


def oxide_um(layer):
    """Sum of thickness over permittivity from the substrate plane to the metal's bottom."""
    return sum(thickness / permittivity for _, thickness, permittivity in _below(layer))


def read_itf(path):
    """Dielectrics (bottom up, above the Trench), metals and TopVia2 of an ITF file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the ITF stack: {error}") from error
    dielectrics, conductors, vias = [], {}, {}
    for line in lines:
        words = line.replace("{", " ").replace("}", " ").split()
        if len(words) < 2 or words[0] not in ("DIELECTRIC", "CONDUCTOR", "VIA"):
            continue
        fields = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        try:
            if words[0] == "DIELECTRIC":
                dielectrics.append((words[1], float(fields["THICKNESS"]), float(fields["ER"])))
            elif words[0] == "CONDUCTOR":
                conductors[words[1]] = {"thickness_um": float(fields["THICKNESS"]),
                                        "sheet_ohm": float(fields["RPSQ"]), "at": len(dielectrics)}
            else:
                vias[words[1]] = float(fields["RPV"])
        except (KeyError, ValueError) as error:
            raise ModelError(f"ITF line not understood: {line.strip()!r}") from error
    dielectrics.reverse()
    if not dielectrics or dielectrics[0][0] != "Trench":
        raise ModelError("ITF stack does not end in the Trench layer")
    count = len(dielectrics)
    metals = {}
    for name, conductor in conductors.items():
        metals[name] = {"thickness_um": conductor["thickness_um"], "sheet_ohm": conductor["sheet_ohm"],
                        "on": dielectrics[count - conductor["at"] - 1][0]}
    return {"dielectrics": dielectrics[1:], "metals": metals, "vias": vias}


# fitted coefficients
def load_fit(path=FIT_FILE):
    try:
        with open(path) as handle:
            fit = json.load(handle)
        sections = [(float(resistance), float(corner)) for resistance, corner in fit["ladder"]["sections"]]
        coupling = [float(value) for value in fit["coupling"]["coefficients"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"cannot read the model fit {path}: {error}") from error
    if len(sections) != LADDER_SECTIONS or len(coupling) != 4:
        raise ModelError(f"model fit {path} has {len(sections)} ladder sections and "
                         f"{len(coupling)} coupling coefficients")
    return {"sections": sections, "coupling": coupling, "data": fit}


# model expressions, shared by ngspice and Python
FUNCTIONS = [
    ("ind_fil", ("u", "r"), "u*asinh(u/r)-sqrt(u*u+r*r)"),
    ("ind_self", ("l", "g"), "2*(l*asinh(l/g)-sqrt(l*l+g*g)+g)"),
    ("ind_par", ("a", "b", "r"), "ind_fil(b,r)-ind_fil(b-a,r)-ind_fil(0,r)+ind_fil(-a,r)"),
]


def _number(value):
    return repr(float(value))


def _grid(expression):
    return f"floor(({expression})*200+0.001)*0.005"


def _ladder_lines(prefix, basis, frequency, sections):
    lines = []
    internal = []
    for index, (resistance, corner) in enumerate(sections, 1):
        lines.append((f"r{prefix}{index}", f"{basis}*{_number(resistance)}"))
        lines.append((f"l{prefix}{index}",
                      f"r{prefix}{index}/({_number(2 * math.pi)}*{frequency}*{_number(corner)})"))
        internal.append(f"l{prefix}{index}/(1+pow({_number(REFERENCE_HZ)}/({frequency}*{_number(corner)}),2))")
    lines.append((f"lad{prefix}", "+".join(internal)))
    return lines


def expressions(pcell, fit):
    """Ordered (name, expression) pairs of one subcircuit, in SI units from w, s, d and nr_r."""
    type3 = pcell == "inductor3"
    t1 = METALS["TopMetal1"]["thickness_um"]
    t2 = METALS["TopMetal2"]["thickness_um"]
    h1, h2 = height_um("TopMetal1"), height_um("TopMetal2")
    sheet1, sheet2 = METALS["TopMetal1"]["sheet_ohm"], METALS["TopMetal2"]["sheet_ohm"]
    ratio = _number(spiral.OCTAGON_RATIO)
    tan8 = _number(TAN_EIGHTH)
    c1, c2, c3, c4 = (_number(value) for value in MOHAN)
    area = _number(SAKURAI[0])
    k0, k1, k2, k3 = (_number(value) for value in fit["coupling"])
    lift = (h2 + t2 / 2) - (h1 + t1 / 2)
    sections = fit["sections"]

    # drawn sizes in um, as the PCell rounds them
    lines = [
        ("wu", f"2*{_grid('w*1e6/2')}"),
        ("su", _grid("s*1e6")),
        ("nt", "nr_r"),
        ("xcr", _grid(f"wu/{_number(ROOT2)}+su/2")),
        ("vgap", _grid("su*0.4143")),
        ("xvia", "xcr+vgap+0.02"),
        ("dmin1", f"2*{_grid(f'(su+2*wu)*{ratio}/2+0.02')}"),
        ("dmin2", _grid(f"(xcr+vgap+0.02+wu)*2*{ratio}+0.01")),
        ("dmin3", _grid(f"((xcr+vgap)*2+2*su+4*wu)*{ratio}")),
        ("dmin", "ternary_fcn(nt<1.5,dmin1,ternary_fcn(nt<2.5,dmin2,dmin3))"),
        ("du", f"max(2*{_grid('d*1e6/2')},dmin)"),
    ]
    # A size the PCell cannot draw makes check 1/0, and the nan stops ngspice on that instance.
    even = "*(2*floor(nt/2)==nt)" if type3 else ""
    lines += [
        ("valid", f"(nt==floor(nt))*(nt>0.5){even}*(w*1e6>{_number(spiral.WIDTH_MIN)}-1e-6)"
                  f"*(s*1e6>{_number(spiral.SPACE_MIN)}-1e-6)*(d*1e6>dmin-1e-6)"),
        ("check", "1/valid"),
    ]

    # coil and leads
    if type3:
        xlead = "ternary_fcn(nt>2.5,xvia+1.5*wu+su,wu+su)"
    else:
        xlead = "ternary_fcn(nt>2.5,xvia+1.5*wu+su,(wu+su)/2)"
    lines += [
        ("sp", "su+0.01"),
        ("band", "nt*wu+(nt-1)*sp"),
        ("davg", "du+band"),
        ("rhot", f"(band+{_number(t2)})/davg"),
        ("lcoil", f"{_number(MU0)}*nt*nt*davg*1e-6*{c1}/2*(ln({c2}/rhot)+{c3}*rhot+{c4}*rhot*rhot)"),
        ("lead", "(nt-0.5)*wu+(nt-1)*su+31"),
        ("xlead", xlead),
        ("perim", f"8*{tan8}*nt*(du+wu+(nt-1)*(wu+sp))"),
        ("total", f"perim-2*xlead+2*lead+(nt-1)*2*{tan8}*(wu+su)"),
        ("cross1", f"2*xvia+wu+{tan8}*(wu+su)"),
        ("g1", f"{_number(GMD_RECTANGLE)}*(wu+{_number(t1)})"),
        ("g2", f"{_number(GMD_RECTANGLE)}*(wu+{_number(t2)})"),
    ]
    if type3:
        lines += [
            ("glead", "g1"),
            ("lclead", "31+wu/2"),
            ("p1", f"1e-13*(ind_self(lead,glead)+ind_self(lclead,g2)"
                   f"-2*ind_par(lead,lclead,sqrt(xlead*xlead+{_number(lift * lift)})))"),
            ("p2", "2e-13*(ind_self(lead,glead)-ind_par(lead,lead,2*xlead))"),
            ("kc", f"1-2/nt*({k0}+{k1}*ln(rhot)+{k2}*ln(rhot)*ln(rhot)+{k3}*ln((wu+su)/(wu+{_number(t2)})))"),
            ("lch", "lcoil/(2*(1+kc))"),
            ("lhalf", "lch+p1"),
            ("kk", "(kc*lch+p2/2-p1)/lhalf"),
            ("ltotal", "lcoil+p2"),
        ]
    else:
        lines += [
            ("glead", "ternary_fcn(nt<1.5,g2,g1)"),
            ("ltotal", "lcoil+2e-13*(ind_self(lead,glead)-ind_par(lead,lead,2*xlead))"),
        ]

    # resistance
    radius1 = f"wu*{_number(t1)}/(wu+{_number(t1)})"
    radius2 = f"wu*{_number(t2)}/(wu+{_number(t2)})"
    lines += [
        ("vx", "(wu+0.06)/1.96-0.5"),
        ("vn", "floor(vx+0.5)"),
        ("cuts", "pow(vn-(vx+0.5==vn)*(vn-2*floor(vn/2)),2)"),
        ("rvia", f"{_number(TOPVIA2_OHM)}/cuts"),
        ("ft1", f"{_number(sheet1 * t1 * 1e-6 / (math.pi * MU0))}/pow(({radius1})*1e-6,2)"),
        ("ft2", f"{_number(sheet2 * t2 * 1e-6 / (math.pi * MU0))}/pow(({radius2})*1e-6,2)"),
    ]
    if type3:
        branches = (("a", "lead+(nt/2-1)*cross1", "nt-1"), ("b", "lead+nt/2*cross1", "nt+1"))
    else:
        branches = (("", "ternary_fcn(nt<1.5,0,2*lead+(nt-1)*cross1)", "ternary_fcn(nt<1.5,0,2*nt)"),)
    for name, metal1, vias in branches:
        length = "total/2" if type3 else "total"
        lines += [
            (f"tm1{name}", metal1),
            (f"tm2{name}", f"{length}-tm1{name}"),
            (f"rdc{name}", f"{_number(sheet2)}*tm2{name}/wu+{_number(sheet1)}*tm1{name}/wu+({vias})*rvia"),
            (f"rb2{name}", f"{_number(sheet2)}*tm2{name}/wu"),
            (f"rb1{name}", f"max({_number(sheet1)}*tm1{name}/wu,1e-6)"),
        ]
        lines += _ladder_lines(f"s2{name}", f"rb2{name}", "ft2", sections)
        lines += _ladder_lines(f"s1{name}", f"rb1{name}", "ft1", sections)
    if type3:
        lines += [("rdcc", f"{_number(sheet2)}*lclead/wu")]
        lines += _ladder_lines("s2c", "rdcc", "ft2", sections)
        lines += [
            ("lsera", "lhalf-lads2a-lads1a-lads2c"),
            ("lserb", "lhalf-lads2b-lads1b-lads2c"),
            ("kser", "(kk*lhalf+lads2c)/sqrt(lsera*lserb)"),
        ]
    else:
        lines += [("lser", "ltotal-lads2-lads1")]

    # capacitance to the substrate
    eps1 = EPSILON0 * h1 / oxide_um("TopMetal1")
    eps2 = EPSILON0 * h2 / oxide_um("TopMetal2")
    fringe1 = _number(float(SAKURAI[1]) * (t1 / h1) ** SAKURAI[2])
    fringe2 = _number(float(SAKURAI[1]) * (t2 / h2) ** SAKURAI[2])
    lines += [
        ("cl1", f"{_number(eps1 * 1e-6)}*({area}*wu/{_number(h1)}+{fringe1})"),
        ("cl2", f"{_number(eps2 * 1e-6)}*({area}*wu/{_number(h2)}+{fringe2})"),
        ("cband", f"{_number(eps2 * 1e-6)}*({area}*band/{_number(h2)}+{fringe2})*perim/nt"),
    ]
    if type3:
        lines += [("cend", "cband/4+cl1*lead"), ("cctr", "cband/2+cl2*lclead")]
    else:
        lines += [("cend", "cband/2+ternary_fcn(nt<1.5,cl2,cl1)*lead")]
    return lines


def _ladder_elements(prefix, start, stop):
    elements = []
    nodes = [start] + [f"{prefix}_{index}" for index in range(1, LADDER_SECTIONS)] + [stop]
    for index in range(1, LADDER_SECTIONS + 1):
        elements.append(("R", f"r{prefix}{index}", nodes[index - 1], nodes[index], f"r{prefix}{index}"))
        elements.append(("L", f"l{prefix}{index}", nodes[index - 1], nodes[index], f"l{prefix}{index}"))
    return elements


def elements(pcell):
    """Circuit elements as (kind, name, node, node, value) and couplings as (name, inductor, inductor, value)."""
    if pcell == "inductor3":
        parts = [("L", "lhalf_a", "la", "a1", "lsera*check"), ("R", "rdc_a", "a1", "a2", "rdca")]
        parts += _ladder_elements("s2a", "a2", "a3") + _ladder_elements("s1a", "a3", "mid")
        parts += [("L", "lhalf_b", "mid", "b1", "lserb"), ("R", "rdc_b", "b1", "b2", "rdcb")]
        parts += _ladder_elements("s2b", "b2", "b3") + _ladder_elements("s1b", "b3", "lb")
        parts += [("R", "rdc_c", "mid", "c1", "rdcc")] + _ladder_elements("s2c", "c1", "lc")
        parts += [("C", "c_a", "la", "sub", "cend*csub"), ("C", "c_b", "lb", "sub", "cend*csub"),
                  ("C", "c_c", "lc", "sub", "cctr*csub")]
        return parts, [("khalves", "lhalf_a", "lhalf_b", "kser")]
    parts = [("L", "lcoil", "la", "n1", "lser*check"), ("R", "rdc", "n1", "n2", "rdc")]
    parts += _ladder_elements("s2", "n2", "n3") + _ladder_elements("s1", "n3", "lb")
    parts += [("C", "c_a", "la", "sub", "cend*csub"), ("C", "c_b", "lb", "sub", "cend*csub")]
    return parts, []


# Python evaluation of the same expressions
def _namespace():
    namespace = {"floor": math.floor, "sqrt": math.sqrt, "exp": math.exp, "ln": math.log,
                 "asinh": math.asinh, "pow": math.pow, "max": max, "min": min, "abs": abs,
                 "ternary_fcn": lambda condition, first, second: first if condition else second}
    for name, arguments, body in FUNCTIONS:
        namespace[name] = eval(f"lambda {', '.join(arguments)}: {body}", namespace)
    return namespace


def evaluate(pcell, w, s, d, nr_r, fit=None):
    """Every model value of one size, from w, s and d in um. Sizes the PCell cannot draw are refused."""
    Size(pcell, w, s, d, nr_r)
    fit = fit or load_fit()
    values = _namespace()
    values.update(w=w * 1e-6, s=s * 1e-6, d=d * 1e-6, nr_r=nr_r)
    names = []
    for name, expression in expressions(pcell, fit):
        try:
            values[name] = eval(expression, values)
        except (ArithmeticError, ValueError) as error:
            raise ModelError(f"{pcell} w={w} s={s} d={d} nr_r={nr_r}: {name} = {expression} fails: {error}")
        names.append(name)
    return {name: values[name] for name in ["w", "s", "d", "nr_r"] + names}


# SPICE text
def subcircuit(pcell, fit):
    ports = " ".join(spiral.TERMINALS[pcell])
    default = Size(pcell, 2.0, 2.1, 15.48 if pcell == "inductor2" else 25.84, 1 if pcell == "inductor2" else 2)
    lines = [f".subckt {pcell} {ports} w=2u s=2.1u d={default.d!r}u nr_r={default.turns} csub=1"]
    for name, expression in expressions(pcell, fit):
        lines.append(f".param {name}={{{expression}}}")
    lines.append(f".model ind_tcr r tc1={_number(TCR)} tnom={_number(TNOM)}")
    parts, couplings = elements(pcell)
    for kind, name, first, second, value in parts:
        if kind == "R":
            lines.append(f"{name} {first} {second} ind_tcr r={{{value}}}")
        else:
            lines.append(f"{name} {first} {second} {{{value}}}")
    for name, first, second, value in couplings:
        lines.append(f"{name} {first} {second} {{{value}}}")
    lines.append(f".ends {pcell}")
    return lines


def spice_text(fit=None):
    fit = fit or load_fit()
    lines = [
        "* Lumped models of the SG13G2 inductor2 and inductor3 PCells",
        f"* Generated by {COMMAND} from ametripler/model/inductor.py and models/inductor_fit.json.",
        "* Do not edit. Computed from the kit's ITF stack and drawing code, not measured.",
        "* Terminals follow the kit's LVS deck: inductor2 la lb sub, inductor3 la lc lb sub.",
        "* An instance with a size the PCell cannot draw stops ngspice with a nan value.",
        "* csub scales every capacitor to sub. Extracted netlists that carry the coil's own",
        "* capacitance set csub=0.",
    ]
    for name, arguments, body in FUNCTIONS:
        lines.append(f".func {name}({','.join(arguments)}) {{{body}}}")
    for pcell in spiral.PCELLS:
        lines.append("")
        lines += subcircuit(pcell, fit)
    return "\n".join(lines) + "\n"


# circuit solution
def element_values(pcell, w, s, d, nr_r, fit=None, csub=1.0):
    values = evaluate(pcell, w, s, d, nr_r, fit)
    parts, couplings = elements(pcell)
    namespace = _namespace()
    namespace.update(values, csub=csub)
    amounts = {name: eval(value, namespace) for _, name, _, _, value in parts}
    mutuals = {name: (first, second, eval(value, namespace)) for name, first, second, value in couplings}
    return parts, amounts, mutuals


def shunt_shares(pcell, w, s, d, nr_r, fit=None):
    """Part of the model's capacitance to sub at each terminal, summing to 1."""
    parts, amounts, _ = element_values(pcell, w, s, d, nr_r, fit)
    shunts = {}
    for kind, name, first, second, _ in parts:
        if kind == "C" and second == "sub":
            shunts[first] = shunts.get(first, 0.0) + amounts[name]
    total = sum(shunts.values())
    return {terminal: value / total for terminal, value in shunts.items()}


def solve(pcell, w, s, d, nr_r, frequency, temperature=TNOM, drive="la", grounded=("sub",),
          capacitors=True, fit=None):
    """Impedance seen at the drive terminal with the grounded terminals tied to ground."""
    parts, amounts, mutuals = element_values(pcell, w, s, d, nr_r, fit)
    if not capacitors:
        parts = [part for part in parts if part[0] != "C"]
    nodes = sorted({node for _, _, first, second, _ in parts for node in (first, second)} - set(grounded))
    if drive not in nodes:
        raise ModelError(f"{pcell} has no free terminal {drive!r}")
    index = {node: position for position, node in enumerate(nodes)}
    inductors = [name for kind, name, _, _, _ in parts if kind == "L"]
    branch = {name: len(nodes) + position for position, name in enumerate(inductors)}
    matrix = np.zeros((len(nodes) + len(inductors),) * 2, dtype=complex)
    omega = 2 * math.pi * frequency
    scale = 1 + TCR * (temperature - TNOM)

    # stamp resistors, capacitors and inductor branches
    for kind, name, first, second, _ in parts:
        ends = [(node, sign) for node, sign in ((first, 1), (second, -1)) if node in index]
        if kind == "L":
            for node, sign in ends:
                matrix[index[node], branch[name]] += sign
                matrix[branch[name], index[node]] += sign
            matrix[branch[name], branch[name]] -= 1j * omega * amounts[name]
            continue
        admittance = 1 / (amounts[name] * scale) if kind == "R" else 1j * omega * amounts[name]
        for node, sign in ends:
            for other, other_sign in ends:
                matrix[index[node], index[other]] += sign * other_sign * admittance

    # stamp couplings
    for name, (first, second, factor) in mutuals.items():
        mutual = factor * math.sqrt(amounts[first] * amounts[second])
        matrix[branch[first], branch[second]] -= 1j * omega * mutual
        matrix[branch[second], branch[first]] -= 1j * omega * mutual

    current = np.zeros(len(matrix), dtype=complex)
    current[index[drive]] = 1.0
    return complex(np.linalg.solve(matrix, current)[index[drive]])


def figures(pcell, w, s, d, nr_r, frequency=REFERENCE_HZ, fit=None):
    """L, R at 27 and 125 C, C and k of one size; R and L from la to lb without the capacitors."""
    values = evaluate(pcell, w, s, d, nr_r, fit)
    grounded = ("sub", "lb")
    omega = 2 * math.pi * frequency
    result = {"l_ph": values["ltotal"] * 1e12}
    for temperature in (TNOM, 125.0):
        series = solve(pcell, w, s, d, nr_r, frequency, temperature, "la", grounded, False, fit)
        result[f"r_{temperature:g}c_ohm"] = series.real
        result[f"rdc_{temperature:g}c_ohm"] = solve(pcell, w, s, d, nr_r, 1e3, temperature, "la", grounded,
                                                    False, fit).real
        if temperature == TNOM:
            result["l_ref_ph"] = series.imag / omega * 1e12
    if pcell == "inductor3":
        result["c_ff"] = (2 * values["cend"] + values["cctr"]) * 1e15
        result["k"] = values["kk"]
        result["l_half_ph"] = values["lhalf"] * 1e12
    else:
        result["c_ff"] = 2 * values["cend"] * 1e15
    result["q"] = result["l_ref_ph"] * 1e-12 * omega / result[f"r_{TNOM:g}c_ohm"]
    return result


# skin effect
def _bessel(order, z):
    term = (z / 2) ** order / math.factorial(order)
    total = np.zeros_like(z)
    for index in range(120):
        total = total + term
        term = term * -(z / 2) ** 2 / ((index + 1) * (index + 1 + order))
    return total


def skin_ratio(nu):
    """Internal impedance over R_dc of a round wire of radius a, at nu = (a / delta)^2 (Bessel, exact)."""
    nu = np.asarray(nu, dtype=float)
    if np.any(nu < 0) or np.any(nu > 400):
        raise ModelError("the skin ratio is computed for (a / delta)^2 from 0 to 400 only")
    z = (1 - 1j) * np.sqrt(np.maximum(nu, 1e-12))
    return z / 2 * _bessel(0, z) / _bessel(1, z)


def skin_resistance(sheet_ohm, thickness_um, width_um, length_um, frequency, temperature=TNOM):
    """Resistance of a w by t line as a round wire of radius w t / (w + t), whose skin layer has its perimeter."""
    resistivity = sheet_ohm * thickness_um * 1e-6 * (1 + TCR * (temperature - TNOM))
    radius = width_um * thickness_um / (width_um + thickness_um) * 1e-6
    depth = math.sqrt(resistivity / (math.pi * MU0 * frequency))
    direct = resistivity * length_um / (width_um * thickness_um) * 1e6
    return direct * float(skin_ratio((radius / depth) ** 2).real)


def ladder_ratio(nu, sections):
    nu = np.asarray(nu, dtype=float)
    total = np.ones_like(nu, dtype=complex)
    for resistance, corner in sections:
        total += resistance * 1j * nu / corner / (1 + 1j * nu / corner)
    return total


def fit_ladder(points=400):
    nu = np.logspace(math.log10(LADDER_RANGE[0]), math.log10(LADDER_RANGE[1]), points)
    target = skin_ratio(nu).real
    best = None
    for low in np.linspace(-0.5, 1.5, 41):
        for high in np.linspace(1.0, 3.5, 51):
            corners = np.logspace(low, high, LADDER_SECTIONS)
            squared = (nu[:, None] / corners[None, :]) ** 2
            basis = squared / (1 + squared) / target[:, None]
            resistances, *_ = np.linalg.lstsq(basis, (target - 1) / target, rcond=None)
            if np.any(resistances <= 0):
                continue
            error = float(np.max(np.abs(ladder_ratio(nu, zip(resistances, corners)).real / target - 1)))
            if best is None or error < best[0]:
                best = (error, corners, resistances)
    if best is None:
        raise ModelError("no ladder with positive resistances fits the skin effect")
    error, corners, resistances = best
    return {"sections": [[round(float(r), 6), round(float(c), 6)] for r, c in zip(resistances, corners)],
            "range_a_over_delta_squared": list(LADDER_RANGE), "max_error": round(error, 5)}


# coupling between the halves of an inductor3
def coupling_features(turns, w, s, d):
    size = Size("inductor3", w, s, d, turns)
    band = turns * size.w + (turns - 1) * (size.s + 0.01)
    fill = (band + METALS["TopMetal2"]["thickness_um"]) / (size.d + band)
    x = math.log(fill)
    return [1.0, x, x * x, math.log((size.w + size.s) / (size.w + METALS["TopMetal2"]["thickness_um"]))]


def coil_coupling(turns, w, s, d):
    """k between the halves of an inductor3 coil with its leads left out, by the Neumann sum."""
    from . import neumann

    found = neumann.paths(Size("inductor3", w, s, d, turns), leads=False)
    first = neumann.self_inductance(found["la-lc"])
    second = neumann.self_inductance(found["lc-lb"])
    return neumann.mutual_inductance(found["la-lc"], found["lc-lb"]) / math.sqrt(first * second)


def coupling_grid():
    grid = []
    for turns in FIT_TURNS:
        for w in FIT_WIDTHS:
            for s in FIT_SPACES:
                smallest = spiral.minimum_diameter(spiral.grid_fix(w / 2) * 2, spiral.grid_fix(s), turns)
                diameters = {round(smallest * factor, 2) if factor > 1 else smallest for factor in FIT_DIAMETERS}
                diameters |= {value for value in FIT_LARGE_DIAMETERS if value > smallest}
                grid += [(turns, w, s, diameter) for diameter in sorted(diameters)]
    return grid


def fit_coupling(rows):
    """Coefficients of 1 - k_coil = 2/nr_r (a0 + a1 x + a2 x^2 + a3 ln((w+s)/(w+t))), x = ln(fill)."""
    basis = np.array([coupling_features(turns, w, s, d) for turns, w, s, d, _ in rows])
    scale = np.array([2 / turns for turns, _, _, _, _ in rows])
    target = np.array([(1 - k) / (2 / turns) for turns, _, _, _, k in rows])
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    error = (basis @ coefficients - target) * scale
    return [round(float(value), 6) for value in coefficients], round(float(np.max(np.abs(error))), 5)


def write_fit(path=FIT_FILE):
    print("fit: skin ladder")
    ladder = fit_ladder()
    print(f"fit: {ladder['max_error'] * 100:.2f} % largest error of R over (a/delta)^2 {LADDER_RANGE}")
    rows = []
    grid = coupling_grid()
    for number, (turns, w, s, d) in enumerate(grid, 1):
        rows.append([turns, w, s, d, round(coil_coupling(turns, w, s, d), 6)])
        if number % 20 == 0 or number == len(grid):
            print(f"fit: Neumann coupling {number} of {len(grid)} coils")
    coefficients, error = fit_coupling(rows)
    print(f"fit: coupling coefficients {coefficients}, largest error of k {error}")
    fit = {
        "generated_by": f"{COMMAND} --fit (do not edit)",
        "ladder": ladder,
        "coupling": {"coefficients": coefficients, "max_error": error,
                     "rows": "nr_r, w_um, s_um, d_um, k of the coil without leads", "data": rows},
    }
    with open(path, "w") as handle:
        json.dump(fit, handle, indent=1)
        handle.write("\n")
    print(f"fit: wrote {os.path.relpath(path, ROOT)}")
    return fit


# command line
def print_table(path):
    from . import neumann

    try:
        with open(path) as handle:
            sizes = json.load(handle)["sizes"]
    except (OSError, ValueError, KeyError) as error:
        raise ModelError(f"cannot read the size table {path}: {error}") from error
    print(f"{'size':<20} {'L pH':>8} {'Neumann':>8} {'error':>7} {'Rdc 27C':>8} {'R 27C':>7} {'R 125C':>7} "
          f"{'C fF':>6} {'k':>6} {'Neumann':>8}")
    for entry in sizes:
        arguments = (entry["pcell"], entry["w_um"], entry["s_um"], entry["d_um"], entry["nr_r"])
        model = figures(*arguments)
        summed = neumann.coil(Size(*arguments))
        coupling = f"{model['k']:6.3f} {summed['k']:8.3f}" if "k" in model else f"{'':6} {'':8}"
        print(f"{entry['name']:<20} {model['l_ph']:8.1f} {summed['l_ph']:8.1f} "
              f"{relative_error(model['l_ph'], summed['l_ph']):+7.1%} {model['rdc_27c_ohm']:8.2f} "
              f"{model['r_27c_ohm']:7.2f} {model['r_125c_ohm']:7.2f} {model['c_ff']:6.1f} {coupling}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the lumped inductor models")
    parser.add_argument("--out", default=MODEL_FILE, help="model file to write")
    parser.add_argument("--check", action="store_true", help="fail if the model file is not current")
    parser.add_argument("--fit", action="store_true", help="run the ladder and coupling fits first")
    parser.add_argument("--table", help="print model and Neumann figures at 24 GHz for the sizes in this JSON file")
    options = parser.parse_args(arguments)
    try:
        if options.fit:
            write_fit()
        text = spice_text()
        if options.table:
            print_table(options.table)
            return
    except (ModelError, GeometryError) as error:
        parser.exit(1, f"{error}\n")
    if options.check:
        try:
            with open(options.out) as handle:
                current = handle.read()
        except OSError as error:
            parser.exit(1, f"model check: {error}\n")
        if current != text:
            parser.exit(1, f"model check: {os.path.relpath(options.out, ROOT)} is stale; run {COMMAND}\n")
        print(f"model check: {os.path.relpath(options.out, ROOT)} is current")
        return
    os.makedirs(os.path.dirname(options.out), exist_ok=True)
    with open(options.out, "w") as handle:
        handle.write(text)
    print(f"model: wrote {os.path.relpath(options.out, ROOT)}")


if __name__ == "__main__":
    main()
