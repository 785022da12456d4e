# Guard ring generator
from ametripler.primitives import command_line, length, seed

SIZES = {
    "s": {"tap": "ptap", "width": 10.0, "height": 10.0, "ring_width": 0.5},
    "m": {"tap": "ntap", "width": 20.0, "height": 20.0, "ring_width": 1.0},
    "l": {"tap": "ptap", "width": 40.0, "height": 40.0, "ring_width": 1.0},
}
REQUIRED = ("name", "tap", "width", "height", "ring_width")
LENGTHS = ("width", "height", "ring_width")

# port, implant or well layer, and the rule keys of that layer: enclosure of the tap's Activ,
# width, space and enclosed area
TAPS = {
    "ptap": {"port": "vss", "layer": "pSD", "enclosure": "pSD_c1", "width": "pSD_a",
             "space": "pSD_b", "hole_area": "pSD_l"},
    "ntap": {"port": "vdd", "layer": "NWell", "enclosure": "NW_e", "width": "NW_a",
             "space": "NW_b", "hole_area": None},
}


class RingError(ValueError):
    pass


def _kit(kit=None):
    from ametripler.kit import Kit

    return kit or Kit()


def _nm(kit, key):
    return round(kit.rule(key) * 1000)


def limits(tap, kit=None):
    """Least ring width, region side and region area (nm, nm, um2) that the kit's rules allow."""
    kit = _kit(kit)
    rules = TAPS[tap]
    enclosure = _nm(kit, rules["enclosure"])
    ring = max(_nm(kit, "Cnt_a") + 2 * _nm(kit, "Cnt_c"), _nm(kit, "Act_a"), _nm(kit, "M1_a"),
               _nm(kit, rules["width"]) - 2 * enclosure)
    side = max(_nm(kit, rules["space"]), _nm(kit, "Act_b") - 2 * enclosure,
               _nm(kit, "M1_b") - 2 * enclosure)
    area = kit.rule(rules["hole_area"]) if rules["hole_area"] else 0.0
    return ring, side, area


def parameters(size=None, kit=None, **overrides):
    values = seed("guard_ring", SIZES, REQUIRED, size, overrides, RingError)
    if not isinstance(values["tap"], str) or values["tap"] not in TAPS:
        raise RingError(f"guard_ring: unknown tap {values['tap']!r}; known: {', '.join(TAPS)}")

    # check lengths against the kit grid
    kit = _kit(kit)
    for key in LENGTHS:
        values[key] = length("guard_ring", key, values[key], kit.grid, RingError)

    # refuse sizes below the kit's rules
    ring, side, area = limits(values["tap"], kit)
    if round(values["ring_width"] * 1000) < ring:
        raise RingError(f"guard_ring: ring_width {values['ring_width']} um is below the "
                        f"{ring / 1000} um that the kit's rules allow for a {values['tap']} ring")
    for key in ("width", "height"):
        if round(values[key] * 1000) < side:
            raise RingError(f"guard_ring: region {key} {values[key]} um is below the "
                            f"{side / 1000} um space of the ring's inner edges")
    if values["width"] * values["height"] < area - 1e-9:
        raise RingError(f"guard_ring: region of {values['width']} x {values['height']} um is "
                        f"below the {area} um2 that {TAPS[values['tap']]['layer']} may enclose")
    return values


def _grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def _sides(outer, inner):
    return {
        "bottom": (outer[0], outer[1], outer[2], inner[1]),
        "top": (outer[0], inner[3], outer[2], outer[3]),
        "left": (outer[0], inner[1], inner[0], inner[3]),
        "right": (inner[2], inner[1], outer[2], inner[3]),
    }


def plan(values, kit=None):
    """The ring as meant, in nm: region, Activ band, sides, contact rows and pins."""
    from ametripler.via import via_array

    kit = _kit(kit)
    values = parameters(kit=kit, **values)
    rules = TAPS[values["tap"]]
    grid = round(kit.grid * 1000)
    size, space, enclosure = _nm(kit, "Cnt_a"), _nm(kit, "Cnt_b"), _nm(kit, "Cnt_c")
    width = round(values["ring_width"] * 1000)

    # place the region at the origin and the Activ band around it
    region = (0, 0, round(values["width"] * 1000), round(values["height"] * 1000))
    well = _nm(kit, rules["enclosure"])
    inner = _grow(region, well)
    outer = _grow(inner, width)

    # Keep at most Cnt_b1_nr rows across the band, so that no corner forms an array that
    # needs the wider Cnt_b1 space.
    pitch = size + space
    rows = min((width - 2 * enclosure + space) // pitch, int(kit.rule("Cnt_b1_nr")))
    span = rows * size + (rows - 1) * space
    offset = (width - span) // 2 // grid * grid

    # Horizontal rows run the full length of the band. Vertical rows end Cnt_b short of the
    # innermost horizontal row, so that the corners keep the contact space.
    sides = _sides(outer, inner)
    reach = width - offset - span - space
    contact_rows = []
    for side, (x1, y1, x2, y2) in sides.items():
        for row in range(rows):
            step = offset + row * pitch
            if side == "bottom":
                box = (x1 + enclosure, y1 + step, x2 - enclosure, y1 + step + size)
            elif side == "top":
                box = (x1 + enclosure, y2 - step - size, x2 - enclosure, y2 - step)
            elif side == "left":
                box = (x1 + step, y1 - reach, x1 + step + size, y2 + reach)
            else:
                box = (x2 - step - size, y1 - reach, x2 - step, y2 + reach)
            along = box[2] - box[0] if side in ("bottom", "top") else box[3] - box[1]
            count = via_array(along, size, space, 0)[0]
            if count:
                contact_rows.append((side, box, count))

    # put pins half way up the left and right sides
    pin_bottom = ((region[1] + region[3]) // 2 - width // 2) // grid * grid
    pins = {"left": (outer[0], pin_bottom, inner[0], pin_bottom + width),
            "right": (inner[2], pin_bottom, outer[2], pin_bottom + width)}

    return {"values": values, "port": rules["port"], "layer": rules["layer"], "well": well,
            "region": region, "inner": inner, "outer": outer, "sides": sides,
            "rows": rows, "contact_rows": contact_rows,
            "contacts": sum(row[2] for row in contact_rows),
            "pins": pins}


def meant(values, kit=None):
    """Record entries of the ring as meant, computed from the parameters alone."""
    from ametripler.record import snap

    kit = _kit(kit)
    ring = plan(values, kit)

    def um(box):
        return [snap(value / 1000, kit.grid) for value in box]

    return {
        "ring": {"tap": ring["values"]["tap"], "port": ring["port"],
                 "width_um": snap(ring["values"]["ring_width"], kit.grid),
                 "contact_rows": ring["rows"], "contacts": ring["contacts"]},
        "geometry": {
            "guard_rings": [{"name": "ring", "layers": ["Activ", ring["layer"], "Metal1"],
                             "outer_um": um(ring["outer"]), "inner_um": um(ring["inner"]),
                             "region_um": um(ring["region"])}],
            "shields": [],
            "pairs": [],
        },
    }


def schematic(values):
    from ametripler.schematic import render

    values = parameters(**values)
    context = dict(values, port=TAPS[values["tap"]]["port"])
    return values["name"], render("guard_ring.spice.j2", context, REQUIRED + ("port",))


# layout, run inside KLayout
def draw(canvas, values):
    from ametripler.record import cell_record

    values = parameters(kit=canvas.kit, **values)
    ring = plan(values, canvas.kit)
    drawing = canvas.open(values["name"])

    def um(box):
        return tuple(value / 1000 for value in box)

    # draw diffusion, metal and the implant or well of each side
    for box in ring["sides"].values():
        drawing.box("Activ", *um(box))
        drawing.box("Metal1", *um(box))
        drawing.box(ring["layer"], *um(_grow(box, ring["well"])))

    # fill the contact rows
    for side, box, _ in ring["contact_rows"]:
        drawing.contact_row(*um(box), side in ("bottom", "top"))

    # label both vertical sides
    for side, box in ring["pins"].items():
        drawing.pin(ring["port"], "Metal1", *um(box), side)

    record = {
        "cell": values["name"],
        "generator": "guard_ring",
        "kit": canvas.kit.name,
        "parameters": {key: values[key] for key in REQUIRED},
    }
    record.update(meant(values, canvas.kit))
    record.update(cell_record(drawing))
    return drawing.cell, record


def main(arguments=None):
    command_line("guard_ring", "ptap or ntap guard ring around an empty region", SIZES, parameters,
                 {"tap": {"choices": sorted(TAPS)},
                  "width": {"type": float, "help": "region width in um"},
                  "height": {"type": float, "help": "region height in um"},
                  "ring_width": {"type": float, "help": "Activ and Metal1 band width in um"}},
                 arguments)

if __name__ == "__main__":
    main()
