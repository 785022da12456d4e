# Geometry check of guard rings, shields and pairs
import json
import os
import subprocess
import sys

import pya
import pytest

from ametripler.geometry import (PAIR_TOLERANCE_UM2, GeometryError, Layout, check_cell, largest,
                                 pair_xor, run)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005


def empty_geometry():
    return {"guard_rings": [], "shields": [], "pairs": []}


def write_cell(folder, kit, name, shapes, geometry):
    """A GDS of (layer, box_um) shapes and its record, in folder/gds and folder/sidecar."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        index = layout.layer(*kit.layer(layer))
        cell.shapes(index).insert(pya.DBox(*box))
    for kind in ("gds", "sidecar"):
        os.makedirs(os.path.join(folder, kind), exist_ok=True)
    layout.write(os.path.join(folder, "gds", f"{name}.gds"))
    with open(os.path.join(folder, "sidecar", f"{name}.json"), "w") as handle:
        json.dump({"cell": name, "geometry": geometry}, handle)
    return os.path.join(folder, "gds", f"{name}.gds"), os.path.join(folder, "sidecar", f"{name}.json")


# guard ring: 1 um wide band from 0 to 12 um around a 2..10 um region
RING = {"name": "ring", "layers": ["Activ", "Metal1"], "outer_um": [0, 0, 12, 12],
        "inner_um": [1, 1, 11, 11], "region_um": [2, 2, 10, 10]}


def ring_shapes(layer, gap=0.0, top_right=11.0):
    return [(layer, (0, 0, 12, 1)), (layer, (0, 11, 12, 12)), (layer, (0, 1, 1, 11)),
            (layer, (top_right, 1 + gap, 12, 11))]


def check(folder, kit, name, shapes, geometry):
    layout_path, record_path = write_cell(folder, kit, name, shapes, geometry)
    return check_cell(layout_path, record_path, kit)


def test_closed_ring_passes(tmp_path, kit):
    geometry = dict(empty_geometry(), guard_rings=[RING])
    findings, summary = check(tmp_path, kit, "ring", ring_shapes("Activ") + ring_shapes("Metal1"),
                              geometry)
    print(summary)
    assert findings == []


def test_ring_with_a_one_grid_gap_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), guard_rings=[RING])
    shapes = ring_shapes("Activ") + ring_shapes("Metal1", gap=GRID)
    findings, _ = check(tmp_path, kit, "ring", shapes, geometry)
    assert len(findings) == 1
    assert "guard ring ring on Metal1 is open" in findings[0]
    assert "(11, 1; 12, 1.005)" in findings[0]


def test_ring_narrower_than_recorded_by_one_grid_step_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), guard_rings=[RING])
    shapes = ring_shapes("Activ") + ring_shapes("Metal1", top_right=11.0 + GRID)
    findings, _ = check(tmp_path, kit, "ring", shapes, geometry)
    assert len(findings) == 1 and "Metal1 is open" in findings[0]


def test_ring_filled_over_its_region_is_not_a_ring(tmp_path, kit):
    geometry = dict(empty_geometry(), guard_rings=[RING])
    shapes = ring_shapes("Activ") + [("Metal1", (0, 0, 12, 12))]
    findings, _ = check(tmp_path, kit, "ring", shapes, geometry)
    assert len(findings) == 1
    assert "guard ring ring on Metal1 is not a closed ring around its region" in findings[0]


def test_ring_without_its_layer_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), guard_rings=[RING])
    findings, _ = check(tmp_path, kit, "ring", ring_shapes("Activ"), geometry)
    assert len(findings) == 1 and "guard ring ring on Metal1 is open" in findings[0]


@pytest.mark.parametrize("key, value", [
    ("region_um", [0.5, 2, 10, 10]),
    ("inner_um", [0, 1, 11, 11]),
    ("outer_um", [0, 0, 12]),
    ("layers", []),
    ("layers", ["NoSuchLayer"]),
])
def test_garbled_ring_record_is_an_error(tmp_path, kit, key, value):
    geometry = dict(empty_geometry(), guard_rings=[dict(RING, **{key: value})])
    with pytest.raises(GeometryError):
        check(tmp_path, kit, "ring", ring_shapes("Activ") + ring_shapes("Metal1"), geometry)


# shield: wires from x 0 to 50 in y 2..6, side shields at y 0..1 and 7..8, plane 0..8 below
SHIELD = {"name": "route", "direction": "horizontal", "route_layer": "Metal5",
          "route_um": [0, 2, 50, 6],
          "lower": {"layer": "Metal5", "box_um": [0, 0, 50, 1]},
          "upper": {"layer": "Metal5", "box_um": [0, 7, 50, 8]},
          "below": {"layer": "Metal4", "box_um": [0, 0, 50, 8]}}


def route_shapes(upper_end=50.0, below=True):
    shapes = [("Metal5", (0, 2, 50, 3)), ("Metal5", (0, 5, 50, 6)), ("Metal5", (0, 0, 50, 1)),
              ("Metal5", (0, 7, upper_end, 8))]
    if below:
        shapes.append(("Metal4", (0, 0, 50, 8)))
    return shapes


def turned(shapes):
    return [(layer, (box[1], box[0], box[3], box[2])) for layer, box in shapes]


def test_whole_shield_passes(tmp_path, kit):
    geometry = dict(empty_geometry(), shields=[SHIELD])
    findings, summary = check(tmp_path, kit, "route", route_shapes(), geometry)
    print(summary)
    assert findings == []


def test_shield_short_by_one_grid_step_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), shields=[SHIELD])
    findings, _ = check(tmp_path, kit, "route", route_shapes(upper_end=50 - GRID), geometry)
    assert len(findings) == 1
    assert "shield route on Metal5 does not run the whole route on the upper side" in findings[0]
    assert "(49.995, 7; 50, 8)" in findings[0]


def test_missing_plane_below_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), shields=[SHIELD])
    findings, _ = check(tmp_path, kit, "route", route_shapes(below=False), geometry)
    assert len(findings) == 1 and "on the plane below" in findings[0]


def test_vertical_route_names_its_sides(tmp_path, kit):
    shield = dict(SHIELD, direction="vertical", route_um=[2, 0, 6, 50],
                  lower={"layer": "Metal5", "box_um": [0, 0, 1, 50]},
                  upper={"layer": "Metal5", "box_um": [7, 0, 8, 50]},
                  below={"layer": "Metal4", "box_um": [0, 0, 8, 50]})
    geometry = dict(empty_geometry(), shields=[shield])
    findings, _ = check(tmp_path, kit, "route", turned(route_shapes()), geometry)
    assert findings == []
    findings, _ = check(tmp_path, kit, "route", turned(route_shapes(upper_end=40)), geometry)
    assert len(findings) == 1 and "on the right side" in findings[0]


def test_route_without_wires_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), shields=[SHIELD])
    shapes = [shape for shape in route_shapes() if shape[1][1] not in (2, 5)]
    findings, _ = check(tmp_path, kit, "route", shapes, geometry)
    assert len(findings) == 1 and "no route wire on Metal5" in findings[0]


@pytest.mark.parametrize("part, box", [
    ("upper", [0, 7, 49, 8]),
    ("lower", [0, 2.5, 50, 3.5]),
    ("below", [0, 3, 50, 8]),
])
def test_garbled_shield_record_is_an_error(tmp_path, kit, part, box):
    shield = dict(SHIELD, **{part: {"layer": SHIELD[part]["layer"], "box_um": box}})
    geometry = dict(empty_geometry(), shields=[shield])
    with pytest.raises(GeometryError):
        check(tmp_path, kit, "route", route_shapes(), geometry)


# pair: two 2 x 1 um devices either side of x = 5
PAIR = {"name": "pair", "axis": "vertical", "axis_um": 5.0, "box_um": [0, 0, 10, 4],
        "layers": ["Activ", "Cont"]}


def pair_shapes(offset=0.0):
    return [("Activ", (1, 1, 3, 2)), ("Activ", (7 + offset, 1, 9 + offset, 2)),
            ("Cont", (1.5, 1.2, 1.66, 1.36)), ("Cont", (8.34 + offset, 1.2, 8.5 + offset, 1.36))]


def test_symmetric_pair_passes(tmp_path, kit):
    geometry = dict(empty_geometry(), pairs=[PAIR])
    findings, summary = check(tmp_path, kit, "pair", pair_shapes(), geometry)
    assert findings == []
    assert "largest XOR 0 um2" in summary


def test_pair_offset_by_one_grid_step_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), pairs=[PAIR])
    findings, _ = check(tmp_path, kit, "pair", pair_shapes(offset=GRID), geometry)
    assert len(findings) == 2
    assert "pair pair is not mirror symmetric in Activ about x = 5 um: XOR area 0.02 um2" in findings[0]
    # four slivers of 5 nm by 0.16 um for the contact
    assert "in Cont" in findings[1] and "XOR area 0.0032 um2" in findings[1]


@pytest.mark.parametrize("side, fails", [(0.02, False), (0.025, True)])
def test_pair_tolerance(tmp_path, kit, side, fails):
    # one lone square on the left gives an XOR of twice its area
    assert 2 * 0.02 ** 2 < PAIR_TOLERANCE_UM2 < 2 * 0.025 ** 2
    geometry = dict(empty_geometry(), pairs=[PAIR])
    shapes = pair_shapes() + [("Activ", (2, 3, 2 + side, 3 + side))]
    findings, _ = check(tmp_path, kit, "pair", shapes, geometry)
    assert bool(findings) is fails


def test_pair_about_a_horizontal_axis_on_a_half_grid_step(tmp_path, kit):
    pair = dict(PAIR, axis="horizontal", axis_um=2.0025, box_um=[0, 0, 10, 4.005])
    geometry = dict(empty_geometry(), pairs=[pair])
    shapes = [("Activ", (1, 0.5, 3, 1.5)), ("Activ", (1, 2.505, 3, 3.505))]
    findings, _ = check(tmp_path, kit, "pair", shapes, geometry)
    assert findings == []
    shapes[1] = ("Activ", (1, 2.51, 3, 3.51))
    findings, _ = check(tmp_path, kit, "pair", shapes, geometry)
    assert len(findings) == 1 and "about y = 2.0025 um" in findings[0]


def test_pair_with_no_shapes_fails(tmp_path, kit):
    geometry = dict(empty_geometry(), pairs=[PAIR])
    findings, _ = check(tmp_path, kit, "pair", [("Metal1", (1, 1, 3, 2))], geometry)
    assert len(findings) == 1 and "has no shapes in its device layers" in findings[0]


@pytest.mark.parametrize("key, value", [
    ("box_um", [0, 0, 10.005, 4]),
    ("axis_um", 5.0001),
    ("axis", "diagonal"),
    ("layers", "Activ"),
])
def test_garbled_pair_record_is_an_error(tmp_path, kit, key, value):
    geometry = dict(empty_geometry(), pairs=[dict(PAIR, **{key: value})])
    with pytest.raises(GeometryError):
        check(tmp_path, kit, "pair", pair_shapes(), geometry)


@pytest.mark.parametrize("areas, expected", [
    ({"Activ": 0.0002, "Cont": 0.0004}, ("Cont", 0.0004)),
    ({"Cont": 0.0004, "Activ": 0.0002}, ("Cont", 0.0004)),
    ({"Activ": 0.0004, "Cont": 0.0002}, ("Activ", 0.0004)),
])
def test_largest_picks_the_worst_layer_in_either_order(areas, expected):
    assert largest(areas) == expected


def test_largest_of_nothing_is_an_error():
    with pytest.raises(GeometryError):
        largest({})


def test_summary_names_the_worst_layer(tmp_path, kit):
    geometry = dict(empty_geometry(), pairs=[PAIR])
    shapes = pair_shapes() + [("Cont", (2, 3, 2.02, 3.02)), ("Activ", (2, 3, 2.015, 3.015))]
    _, summary = check(tmp_path, kit, "pair", shapes, geometry)
    assert "largest XOR 0.0008 um2 in Cont" in summary
    layout_path = os.path.join(tmp_path, "gds", "pair.gds")
    _, areas = pair_xor(Layout(layout_path, kit), PAIR, "pair")
    assert areas["Activ"][0] == pytest.approx(0.00045, abs=1e-9)


# missing and garbled inputs
def test_missing_layout_or_record_is_an_error(tmp_path, kit):
    layout_path, record_path = write_cell(tmp_path, kit, "pair", pair_shapes(),
                                          dict(empty_geometry(), pairs=[PAIR]))
    os.remove(layout_path)
    with pytest.raises(GeometryError, match="does not exist"):
        check_cell(layout_path, record_path, kit)
    with pytest.raises(GeometryError, match="cannot read the record"):
        check_cell(layout_path, os.path.join(tmp_path, "none.json"), kit)


def test_garbled_layout_is_an_error(tmp_path, kit):
    layout_path, record_path = write_cell(tmp_path, kit, "pair", pair_shapes(),
                                          dict(empty_geometry(), pairs=[PAIR]))
    with open(layout_path, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02not a stream file")
    with pytest.raises(GeometryError, match="cannot read the layout"):
        check_cell(layout_path, record_path, kit)


@pytest.mark.parametrize("text", [
    "{not json",
    "[]",
    json.dumps({"cell": "pair"}),
    json.dumps({"cell": "pair", "geometry": {"guard_rings": [], "shields": []}}),
    json.dumps({"cell": "pair", "geometry": dict(empty_geometry(), vias=[])}),
    json.dumps({"cell": "pair", "geometry": dict(empty_geometry(), pairs=[PAIR, PAIR])}),
    json.dumps({"cell": "other", "geometry": empty_geometry()}),
])
def test_garbled_record_is_an_error(tmp_path, kit, text):
    layout_path, record_path = write_cell(tmp_path, kit, "pair", pair_shapes(), empty_geometry())
    with open(record_path, "w") as handle:
        handle.write(text)
    with pytest.raises(GeometryError):
        check_cell(layout_path, record_path, kit)


def test_run_counts_errors_apart_from_findings(tmp_path, kit, capsys):
    write_cell(tmp_path, kit, "good", pair_shapes(), dict(empty_geometry(), pairs=[PAIR]))
    write_cell(tmp_path, kit, "bad", pair_shapes(offset=0.1), dict(empty_geometry(), pairs=[PAIR]))
    findings, errors = run(["good", "bad", "absent"], str(tmp_path), kit)
    assert len(findings) == 2 and all(finding.startswith("bad: ") for finding in findings)
    assert len(errors) == 1 and errors[0].startswith("absent: ")
    printed = capsys.readouterr().out
    assert "geometry: ERROR absent" in printed and "geometry: FAIL bad" in printed


def command(arguments, folder):
    return subprocess.run([sys.executable, "-m", "ametripler.geometry", "--build", str(folder)]
                          + arguments, cwd=ROOT, capture_output=True, text=True)


def test_command_exit_status(tmp_path, kit):
    write_cell(tmp_path, kit, "good", pair_shapes(), dict(empty_geometry(), pairs=[PAIR]))
    write_cell(tmp_path, kit, "bad", pair_shapes(offset=0.1), dict(empty_geometry(), pairs=[PAIR]))
    clean = command(["good"], tmp_path)
    assert clean.returncode == 0
    for words in ("guard ring", "shield", "not mirror symmetric"):
        assert words not in clean.stdout
    result = command(["good", "bad"], tmp_path)
    assert result.returncode == 1 and "not mirror symmetric" in result.stdout
    assert command(["good", "absent"], tmp_path).returncode == 2
    assert command(["good", "--kit", "nokit"], tmp_path).returncode == 2

