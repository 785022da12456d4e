# Cell records
import pya
import pytest

from ametripler.layout import Canvas, Drawing
from ametripler.record import RecordError, cell_record, off_grid, side_of, snap
from ametripler.via import ViaRules

GRID = 0.005
BOUNDS = [0.0, 0.0, 10.0, 4.0]


class PlainCanvas(Canvas):
    """A canvas without the PCell library, enough for shapes and pins."""

    def __init__(self, kit):
        self.pya = pya
        self.kit = kit
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.via_rules = ViaRules(kit)


def drawing(kit, name="record_case"):
    canvas = PlainCanvas(kit)
    return Drawing(canvas, canvas.layout.create_cell(name))


def test_snap_removes_float_noise():
    assert snap(73.85000000000001, GRID) == 73.85
    assert repr(snap(73.85000000000001, GRID)) == "73.85"
    assert snap(-3.3524, GRID) == -3.35
    assert snap(0.0026, GRID) == 0.005


def test_snap_refuses_a_grid_of_part_nanometres():
    with pytest.raises(RecordError, match="whole number"):
        snap(1.0, 0.0025)


@pytest.mark.parametrize("box, side", [
    ([0.2, 1.0, 1.0, 2.0], "left"),
    ([9.0, 1.0, 9.8, 2.0], "right"),
    ([4.0, 0.1, 5.0, 1.0], "bottom"),
    ([4.0, 3.0, 5.0, 3.9], "top"),
])
def test_side_is_the_nearest_edge(box, side):
    assert side_of(box, BOUNDS) == side


def test_side_follows_the_nearer_of_two_unequal_distances_in_both_orders():
    print("pins 0.1 um from one side and 0.105 um from the other, then swapped")
    assert side_of([0.1, 0.105, 1.0, 1.0], BOUNDS) == "left"
    assert side_of([0.105, 0.1, 1.0, 1.0], BOUNDS) == "bottom"


def test_corner_pin_needs_a_declared_side():
    with pytest.raises(RecordError, match="declare its side"):
        side_of([0.0, 0.0, 1.0, 1.0], BOUNDS)
    assert side_of([0.0, 0.0, 1.0, 1.0], BOUNDS, "bottom") == "bottom"
    assert side_of([0.0, 0.0, 1.0, 1.0], BOUNDS, "left") == "left"


def test_declared_side_must_be_a_nearest_side():
    with pytest.raises(RecordError, match="declared on the right"):
        side_of([0.0, 1.0, 1.0, 2.0], BOUNDS, "right")


def test_record_comes_from_the_drawn_shapes(kit):
    print("drawing two pins and a wire without the PCell library")
    cell = drawing(kit)
    cell.box("Metal2", 0.0, 0.0, 10.0, 1.0)
    cell.pin("bus", "Metal2", 0.0, 0.0, 1.0, 1.0, "left")
    cell.pin("bus", "Metal2", 9.0, 0.0, 10.0, 1.0, "right")
    cell.box("Metal1", 2.0, -0.5, 3.0, 3.0)
    record = cell_record(cell)
    assert record["bbox_um"] == [0.0, -0.5, 10.0, 3.0]
    assert [(pin["name"], pin["side"], pin["box_um"]) for pin in record["pins"]] == [
        ("bus", "left", [0.0, 0.0, 1.0, 1.0]), ("bus", "right", [9.0, 0.0, 10.0, 1.0])]


def test_label_without_pin_shape_fails(kit):
    cell = drawing(kit)
    cell.box("Metal2", 0.0, 0.0, 10.0, 1.0)
    text = pya.DText("stray", pya.DTrans(5.0, 0.5))
    cell.cell.shapes(cell.layer("Metal2", "pin")).insert(text)
    with pytest.raises(RecordError, match="stray on Metal2 has no pin shape"):
        cell_record(cell)


def test_pin_shape_without_label_fails(kit):
    cell = drawing(kit)
    cell.box("Metal2", 0.0, 0.0, 10.0, 1.0)
    cell.box("Metal2", 0.0, 0.0, 1.0, 1.0, purpose="pin")
    with pytest.raises(RecordError, match="has no label"):
        cell_record(cell)


def test_empty_cell_fails(kit):
    with pytest.raises(RecordError, match="empty"):
        cell_record(drawing(kit))


def test_off_grid_finds_a_coordinate_moved_by_one_nanometre():
    record = {"bbox_um": [-3.35, -6.23, 43.45, 6.68],
              "devices": [{"x_um": 7.65, "y_um": 0.0}], "mirror_axis": {"x_um": 20.05}}
    assert off_grid(record, GRID) == []
    record["devices"][0]["x_um"] = 7.651
    assert off_grid(record, GRID) == [("record.devices[0].x_um", 7.651)]
    record["bbox_um"][2] = 43.449
    assert len(off_grid(record, GRID)) == 2


def test_off_grid_allows_an_axis_on_half_a_grid_step_only():
    assert off_grid({"axis_um": 6.4125, "x_um": 6.41}, GRID) == []
    assert off_grid({"axis_um": 6.4135}, GRID) == [("record.axis_um", 6.4135)]
    assert off_grid({"x_um": 6.4125}, GRID) == [("record.x_um", 6.4125)]


def test_off_grid_refuses_a_garbled_coordinate():
    with pytest.raises(RecordError, match="not a coordinate"):
        off_grid({"bbox_um": [0.0, "1.0", 2.0, 3.0]}, GRID)
    with pytest.raises(RecordError, match="not a coordinate"):
        off_grid({"x_um": None}, GRID)
    with pytest.raises(RecordError, match="not a coordinate"):
        off_grid({"x_um": float("nan")}, GRID)


def test_placed_child_counts_in_the_record(kit):
    print("placing one drawn cell inside another")
    child = drawing(kit, "child")
    child.box("Metal1", 0.0, 0.0, 2.0, 2.0)
    parent = Drawing(child.canvas, child.canvas.layout.create_cell("parent"))
    parent.box("Metal2", 0.0, 0.0, 1.0, 1.0)
    parent.insert(child.cell, 5.0, -1.0)
    assert cell_record(parent)["bbox_um"] == [0.0, -1.0, 7.0, 1.0]
