# Shielded differential route generator
from ametripler.primitives import command_line, length, seed

SIZES = {
    "s": {"length": 50.0, "width": 2.0, "gap": 2.0, "space": 2.0, "shield": 2.0},
    "m": {"length": 100.0, "width": 2.0, "gap": 2.0, "space": 2.0, "shield": 2.0},
    "l": {"length": 200.0, "width": 2.0, "gap": 2.0, "space": 2.0, "shield": 2.0},
}
REQUIRED = ("name", "length", "width", "gap", "space", "shield")
LENGTHS = ("length", "width", "gap", "space", "shield")

# signal and shield metal, the plane below and the cut between them
SIGNAL = "TopMetal1"
PLANE = "Metal5"
STITCH = "TopVia1"

# pin boxes at the wire and shield ends, in um
PIN_LENGTH = 2.0

# what sets the least value of each length
LIMITED_BY = {
    "length": "two pin boxes and one TopVia1 cut",
    "width": "TM1.a",
    "gap": "TM1.b",
    "space": "TM1.b",
    "shield": "TM1.a and one TopVia1 row",
}


class RouteError(ValueError):
    pass


def minimums(kit=None):
    """Least length, width, gap, space and shield width that the kit's rules allow, in um."""
    from ametripler.kit import Kit

    kit = kit or Kit()
    stitch_row = kit.rule("TV1_a") + 2 * max(kit.rule("TV1_c"), kit.rule("TV1_d"))
    return {
        "length": max(2 * PIN_LENGTH, stitch_row),
        "width": kit.rule("TM1_a"),
        "gap": kit.rule("TM1_b"),
        "space": kit.rule("TM1_b"),
        "shield": max(kit.rule("TM1_a"), stitch_row),
    }


def parameters(size=None, **overrides):
    from ametripler.kit import Kit

    values = seed("diff_route", SIZES, REQUIRED, size, overrides, RouteError)

    # hold the lengths to the grid and the rules
    kit = Kit()
    grid = kit.grid
    least = minimums(kit)
    for key in LENGTHS:
        values[key] = length("diff_route", key, values[key], grid, RouteError)
        if values[key] < round(least[key], 3):
            raise RouteError(f"diff_route: {key} {values[key]} um is below the {round(least[key], 3)} um "
                             f"of {LIMITED_BY[key]}")
    return values


def boxes(values):
    """Every box of the route as meant, in um (left, bottom, right, top), from the parameters."""
    length, width, gap = values["length"], values["width"], values["gap"]
    space, shield = values["space"], values["shield"]

    # stack the route from the lower shield up
    p_bottom = shield + space
    n_bottom = p_bottom + width + gap
    upper_bottom = n_bottom + width + space
    top = upper_bottom + shield
    listed = {
        "lower": (0.0, 0.0, length, shield),
        "p": (0.0, p_bottom, length, p_bottom + width),
        "n": (0.0, n_bottom, length, n_bottom + width),
        "upper": (0.0, upper_bottom, length, top),
        "plane": (0.0, 0.0, length, top),
        "route": (0.0, p_bottom, length, n_bottom + width),
    }
    return {name: tuple(round(value, 3) for value in box) for name, box in listed.items()}


def _number(value):
    return f"{value:g}"


def schematic(values):
    from ametripler.schematic import render

    values = parameters(**values)
    context = dict(values, signal=SIGNAL, plane=PLANE,
                   **{f"{key}_text": _number(values[key]) for key in LENGTHS})
    return values["name"], render("diff_route.spice.j2", context, REQUIRED)


def planned_record(values, kit):
    """The record's layers, sizes, wires and shields, from the parameters alone."""
    from ametripler.record import snap

    meant = boxes(values)
    grid = kit.grid

    def snapped(box):
        return [snap(value, grid) for value in box]

    return {
        "cell": values["name"],
        "generator": "diff_route",
        "kit": kit.name,
        "parameters": {key: values[key] for key in REQUIRED},
        "layers": {"signal": SIGNAL, "shield": SIGNAL, "plane": PLANE, "stitch": STITCH},
        "length_um": snap(values["length"], grid),
        "width_um": snap(values["width"], grid),
        "gap_um": snap(values["gap"], grid),
        "space_um": snap(values["space"], grid),
        "shield_width_um": snap(values["shield"], grid),
        "wires": [{"name": name, "layer": SIGNAL, "box_um": snapped(meant[name])} for name in ("p", "n")],
        "geometry": {
            "guard_rings": [],
            "shields": [{
                "name": "route",
                "direction": "horizontal",
                "route_layer": SIGNAL,
                "route_um": snapped(meant["route"]),
                "lower": {"layer": SIGNAL, "box_um": snapped(meant["lower"])},
                "upper": {"layer": SIGNAL, "box_um": snapped(meant["upper"])},
                "below": {"layer": PLANE, "box_um": snapped(meant["plane"])},
            }],
            "pairs": [{
                "name": "wires",
                "axis": "horizontal",
                "axis_um": round(meant["plane"][3] / 2, 4),
                "box_um": snapped(meant["plane"]),
                "layers": [SIGNAL, STITCH, PLANE],
            }],
        },
    }


# layout, run inside KLayout
def draw(canvas, values):
    from ametripler.record import cell_record

    values = parameters(**values)
    drawing = canvas.open(values["name"])
    meant = boxes(values)
    length = values["length"]

    # lay the plane under the whole route
    drawing.box(PLANE, *meant["plane"])

    # draw the signal wires
    for name in ("p", "n"):
        drawing.box(SIGNAL, *meant[name])

    # stitch the side shields to the plane along their whole length
    for name in ("lower", "upper"):
        drawing.via(*meant[name], PLANE, SIGNAL)

    # label both ends of every wire and shield
    for net, name in (("p", "p"), ("n", "n"), ("vss", "lower"), ("vss", "upper")):
        _, bottom, _, top = meant[name]
        drawing.pin(net, SIGNAL, 0.0, bottom, PIN_LENGTH, top, "left")
        drawing.pin(net, SIGNAL, length - PIN_LENGTH, bottom, length, top, "right")

    # record what was meant, not what was drawn
    record = planned_record(values, canvas.kit)
    record.update(cell_record(drawing))
    return drawing.cell, record


def main(arguments=None):
    command_line("diff_route", f"differential pair on {SIGNAL} with side shields and a {PLANE} plane",
                 SIZES, parameters, {key: {"type": float, "help": "um"} for key in LENGTHS},
                 arguments)

if __name__ == "__main__":
    main()
