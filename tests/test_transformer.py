# Transformer generator
import json
import math
import subprocess
import sys

import pya
import pytest

from ametripler.fingerprint import read
from ametripler.primitives import transformer
from ametripler.primitives.transformer import TransformerError

CELLS = [f"transformer_{size}" for size in transformer.SIZES]
SYMMETRIC_LAYERS = ["TopMetal1", "TopMetal2", "TopVia2", "IND", "Activ", "pSD", "Cont", "Metal1"]


def winding(w=5.0, s=2.1, d=60.0, nr_r=1):
    return {"w": w, "s": s, "d": d, "nr_r": nr_r}


def side(**changes):
    return transformer.parameters(name="tx", arrangement="side", primary=winding(**changes),
                                  secondary=winding(**changes))


def nested(outer_d, inner=None):
    return transformer.parameters(name="tx", arrangement="nested", primary=winding(w=3.0, d=outer_d),
                                  secondary=inner or winding(w=3.0, d=40.0))


# parameters
def test_every_size_is_valid():
    for size in transformer.SIZES:
        values = transformer.parameters(size)
        print(f"{values['name']}: {values['primary']} and {values['secondary']}")
        assert values["arrangement"] == size.split("_")[0]


@pytest.mark.parametrize("w, least", [(2.0, 14.76), (10.0, 53.39)])
def test_minimum_diameter_matches_a_hand_calculation(w, least):
    # (s + 2 w)(1 + sqrt 2)/2 + 0.02, floored to 5 nm and doubled:
    # w = 2: 7.3834 -> 7.38 -> 14.76; w = 10: 26.6971 -> 26.695 -> 53.39
    assert transformer.minimum_diameter(w, 2.1) == least
    assert side(w=w, d=least)["primary"]["d"] == least
    with pytest.raises(TransformerError, match="below the kit's minimum"):
        side(w=w, d=round(least - 0.01, 2))


@pytest.mark.parametrize("key, value", [("w", "5u"), ("w", True), ("w", float("nan")), ("w", -5.0),
                                        ("s", 2.105), ("d", None), ("nr_r", 1.0), ("nr_r", "1"),
                                        ("nr_r", True), ("nr_r", 0)])
def test_garbled_winding_values_fail(key, value):
    with pytest.raises(TransformerError, match=f"{key} must be"):
        side(**{key: value})


def test_crossing_windings_fail():
    with pytest.raises(TransformerError, match="not mirror symmetric"):
        side(nr_r=2, d=80.0)


@pytest.mark.parametrize("key, value", [("w", 1.99), ("s", 2.09)])
def test_width_or_space_below_the_pcell_fails(key, value):
    with pytest.raises(TransformerError, match="below the PCell's"):
        side(**{key: value})


def test_missing_unknown_or_garbled_winding_table_fails():
    with pytest.raises(TransformerError, match="misses \\['d'\\]"):
        transformer.parameters("side_s", primary={"w": 5.0, "s": 2.1, "nr_r": 1})
    with pytest.raises(TransformerError, match="unknown keys \\['turns'\\]"):
        transformer.parameters("side_s", primary=dict(winding(), turns=1))
    with pytest.raises(TransformerError, match="must be a table"):
        transformer.parameters("side_s", secondary="5,2.1,60")
    with pytest.raises(TransformerError, match="missing parameter secondary"):
        transformer.parameters(name="tx", arrangement="side", primary=winding())
    with pytest.raises(TransformerError, match="unknown parameter gap"):
        transformer.parameters("side_s", gap=5.0)
    with pytest.raises(TransformerError, match="name must be an identifier"):
        transformer.parameters("side_s", name="side s")


@pytest.mark.parametrize("arrangement", ["stacked", "", None])
def test_unknown_arrangement_fails(arrangement):
    with pytest.raises(TransformerError, match="unknown arrangement"):
        transformer.parameters("side_s", arrangement=arrangement)


def test_unknown_size_fails():
    with pytest.raises(TransformerError, match="no size 'side_xl'"):
        transformer.parameters("side_xl")


@pytest.mark.parametrize("first, second", [(60.0, 60.01), (60.01, 60.0)])
def test_unequal_side_windings_fail(first, second):
    with pytest.raises(TransformerError, match="must be equal"):
        transformer.parameters(name="tx", arrangement="side", primary=winding(d=first),
                               secondary=winding(d=second))


def test_nested_lead_clearance_limit():
    # inner lead ends 20 + 3 + 30 + 1 = 54 um from the centre; the outer turn must start 2 um beyond
    assert transformer.lead_clearance(winding(w=3.0, d=112.0), winding(w=3.0, d=40.0)) == 2.0
    assert nested(112.0)["primary"]["d"] == 112.0
    with pytest.raises(TransformerError, match="less than the TopMetal2 space"):
        nested(111.98)


def test_marker_at_the_nofill_limit_fails():
    # marker: d + 2 w + 60 um, refused at 400 um
    assert side(w=10.0, d=319.99)["primary"]["d"] == 319.99
    with pytest.raises(TransformerError, match="GFil.i"):
        side(w=10.0, d=320.0)


# schematic
def test_schematic_of_a_side_cell():
    name, text = transformer.schematic(transformer.parameters("side_s"))
    print(text)
    assert name == "transformer_side_s"
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines == [
        ".subckt transformer_side_s p1 p2 s1 s2 vss",
        "xlp p1 p2 vss inductor2 w=5u s=2.1u d=60u nr_r=1",
        "xls s1 s2 vss inductor2 w=5u s=2.1u d=60u nr_r=1",
        ".ends transformer_side_s",
    ]
    assert "generated by ametripler/primitives/transformer.py; do not edit" in text


def test_schematic_lists_a_turned_winding_from_left_to_right():
    _, text = transformer.schematic(transformer.parameters("nested_m"))
    assert "xlp p1 p2 vss inductor2 w=5u s=2.1u d=140u nr_r=1" in text
    assert "xls s2 s1 vss inductor2 w=5u s=2.1u d=60u nr_r=1" in text
    assert transformer.terminal_nodes(0, "a", "b") == ["a", "b"]
    assert transformer.terminal_nodes(180, "a", "b") == ["b", "a"]


def test_command_line_writes_a_schematic_and_refuses_a_garbled_winding(root, tmp_path):
    command = [sys.executable, "-m", "ametripler.primitives.transformer", "--name", "tx_cli",
               "--arrangement", "nested", "--primary", "3,2.1,116", "--secondary", "3,2.1,40",
               "--schematic-only", "--build", str(tmp_path)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "spice" / "tx_cli.spice").read_text()
    assert "xls s2 s1 vss inductor2 w=3u s=2.1u d=40u" in written
    command[command.index("--secondary") + 1] = "3,2.1"
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "expected W,S,D" in result.stderr


# drawn cells
def load(library, name):
    record = json.loads((library / "sidecar" / f"{name}.json").read_text())
    layout, cell = read(str(library / "gds" / f"{name}.gds"))
    return record, layout, cell


def region(layout, cell, kit, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))


def placed_windings(cell):
    return [instance for instance in cell.each_inst() if instance.cell.name.startswith("inductor2")]


def mirror_xor_area(shapes, axis_um, dbu):
    mirrored = shapes.transformed(pya.Trans(pya.Trans.M90, pya.Vector(round(2 * axis_um / dbu), 0)))
    return (shapes ^ mirrored).area() * dbu * dbu


@pytest.mark.parametrize("name", CELLS)
def test_record_windings_match_the_drawn_instances(library, kit, name):
    record, layout, cell = load(library, name)
    instances = placed_windings(cell)
    assert len(instances) == len(record["windings"]) == 2
    dbu = layout.dbu
    for listed, instance, marker in zip(record["windings"], instances, record["markers"]):
        transform = instance.dcplx_trans
        print(f"{name} {listed['name']}: at {transform.disp}, {transform.angle} degrees")
        assert listed["origin_um"] == pytest.approx([transform.disp.x, transform.disp.y], abs=1e-6)
        assert listed["rotation_deg"] == round(transform.angle)
        assert listed["mirror"] is transform.is_mirror() is False
        assert listed["pcell"] == "inductor2" and listed["nr_r"] == 1

        # w, s and d from the winding's own shapes
        child = instance.cell
        turn = region(layout, child, kit, "TopMetal2").bbox().to_dtype(dbu)
        assert turn.width() == pytest.approx(listed["d_um"] + 2 * listed["w_um"], abs=1e-6)
        pins = child.shapes(layout.find_layer(*kit.layer("TopMetal2", "pin")))
        leads = sorted((shape.dbbox() for shape in pins.each()), key=lambda box: box.left)
        assert [round(box.width(), 3) for box in leads] == [listed["w_um"]] * 2
        assert round(leads[1].left - leads[0].right, 3) == listed["s_um"]
        assert region(layout, child, kit, "TopMetal1").is_empty()

        # marker extents in the cell's frame
        box = transform * region(layout, child, kit, "IND").bbox().to_dtype(dbu)
        assert marker["name"] == listed["name"]
        assert marker["box_um"] == pytest.approx([box.left, box.bottom, box.right, box.top], abs=1e-6)
        assert [listed[key] for key in ("w_um", "s_um", "d_um")] == \
            [record["parameters"][listed["name"]][key] for key in ("w", "s", "d")]


@pytest.mark.parametrize("name", CELLS)
def test_drawing_is_mirror_symmetric(library, kit, name):
    record, layout, cell = load(library, name)
    axis = record["mirror_axis"]
    assert axis["direction"] == "vertical"
    for layer in SYMMETRIC_LAYERS:
        shapes = region(layout, cell, kit, layer)
        assert not shapes.is_empty() or ("side" in name and layer in ("TopMetal1", "TopVia2"))
        area = mirror_xor_area(shapes, axis["x_um"], layout.dbu)
        assert area == 0, f"{layer} differs from its mirror image by {area} um2"


def test_mirror_check_sees_a_winding_moved_by_one_grid_step(library, kit):
    record, layout, cell = load(library, "transformer_side_s")
    secondary = placed_windings(cell)[1]
    secondary.transform(pya.Trans(pya.Vector(5, 0)))
    print("moving the secondary of transformer_side_s by 5 nm")
    shapes = region(layout, cell, kit, "TopMetal2")
    area = mirror_xor_area(shapes, record["mirror_axis"]["x_um"], layout.dbu)
    assert area > 0


@pytest.mark.parametrize("name", CELLS)
def test_drawing_is_on_the_grid(library, kit, name):
    _, layout, cell = load(library, name)
    grid = round(kit.grid / layout.dbu)
    for layer in ("TopMetal1", "TopMetal2", "TopVia2", "IND"):
        for polygon in region(layout, cell, kit, layer).merged().each():
            for point in polygon.each_point_hull():
                assert point.x % grid == 0 and point.y % grid == 0, f"{layer} point {point} is off grid"


def outer_hole(layout, cell, kit, instance):
    turn = region(layout, instance.cell, kit, "TopMetal2").transformed(instance.trans)
    centre = pya.Point(instance.trans.disp.x, turn.bbox().center().y)
    inside = (pya.Region(turn.bbox()) - turn).merged()
    holes = [polygon for polygon in inside.each() if polygon.inside(centre)]
    assert len(holes) == 1
    return pya.Region(holes[0])


def inside_hole(layout, cell, kit, shift=0):
    outer, inner = placed_windings(cell)
    hole = outer_hole(layout, cell, kit, outer)
    transform = pya.Trans(pya.Vector(0, shift)) * inner.trans
    return (region(layout, inner.cell, kit, "TopMetal2").transformed(transform) - hole).is_empty()


@pytest.mark.parametrize("name", [name for name in CELLS if "nested" in name])
def test_inner_winding_lies_in_the_outer_hole(library, kit, name):
    record, layout, cell = load(library, name)
    assert [winding["rotation_deg"] for winding in record["windings"]] == [0, 180]
    assert inside_hole(layout, cell, kit)

    # moved up by the lead clearance plus one grid step, the inner lead reaches the outer turn
    primary, secondary = (record["parameters"][label] for label in ("primary", "secondary"))
    clearance = transformer.lead_clearance(primary, secondary)
    print(f"{name}: lead clearance {clearance} um")
    assert not inside_hole(layout, cell, kit, round((clearance + kit.grid) / layout.dbu))


@pytest.mark.parametrize("name", [name for name in CELLS if "side" in name])
def test_side_markers_are_disjoint_and_hold_no_own_metal(library, kit, name):
    record, layout, cell = load(library, name)
    left, right = (marker["box_um"] for marker in record["markers"])
    assert round(right[0] - left[2], 3) == transformer.MARKER_SPACE
    markers = region(layout, cell, kit, "IND")
    own = pya.Region()
    for layer in ("TopMetal1", "TopMetal2", "TopVia2"):
        index = layout.find_layer(*kit.layer(layer))
        if index is not None:
            own += pya.Region(cell.shapes(index))
    assert not own.is_empty() and (own & markers).is_empty()


def test_side_bbox_matches_a_hand_calculation(library):
    # marker half width (60 + 10 + 60.02)/2 = 65.01; half the cell: 2.5 + 2 x 65.01 + 2 + 0.8 + 0.2
    record, _, _ = load(library, "transformer_side_s")
    half = 2.5 + 2 * 65.01 + 2.0 + 0.8 + 0.2
    assert record["bbox_um"][0] == pytest.approx(-half) and record["bbox_um"][2] == pytest.approx(half)
    assert record["bbox_um"][1] == pytest.approx(-(2.0 + 0.8 + 2.0))


@pytest.mark.parametrize("name", CELLS)
def test_pins_sit_on_their_sides(library, name):
    record, _, _ = load(library, name)
    sides = {(pin["name"], pin["side"]) for pin in record["pins"]}
    secondary_side = "top" if "nested" in name else "bottom"
    assert sides == {("p1", "bottom"), ("p2", "bottom"), ("s1", secondary_side),
                     ("s2", secondary_side), ("vss", "left"), ("vss", "right")}
    layers = {pin["name"]: pin["layer"] for pin in record["pins"]}
    assert layers["s1"] == ("TopMetal1" if "nested" in name else "TopMetal2")
    assert math.isclose(record["mirror_axis"]["x_um"], 0.0)
