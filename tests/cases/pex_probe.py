# Inductor cells for the extraction tests
import os

import pya

SMALL = {"w": "2u", "s": "2.1u", "d": "25u", "nr_r": 1}
LARGE = {"w": "3u", "s": "2.1u", "d": "36u", "nr_r": 2}
TAP = {"w": "2u", "s": "2.1u", "d": "25.84u", "nr_r": 2}
GAP = 20.0
PIN_LAYERS = {"TopMetal1": (126, 2), "TopMetal2": (134, 2), "Metal5": (67, 2), "Metal1": (8, 2)}
TEXT_PURPOSE = 25


class Probe:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = []

    def place(self, pcell, x, y, values):
        cell = self.layout.create_cell(pcell, "SG13_dev", dict(values))
        if cell is None:
            raise RuntimeError(f"PCell {pcell} could not be built from {values}")
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def label(self, metal, name, x, y):
        number, purpose = PIN_LAYERS[metal]
        for datatype in (purpose, TEXT_PURPOSE):
            self.cell.shapes(self.layout.layer(number, datatype)).insert(
                pya.DText(name, pya.DTrans(x, y)))


def terminals(cell, layout):
    found = {}
    for shape in cell.shapes(layout.layer(27, 25)).each():
        found[shape.text_string] = shape.dtext.position().x
    return found


def terminal_metal(values, pcell="inductor2"):
    return "TopMetal2" if pcell == "inductor2" and values["nr_r"] == 1 else "TopMetal1"


def inductor_line(name, nodes, pcell, values):
    return (f"{name} {' '.join(nodes)} {pcell} w={values['w']} s={values['s']} d={values['d']} "
            f"nr_r={values['nr_r']}")


def draw_pair(layout, name, left, right, open_end=False):
    probe = Probe(layout, name)
    first = probe.place("inductor2", 0.0, 0.0, left)
    second_size = layout.create_cell("inductor2", "SG13_dev", dict(right)).dbbox()
    x_right = round((first.dbbox().right + GAP - second_size.left) / 0.01) * 0.01
    second = probe.place("inductor2", x_right, 0.0, right)
    first_pins, second_pins = terminals(first, layout), terminals(second, layout)
    first_metal, second_metal = terminal_metal(left), terminal_metal(right)
    half = float(left["w"][:-1]) / 2

    # tie the left coil's LB to a cmim top plate
    x_lb = first_pins["LB"]
    probe.place("cmim", x_lb - 5, -32.0, {"w": "10u", "l": "10u"})
    if first_metal == "TopMetal2":
        probe.box((134, 0), x_lb - half, -27.0, x_lb + half, -1.0)
        probe.box((133, 0), x_lb - 0.45, -26.45, x_lb + 0.45, -25.55)
    else:
        probe.box((126, 0), x_lb - half, -22.5, x_lb + half, -1.0)

    # lead the bottom plate out on Metal5
    probe.box((67, 0), x_lb - 20, -32.6, x_lb - 5.6, -29.6)
    probe.box((67, 2), x_lb - 20, -32.6, x_lb - 17, -29.6)
    probe.label("Metal5", "bot", x_lb - 18.5, -31.1)

    # tap the substrate
    probe.place("ptap1", x_lb - 30, -45.0, {"w": "1u", "l": "1u"})
    probe.label("Metal1", "sub", x_lb - 29.5, -44.5)

    # label the coil ends on their own terminal shapes
    probe.label(first_metal, "la1", first_pins["LA"], -0.5)
    probe.label(first_metal, "lb1", x_lb, -0.5)
    probe.label(second_metal, "la2", x_right + second_pins["LA"], -0.5)
    ports = ["la1", "lb1", "la2", "lb2", "bot", "sub"]
    if open_end:
        ports.remove("lb2")
    else:
        probe.label(second_metal, "lb2", x_right + second_pins["LB"], -0.5)
    second_lb = "open" if open_end else "lb2"
    schematic = [
        f".subckt {name} {' '.join(ports)}",
        inductor_line("xl1", ["la1", "lb1", "sub"], "inductor2", left),
        inductor_line("xl2", ["la2", second_lb, "sub"], "inductor2", right),
        "xc1 lb1 bot cap_cmim w=10u l=10u",
        f".ends {name}",
    ]
    return probe.cell, schematic


def draw_tap(layout, name):
    probe = Probe(layout, name)
    coil = probe.place("inductor3", 0.0, 0.0, TAP)
    pins = terminals(coil, layout)
    probe.place("ptap1", -60.0, -10.0, {"w": "1u", "l": "1u"})
    probe.label("Metal1", "sub", -59.5, -9.5)
    probe.label("TopMetal1", "a", pins["LA"], -0.5)
    probe.label("TopMetal2", "c", pins["LC"], -0.5)
    probe.label("TopMetal1", "b", pins["LB"], -0.5)
    schematic = [f".subckt {name} a b c sub",
                 inductor_line("xl1", ["a", "c", "b", "sub"], "inductor3", TAP),
                 f".ends {name}"]
    return probe.cell, schematic


def write(layout, cell, schematic, folder):
    for kind in ("gds", "spice"):
        os.makedirs(os.path.join(folder, kind), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(folder, "gds", f"{cell.name}.gds"), options)
    with open(os.path.join(folder, "spice", f"{cell.name}.spice"), "w") as handle:
        handle.write(f"* {cell.name}: inductor probe for the extraction tests\n")
        handle.write("\n".join(schematic) + "\n")
    print(f"pex_probe: wrote {cell.name}", flush=True)


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for cell, schematic in (draw_pair(layout, "pex_pair", SMALL, LARGE),
                        draw_pair(layout, "pex_pair_swapped", LARGE, SMALL),
                        draw_pair(layout, "pex_open", SMALL, LARGE, open_end=True),
                        draw_tap(layout, "pex_tap")):
    write(layout, cell, schematic, out)
