# Balun amplitude and phase error
import cmath
import json
import math
import os
import re
from dataclasses import dataclass, field

from .model import coupled, spiral
from .model.inductor import ModelError
from .model.spiral import GeometryError

# reference tripler paper, section II.B: (A_err in V/V, phi_err in degrees)
PAPER_ERRORS = {
    "input transformer": (0.052, 1.308),
    "inter-stage transformer": (0.025, 1.036),
    "output transformer": (0.107, 5.615),
}

# A port below this |S| is taken as unconnected rather than as a large error.
RESPONSE_FLOOR = 1e-3
FREQUENCY_TOLERANCE = 1e-9
OUTPUT = "balun.dat"
COLUMNS = ["frequency", "v(p1)", "v(p1)", "v(p2)", "v(p2)", "v(p3)", "v(p3)"]

# kit cmim densities (cornerCAP.lib cap_typ, capacitors_mod.lib cmim_core)
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_GRID_UM = 0.005


class BalunError(RuntimeError):
    pass


def balance(s21, s31):
    for name, value in (("S21", s21), ("S31", s31)):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise BalunError(f"{name} is {value}")
        if abs(value) < RESPONSE_FLOOR:
            raise BalunError(f"{name} is {abs(value):.3g}, below {RESPONSE_FLOOR:g}: the port has no response")
    ratio = s21 / s31
    amplitude = abs(ratio) - 1.0
    phase = (math.degrees(cmath.phase(ratio)) - 180.0) % 360.0
    if phase > 180.0:
        phase -= 360.0
    return amplitude, phase


def lattice_values(frequency, single_ohm, balanced_ohm):
    # Each arm is an L-section with |X| equal to the image impedance at f0, so the arms
    # turn by +90 and -90 degrees and together present single_ohm at the unbalanced port.
    image = math.sqrt(single_ohm * balanced_ohm)
    omega = 2 * math.pi * frequency
    return image / omega, 1.0 / (omega * image)


@dataclass(frozen=True)
class Ideal:
    kind: str
    value: float

    def card(self, name, node_a, node_b):
        return f"{self.kind}{name} {node_a} {node_b} {self.value:.9e}"

    def describe(self):
        if self.kind == "l":
            return f"ideal {self.value * 1e12:.1f} pH"
        return f"ideal {self.value * 1e15:.1f} fF"


@dataclass(frozen=True)
class Coil:
    w: float
    s: float
    d: float
    nr_r: int

    def card(self, name, node_a, node_b):
        return f"x{name} {node_a} {node_b} 0 {self.describe()}"

    def describe(self):
        return f"inductor2 w={self.w:g}u s={self.s:g}u d={self.d:.2f}u nr_r={self.nr_r}"


@dataclass(frozen=True)
class Mim:
    w: float
    l: float

    @classmethod
    def for_capacitance(cls, farad):
        # solve area and perimeter terms of a square plate, then snap to the grid
        area, perimeter = CMIM_AREA_F_PER_UM2, 4 * CMIM_PERIMETER_F_PER_UM
        side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * farad)) / (2 * area)
        side = round(side / CMIM_GRID_UM) * CMIM_GRID_UM
        return cls(side, side)

    def capacitance(self):
        return CMIM_AREA_F_PER_UM2 * self.w * self.l + 2 * CMIM_PERIMETER_F_PER_UM * (self.w + self.l)

    def card(self, name, node_a, node_b):
        return f"x{name} {node_a} {node_b} cap_cmim w={self.w:.3f}u l={self.l:.3f}u"

    def describe(self):
        return f"cap_cmim w={self.w:.3f}u l={self.l:.3f}u ({self.capacitance() * 1e15:.2f} fF)"


@dataclass(frozen=True)
class Lattice:
    series_inductor: object
    shunt_capacitor: object
    series_capacitor: object
    shunt_inductor: object
    cold_return: object = None

    def subcircuit(self, cell):
        lines = [
            f".subckt {cell} single plus minus",
            self.series_inductor.card("series_l", "single", "plus"),
            self.shunt_capacitor.card("shunt_c", "plus", "cold"),
            self.series_capacitor.card("series_c", "single", "minus"),
            self.shunt_inductor.card("shunt_l", "minus", "cold"),
        ]
        if self.cold_return is None:
            lines.append("vcold cold 0 0")
        else:
            lines.append(self.cold_return.card("return", "cold", "0"))
        lines.append(f".ends {cell}")
        return "\n".join(lines) + "\n"

    def elements(self):
        named = [("series L to port 2", self.series_inductor), ("shunt C at port 2", self.shunt_capacitor),
                 ("series C to port 3", self.series_capacitor), ("shunt L at port 3", self.shunt_inductor)]
        if self.cold_return is not None:
            named.append(("cold-end return", self.cold_return))
        return named


def subcircuit_name(text):
    # the last definition is the three-port, so a wrapper can follow the cells it uses
    found = list(re.finditer(r"^\s*\.subckt\s+(\S+)\s+(.*)$", text, re.IGNORECASE | re.MULTILINE))
    if not found:
        raise BalunError("the network text holds no .subckt line")
    found = found[-1]
    terminals = [word for word in found.group(2).split() if "=" not in word]
    if len(terminals) != 3:
        raise BalunError(f"subcircuit {found.group(1)} has {len(terminals)} terminals, a three-port needs 3")
    return found.group(1)


def three_port(text, cell, terminals, name=None):
    name = name or f"{cell}_ports"
    return text + f".subckt {name} p1 p2 p3\nxinner {terminals} {cell}\n.ends {name}\n"


@dataclass
class Network:
    name: str
    subcircuit: str
    frequencies: tuple
    port_ohms: tuple = (50.0, 50.0, 50.0)
    header: tuple = ()
    papers: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)
    notes: list = field(default_factory=list)


@dataclass(frozen=True)
class Point:
    frequency: float
    s11: complex
    s21: complex
    s31: complex
    amplitude: float
    phase: float


def deck(network):
    cell = subcircuit_name(network.subcircuit)
    z1, z2, z3 = network.port_ohms
    lines = [f"* Balun S21 and S31: {network.name}", *network.header, network.subcircuit.rstrip(),
             f"xdut p1 p2 p3 {cell}",
             "vsource drive 0 dc 0 ac 1",
             f"rport1 drive p1 {z1:g}",
             f"rport2 p2 0 {z2:g}",
             f"rport3 p3 0 {z3:g}",
             ".control",
             "set num_threads=1",
             "set wr_vecnames",
             "set wr_singlescale",
             "set appendwrite"]
    for frequency in network.frequencies:
        lines += [f"ac lin 1 {frequency:.9e} {frequency:.9e}", f"wrdata {OUTPUT} v(p1) v(p2) v(p3)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(text, folder, name="balun.sp"):
    from ametripler.ngspice import SimulationError, run

    try:
        run(text, folder, name, outputs=[OUTPUT])
    except SimulationError as error:
        raise BalunError(str(error)) from error


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError as error:
        raise BalunError(f"{path}:{line_number}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise BalunError(f"{path}:{line_number}: {text}")
    return value


def read_response(path, frequencies, columns=COLUMNS):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BalunError(f"cannot read {path}: {error.strerror}") from error

    # expect a header and one row per frequency, in order
    if len(lines) != 2 * len(frequencies):
        raise BalunError(f"{path}: expected {len(frequencies)} header and row pairs, found {len(lines)} lines")
    rows = []
    for index, frequency in enumerate(frequencies):
        header, row = lines[2 * index], lines[2 * index + 1]
        if header != columns:
            raise BalunError(f"{path}:{2 * index + 1}: unexpected header {' '.join(header)!r}")
        if len(row) != len(columns):
            raise BalunError(f"{path}:{2 * index + 2}: {len(row)} values, expected {len(columns)}")
        values = [number(text, path, 2 * index + 2) for text in row]
        if abs(values[0] - frequency) > FREQUENCY_TOLERANCE * frequency:
            raise BalunError(f"{path}:{2 * index + 2}: frequency {values[0]:g}, expected {frequency:g}")
        rows.append([values[0]] + [complex(values[i], values[i + 1]) for i in range(1, len(values), 2)])
    return rows


def s_parameters(v1, v2, v3, port_ohms, drive=1.0):
    # incident wave on port 1 only; ports 2 and 3 are matched, so b = V / sqrt(Z0)
    z1, z2, z3 = port_ohms
    s11 = 2 * v1 / drive - 1
    s21 = 2 * v2 / drive * math.sqrt(z1 / z2)
    s31 = 2 * v3 / drive * math.sqrt(z1 / z3)
    return s11, s21, s31


def simulate(network, folder):
    run_ngspice(deck(network), folder)
    points = []
    for frequency, v1, v2, v3 in read_response(os.path.join(folder, OUTPUT), network.frequencies):
        s11, s21, s31 = s_parameters(v1, v2, v3, network.port_ohms)
        try:
            amplitude, phase = balance(s21, s31)
        except BalunError as error:
            raise BalunError(f"{network.name} at {frequency / 1e9:g} GHz: {error}") from error
        points.append(Point(frequency, s11, s21, s31, amplitude, phase))
    return points


def element_impedances(elements, frequency, header, folder):
    # drive each element with 1 A from its first terminal to ground and read its voltage
    lines = ["* Element impedances", *header]
    for index, element in enumerate(elements):
        lines += [element.card(f"e{index}", f"n{index}", "0"), f"isource{index} 0 n{index} dc 0 ac 1"]
    names = [f"v(n{index})" for index in range(len(elements))]
    return measure(lines, names, frequency, folder)


def coil_admittances(coils, frequency, header, folder):
    # drive la with lb shorted, then lb with la shorted; the shorts carry the far-end current
    lines = ["* Coil admittances", *header]
    names = []
    for index, coil in enumerate(coils):
        lines += [coil.card(f"a{index}", f"a{index}", f"b{index}"), f"ia{index} 0 a{index} dc 0 ac 1",
                  f"vb{index} b{index} 0 dc 0",
                  coil.card(f"r{index}", f"c{index}", f"d{index}"), f"id{index} 0 d{index} dc 0 ac 1",
                  f"vc{index} c{index} 0 dc 0"]
        names += [f"v(a{index})", f"i(vb{index})", f"v(d{index})"]
    values = measure(lines, names, frequency, folder)
    admittances = []
    for index in range(len(coils)):
        near, far, reverse = values[3 * index:3 * index + 3]
        admittances.append((1 / near, -far / near, 1 / reverse))
    return admittances


def measure(lines, names, frequency, folder):
    lines = lines + [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                     f"ac lin 1 {frequency:.9e} {frequency:.9e}", f"wrdata {OUTPUT} {' '.join(names)}",
                     ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "elements.sp")
    columns = ["frequency"] + [name for name in names for _ in range(2)]
    row = read_response(os.path.join(folder, OUTPUT), [frequency], columns)[0]
    return row[1:]


def effective_inductance(impedance, frequency):
    return impedance.imag / (2 * math.pi * frequency)


def effective_capacitance(impedance, frequency):
    return -1.0 / (2 * math.pi * frequency * impedance.imag)


def branch_inductance(admittances, branch, frequency):
    # a shunt coil sees its la-lb path with its own la capacitance, a series coil only the path
    y11, y21, _ = admittances
    impedance = 1 / y11 if branch == "shunt" else -1 / y21
    return effective_inductance(impedance, frequency)


def far_end_capacitance(admittances, frequency):
    _, y21, y22 = admittances
    return (y22 + y21).imag / (2 * math.pi * frequency)


def size_coil(target, frequency, w, s, nr_r, d_min, d_max, header, folder, branch="shunt",
              steps=(8.0, 0.5)):
    if branch not in ("shunt", "series"):
        raise BalunError(f"a lattice coil is shunt or series, not {branch!r}")

    # sweep d coarsely, sweep again finely inside the bracket, then interpolate to 0.01 um
    low = math.ceil(round(d_min * 100, 6)) / 100
    high = d_max
    for step in steps:
        diameters = [round(low + step * index, 2) for index in range(int((high - low) / step + 1e-9) + 1)]
        if diameters[-1] < high:
            diameters.append(round(high, 2))
        coils = [Coil(w, s, d, nr_r) for d in diameters]
        inductances = [branch_inductance(value, branch, frequency)
                       for value in coil_admittances(coils, frequency, header, folder)]
        bracket = next((index for index in range(len(diameters) - 1)
                        if inductances[index] <= target <= inductances[index + 1]), None)
        if bracket is None:
            raise BalunError(
                f"no inductor2 with w={w:g}u s={s:g}u nr_r={nr_r} and d from {low:g} to {high:g} um "
                f"reaches {target * 1e12:.1f} pH at {frequency / 1e9:g} GHz as a {branch} coil "
                f"({inductances[0] * 1e12:.1f} to {inductances[-1] * 1e12:.1f} pH)")
        low, high = diameters[bracket], diameters[bracket + 1]
    first, second = inductances[bracket], inductances[bracket + 1]
    d = low + (target - first) / (second - first) * (high - low)
    return Coil(w, s, max(low, round(d, 2)), nr_r)


def decibels(value):
    return 20 * math.log10(abs(value)) if abs(value) > 0 else -math.inf


def model_header(kit, inductors):
    if not os.path.isfile(inductors):
        raise BalunError(f"inductor model {inductors} is not there")
    library = os.path.join(kit.models, "cornerCAP.lib")
    if not os.path.isfile(library):
        raise BalunError(f"kit capacitor library {library} is not there")
    return (f".lib {library} cap_typ", f".include {os.path.abspath(inductors)}")


@dataclass(frozen=True)
class LatticePlan:
    name: str
    centre: float
    frequencies: tuple
    coil: tuple
    cold_return: float
    paper: str
    single_ohm: float = 50.0
    balanced_ohm: float = 100.0


# coil (w um, s um, nr_r); cold return in F
INPUT_PLAN = LatticePlan("input lattice", 8e9, (7.5e9, 8e9, 8.5e9, 9e9), (8.0, 2.1, 2), 10e-12,
                         "input transformer")
OUTPUT_PLAN = LatticePlan("output lattice", 24e9, (22.5e9, 24e9, 25.5e9, 27e9), (8.0, 2.1, 1), 20e-12,
                          "output transformer")
LARGEST_DIAMETER_UM = 300.0

# The paper's transformers with one end of the driven coil grounded (its Fig. 4) are TR1 at
# the input and TR3 at the output frequency, so the transformers are compared with those.
TRANSFORMER_FREQUENCIES = (8e9, 24e9)
TRANSFORMER_PAPERS = {8e9: "input transformer", 24e9: "output transformer"}
TRANSFORMER_SIZES = ("nested_s", "nested_m", "nested_l")

# nets of the coupled model's p_la p_lb s_la s_lb sub in the three-port wrapper
DRIVES = {"la": "p1 0 p2 p3 0", "lb": "0 p1 p2 p3 0"}


def planned_lattice(plan, header, folder):
    inductance, capacitance = lattice_values(plan.centre, plan.single_ohm, plan.balanced_ohm)
    w, s, nr_r = plan.coil
    sizing = os.path.join(folder, "sizing")
    d_min = spiral.minimum_diameter(spiral.grid_fix(w / 2) * 2, spiral.grid_fix(s), nr_r)
    series_coil = size_coil(inductance, plan.centre, w, s, nr_r, d_min, LARGEST_DIAMETER_UM, header, sizing,
                            branch="series")
    shunt_coil = size_coil(inductance, plan.centre, w, s, nr_r, d_min, LARGEST_DIAMETER_UM, header, sizing,
                           branch="shunt")

    # Take the series coil's own capacitance at port 2 off the shunt capacitor there, because
    # it loads only the arm to port 2 and would unbalance the outputs.
    series, shunt = coil_admittances([series_coil, shunt_coil], plan.centre, header, sizing)
    stray = far_end_capacitance(series, plan.centre)
    if not 0 <= stray < capacitance:
        raise BalunError(f"{plan.name}: series coil capacitance {stray * 1e15:.1f} fF at port 2 leaves "
                         f"nothing of the {capacitance * 1e15:.1f} fF shunt capacitor")
    lattice = Lattice(series_coil, Mim.for_capacitance(capacitance - stray), Mim.for_capacitance(capacitance),
                      shunt_coil, Mim.for_capacitance(plan.cold_return) if plan.cold_return else None)

    # note the targets and what the chosen coils give at f0
    notes = [f"image impedance {math.sqrt(plan.single_ohm * plan.balanced_ohm):.1f} ohm: "
             f"L {inductance * 1e12:.1f} pH, C {capacitance * 1e15:.2f} fF at {plan.centre / 1e9:g} GHz",
             f"series coil capacitance at port 2 {stray * 1e15:.2f} fF, taken off the shunt capacitor"]
    for branch, admittances in (("series", series), ("shunt", shunt)):
        impedance = 1 / admittances[0] if branch == "shunt" else -1 / admittances[1]
        quality = impedance.imag / impedance.real if impedance.real > 0 else math.inf
        notes.append(f"{branch} coil {branch_inductance(admittances, branch, plan.centre) * 1e12:.1f} pH, "
                     f"Q {quality:.1f} at {plan.centre / 1e9:g} GHz")
    cell = plan.name.replace(" ", "_")
    papers = {plan.centre: plan.paper} if plan.paper else {}
    return Network(plan.name, lattice.subcircuit(cell), plan.frequencies,
                   (plan.single_ohm, plan.balanced_ohm / 2, plan.balanced_ohm / 2), header, papers,
                   lattice.elements(), notes)


def input_lattice(header, folder, records=None):
    return planned_lattice(INPUT_PLAN, header, folder)


def output_lattice(header, folder, records=None):
    return planned_lattice(OUTPUT_PLAN, header, folder)


def transformer_network(text, cell, terminals, header, name="transformer", frequencies=TRANSFORMER_FREQUENCIES,
                        papers=None, notes=()):
    # terminals name the cell's nets in the wrapper, such as "p1 0 p2 p3 0" for a primary
    # driven at la with lb grounded, the secondary on ports 2 and 3 and sub grounded
    return Network(name, three_port(text, cell, terminals), tuple(frequencies), header=header,
                   papers=dict(papers or {}), notes=list(notes))


def transformer_record(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError as error:
        raise BalunError(f"transformer record {path} is not there; run make to draw the library") from error
    except (OSError, ValueError) as error:
        raise BalunError(f"cannot read the transformer record {path}: {error}") from error
    if not isinstance(record, dict) or not isinstance(record.get("windings"), list):
        raise BalunError(f"transformer record {path} holds no list of windings")
    return record


def transformer_case(record, drive="la", frequencies=TRANSFORMER_FREQUENCIES):
    """Transformer of a sidecar record as a balun: primary driven at one terminal, secondary on ports 2 and 3."""
    if drive not in DRIVES:
        raise BalunError(f"the primary is driven at la or lb, not {drive!r}")
    cell = str(record.get("cell", "transformer"))
    try:
        model = coupled.coupled_model(record["windings"], f"{cell}_windings")
    except (GeometryError, ModelError, KeyError, TypeError) as error:
        raise BalunError(f"{cell}: {error}") from error
    if len(model.ports) != len(DRIVES[drive].split()):
        raise BalunError(f"{cell}: the balun takes two inductor2 windings, the model has ports "
                         f"{' '.join(model.ports)}")

    # note the coupling and the capacitance between the windings
    total = sum(model.capacitance.values())
    notes = [f"k {model.k:+.4f} from the Neumann sum, primary driven at {drive}",
             f"{total * 1e15:.3f} fF between the windings: " +
             ", ".join(f"p_{first}-s_{second} {farad * 1e15:.3f}"
                       for (first, second), farad in model.capacitance.items())]
    name = cell if drive == "la" else f"{cell} at lb"
    return transformer_network(model.text, f"{cell}_windings", DRIVES[drive], (), name, frequencies,
                               TRANSFORMER_PAPERS, notes)


def transformer_builder(size):
    def build(header, folder, records):
        # The coupled model carries its own copy of the inductor expressions, so no header is needed.
        return transformer_case(transformer_record(os.path.join(records, f"transformer_{size}.json")))
    return build


CASES = {"input": input_lattice, "output": output_lattice,
         **{size: transformer_builder(size) for size in TRANSFORMER_SIZES}}
