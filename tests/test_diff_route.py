# Shielded differential route generator
import json
import os
import subprocess
import sys

import pya
import pytest

from ametripler.fingerprint import read
from ametripler.primitives import diff_route
from ametripler.primitives.diff_route import RouteError
from ametripler.record import off_grid
from ametripler.schematic import SchematicError, render

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = [f"diff_route_{size}" for size in diff_route.SIZES]
SHIELDS = ("lower", "upper", "below")


def load_record(folder, name):
    with open(folder / "sidecar" / f"{name}.json") as handle:
        return json.load(handle)


def region(layout, cell, kit, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def uncovered_um2(layout, cell, kit, name, box_um):
    """Area of box_um that the layer does not cover, in um2."""
    wanted = pya.Region(pya.DBox(*box_um).to_itype(layout.dbu))
    return (wanted - region(layout, cell, kit, name)).area() * layout.dbu ** 2


def labels(layout, cell, kit, metal):
    index = layout.find_layer(*kit.layer(metal, "pin"))
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((shape.text_string, shape.dtext.position()))
    return found


# parameters
def test_every_size_is_valid():
    for size in diff_route.SIZES:
        values = diff_route.parameters(size)
        print(f"{values['name']}: {values['length']} um")
        assert values["name"] == f"diff_route_{size}"
    assert [diff_route.parameters(size)["length"] for size in ("s", "m", "l")] == [50.0, 100.0, 200.0]


def test_minimums_come_from_the_kit_rules(kit):
    least = diff_route.minimums(kit)
    assert least["width"] == kit.rule("TM1_a") == 1.64
    assert least["gap"] == least["space"] == kit.rule("TM1_b") == 1.64
    # one TopVia1 row: 0.42 um cut with 0.42 um of TopMetal1 on each side, 1.26 um < 1.64 um
    assert least["shield"] == 1.64
    assert least["length"] == 2 * diff_route.PIN_LENGTH


class RuleTable:
    def __init__(self, **rules):
        self.rules = dict({"TM1_a": 1.64, "TM1_b": 1.64, "TV1_a": 0.42, "TV1_c": 0.1, "TV1_d": 0.42},
                          **rules)

    def rule(self, key):
        from ametripler.kit import KitError

        if key not in self.rules:
            raise KitError(f"rule {key} is not in the kit's rule values")
        return self.rules[key]


@pytest.mark.parametrize("rules, shield, length", [
    # the via row rules the shield when it needs more than TM1.a, in either enclosure
    ({"TV1_c": 0.9, "TV1_d": 0.1}, 2.22, 4.0),
    ({"TV1_c": 0.1, "TV1_d": 0.9}, 2.22, 4.0),
    # and the length when it needs more than the two pin boxes
    ({"TV1_c": 2.0}, 4.42, 4.42),
    ({"TM1_a": 2.5}, 2.5, 4.0),
])
def test_minimums_take_the_greater_rule(rules, shield, length):
    least = diff_route.minimums(RuleTable(**rules))
    assert least["shield"] == pytest.approx(shield) and least["length"] == pytest.approx(length)


def test_minimums_without_a_rule_fail():
    from ametripler.kit import KitError

    table = RuleTable()
    del table.rules["TV1_d"]
    with pytest.raises(KitError, match="TV1_d"):
        diff_route.minimums(table)


@pytest.mark.parametrize("length", [0.0, -50.0, 0, -0.005])
def test_zero_or_negative_length_fails(length):
    with pytest.raises(RouteError, match="length must be a positive length"):
        diff_route.parameters("s", length=length)


@pytest.mark.parametrize("key, value", [("length", 50.003), ("width", 2.001), ("gap", 2.0025),
                                        ("space", 1.999), ("shield", 2.002)])
def test_off_grid_values_fail(key, value):
    with pytest.raises(RouteError, match="on the 0.005 um grid"):
        diff_route.parameters("s", **{key: value})


@pytest.mark.parametrize("key, value", [("width", "2u"), ("gap", True), ("space", float("nan")),
                                        ("shield", None), ("length", float("inf"))])
def test_garbled_values_fail(key, value):
    with pytest.raises(RouteError, match=f"{key} must be a positive length"):
        diff_route.parameters("s", **{key: value})


@pytest.mark.parametrize("key", ["width", "gap", "space", "shield"])
def test_value_just_under_the_rule_fails(key):
    # TM1.a and TM1.b are 1.64 um, and one grid step less is refused
    assert diff_route.parameters("s", **{key: 1.64})[key] == 1.64
    with pytest.raises(RouteError, match=f"{key} 1.635 um is below the 1.64 um"):
        diff_route.parameters("s", **{key: 1.635})


def test_length_under_two_pins_fails():
    assert diff_route.parameters("s", length=4.0)["length"] == 4.0
    with pytest.raises(RouteError, match="length 3.995 um is below the 4.0 um"):
        diff_route.parameters("s", length=3.995)


def test_missing_unknown_or_garbled_parameters_fail():
    with pytest.raises(RouteError, match="missing parameter shield"):
        diff_route.parameters(name="route", length=50.0, width=2.0, gap=2.0, space=2.0)
    with pytest.raises(RouteError, match="unknown parameter metal"):
        diff_route.parameters("s", metal="Metal5")
    with pytest.raises(RouteError, match="name must be an identifier"):
        diff_route.parameters("s", name="diff route")
    with pytest.raises(RouteError, match="no size 'xl'"):
        diff_route.parameters("xl")


# boxes and record
def test_boxes_stack_across_the_route():
    meant = diff_route.boxes(diff_route.parameters("s", width=1.8, gap=2.2, space=2.5, shield=1.7))
    # 1.7 shield, 2.5 space, 1.8 p, 2.2 gap, 1.8 n, 2.5 space, 1.7 shield: 14.2 um across
    assert meant["lower"] == (0.0, 0.0, 50.0, 1.7)
    assert meant["p"] == (0.0, 4.2, 50.0, 6.0)
    assert meant["n"] == (0.0, 8.2, 50.0, 10.0)
    assert meant["upper"] == (0.0, 12.5, 50.0, 14.2)
    assert meant["plane"] == (0.0, 0.0, 50.0, 14.2)
    assert meant["route"] == (0.0, 4.2, 50.0, 10.0)


def test_planned_record_is_on_the_grid_and_holds_the_shield(kit):
    values = diff_route.parameters("m", width=1.645, gap=1.715, space=2.005, shield=1.905)
    record = diff_route.planned_record(values, kit)
    assert off_grid(record, kit.grid) == []
    assert (record["width_um"], record["gap_um"], record["space_um"], record["shield_width_um"]) == \
        (1.645, 1.715, 2.005, 1.905)
    geometry = record["geometry"]
    assert geometry["guard_rings"] == []
    assert geometry["pairs"] == [{"name": "wires", "axis": "horizontal", "axis_um": 6.4125,
                                  "box_um": [0.0, 0.0, 100.0, 12.825],
                                  "layers": ["TopMetal1", "TopVia1", "Metal5"]}]
    assert len(geometry["shields"]) == 1
    shield = geometry["shields"][0]
    assert shield["direction"] == "horizontal" and shield["route_layer"] == "TopMetal1"
    assert [shield[name]["layer"] for name in SHIELDS] == ["TopMetal1", "TopMetal1", "Metal5"]
    assert shield["route_um"][0] == 0.0 and shield["route_um"][2] == 100.0
    for name in SHIELDS:
        box = shield[name]["box_um"]
        assert box[0] == 0.0 and box[2] == 100.0
        kit.layer(shield[name]["layer"])
    route = shield["route_um"]
    assert shield["lower"]["box_um"][3] < route[1] and shield["upper"]["box_um"][1] > route[3]
    assert shield["below"]["box_um"][1] <= route[1] and shield["below"]["box_um"][3] >= route[3]
    wires = {wire["name"]: wire["box_um"] for wire in record["wires"]}
    assert wires["p"][1] == route[1] and wires["n"][3] == route[3]


# schematic
def test_schematic_holds_the_ports_and_no_device():
    name, text = diff_route.schematic(diff_route.parameters("m"))
    print(text)
    assert name == "diff_route_m"
    lines = text.splitlines()
    assert lines[0] == "* diff_route_m: shielded differential route, 100 um of TopMetal1 over a Metal5 plane"
    assert lines[1] == "* generated by ametripler/primitives/diff_route.py; do not edit"
    assert "wires 2 um wide and 2 um apart, shields 2 um wide at 2 um" in lines[2]
    assert [line for line in lines if not line.startswith("*")] == [
        ".subckt diff_route_m p n vss", ".ends diff_route_m"]


def test_schematic_refuses_bad_values():
    with pytest.raises(RouteError, match="width 1.5 um is below"):
        diff_route.schematic({"name": "route", "length": 50.0, "width": 1.5, "gap": 2.0, "space": 2.0,
                              "shield": 2.0})
    with pytest.raises(SchematicError, match="missing parameter shield"):
        render("diff_route.spice.j2", {"name": "route", "length": 50.0, "width": 2.0, "gap": 2.0,
                                       "space": 2.0}, diff_route.REQUIRED)


def test_command_line_writes_schematic_and_refuses_bad_sizes(root, tmp_path):
    command = [sys.executable, "-m", "ametripler.primitives.diff_route", "--name", "route_cli",
               "--length", "75", "--width", "2", "--gap", "2", "--space", "2", "--shield", "2",
               "--schematic-only", "--build", str(tmp_path)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".subckt route_cli p n vss" in (tmp_path / "spice" / "route_cli.spice").read_text()
    command[command.index("--width") + 1] = "1.6"
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "below the 1.64 um" in result.stderr


# built cells
@pytest.mark.parametrize("name", CELLS)
def test_record_geometry_is_the_planned_one(library, kit, name):
    record = load_record(library, name)
    planned = diff_route.planned_record(diff_route.parameters(name.split("_")[-1]), kit)
    assert {key: value for key, value in record.items() if key not in ("bbox_um", "pins")} == planned
    assert off_grid(record, kit.grid) == []
    sides = {}
    for pin in record["pins"]:
        assert pin["layer"] == "TopMetal1"
        sides.setdefault(pin["name"], []).append(pin["side"])
    assert {net: sorted(listed) for net, listed in sides.items()} == {
        "p": ["left", "right"], "n": ["left", "right"], "vss": ["left", "left", "right", "right"]}


@pytest.mark.parametrize("name", CELLS)
def test_route_box_holds_both_wires(library, kit, name):
    layout, cell = read(str(library / "gds" / f"{name}.gds"))
    shield = load_record(library, name)["geometry"]["shields"][0]
    route = pya.DBox(*shield["route_um"])
    metal = region(layout, cell, kit, shield["route_layer"]).merged()
    found = {}
    for text, position in labels(layout, cell, kit, shield["route_layer"]):
        if text not in ("p", "n"):
            continue
        under = [polygon for polygon in metal.each() if polygon.to_dtype(layout.dbu).inside(position)]
        assert len(under) == 1, f"{text} label at {position}"
        found.setdefault(text, set()).add(under[0].to_dtype(layout.dbu).bbox())
    assert sorted(found) == ["n", "p"]
    for text, wires in found.items():
        assert len(wires) == 1, f"the {text} labels lie on {len(wires)} wires"
        wire = wires.pop()
        print(f"{name} {text}: {wire} inside {route}")
        assert route.contains(wire.p1) and route.contains(wire.p2)
        assert wire.left == route.left and wire.right == route.right


# Stands in for lvs, which signoff refuses for a cell that holds no device. The drawn
# TopMetal1, TopVia1 and Metal5 must form exactly three nets, one for each port.
@pytest.mark.parametrize("name", CELLS)
def test_drawn_metal_forms_one_net_for_each_port(library, kit, name):
    layout, cell = read(str(library / "gds" / f"{name}.gds"))
    extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    layers = {metal: extractor.make_layer(layout.find_layer(*kit.layer(metal)), metal)
              for metal in ("TopMetal1", "TopVia1", "Metal5")}
    for layer in layers.values():
        extractor.connect(layer)
    extractor.connect(layers["TopMetal1"], layers["TopVia1"])
    extractor.connect(layers["TopVia1"], layers["Metal5"])
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(name)
    nets = {}
    for text, position in labels(layout, cell, kit, "TopMetal1"):
        net = extractor.probe_net(layers["TopMetal1"], position)
        assert net is not None, f"{text} label at {position} lies on no net"
        nets.setdefault(net.cluster_id, []).append(text)
    count = len(list(circuit.each_net()))
    print(f"{name}: {count} nets, labels {sorted(nets.values())}")
    assert count == 3
    assert sorted(sorted(names) for names in nets.values()) == [["n", "n"], ["p", "p"], ["vss"] * 4]
