# Two-winding transformer generator
import argparse

from ametripler.primitives import command_line, length, seed

SIZES = {
    "side_s": {"arrangement": "side",
               "primary": {"w": 5.0, "s": 2.1, "d": 60.0, "nr_r": 1},
               "secondary": {"w": 5.0, "s": 2.1, "d": 60.0, "nr_r": 1}},
    "side_m": {"arrangement": "side",
               "primary": {"w": 8.0, "s": 2.1, "d": 110.0, "nr_r": 1},
               "secondary": {"w": 8.0, "s": 2.1, "d": 110.0, "nr_r": 1}},
    "side_l": {"arrangement": "side",
               "primary": {"w": 10.0, "s": 2.1, "d": 200.0, "nr_r": 1},
               "secondary": {"w": 10.0, "s": 2.1, "d": 200.0, "nr_r": 1}},
    "nested_s": {"arrangement": "nested",
                 "primary": {"w": 3.0, "s": 2.1, "d": 116.0, "nr_r": 1},
                 "secondary": {"w": 3.0, "s": 2.1, "d": 40.0, "nr_r": 1}},
    "nested_m": {"arrangement": "nested",
                 "primary": {"w": 5.0, "s": 2.1, "d": 140.0, "nr_r": 1},
                 "secondary": {"w": 5.0, "s": 2.1, "d": 60.0, "nr_r": 1}},
    "nested_l": {"arrangement": "nested",
                 "primary": {"w": 8.0, "s": 2.1, "d": 176.0, "nr_r": 1},
                 "secondary": {"w": 8.0, "s": 2.1, "d": 90.0, "nr_r": 1}},
}
REQUIRED = ("name", "arrangement", "primary", "secondary")
WINDING_KEYS = ("w", "s", "d", "nr_r")
WINDINGS = ("primary", "secondary")
PCELL = "inductor2"

# rotations of primary and secondary, the primary outside when nested
ROTATIONS = {"side": (0, 0), "nested": (0, 180)}

# PCell drawing facts, in um
STEP = 0.01
MARKER_MARGIN = 30.0
LEAD_BEYOND_MARKER = 1.0
NOFILL_MAX = 400.0
TOPMETAL2_SPACE = 2.0

# own drawing, in um
MARKER_SPACE = 5.0
RING_CLEARANCE = 2.0
RING_WIDTH = 0.8
PSD_ENCLOSURE = 0.2
CONTACT_END_CLEARANCE = 0.12
LEAD_OVERHANG = 2.0
PIN_LENGTH = 2.0
RING_LAYERS = ["Activ", "pSD", "Metal1"]
WINDING_LAYERS = ["TopMetal2", "TopMetal1", "TopVia2", "IND"]


class TransformerError(ValueError):
    pass


def minimum_diameter(w, s):
    """Least inner diameter of a single-turn inductor2, as the kit's inductor_minD computes it."""
    from ametripler.model.spiral import minimum_diameter as pcell_minimum

    return pcell_minimum(w, s, 1)


def marker_size(winding):
    return winding["d"] + 2 * winding["w"] + 2 * MARKER_MARGIN


def _winding(label, winding):
    if not isinstance(winding, dict):
        raise TransformerError(f"transformer: {label} must be a table of {', '.join(WINDING_KEYS)}, "
                               f"got {winding!r}")
    unknown = sorted(set(winding) - set(WINDING_KEYS))
    missing = [key for key in WINDING_KEYS if key not in winding]
    if unknown or missing:
        raise TransformerError(f"transformer: {label} has unknown keys {unknown} or misses {missing}")
    for key in ("w", "s", "d"):
        length("transformer", f"{label} {key}", winding[key], STEP, TransformerError)
    nr_r = winding["nr_r"]
    if isinstance(nr_r, bool) or not isinstance(nr_r, int) or nr_r < 1:
        raise TransformerError(f"transformer: {label} nr_r must be a positive integer, got {nr_r!r}")

    # Only a single turn is mirror symmetric by itself, because the PCell's crossings put
    # TopMetal1 on one side of each crossing only.
    if nr_r != 1:
        raise TransformerError(f"transformer: {label} nr_r={nr_r} is not mirror symmetric; "
                               "the generator draws single-turn windings (nr_r=1)")
    from ametripler.model.spiral import SPACE_MIN, WIDTH_MIN

    w, s, d = (round(winding[key], 3) for key in ("w", "s", "d"))
    if w < WIDTH_MIN or s < SPACE_MIN:
        raise TransformerError(f"transformer: {label} w={w} and s={s} are below the PCell's "
                               f"{WIDTH_MIN} and {SPACE_MIN} um")
    least = minimum_diameter(w, s)
    if d < least:
        raise TransformerError(f"transformer: {label} d={d} um is below the kit's minimum {least} um "
                               f"for w={w}, s={s} and nr_r=1")
    checked = {"w": w, "s": s, "d": d, "nr_r": nr_r}
    if marker_size(checked) >= NOFILL_MAX:
        raise TransformerError(f"transformer: {label} marker of {marker_size(checked):.2f} um reaches "
                               f"the kit's {NOFILL_MAX} um limit on a nofill area (GFil.i)")
    return checked


def lead_clearance(outer, inner):
    """Space from the end of the inner winding's lead to the outer turn, when nested."""
    return round(outer["d"] / 2 - inner["d"] / 2 - inner["w"] - MARKER_MARGIN - LEAD_BEYOND_MARKER, 3)


def parameters(size=None, **overrides):
    values = seed("transformer", SIZES, REQUIRED, size, overrides, TransformerError)
    if values["arrangement"] not in ROTATIONS:
        raise TransformerError(f"transformer: unknown arrangement {values['arrangement']!r}; "
                               f"known: {', '.join(ROTATIONS)}")
    for label in WINDINGS:
        values[label] = _winding(label, values[label])

    primary, secondary = values["primary"], values["secondary"]
    if values["arrangement"] == "side" and primary != secondary:
        raise TransformerError("transformer: side windings must be equal to be mirror images, got "
                               f"{primary} and {secondary}")
    if values["arrangement"] == "nested":
        clearance = lead_clearance(primary, secondary)
        if clearance < TOPMETAL2_SPACE:
            raise TransformerError(
                f"transformer: the secondary's leads end {clearance} um from the primary's turn, "
                f"less than the TopMetal2 space of {TOPMETAL2_SPACE} um; widen the primary's d")
    return values


def _length(value):
    return f"{value:g}u"


def terminal_nodes(rotation_deg, port_a, port_b):
    """Nodes of one inductor2 in the order the kit's LVS deck numbers its terminals.

    The deck sorts an inductor's terminals by their place from left to right, so a winding
    turned by 180 degrees lists LB before LA.
    """
    return [port_b, port_a] if rotation_deg == 180 else [port_a, port_b]


def windings(values):
    listed = []
    for label, rotation, device, ports in zip(WINDINGS, ROTATIONS[values["arrangement"]],
                                              ("xlp", "xls"), (("p1", "p2"), ("s1", "s2"))):
        winding = values[label]
        listed.append({"name": label, "device": device, "rotation_deg": rotation,
                       "ports": {"LA": ports[0], "LB": ports[1]},
                       "nodes": terminal_nodes(rotation, *ports),
                       "w": _length(winding["w"]), "s": _length(winding["s"]),
                       "d": _length(winding["d"]), "nr_r": winding["nr_r"]})
    return listed


def schematic(values):
    from ametripler.schematic import render

    values = parameters(**values)
    context = dict(values, pcell=PCELL, windings=windings(values))
    return values["name"], render("transformer.spice.j2", context, REQUIRED)


# layout, run inside KLayout
def _pcell_values(winding):
    return {"w": _length(winding["w"]), "s": _length(winding["s"]), "d": _length(winding["d"]),
            "nr_r": winding["nr_r"]}


def _winding_geometry(canvas, cell, winding):
    dbu = canvas.layout.dbu
    marker = canvas.region(cell, "IND").bbox().to_dtype(dbu)
    turn = canvas.region(cell, "TopMetal2").bbox().to_dtype(dbu)
    leads = {}
    for text, position in canvas.texts(cell, "IND", "text"):
        for shape in cell.shapes(canvas.layer("TopMetal2", "pin")).each():
            if text in ("LA", "LB") and shape.dbbox().contains(position):
                leads[text] = shape.dbbox()
    if sorted(leads) != ["LA", "LB"] or marker.empty() or turn.empty():
        raise TransformerError(f"{PCELL} PCell: marker, turn or TopMetal2 leads LA and LB not found")

    # check the drawing facts that the parameters rely on
    expected_top = MARKER_MARGIN + 2 * winding["w"] + winding["d"]
    lead_end = -LEAD_BEYOND_MARKER
    if abs(marker.left + marker.right) > 1e-6 or abs(turn.left + turn.right) > 1e-6 or \
            abs(turn.top - expected_top) > 1e-6 or abs(marker.bottom) > 1e-6 or \
            any(abs(lead.bottom - lead_end) > 1e-6 for lead in leads.values()):
        raise TransformerError(f"{PCELL} PCell: turn {turn} or marker {marker} is not where "
                               f"w={winding['w']} and d={winding['d']} put it")
    centre_y = round(turn.top - winding["w"] - winding["d"] / 2, 3)
    return {"marker": marker, "leads": leads, "centre_y": centre_y}


def _substrate_ring(drawing, inner):
    space = drawing.kit.rule("Cnt_b")
    x1, y1, x2, y2 = inner
    outer = (x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y2 + RING_WIDTH)
    segments = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
                (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]

    # diffusion, implant and metal
    for left, bottom, right, top in segments:
        drawing.box("Activ", left, bottom, right, top)
        drawing.box("Metal1", left, bottom, right, top)
        drawing.box("pSD", left - PSD_ENCLOSURE, bottom - PSD_ENCLOSURE, right + PSD_ENCLOSURE,
                    top + PSD_ENCLOSURE)

    # contacts, centred on each segment so that they mirror about x = 0
    for low_y, high_y in ((outer[1], y1), (y2, outer[3])):
        drawing.contact_row(outer[0] + CONTACT_END_CLEARANCE, low_y, outer[2] - CONTACT_END_CLEARANCE,
                            high_y, True)
    for low_x, high_x in ((outer[0], x1), (x2, outer[2])):
        drawing.contact_row(low_x, y1 + space + CONTACT_END_CLEARANCE, high_x,
                            y2 - space - CONTACT_END_CLEARANCE, False)
    return outer


def _world(instance, box):
    return instance.dcplx_trans * box


def draw(canvas, values):
    from ametripler.record import cell_record, snap

    values = parameters(**values)
    arrangement = values["arrangement"]
    drawing = canvas.open(values["name"])
    listed = windings(values)
    cells = [canvas.driver.cell(PCELL, **_pcell_values(values[label])) for label in WINDINGS]
    geometry = [_winding_geometry(canvas, cell, values[label]) for cell, label in zip(cells, WINDINGS)]

    # place the windings
    if arrangement == "side":
        offset = round(MARKER_SPACE / 2 + geometry[0]["marker"].right, 3)
        origins = [(-offset, 0.0), (offset, 0.0)]
    else:
        origins = [(0.0, 0.0), (0.0, round(geometry[0]["centre_y"] + geometry[1]["centre_y"], 3))]
    instances = []
    for winding, origin in zip(listed, origins):
        instances.append(drawing.place(PCELL, origin[0], origin[1], winding["rotation_deg"],
                                       **_pcell_values(values[winding["name"]])))
    markers = [_world(instance, item["marker"]) for instance, item in zip(instances, geometry)]

    # substrate ring around the markers
    bounds = markers[0] + markers[1]
    inner = (bounds.left - RING_CLEARANCE, bounds.bottom - RING_CLEARANCE,
             bounds.right + RING_CLEARANCE, bounds.top + RING_CLEARANCE)
    ring = _substrate_ring(drawing, inner)
    bottom_end = round(ring[1] - LEAD_OVERHANG, 3)
    top_end = round(ring[3] + LEAD_OVERHANG, 3)

    for winding, instance, item in zip(listed, instances, geometry):
        for terminal, port in winding["ports"].items():
            lead = _world(instance, item["leads"][terminal])
            if winding["rotation_deg"] == 0:
                # extend a lead down past the ring
                drawing.box("TopMetal2", lead.left, bottom_end, lead.right, lead.bottom)
                drawing.pin(port, "TopMetal2", lead.left, bottom_end, lead.right,
                            bottom_end + PIN_LENGTH, "bottom")
                continue

            # take a turned lead down to TopMetal1 and out under the outer turn
            width = lead.width()
            drawing.via(lead.left, lead.top - width, lead.right, lead.top, "TopMetal1", "TopMetal2")
            drawing.box("TopMetal1", lead.left, lead.top - width, lead.right, top_end)
            drawing.pin(port, "TopMetal1", lead.left, top_end - PIN_LENGTH, lead.right, top_end, "top")

    middle = round((ring[1] + ring[3]) / 2, 3)
    drawing.pin("vss", "Metal1", ring[0], middle - PIN_LENGTH / 2, ring[0] + RING_WIDTH,
                middle + PIN_LENGTH / 2, "left")
    drawing.pin("vss", "Metal1", ring[2] - RING_WIDTH, middle - PIN_LENGTH / 2, ring[2],
                middle + PIN_LENGTH / 2, "right")

    # record what was drawn
    grid = canvas.kit.grid
    placed = []
    for winding, instance in zip(listed, instances):
        transform = instance.dtrans
        pcell_values = instance.pcell_parameters_by_name()
        placed.append({
            "name": winding["name"],
            "pcell": instance.cell.pcell_declaration().name(),
            "w_um": _micrometres(pcell_values["w"]),
            "s_um": _micrometres(pcell_values["s"]),
            "d_um": _micrometres(pcell_values["d"]),
            "nr_r": pcell_values["nr_r"],
            "origin_um": [snap(transform.disp.x, grid), snap(transform.disp.y, grid)],
            "rotation_deg": transform.angle * 90,
            "mirror": transform.is_mirror(),
        })
    record = {
        "cell": values["name"],
        "generator": "transformer",
        "kit": canvas.kit.name,
        "arrangement": arrangement,
        "parameters": {key: values[key] for key in REQUIRED},
        "mirror_axis": {"direction": "vertical", "x_um": 0.0},
        "windings": placed,
        "markers": [{"name": winding["name"],
                     "box_um": [snap(value, grid) for value in
                                (marker.left, marker.bottom, marker.right, marker.top)]}
                    for winding, marker in zip(listed, markers)],
        "ring_um": [snap(value, grid) for value in ring],
        "geometry": {
            "guard_rings": [{"name": "substrate", "layers": RING_LAYERS,
                             "outer_um": [snap(value, grid) for value in ring],
                             "inner_um": [snap(value, grid) for value in inner],
                             "region_um": [snap(value, grid) for value in
                                           (bounds.left, bounds.bottom, bounds.right, bounds.top)]}],
            "shields": [],
            "pairs": [{"name": "windings", "axis": "vertical", "axis_um": 0.0,
                       "box_um": [snap(ring[0], grid), bottom_end, snap(ring[2], grid), top_end],
                       "layers": WINDING_LAYERS}],
        },
    }
    record.update(cell_record(drawing))
    return drawing.cell, record


def _micrometres(text):
    if not isinstance(text, str) or not text.endswith("u"):
        raise TransformerError(f"{PCELL} PCell length {text!r} is not in um")
    return round(float(text[:-1]), 3)


def _winding_option(text):
    try:
        w, s, d = (float(part) for part in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"expected W,S,D in um, got {text!r}") from error
    return {"w": w, "s": s, "d": d, "nr_r": 1}


def main(arguments=None):
    command_line("transformer", "two inductor2 windings side by side or nested", SIZES, parameters,
                 {"arrangement": {"choices": sorted(ROTATIONS)},
                  "primary": {"type": _winding_option, "help": "W,S,D in um"},
                  "secondary": {"type": _winding_option, "help": "W,S,D in um"}},
                 arguments)

if __name__ == "__main__":
    main()
