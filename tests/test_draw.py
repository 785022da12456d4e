# Cell runner, records and fingerprints
import json
import os
import subprocess
import sys

import pya
import pytest

from ametripler import draw
from ametripler.fingerprint import FingerprintError, compare, fingerprint, read
from ametripler.library import LibraryError, cells, resolve
from ametripler.primitives import hbt_pair
from ametripler.record import off_grid, snap
from ametripler.schematic import Netlist, SchematicError
from conftest import run_klayout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINGERPRINTS = os.path.join(ROOT, "tests", "cases", "fingerprints.json")
TWO_CANVASES = os.path.join(ROOT, "tests", "cases", "two_canvases.py")


def load_record(folder, name):
    with open(folder / "sidecar" / f"{name}.json") as handle:
        return json.load(handle)


def test_library_list_matches_the_signoff_configuration(root):
    import tomllib

    with open(os.path.join(root, "signoff", "primitives.toml"), "rb") as handle:
        configured = tomllib.load(handle)["library"]["cells"]
    assert set(cells()) <= set(configured)


@pytest.mark.parametrize("name", cells())
def test_record_bbox_equals_the_drawn_cell(library, kit, name):
    layout, cell = read(str(library / "gds" / f"{name}.gds"))
    assert cell.name == name
    box = cell.dbbox()
    drawn = [snap(value, kit.grid) for value in (box.left, box.bottom, box.right, box.top)]
    assert load_record(library, name)["bbox_um"] == drawn
    assert drawn == [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)]


@pytest.mark.parametrize("name", cells())
def test_record_is_on_the_grid(library, kit, name):
    assert off_grid(load_record(library, name), kit.grid) == []


@pytest.mark.parametrize("name", [name for name in cells() if name.startswith("hbt_pair_")])
def test_every_bus_has_a_pin_at_both_ends(library, name):
    pins = load_record(library, name)["pins"]
    for bus in ("c_a", "b_a", "e_a", "c_b", "b_b", "e_b", "vss"):
        assert sorted(pin["side"] for pin in pins if pin["name"] == bus) == ["left", "right"]


@pytest.mark.parametrize("name", cells())
def test_fingerprint_matches_the_fixture(library, name):
    with open(FINGERPRINTS) as handle:
        expected = json.load(handle)["cells"]
    assert name in expected, "run scripts/write_fingerprints.py after adding a cell"
    layout, cell = read(str(library / "gds" / f"{name}.gds"))
    assert compare(expected[name], fingerprint(layout, cell)) == []


def test_fingerprint_sees_a_shape_moved_by_one_grid_step(library, kit):
    layout, cell = read(str(library / "gds" / "hbt_pair_s.gds"))
    before = fingerprint(layout, cell)
    index = layout.find_layer(*kit.layer("Via2"))
    shape = next(iter(cell.shapes(index).each()))
    print(f"moving one Via2 cut at {shape.dbbox()} by 5 nm")
    shape.transform(pya.Trans(pya.Vector(5, 0)))
    differences = compare(before, fingerprint(layout, cell))
    assert differences and all("19/0" not in line for line in differences)
    assert any("digest" in line for line in differences)


def test_fingerprint_sees_a_shape_grown_by_one_grid_step(library, kit):
    layout, cell = read(str(library / "gds" / "hbt_pair_s.gds"))
    before = fingerprint(layout, cell)
    index = layout.find_layer(*kit.layer("Metal3"))
    shape = next(iter(cell.shapes(index).each()))
    shape.box = shape.box.enlarged(0, 5)
    differences = compare(before, fingerprint(layout, cell))
    assert any("area_um2" in line for line in differences)


def test_compare_names_a_missing_and_a_new_layer():
    one = {"8/0": {"shapes": 1, "area_um2": 1.0, "bbox_um": [0, 0, 1, 1], "digest": "a"}}
    two = {"9/0": {"shapes": 1, "area_um2": 1.0, "bbox_um": [0, 0, 1, 1], "digest": "a"}}
    assert compare(one, two) == ["layer 8/0 is missing", "layer 9/0 is new"]
    assert compare(two, one) == ["layer 8/0 is new", "layer 9/0 is missing"]


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(FingerprintError, match="no such file"):
        read(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    with pytest.raises(FingerprintError, match="cannot be read"):
        read(str(garbled))


def test_two_generators_in_one_canvas_keep_their_variants_apart(kit, tmp_path):
    pairs = [{"name": "pair_nx2", "units_a": 2, "units_b": 2, "nx": 2},
             {"name": "pair_nx4", "units_a": 2, "units_b": 4, "nx": 4}]
    print("drawing an Nx=2 and an Nx=4 pair into one canvas, then each into its own")
    result = run_klayout(TWO_CANVASES, {"pairs": json.dumps(pairs), "folder": str(tmp_path)}, kit)
    assert result.returncode == 0, result.stdout + result.stderr

    layout, _ = read(str(tmp_path / "together.gds"), "pair_nx2")
    variants = [cell.name for cell in layout.each_cell() if cell.name.startswith("npn13G2")]
    assert len(variants) == 2, variants
    assert sorted(layout.cell(index).name for index in layout.each_top_cell()) == ["pair_nx2", "pair_nx4"]
    for values in pairs:
        single, cell = read(str(tmp_path / f"{values['name']}_alone.gds"))
        assert compare(fingerprint(single, cell), fingerprint(layout, layout.cell(values["name"]))) == []


def test_runner_refuses_an_unknown_cell(root, tmp_path):
    result = subprocess.run([sys.executable, "-m", "ametripler.draw", "hbt_pair_xl", "--build",
                             str(tmp_path)], cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "not a cell of the library" in result.stderr
    with pytest.raises(LibraryError, match="no generator"):
        draw.build([("spiral", {"name": "x"})], str(tmp_path))


def test_runner_refuses_a_wrong_kit(tmp_path):
    with pytest.raises(draw.DrawError, match="nokit"):
        draw.build([resolve("hbt_pair_s")], str(tmp_path), kit_name="nokit")
    assert not (tmp_path / "gds").exists()


def test_runner_refuses_a_cell_asked_for_twice(tmp_path):
    with pytest.raises(draw.DrawError, match="asked for twice"):
        draw.build([resolve("hbt_pair_s"), resolve("hbt_pair_s")], str(tmp_path), layout=False)


def test_netlist_keeps_each_subcircuit_once():
    netlist = Netlist()
    name, text = hbt_pair.schematic(resolve("hbt_pair_s")[1])
    netlist.add(name, text)
    netlist.add(name, text)
    assert netlist.text().lower().count(".subckt hbt_pair_s ") == 1
    with pytest.raises(SchematicError, match="two different subcircuits"):
        netlist.add(name, text.replace("Nx=2", "Nx=4"))
    with pytest.raises(SchematicError, match="holds no .subckt"):
        netlist.add("hbt_pair_m", text)
