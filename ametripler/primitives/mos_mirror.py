# MOS current mirror generator
from ametripler.primitives import command_line, length, placed_devices, row_devices, seed
from ametripler.primitives.hbt_pair import PairError, pattern

SIZES = {
    "s": {"type": "nmos", "units_ref": 2, "units_out": 2, "w": 4.0, "l": 2.0},
    "m": {"type": "pmos", "units_ref": 2, "units_out": 8, "w": 4.0, "l": 2.0},
    "l": {"type": "nmos", "units_ref": 2, "units_out": 16, "w": 4.0, "l": 2.0},
}
REQUIRED = ("name", "type", "units_ref", "units_out", "w", "l")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RAILS = {"nmos": "vss", "pmos": "vdd"}
DEVICE_LAYERS = {
    "nmos": ["Activ", "GatPoly", "Cont"],
    "pmos": ["Activ", "GatPoly", "Cont", "pSD", "NWell"],
}
TAP_LAYERS = {"nmos": ["Activ", "pSD"], "pmos": ["Activ"]}
DEVICE_NAMES = {"a": "xref", "b": "xout", "d": "xdummy"}

# unit device limits in um
FINGERS = 2
LENGTH_MIN = 0.13
FINGER_WIDTH_MIN = 0.3
FINGER_STEP = 0.01
GRID = 0.005

# drawing sizes in um
GATE_BAR = 0.44
GATE_STRIP = 0.3
RING_SPACE = 0.5
TAP_WIDTH = 0.5
PSD_ENCLOSURE = 0.1
NWELL_ENCLOSURE = 0.31
STRAP_WIDTH = 0.3
BUS_WIDTH = 0.6
BUS_GAP = 0.5

# The units stand 0.7 um apart so that the pmos PCell's own pSD boxes keep the pSD space.
UNIT_SPACE = 0.7

# Contacts in the vertical ring segments stay clear of the contact rows of the horizontal ones.
RING_CORNER_CLEARANCE = 0.2


class MirrorError(ValueError):
    pass


def parameters(size=None, **overrides):
    values = seed("mos_mirror", SIZES, REQUIRED, size, overrides, MirrorError)
    if values["type"] not in MODELS:
        raise MirrorError(f"mos_mirror: type must be nmos or pmos, got {values['type']!r}")
    for key in ("units_ref", "units_out"):
        if isinstance(values[key], bool) or not isinstance(values[key], int) or values[key] < 1:
            raise MirrorError(f"mos_mirror: {key} must be a positive integer, got {values[key]!r}")
    try:
        pattern(values["units_ref"], values["units_out"])
    except PairError as error:
        raise MirrorError(f"mos_mirror: {values['units_ref']} reference and {values['units_out']} "
                          "output units have no mirror-symmetric order") from error

    # The PCell draws no contacts on a finger under 0.3 um that is not a whole number of
    # 10 nm, so the unit width is held to whole 10 nm fingers of 0.3 um or more.
    w = length("mos_mirror", "w", values["w"], GRID, MirrorError)
    l = length("mos_mirror", "l", values["l"], GRID, MirrorError)
    finger = w / FINGERS
    if finger < FINGER_WIDTH_MIN or abs(finger / FINGER_STEP - round(finger / FINGER_STEP)) > 1e-6:
        raise MirrorError(f"mos_mirror: w={w} um gives fingers of {finger:g} um; each of the "
                          f"{FINGERS} fingers must be at least {FINGER_WIDTH_MIN} um in whole 10 nm")
    if l < LENGTH_MIN:
        raise MirrorError(f"mos_mirror: l={l} um must be at least {LENGTH_MIN} um")
    values["w"], values["l"] = w, l
    return values


def ratio(values):
    return values["units_out"] / values["units_ref"]


def devices(values):
    return row_devices(pattern(values["units_ref"], values["units_out"]), DEVICE_NAMES)


def _size(value):
    return f"{value:g}u"


def pcell_values(values):
    return {"model": MODELS[values["type"]], "w": _size(values["w"]), "l": _size(values["l"]),
            "ng": str(FINGERS)}


def schematic(values):
    from ametripler.schematic import render

    values = parameters(**values)
    order = pattern(values["units_ref"], values["units_out"])
    context = dict(values, devices=devices(values), pattern="".join(order).upper(),
                   model=MODELS[values["type"]], rail=RAILS[values["type"]],
                   width=_size(values["w"]), length=_size(values["l"]), fingers=FINGERS,
                   ratio=f"{ratio(values):g}")
    return values["name"], render("mos_mirror.spice.j2", context, REQUIRED)


# layout, run inside KLayout
def _unique(boxes):
    return sorted({(box.left, box.bottom, box.right, box.top) for box in boxes})


def _unit_geometry(canvas, unit):
    dbu = canvas.layout.dbu
    columns = _unique(shape.dbbox() for shape in unit.shapes(canvas.layer("Metal1")).each()
                      if not shape.is_text())
    fingers = _unique(shape.dbbox() for shape in unit.shapes(canvas.layer("GatPoly")).each()
                      if not shape.is_text())
    activ = canvas.region(unit, "Activ").bbox().to_dtype(dbu)
    if len(columns) != FINGERS + 1 or len(fingers) != FINGERS or activ.empty():
        raise MirrorError(f"{unit.name} PCell: expected {FINGERS + 1} contact columns and "
                          f"{FINGERS} gate fingers, found {len(columns)} and {len(fingers)}")
    return {"columns": columns, "fingers": fingers, "activ": activ, "bbox": unit.dbbox()}


def intended_row(values, unit_box, bar_top, pitch, grid):
    """The row as meant, both dummies included: its box and mirror axis from the unit pitch."""
    from ametripler.record import snap

    count = values["units_ref"] + values["units_out"] + 2
    left, bottom, right, top = unit_box
    box = [snap(left, grid), snap(bottom, grid), snap(right + (count - 1) * pitch, grid),
           snap(max(top, bar_top), grid)]
    return box, (box[0] + box[2]) / 2


def draw(canvas, values):
    from ametripler.record import cell_record, snap

    values = parameters(**values)
    kind = values["type"]
    drawing = canvas.open(values["name"])
    grid = canvas.kit.grid
    unit_values = pcell_values(values)
    unit = canvas.driver.cell(kind, **unit_values)
    geometry = _unit_geometry(canvas, unit)
    activ, columns, fingers = geometry["activ"], geometry["columns"], geometry["fingers"]
    pitch = round(activ.width() + UNIT_SPACE, 3)
    listed = devices(values)

    # place units, dummies at both ends
    for device in listed:
        x = round(device["position"] * pitch, 3)
        device["instance"] = drawing.place(kind, x, 0.0, **unit_values)

    # draw a gate bar above the fingers of every unit
    finger_top = fingers[0][3]
    bar = (fingers[0][0], finger_top, fingers[-1][2], round(finger_top + GATE_BAR, 3))
    strip_middle = (bar[1] + bar[3]) / 2
    strip = (round(strip_middle - GATE_STRIP / 2, 3), round(strip_middle + GATE_STRIP / 2, 3))
    contact_inset = canvas.kit.rule("Cnt_d")
    for device in listed:
        offset = device["instance"].dtrans.disp.x
        drawing.box("GatPoly", offset + bar[0], bar[1], offset + bar[2], bar[3])
        drawing.contact_row(offset + bar[0] + contact_inset, bar[1], offset + bar[2] - contact_inset,
                            bar[3], True)
        drawing.box("Metal1", offset + bar[0], strip[0], offset + bar[2], strip[1])

    # ring the row with a tap
    box, axis = intended_row(values, (geometry["bbox"].left, geometry["bbox"].bottom,
                                      geometry["bbox"].right, geometry["bbox"].top),
                             bar[3], pitch, grid)
    inner = [box[0] - RING_SPACE, box[1] - RING_SPACE, box[2] + RING_SPACE, box[3] + RING_SPACE]
    outer = [inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH]
    inner = [snap(value, grid) for value in inner]
    outer = [snap(value, grid) for value in outer]
    bands = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    for band in bands:
        drawing.box("Activ", *band)
        drawing.box("Metal1", *band)
    half = TAP_WIDTH / 2
    for y_low, y_high in ((outer[1], inner[1]), (inner[3], outer[3])):
        drawing.contact_row(outer[0] + half, y_low, outer[2] - half, y_high, True)
    for x_low, x_high in ((outer[0], inner[0]), (inner[2], outer[2])):
        drawing.contact_row(x_low, inner[1] + RING_CORNER_CLEARANCE, x_high,
                            inner[3] - RING_CORNER_CLEARANCE, False)
    if kind == "nmos":
        implant_inner = [inner[0] + PSD_ENCLOSURE, inner[1] + PSD_ENCLOSURE,
                         inner[2] - PSD_ENCLOSURE, inner[3] - PSD_ENCLOSURE]
        edge = [outer[0] - PSD_ENCLOSURE, outer[1] - PSD_ENCLOSURE,
                outer[2] + PSD_ENCLOSURE, outer[3] + PSD_ENCLOSURE]
        drawing.box("pSD", edge[0], edge[1], edge[2], implant_inner[1])
        drawing.box("pSD", edge[0], implant_inner[3], edge[2], edge[3])
        drawing.box("pSD", edge[0], implant_inner[1], implant_inner[0], implant_inner[3])
        drawing.box("pSD", implant_inner[2], implant_inner[1], edge[2], implant_inner[3])
    else:
        edge = [outer[0] - NWELL_ENCLOSURE, outer[1] - NWELL_ENCLOSURE,
                outer[2] + NWELL_ENCLOSURE, outer[3] + NWELL_ENCLOSURE]
        drawing.box("NWell", *edge)
    edge = [snap(value, grid) for value in edge]

    # run the buses above and below the ring
    ref_bus = (round(outer[3] + BUS_GAP, 3), round(outer[3] + BUS_GAP + BUS_WIDTH, 3))
    out_bus = (round(outer[1] - BUS_GAP - BUS_WIDTH, 3), round(outer[1] - BUS_GAP, 3))
    for y_low, y_high in (ref_bus, out_bus):
        drawing.box("Metal2", edge[0], y_low, edge[2], y_high)

    # join the active gates on one strip
    active = [device for device in listed if device["side"] != "d"]
    first = active[0]["instance"].dtrans.disp.x
    last = active[-1]["instance"].dtrans.disp.x
    drawing.box("Metal1", first + bar[0], strip[0], last + bar[2], strip[1])

    source_columns, drain_column = (columns[0], columns[-1]), columns[len(columns) // 2]
    for device in listed:
        offset = device["instance"].dtrans.disp.x
        centre = offset + (drain_column[0] + drain_column[2]) / 2
        strap = (round(centre - STRAP_WIDTH / 2, 3), round(centre + STRAP_WIDTH / 2, 3))

        # take the sources down to the ring
        for column in source_columns:
            drawing.box("Metal1", offset + column[0], outer[1], offset + column[2], column[3])

        side = device["side"]
        if side == "d":
            # tie a dummy's drain and gate to the ring
            drawing.box("Metal1", offset + drain_column[0], outer[1], offset + drain_column[2],
                        drain_column[3])
            drawing.box("Metal1", offset + bar[0], strip[0], offset + bar[2], outer[3])
            continue

        # lift the drain onto a Metal2 strap
        drawing.via(strap[0], activ.bottom, strap[1], activ.top, "Metal1", "Metal2")
        if side == "a":
            # run a reference drain up to its bus, contacting the gate strip
            drawing.box("Metal2", strap[0], activ.bottom, strap[1], ref_bus[1])
            drawing.via(strap[0], strip[0], strap[1], strip[1], "Metal1", "Metal2")
        else:
            drawing.box("Metal2", strap[0], out_bus[0], strap[1], activ.top)

    # label both ends of each bus and the ring's bottom corners
    rail = RAILS[kind]
    for name, (y_low, y_high) in (("ref", ref_bus), ("out", out_bus)):
        drawing.pin(name, "Metal2", edge[0], y_low, edge[0] + BUS_WIDTH, y_high, "left")
        drawing.pin(name, "Metal2", edge[2] - BUS_WIDTH, y_low, edge[2], y_high, "right")
    drawing.pin(rail, "Metal1", outer[0], outer[1], inner[0], inner[1], "left")
    drawing.pin(rail, "Metal1", inner[2], outer[1], outer[2], inner[1], "right")

    # record the row as placed and as meant
    placed = placed_devices(listed, grid)
    record = {
        "cell": values["name"],
        "generator": "mos_mirror",
        "kit": canvas.kit.name,
        "parameters": {key: values[key] for key in REQUIRED},
        "model": MODELS[kind],
        "ratio": ratio(values),
        "pattern": "".join(device["side"] for device in placed).upper(),
        "pitch_um": snap(pitch, grid),
        "devices": placed,
        "sides": {side: [device["name"] for device in placed if device["side"] == side]
                  for side in ("a", "b", "d")},
        "geometry": {
            "guard_rings": [{"name": "tap", "layers": TAP_LAYERS[kind], "outer_um": outer,
                             "inner_um": inner, "region_um": box}],
            "shields": [],
            "pairs": [{"name": "mirror", "axis": "vertical", "axis_um": axis, "box_um": box,
                       "layers": DEVICE_LAYERS[kind]}],
        },
    }
    record.update(cell_record(drawing))
    return drawing.cell, record


def main(arguments=None):
    command_line("mos_mirror", "sg13_lv current mirror, interdigitated with dummies", SIZES,
                 parameters,
                 {"type": {"choices": sorted(MODELS)}, "units_ref": {"type": int},
                  "units_out": {"type": int}, "w": {"type": float, "help": "unit width in um"},
                  "l": {"type": float, "help": "unit length in um"}},
                 arguments)

if __name__ == "__main__":
    main()
