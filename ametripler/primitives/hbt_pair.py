# HBT pair generator
from ametripler.primitives import command_line, placed_devices, row_devices, seed

SIZES = {
    "s": {"units_a": 2, "units_b": 2, "nx": 2},
    "m": {"units_a": 4, "units_b": 4, "nx": 2},
    "l": {"units_a": 8, "units_b": 8, "nx": 2},
}
REQUIRED = ("name", "units_a", "units_b", "nx")
DEVICE_NAMES = {"a": "xqa", "b": "xqb", "d": "xqd"}
DEVICE_LAYERS = ["Activ", "EmWind", "Cont", "pSD", "nSD.block", "TRANS", "HeatTrans"]

# routing sizes in um
STRAP_WIDTH = 0.6
BUS_WIDTH = 1.0
BUS_SPACE = 0.5
BUS_GAP = 0.6
EMITTER_BUS = (0.12, 0.72)
BASE_PAD_DROP = 0.3
EMITTER_VIA_INSET = 0.1

# The base bar's Metal2 pad stops short of the bar's top edge to keep the Metal2 space to the
# emitter strip, which is only 0.235 um above the bar in the PCell.
BASE_PAD_TRIM = 0.04

# Contacts in the vertical ring segments stay clear of the contact rows of the horizontal ones.
RING_CORNER_CLEARANCE = 0.2


class PairError(ValueError):
    pass


def parameters(size=None, **overrides):
    values = seed("hbt_pair", SIZES, REQUIRED, size, overrides, PairError)
    for key in ("units_a", "units_b", "nx"):
        if not isinstance(values[key], int) or values[key] < 1:
            raise PairError(f"hbt_pair: {key} must be a positive integer, got {values[key]!r}")
    if values["nx"] % 2 or values["nx"] > 10:
        raise PairError(f"hbt_pair: unit Nx must be even and at most 10, got {values['nx']}")
    return values


def pattern(units_a, units_b):
    if units_a % 2 and units_b % 2:
        raise PairError(f"hbt_pair: {units_a} and {units_b} units have no mirror-symmetric order")
    half_a, half_b = units_a // 2, units_b // 2
    half = []
    placed_a = placed_b = 0
    for _ in range(half_a + half_b):
        if placed_b >= half_b or (placed_a < half_a and
                                  (placed_a + 0.5) * half_b <= (placed_b + 0.5) * half_a):
            half.append("a")
            placed_a += 1
        else:
            half.append("b")
            placed_b += 1
    centre = ["a"] if units_a % 2 else ["b"] if units_b % 2 else []
    return ["d"] + half + centre + half[::-1] + ["d"]


def devices(values):
    return row_devices(pattern(values["units_a"], values["units_b"]), DEVICE_NAMES)


def schematic(values):
    from ametripler.schematic import render

    values = parameters(**values)
    order = pattern(values["units_a"], values["units_b"])
    context = dict(values, devices=devices(values), pattern="".join(order).upper())
    return values["name"], render("hbt_pair.spice.j2", context, REQUIRED)


# layout, run inside KLayout
def _unit_geometry(canvas, unit):
    geometry = {}
    labels = canvas.texts(unit, "TEXT")
    for shape in unit.shapes(canvas.layer("Metal1")).each():
        box = shape.dbbox()
        for text, position in labels:
            if text in ("C", "B") and box.contains(position):
                geometry[text] = box
    emitter = canvas.region(unit, "Metal2").bbox().to_dtype(canvas.layout.dbu)
    ring = canvas.region(unit, "Activ").merged()
    outer = max(ring.each(), key=lambda polygon: polygon.area()) if not ring.is_empty() else None
    if "C" not in geometry or "B" not in geometry or outer is None or outer.holes() != 1:
        raise PairError("npn13G2 PCell: collector, base or substrate ring not found")
    points = list(outer.each_point_hole(0))
    dbu = canvas.layout.dbu
    hole = canvas.pya.DBox(min(p.x for p in points) * dbu, min(p.y for p in points) * dbu,
                           max(p.x for p in points) * dbu, max(p.y for p in points) * dbu)
    geometry.update(E=emitter, ring=outer.bbox().to_dtype(canvas.layout.dbu), hole=hole)
    return geometry


def draw(canvas, values):
    from ametripler.record import cell_record, snap

    values = parameters(**values)
    drawing = canvas.open(values["name"])
    nx = values["nx"]
    unit = canvas.driver.cell("npn13G2", Nx=nx)
    unit_geometry = _unit_geometry(canvas, unit)
    ring, hole = unit_geometry["ring"], unit_geometry["hole"]
    ring_width = round(hole.left - ring.left, 3)
    pitch = round(ring.width() - ring_width, 3)
    listed = devices(values)

    # place units
    for device in listed:
        device["instance"] = drawing.place("npn13G2", round(device["position"] * pitch, 3), 0.0, Nx=nx)
    left = ring.left
    right = ring.right + pitch * (len(listed) - 1)
    edge_left = unit.dbbox().left
    edge_right = unit.dbbox().right + pitch * (len(listed) - 1)

    # contact the shared substrate ring
    half = ring_width / 2
    for y_low, y_high in ((ring.bottom, hole.bottom), (hole.top, ring.top)):
        drawing.box("Metal1", left, y_low, right, y_high)
        drawing.contact_row(left + half, y_low, right - half, y_high, True)
    for index in range(len(listed) + 1):
        x_low = left + index * pitch
        drawing.box("Metal1", x_low, ring.bottom, x_low + ring_width, ring.top)
        drawing.contact_row(x_low, hole.bottom + RING_CORNER_CLEARANCE, x_low + ring_width,
                            hole.top - RING_CORNER_CLEARANCE, False)

    # bus rows above, below and through the units
    near_top = ring.top + BUS_GAP
    far_top = near_top + BUS_WIDTH + BUS_SPACE
    near_bottom = ring.bottom - BUS_GAP - BUS_WIDTH
    far_bottom = near_bottom - BUS_SPACE - BUS_WIDTH
    buses = {
        "c_a": (near_top, near_top + BUS_WIDTH),
        "c_b": (far_top, far_top + BUS_WIDTH),
        "b_a": (near_bottom, near_bottom + BUS_WIDTH),
        "b_b": (far_bottom, far_bottom + BUS_WIDTH),
        "e_a": EMITTER_BUS,
        "e_b": (-EMITTER_BUS[1], -EMITTER_BUS[0]),
    }
    for name, (y_low, y_high) in buses.items():
        drawing.box("Metal3", edge_left, y_low, edge_right, y_high)

    collector, base, emitter = unit_geometry["C"], unit_geometry["B"], unit_geometry["E"]
    for device in listed:
        offset = device["instance"].dtrans.disp.x
        centre = offset + collector.center().x
        strap = (centre - STRAP_WIDTH / 2, centre + STRAP_WIDTH / 2)

        # collector and base onto Metal2
        drawing.via(offset + collector.left, collector.bottom, offset + collector.right,
                    collector.top, "Metal1", "Metal2")
        base_bottom = base.bottom - BASE_PAD_DROP
        drawing.box("Metal1", offset + base.left, base_bottom, offset + base.right, base.top)
        drawing.via(offset + base.left, base_bottom, offset + base.right, base.top - BASE_PAD_TRIM,
                    "Metal1", "Metal2")

        side = device["side"]
        if side == "d":
            # tie a dummy to the substrate ring
            drawing.box("Metal2", strap[0], ring.bottom, strap[1], ring.top)
            drawing.via(strap[0], hole.top, strap[1], ring.top, "Metal1", "Metal2")
            drawing.via(strap[0], ring.bottom, strap[1], hole.bottom, "Metal1", "Metal2")
            continue

        # straps out to the side's buses
        c_low, c_high = buses[f"c_{side}"]
        drawing.box("Metal2", strap[0], collector.bottom, strap[1], c_high)
        drawing.via(strap[0], c_low, strap[1], c_high, "Metal2", "Metal3")
        b_low, b_high = buses[f"b_{side}"]
        drawing.box("Metal2", strap[0], b_low, strap[1], base.top - BASE_PAD_TRIM)
        drawing.via(strap[0], b_low, strap[1], b_high, "Metal2", "Metal3")
        e_low, e_high = buses[f"e_{side}"]
        drawing.via(offset + emitter.left + EMITTER_VIA_INSET, e_low,
                    offset + emitter.right - EMITTER_VIA_INSET, e_high, "Metal2", "Metal3")

    # pins at both ends of every bus and of the ring
    for name, (y_low, y_high) in buses.items():
        drawing.pin(name, "Metal3", edge_left, y_low, edge_left + BUS_WIDTH, y_high, "left")
        drawing.pin(name, "Metal3", edge_right - BUS_WIDTH, y_low, edge_right, y_high, "right")
    drawing.pin("vss", "Metal1", left, ring.bottom, left + ring_width, hole.bottom, "left")
    drawing.pin("vss", "Metal1", right - ring_width, ring.bottom, right, hole.bottom, "right")

    # record what was drawn
    grid = canvas.kit.grid
    placed = placed_devices(listed, grid)
    # axis and extent of the row as meant, from the pattern and the pitch
    unit_box = unit.dbbox()
    axis = snap((edge_left + edge_right) / 2, grid)
    record = {
        "cell": values["name"],
        "generator": "hbt_pair",
        "kit": canvas.kit.name,
        "parameters": {key: values[key] for key in REQUIRED},
        "pattern": "".join(device["side"] for device in placed).upper(),
        "pitch_um": snap(placed[1]["x_um"] - placed[0]["x_um"], grid),
        "unit_centre_um": snap(ring.center().x, grid),
        "mirror_axis": {"direction": "vertical", "x_um": axis},
        "device_layers": DEVICE_LAYERS,
        "devices": placed,
        "sides": {side: [device["name"] for device in placed if device["side"] == side]
                  for side in ("a", "b", "d")},
        "geometry": {
            "guard_rings": [],
            "shields": [],
            "pairs": [{"name": "pair", "axis": "vertical", "axis_um": axis,
                       "box_um": [snap(edge_left, grid), snap(unit_box.bottom, grid),
                                  snap(edge_right, grid), snap(unit_box.top, grid)],
                       "layers": DEVICE_LAYERS}],
        },
    }
    record.update(cell_record(drawing))
    return drawing.cell, record


def main(arguments=None):
    command_line("hbt_pair", "npn13G2 pair in common centroid", SIZES, parameters,
                 {"units_a": {"type": int}, "units_b": {"type": int}, "nx": {"type": int}},
                 arguments)

if __name__ == "__main__":
    main()
