# Inductor PCell polygon dump
#
# Run inside KLayout with the kit's PCell library:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/dump_inductor_polygons.py
# It draws every size of tests/cases/inductor_sizes.json and writes tests/cases/inductor_polygons.json.
import json
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "tests", "cases", "inductor_sizes.json")
OUTPUT = os.path.join(ROOT, "tests", "cases", "inductor_polygons.json")
LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}
READ_BACK = ("w", "s", "d", "nr_r", "lEstim", "rEstim")


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def outline(polygon, dbu):
    rings = [[[point.x * dbu, point.y * dbu] for point in polygon.each_point_hull()]]
    for hole in range(polygon.holes()):
        rings.append([[point.x * dbu, point.y * dbu] for point in polygon.each_point_hole(hole)])
    return rings


def main():
    with open(SIZES) as handle:
        sizes = json.load(handle)["sizes"]
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    entries = {}
    for size in sizes:
        values = {"w": f"{size['w_um']}u", "s": f"{size['s_um']}u", "d": f"{size['d_um']}u", "nr_r": size["nr_r"]}
        cell = layout.create_cell(size["pcell"], "SG13_dev", values)
        if cell is None:
            sys.exit(f"dump: PCell {size['pcell']} could not be built from {values}")
        parameters = cell.pcell_parameters_by_name()
        entry = {"pcell": size["pcell"], "w_um": size["w_um"], "s_um": size["s_um"], "d_um": size["d_um"],
                 "nr_r": size["nr_r"], "pcell_parameters": {key: str(parameters[key]) for key in READ_BACK},
                 "layers": {}}
        for name, layer in LAYERS.items():
            region = polygons(layout, cell, layer)
            entry["layers"][name] = {"area_um2": round(region.area() * layout.dbu ** 2, 6),
                                     "polygons": [outline(polygon, layout.dbu) for polygon in region.each()]}
        entries[size["name"]] = entry
        print(f"dump: {size['name']} lEstim {entry['pcell_parameters']['lEstim']}, "
              f"{len(entry['layers']['TopMetal2']['polygons'])} TopMetal2 polygons")
    with open(OUTPUT, "w") as handle:
        json.dump({"generated_by": "klayout -zz -r scripts/dump_inductor_polygons.py (do not edit)",
                   "sizes": entries}, handle, indent=0)
        handle.write("\n")
    print(f"dump: wrote {os.path.relpath(OUTPUT, ROOT)}")


main()
