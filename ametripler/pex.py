# Own extraction of cells with kit inductors
import argparse
import os
import re
import struct
import subprocess
import sys
from dataclasses import dataclass, field

# terminal order of each kit inductor before its substrate terminal
INDUCTORS = {"inductor2": ("LA", "LB"), "inductor3": ("LA", "LC", "LB")}
PARAMETERS = ("w", "s", "d", "nr_r")
TERMINAL_METALS = ("TopMetal1", "TopMetal2")
COIL_METALS = ("TopMetal2", "TopVia2", "TopMetal1")
PIN_LABEL = "pexpin"
COIL_LABEL = "pexcoil"
DONE = "PEX MAGIC DONE"

# Each coil keeps its drawn metal as a net of its own. Its leads are cut back this far, in um,
# from the pins and from the cell's own metal that lands on them, so that Magic finds the coil
# net apart from LA and LB. The nested transformer's via pads reach 6 um past the PCell's pins,
# and the cut may reach no farther than LEAD_REACH from a pin.
LEAD_GAP = 2.0
LEAD_REACH = 10.0

# the PCell's own parameter label, rounded as the PCell prints it
PCELL_LABEL = re.compile(r"width=([\d.]+)\s+space=([\d.]+)\s+diameter=([\d.]+)\s+turns=(\d+)")
LABEL_ROUNDING = {"w": 0.05, "s": 0.05, "d": 0.005}

# GDS record types
ENDLIB, STRNAME, ENDSTR, SREF, ENDEL, SNAME, PROPVALUE = 0x04, 0x06, 0x07, 0x0A, 0x11, 0x12, 0x2C
CONTEXT_CELL = "$$$CONTEXT_INFO$$$"


class PexError(RuntimeError):
    pass


@dataclass
class Terminal:
    name: str
    metal: str
    box: tuple
    label: str = ""


@dataclass
class Coil:
    pcell: str
    cell: str
    parameters: dict
    origin: tuple
    terminals: list = field(default_factory=list)
    name: str = ""
    placement: object = None
    label: str = ""


def spice_number(text):
    from ametripler.model.spiral import GeometryError, spice_number as parse

    try:
        return parse(text)
    except GeometryError as error:
        raise PexError(str(error)) from error


# PCell parameters from the layout's context records
def _context_value(text):
    if text in ("true", "false"):
        return text == "true"
    if text.startswith("'") and text.endswith("'") and len(text) >= 2:
        return re.sub(r"\\(.)", r"\1", text[1:-1])
    for prefix, kind in (("##", float), ("#l", int), ("#u", int), ("#", int)):
        if text.startswith(prefix):
            try:
                return kind(text[len(prefix):])
            except ValueError:
                break
    raise PexError(f"cannot read the context value {text!r}")


def _records(data, path):
    position = 0
    while position < len(data):
        if position + 4 > len(data):
            raise PexError(f"{path}: the GDS stream ends inside a record header")
        length, kind, _ = struct.unpack(">HBB", data[position:position + 4])
        if length < 4 or position + length > len(data):
            raise PexError(f"{path}: a GDS record at byte {position} has length {length}")
        yield kind, data[position + 4:position + length]
        position += length
        if kind == ENDLIB:
            return
    raise PexError(f"{path}: the GDS stream has no end-of-library record")


def pcell_contexts(path):
    """PCell name, library and parameters of each proxy cell, from KLayout's context records."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise PexError(f"cannot read {path}: {error}") from error
    contexts = {}
    structure = None
    reference = None
    for kind, body in _records(data, path):
        if kind == STRNAME:
            structure = body.rstrip(b"\0").decode("latin-1")
        elif kind == ENDSTR:
            structure = None
        elif structure != CONTEXT_CELL:
            continue
        elif kind == SREF:
            reference = {"entries": []}
        elif kind == SNAME and reference is not None:
            reference["cell"] = body.rstrip(b"\0").decode("latin-1")
        elif kind == PROPVALUE and reference is not None:
            reference["entries"].append(body.rstrip(b"\0").decode("latin-1"))
        elif kind == ENDEL and reference is not None:
            if "cell" in reference:
                contexts[reference["cell"]] = _context(reference["entries"], path)
            reference = None
    return contexts


def _context(entries, path):
    context = {"parameters": {}}
    for entry in entries:
        key, separator, value = entry.partition("=")
        if not separator:
            raise PexError(f"{path}: context entry {entry!r} has no '='")
        parameter = re.fullmatch(r"P\((.+)\)", key)
        if parameter:
            context["parameters"][parameter.group(1)] = _context_value(value)
        else:
            context[key] = value
    return context


def inductor_cells(contexts):
    """Names of the proxy cells that are kit inductor PCells."""
    return {name: context for name, context in contexts.items()
            if context.get("PCELL") in INDUCTORS and context.get("LIB") == "SG13_dev"}


def holds_inductor(path):
    return bool(inductor_cells(pcell_contexts(path)))


# layout reading
def _db():
    try:
        import klayout.db as db
    except ImportError:
        import pya as db
    return db


def read_layout(path, cell_name):
    from .fingerprint import FingerprintError, read

    try:
        return read(path, cell_name)
    except FingerprintError as error:
        raise PexError(str(error)) from error


def _layer(layout, kit, name, purpose):
    return layout.layer(*kit.layer(name, purpose))


def _check_label(cell, layout, kit, pcell, parameters):
    layer = _layer(layout, kit, "TEXT", "drawing")
    texts = [shape.text_string for shape in cell.shapes(layer).each() if shape.is_text()]
    found = [PCELL_LABEL.search(text) for text in texts]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PexError(f"{pcell} cell {cell.name} has {len(found)} parameter labels, expected 1")
    width, space, diameter, turns = found[0].groups()
    drawn = {"w": float(width), "s": float(space), "d": float(diameter)}
    for key, value in drawn.items():
        given = spice_number(parameters[key]) * 1e6
        if abs(given - value) > LABEL_ROUNDING[key] + 1e-9:
            raise PexError(f"{pcell} cell {cell.name}: parameter {key}={parameters[key]} but the "
                           f"PCell drew {value} um")
    if int(turns) != parameters["nr_r"]:
        raise PexError(f"{pcell} cell {cell.name}: nr_r={parameters['nr_r']} but the PCell drew "
                       f"{turns} turns")


def _terminals(cell, layout, kit, pcell):
    texts = [shape for shape in cell.shapes(_layer(layout, kit, "IND", "text")).each()
             if shape.is_text()]
    found = []
    for name in INDUCTORS[pcell]:
        positions = [text.dtext.position() for text in texts if text.text_string == name]
        if len(positions) != 1:
            raise PexError(f"{pcell} cell {cell.name} has {len(positions)} {name} terminal labels")
        boxes = []
        for metal in TERMINAL_METALS:
            for shape in cell.shapes(_layer(layout, kit, metal, "pin")).each():
                if not shape.is_text() and shape.dbbox().contains(positions[0]):
                    boxes.append((metal, shape.dbbox()))
        if len(boxes) != 1:
            raise PexError(f"{pcell} cell {cell.name}: terminal {name} lies on {len(boxes)} pin "
                           f"shapes of {' or '.join(TERMINAL_METALS)}")
        found.append((name, *boxes[0]))
    return found


def deck_order(coil):
    """Terminals of a coil in the order in which the kit's LVS deck numbers them.

    The deck numbers the two ends of an inductor2 from left to right, so a coil turned by 180
    degrees lists LB first. The inductor model is symmetric in them. An inductor3 keeps LA, LC
    and LB.
    """
    if coil.pcell != "inductor2":
        return list(coil.terminals)
    return sorted(coil.terminals, key=lambda terminal: (terminal.box[0] + terminal.box[2],
                                                         terminal.box[1] + terminal.box[3]))


def find_coils(layout, top, contexts, kit):
    """Each kit inductor under top, with its parameters and its terminals in top's coordinates."""
    cells = inductor_cells(contexts)
    coils = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name in cells:
            context = cells[cell.name]
            pcell = context["PCELL"]
            missing = [key for key in PARAMETERS if key not in context["parameters"]]
            if missing:
                raise PexError(f"{pcell} cell {cell.name} has no parameter {', '.join(missing)}")
            parameters = {key: context["parameters"][key] for key in PARAMETERS}
            if isinstance(parameters["nr_r"], bool) or not isinstance(parameters["nr_r"], int):
                raise PexError(f"{pcell} cell {cell.name}: nr_r is {parameters['nr_r']!r}, "
                               "not an integer")
            _check_label(cell, layout, kit, pcell, parameters)
            placement = iterator.dtrans() * iterator.inst_dtrans()
            if not placement.is_ortho():
                raise PexError(f"{pcell} cell {cell.name} is placed at an angle")
            origin = (round(placement.disp.x, 3), round(placement.disp.y, 3))
            coil = Coil(pcell, cell.name, parameters, origin, placement=placement)
            for name, metal, box in _terminals(cell, layout, kit, pcell):
                box = box.transformed(placement)
                corners = (box.left, box.bottom, box.right, box.top)
                coil.terminals.append(Terminal(name, metal, corners))
            coil.terminals = deck_order(coil)
            coils.append(coil)
        elif cell.name.lower().startswith(tuple(INDUCTORS)):
            raise PexError(f"cell {cell.name} looks like a kit inductor but the layout holds no "
                           "PCell context for it; write the GDS with KLayout's context records")
        iterator.next()
    coils.sort(key=lambda coil: (coil.origin[0], coil.origin[1]))
    for number, coil in enumerate(coils, 1):
        coil.name = f"xl{number}"
        coil.label = f"{COIL_LABEL}_{coil.name}"
        for terminal in coil.terminals:
            terminal.label = f"{PIN_LABEL}_{coil.name}_{terminal.name.lower()}"
    return coils


# coil nets
CONNECTED = {("TopMetal2", "TopMetal2"), ("TopMetal1", "TopMetal1"), ("TopVia2", "TopVia2"),
             ("TopMetal2", "TopVia2"), ("TopVia2", "TopMetal2"), ("TopMetal1", "TopVia2"),
             ("TopVia2", "TopMetal1")}


def _where(box, dbu):
    return ", ".join(f"{value * dbu:g}" for value in (box.left, box.bottom, box.right, box.top))


def coil_metal(layout, coil, kit):
    """The PCell's drawn metal of one coil, by layer, in the top cell's database units."""
    db = _db()
    to_micron = db.CplxTrans(layout.dbu)
    placement = to_micron.inverted() * coil.placement * to_micron
    cell = layout.cell(coil.cell)
    return {metal: db.Region(cell.begin_shapes_rec(_layer(layout, kit, metal, "drawing")))
            .transformed(placement).merged() for metal in COIL_METALS}


def _touching(first, second):
    """Polygons of first that Magic would join to second, over the layer pairs that connect."""
    db = _db()
    found = db.Region()
    for mine, theirs in sorted(CONNECTED):
        found += first[mine].interacting(second[theirs])
    return found.merged()


def _pieces(metal):
    """Number of separate pieces of metal, joined through TopVia2."""
    polygons = [(name, polygon) for name in ("TopMetal2", "TopMetal1")
                for polygon in metal[name].each_merged()]
    parent = list(range(len(polygons)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    db = _db()
    for via in metal["TopVia2"].each_merged():
        landed = [index for index, (_, polygon) in enumerate(polygons)
                  if not db.Region(polygon).interacting(db.Region(via)).is_empty()]
        for index in landed[1:]:
            parent[find(index)] = find(landed[0])
    return len({find(index) for index in range(len(polygons))})


def cut_coil(name, metal, pins, foreign, gap, reach, dbu):
    """The coil's own net: its metal less a gap around its pins and the metal that lands there.

    metal and foreign map each of COIL_METALS to a Region, pins is this coil's pin boxes, and
    gap and reach are in database units.
    """
    db = _db()

    # find what lands on the coil
    landing = db.Region()
    for mine, theirs in sorted(CONNECTED):
        landing += foreign[theirs].interacting(metal[mine])
    landing = (landing + pins).merged()
    for piece in landing.each_merged():
        if db.Region(piece).interacting(pins).is_empty():
            raise PexError(f"{name}: metal of the cell at {_where(piece.bbox(), dbu)} um lands on "
                           "the coil away from its pins")

    # cut the leads back
    cut = landing.sized(gap)
    net = {layer: (region - cut).merged() for layer, region in metal.items()}
    removed = db.Region()
    for layer in COIL_METALS:
        removed += metal[layer] - net[layer]
    beyond = removed.merged() - pins.sized(reach)
    if not beyond.is_empty():
        raise PexError(f"{name}: its leads cannot be cut back: the cut reaches "
                       f"{_where(beyond.bbox(), dbu)} um, more than {reach * dbu:g} um from a pin")
    if net["TopMetal2"].is_empty():
        raise PexError(f"{name}: no TopMetal2 of the coil is left after its leads are cut back")
    pieces = _pieces(net)
    if pieces != 1:
        raise PexError(f"{name}: cutting its leads back leaves the coil in {pieces} pieces")
    return net


def check_apart(names, nets, dbu):
    for number, net in enumerate(nets):
        for other in range(number):
            touched = _touching(net, nets[other])
            if not touched.is_empty():
                raise PexError(f"the coils of {names[other]} and {names[number]} touch at "
                               f"{_where(touched.bbox(), dbu)} um")


def label_point(region):
    """A point inside the largest trapezoid of a region."""
    db = _db()
    best = None
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            if best is None or piece.area() > best.area():
                best = piece
    points = list(best.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def pin_layout(layout, top, coils, kit, path, gap=LEAD_GAP, reach=LEAD_REACH):
    """Write top with every kit inductor replaced by its pins and its coil net, each labelled."""
    db = _db()
    metals = [coil_metal(layout, coil, kit) for coil in coils]

    # delete the inductor cells with all their instances
    for name in sorted({coil.cell for coil in coils}):
        layout.delete_cell(layout.cell(name).cell_index())

    # draw and label each terminal
    pins = []
    for coil in coils:
        boxes = db.Region()
        for terminal in coil.terminals:
            box = db.DBox(*terminal.box)
            top.shapes(_layer(layout, kit, terminal.metal, "drawing")).insert(box)
            text = db.DText(terminal.label, db.DTrans(box.center().x, box.center().y))
            top.shapes(_layer(layout, kit, terminal.metal, "text")).insert(text)
            boxes.insert(box.to_itype(layout.dbu))
        pins.append(boxes)

    # cut each coil free of its pins
    foreign = {}
    for metal in COIL_METALS:
        shapes = top.begin_shapes_rec(_layer(layout, kit, metal, "drawing"))
        foreign[metal] = db.Region(shapes).merged()
    nets = [cut_coil(f"{coil.name} ({coil.pcell})", metal, boxes, foreign, round(gap / layout.dbu),
                     round(reach / layout.dbu), layout.dbu)
            for coil, metal, boxes in zip(coils, metals, pins)]
    check_apart([coil.name for coil in coils], nets, layout.dbu)

    # draw and label each coil net
    for coil, net in zip(coils, nets):
        for metal, region in net.items():
            top.shapes(_layer(layout, kit, metal, "drawing")).insert(region)
        point = label_point(net["TopMetal2"])
        top.shapes(_layer(layout, kit, "TopMetal2", "text")).insert(
            db.Text(coil.label, db.Trans(point.x, point.y)))
    layout.flatten(top.cell_index(), -1, True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    options.write_context_info = False
    layout.write(path, options)
    return nets


# Magic run
MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds readonly true
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error "the cell {cell} was not read" }}
load "{cell}"
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o "{spice}"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "{done}" }}
quit -noprompt
"""


def run_magic(work, cell, gds, kit):
    spice = os.path.join(work, f"{cell}.magic.spice")
    ext = os.path.join(work, f"{cell}.ext")
    for path in (spice, ext):
        if os.path.exists(path):
            os.remove(path)
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell,
                                         spice=os.path.basename(spice), done=DONE))
    if not os.path.isfile(kit.magicrc):
        raise PexError(f"the kit has no Magic start-up file {kit.magicrc}")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc, os.path.basename(script)]
    log = os.path.join(work, "magic.log")
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise PexError(f"cannot start Magic: {error}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or DONE not in result.stdout:
        raise PexError(f"Magic failed on {cell} (status {result.returncode}); see {log}")
    for path in (spice, ext):
        if not os.path.isfile(path):
            raise PexError(f"Magic wrote no {path}; see {log}")
    return spice, ext


# netlists
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PexError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(path, cell):
    """Port order of cell in a SPICE file."""
    try:
        with open(path) as handle:
            lines = _logical_lines(handle.read())
    except OSError as error:
        raise PexError(f"cannot read {path}: {error}") from error
    found = [line.split()[2:] for line in lines
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"
             and line.split()[1].lower() == cell.lower()]
    if len(found) != 1:
        raise PexError(f"{path} holds {len(found)} subcircuits named {cell}")
    ports = [port for port in found[0] if "=" not in port]
    if not ports:
        raise PexError(f"{path}: subcircuit {cell} has no ports")
    return ports


@dataclass
class Element:
    name: str
    nodes: list
    rest: list
    parasitic: bool = False


def parse_magic(text):
    """Ports, kit devices and wiring capacitors of Magic's flat netlist."""
    lines = _logical_lines(text)
    heads = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise PexError(f"Magic's netlist holds {len(heads)} subcircuits, expected 1")
    head = heads[0]
    tail = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(tail) != 1 or tail[0] < head:
        raise PexError("Magic's netlist has no .ends after its .subckt")
    ports = lines[head].split()[2:]
    elements = []
    for line in lines[head + 1:tail[0]]:
        words = line.split()
        letter = words[0][0].upper()
        if letter == "C" and len(words) == 4 and "=" not in words[3]:
            spice_number(words[3])
            elements.append(Element(words[0], words[1:3], [words[3]], parasitic=True))
        elif letter in "CRD" and len(words) >= 4:
            elements.append(Element(words[0], words[1:3], words[3:]))
        elif letter == "X" and len(words) >= 3:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if not nodes:
                raise PexError(f"Magic's netlist line {line!r} has no nodes")
            values = [word for word in words[1:] if "=" in word]
            elements.append(Element(words[0], nodes, [model] + values))
        else:
            raise PexError(f"cannot read Magic's netlist line {line!r}")
    return ports, elements


def parse_ext(text):
    """Alias groups of Magic's node names, and the substrate node."""
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    substrate = None
    for line in text.splitlines():
        match = re.match(r'^(node|equiv|substrate|port)\s+"([^"]+)"(?:\s+"([^"]+)")?', line)
        if not match:
            continue
        kind, first, second = match.groups()
        find(first)
        if kind == "equiv":
            if second is None:
                raise PexError(f"cannot read Magic's extraction line {line!r}")
            parent[find(second)] = find(first)
        elif kind == "substrate":
            substrate = first
    groups = {}
    for name in list(parent):
        groups.setdefault(find(name), set()).add(name)
    return {name: groups[find(name)] for name in parent}, substrate


def _spice_name(name, aliases, used, what):
    group = aliases.get(name)
    if group is None:
        raise PexError(f"{what}: Magic's extraction has no node named {name}")
    # ext2spice drops the '!' that marks a global name
    printed = sorted({alias for alias in group | {name[:-1] for name in group if name.endswith("!")}
                      if alias in used})
    if len(printed) > 1:
        raise PexError(f"{what}: node {name} appears as {', '.join(printed)} in Magic's netlist")
    return printed[0] if printed else None


def coil_shares(coil):
    """Part of a coil's capacitance that goes to each terminal, as the model splits its own."""
    from ametripler.model.inductor import ModelError, shunt_shares
    from ametripler.model.spiral import GeometryError

    sizes = [round(spice_number(coil.parameters[key]) * 1e6, 4) for key in ("w", "s", "d")]
    try:
        shares = shunt_shares(coil.pcell, *sizes, coil.parameters["nr_r"])
    except (ModelError, GeometryError) as error:
        raise PexError(f"{coil.name} ({coil.pcell}): the inductor model refuses its size: "
                       f"{error}") from error
    return [(terminal.name, shares[terminal.name.lower()]) for terminal in coil.terminals]


def redistribute(capacitors, shares):
    """Capacitors with each coil net's part moved to the coil's terminals.

    capacitors holds (node, node, farads); shares maps a coil net to (terminal net, part) pairs.
    Returns the capacitors on no coil net unchanged and in order, then the moved capacitance
    summed for each pair of nets, and the moved capacitance that fell between two ends of one net.
    """
    kept = []
    moved = {}
    dropped = 0.0
    for first, second, farads in capacitors:
        if first not in shares and second not in shares:
            kept.append((first, second, farads))
            continue
        for one, one_part in shares.get(first, [(first, 1.0)]):
            for other, other_part in shares.get(second, [(second, 1.0)]):
                value = farads * one_part * other_part
                if one == other:
                    dropped += value
                    continue
                key = (one, other) if (other, one) not in moved else (other, one)
                moved[key] = moved.get(key, 0.0) + value
    return kept, [(first, second, farads) for (first, second), farads in moved.items()], dropped


def assemble(cell, schematic_ports, coils, magic_text, ext_text, sources, figures=None):
    """The extracted netlist: Magic's devices and wiring, with the kit inductors added back.

    The coil nets' capacitors are moved to the coils' terminals, and figures, if given, gets the
    capacitance of each coil net in F by its other net.
    """
    magic_ports, elements = parse_magic(magic_text)
    aliases, substrate = parse_ext(ext_text)
    if any("npn13g2" in " ".join(element.rest).lower() for element in elements):
        raise PexError(f"{cell} holds an npn13G2, which Magic extracts with one unconnected "
                       "emitter; this extraction does not mend it")

    # check the ports
    missing = [port for port in schematic_ports if port not in magic_ports]
    extra = [port for port in magic_ports if port not in schematic_ports]
    if missing or extra:
        raise PexError(f"{cell}: the layout's ports differ from the schematic's: missing "
                       f"{', '.join(missing) or 'none'}; not in the schematic "
                       f"{', '.join(extra) or 'none'}")

    used = set(magic_ports)
    device_nodes = set(magic_ports)
    for element in elements:
        used.update(element.nodes)
        if not element.parasitic:
            device_nodes.update(element.nodes)

    # find the net at each terminal
    renamed = {}
    terminal_nets = {}
    for coil in coils:
        for terminal in coil.terminals:
            where = (f"{coil.name} ({coil.pcell}) terminal {terminal.name} on {terminal.metal} at "
                     f"{', '.join(f'{value:g}' for value in terminal.box)} um")
            net = _spice_name(terminal.label, aliases, used, where)
            if net is None:
                raise PexError(f"{where} lands on no net of Magic's netlist")
            terminal_nets[terminal.label] = net
            if net.startswith(PIN_LABEL) and net not in renamed:
                renamed[net] = f"{coil.name}_{terminal.name.lower()}"
    for coil in coils:
        for terminal in coil.terminals:
            net = terminal_nets[terminal.label]
            shared = sum(value == net for value in terminal_nets.values())
            if net not in device_nodes and shared < 2:
                raise PexError(f"{coil.name} ({coil.pcell}) terminal {terminal.name} at "
                               f"{', '.join(f'{value:g}' for value in terminal.box)} um lands on "
                               "no net: it touches no port, device or other inductor")
    if substrate is None:
        raise PexError("Magic's extraction names no substrate node")
    substrate_net = _spice_name(substrate, aliases, used, "substrate") or substrate.rstrip("!")
    clash = set(renamed.values()) & used
    if clash:
        raise PexError(f"net names {', '.join(sorted(clash))} are taken in Magic's netlist")

    # find each coil's own net
    coil_nets = {}
    for coil in coils:
        where = f"{coil.name} ({coil.pcell}) coil"
        net = _spice_name(coil.label, aliases, used, where)
        if net is None:
            raise PexError(f"{where}: its net {coil.label} holds nothing in Magic's netlist")
        if net in coil_nets:
            raise PexError(f"{where}: its metal is one net with the coil of {coil_nets[net].name}")
        if net in set(terminal_nets.values()) | {substrate_net}:
            raise PexError(f"{where}: its metal is one net with {net}")
        if net in device_nodes:
            raise PexError(f"{where}: its net {net} is a port or holds a device in Magic's "
                           "netlist")
        coil_nets[net] = coil
    shares = {net: [(terminal_nets[terminal.label], part) for terminal, (_, part)
                    in zip(coil.terminals, coil_shares(coil))]
              for net, coil in coil_nets.items()}
    capacitors = [(*element.nodes, spice_number(element.rest[0])) for element in elements
                  if element.parasitic]
    if figures is not None:
        for net, coil in coil_nets.items():
            found = figures.setdefault(coil.name, {})
            for first, second, farads in capacitors:
                if net in (first, second):
                    other = second if first == net else first
                    found[other] = found.get(other, 0.0) + farads
    _, moved, _ = redistribute(capacitors, shares)

    # write the netlist
    def net(name):
        return renamed.get(name, name)

    lines = [f"* {cell}, kit inductors added back at their pins with csub=0, wiring and coils "
             "extracted by Magic, each coil's capacitance moved to its terminals",
             f"* written by ametripler/pex.py from {', '.join(sources)}; do not edit",
             f".subckt {cell} {' '.join(schematic_ports)}"]
    for element in elements:
        if not element.parasitic:
            nodes = [net(node) for node in element.nodes]
            lines.append(" ".join([element.name] + nodes + element.rest))
    for coil in coils:
        nodes = [net(terminal_nets[terminal.label]) for terminal in coil.terminals]
        values = " ".join(f"{key}={coil.parameters[key]}" for key in PARAMETERS)
        lines.append(f"{coil.name} {' '.join(nodes)} {net(substrate_net)} {coil.pcell} {values} "
                     "csub=0")
    number = 0
    for element in elements:
        if element.parasitic and not set(element.nodes) & set(coil_nets):
            first, second = (net(node) for node in element.nodes)
            lines.append(f"Cw{number} {first} {second} {element.rest[0]}")
            number += 1
    for first, second, farads in moved:
        lines.append(f"Cw{number} {net(first)} {net(second)} {farads * 1e15:.6g}f")
        number += 1
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def wiring_capacitance(text, net=None):
    """Total wiring capacitance in F of a netlist written here, or of one net."""
    total = 0.0
    for line in _logical_lines(text):
        words = line.split()
        if words[0].startswith("Cw") and len(words) == 4:
            if net is None or net in words[1:3]:
                total += spice_number(words[3])
    return total


def extract(cell, build_dir="build", kit_name="ihp-sg13g2", figures=None):
    from ametripler.kit import Kit, KitError

    try:
        kit = Kit(kit_name)
    except KitError as error:
        raise PexError(str(error)) from error
    layout_path = os.path.join(build_dir, "gds", f"{cell}.gds")
    schematic_path = os.path.join(build_dir, "spice", f"{cell}.spice")
    work = os.path.join(build_dir, "pex", cell)
    output = os.path.join(build_dir, "pex", f"{cell}.spice")
    os.makedirs(work, exist_ok=True)
    if os.path.exists(output):
        os.remove(output)

    # find the inductors
    contexts = pcell_contexts(layout_path)
    layout, top = read_layout(layout_path, cell)
    coils = find_coils(layout, top, contexts, kit)
    if not coils:
        raise PexError(f"{cell} holds no kit inductor; signoff extracts it with Magic")
    ports = subckt_ports(schematic_path, cell)

    # extract the copy with pins and coil nets in place of the inductors
    pins = os.path.join(work, f"{cell}.pins.gds")
    pin_layout(layout, top, coils, kit, pins)
    print(f"pex: {cell}: {len(coils)} kit inductor{'s' if len(coils) > 1 else ''} replaced by "
          f"their pins and coil nets in {pins}", flush=True)
    spice, ext = run_magic(work, cell, pins, kit)
    with open(spice) as handle:
        magic_text = handle.read()
    with open(ext) as handle:
        ext_text = handle.read()
    figures = {} if figures is None else figures
    text = assemble(cell, ports, coils, magic_text, ext_text, [layout_path, schematic_path],
                    figures)
    with open(output, "w") as handle:
        handle.write(text)
    for coil in coils:
        found = figures[coil.name]
        parts = ", ".join(f"{value * 1e15:.3f} fF to {other}"
                          for other, value in sorted(found.items()))
        print(f"pex: {coil.name} coil {sum(found.values()) * 1e15:.2f} fF ({parts}), moved to its "
              "terminals", flush=True)
    print(f"pex: wrote {output} ({wiring_capacitance(text) * 1e15:.2f} fF of wiring)", flush=True)
    return output


def main(arguments=None):
    import time

    from ametripler.library import LibraryError, cells

    parser = argparse.ArgumentParser(description="extract cells that hold kit inductors")
    parser.add_argument("cells", nargs="*", help="library cells, such as transformer_side_s")
    parser.add_argument("--library", action="store_true",
                        help="every library cell whose layout holds a kit inductor")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default="ihp-sg13g2")
    options = parser.parse_args(arguments)
    names = options.cells
    if options.library:
        try:
            listed = cells()
        except LibraryError as error:
            parser.exit(1, f"pex: {error}\n")
        names = []
        for name in listed:
            try:
                holds = holds_inductor(os.path.join(options.build, "gds", f"{name}.gds"))
            except PexError as error:
                parser.exit(1, f"pex: {error}\n")
            if holds:
                names.append(name)
            else:
                print(f"pex: {name} holds no kit inductor, skipped", flush=True)
    if not names and not options.library:
        parser.error("name at least one cell, or --library")
    for name in names:
        started = time.monotonic()
        try:
            extract(name, options.build, options.kit)
        except PexError as error:
            parser.exit(1, f"pex: {error}\n")
        print(f"pex: {name} took {time.monotonic() - started:.1f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
