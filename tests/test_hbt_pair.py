# HBT pair generator
import json
import os
import subprocess
import sys

import pytest

from ametripler.primitives import build, hbt_pair
from ametripler.primitives.hbt_pair import PairError
from ametripler.schematic import SchematicError, render


def centroid(order, side):
    places = [index for index, name in enumerate(order) if name == side]
    return sum(places) / len(places)


@pytest.mark.parametrize("units_a, units_b", [(2, 2), (8, 8), (2, 4), (4, 2), (1, 2), (2, 1)])
def test_pattern_is_mirror_symmetric(units_a, units_b):
    print(f"pattern for {units_a} and {units_b} units")
    order = hbt_pair.pattern(units_a, units_b)
    assert order == order[::-1]
    assert order[0] == order[-1] == "d"
    assert order.count("a") == units_a and order.count("b") == units_b
    assert centroid(order, "a") == centroid(order, "b")


def test_two_odd_sides_fail():
    with pytest.raises(PairError, match="no mirror-symmetric order"):
        hbt_pair.pattern(1, 3)


def netlist_sides(text):
    sides = {"a": 0, "b": 0, "d": 0}
    for line in text.splitlines():
        if line.startswith("xq"):
            nodes = line.split()[1:5]
            side = "d" if nodes == ["vss"] * 4 else nodes[0][-1]
            assert nodes == (["vss"] * 4 if side == "d" else [f"c_{side}", f"b_{side}", f"e_{side}", "vss"])
            assert line.split()[5:] == ["npn13G2", "Nx=2"]
            sides[side] += 1
    return sides


@pytest.mark.parametrize("units_a, units_b", [(2, 4), (4, 2)])
def test_schematic_with_unequal_sides(units_a, units_b):
    name, text = hbt_pair.schematic({"name": "pair_test", "units_a": units_a, "units_b": units_b, "nx": 2})
    assert name == "pair_test"
    assert ".subckt pair_test c_a b_a e_a c_b b_b e_b vss" in text
    assert netlist_sides(text) == {"a": units_a, "b": units_b, "d": 2}


def test_schematic_missing_parameter_fails():
    with pytest.raises(PairError, match="missing parameter units_b"):
        hbt_pair.schematic({"name": "pair_test", "units_a": 2, "nx": 2})


def test_template_missing_value_fails():
    with pytest.raises(SchematicError, match="missing parameter nx"):
        render("hbt_pair.spice.j2", {"name": "pair_test", "units_a": 2, "units_b": 2}, hbt_pair.REQUIRED)
    with pytest.raises(SchematicError, match="undefined"):
        render("hbt_pair.spice.j2", {"name": "x", "units_a": 2, "units_b": 2, "nx": 2}, ())


@pytest.mark.parametrize("nx", [1, 3, 12])
def test_odd_or_large_unit_fails(nx):
    with pytest.raises(PairError, match="even and at most 10"):
        hbt_pair.parameters("s", nx=nx)


def test_command_line_writes_schematic_and_refuses_bad_sizes(root, tmp_path):
    command = [sys.executable, "-m", "ametripler.primitives.hbt_pair", "--name", "pair_cli",
               "--units-a", "2", "--units-b", "4", "--nx", "2", "--schematic-only",
               "--build", str(tmp_path)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert netlist_sides((tmp_path / "spice" / "pair_cli.spice").read_text())["b"] == 4
    command[command.index("--nx") + 1] = "3"
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "even" in result.stderr


def test_layout_and_sidecar_agree(root, tmp_path):
    print("drawing a 2 and 4 unit pair in KLayout")
    values = {"name": "pair_sidecar", "units_a": 2, "units_b": 4, "nx": 2}
    build("hbt_pair", values, str(tmp_path))
    record = json.loads((tmp_path / "sidecar" / "pair_sidecar.json").read_text())
    assert record["pattern"] == "".join(hbt_pair.pattern(2, 4)).upper()
    listed = record["devices"]
    axis = record["mirror_axis"]["x_um"]
    for device, mirrored in zip(listed, listed[::-1]):
        assert device["side"] == mirrored["side"]
        centres = device["x_um"] + mirrored["x_um"] + 2 * record["unit_centre_um"]
        assert centres == pytest.approx(2 * axis)
        assert device["box_um"][0] + mirrored["box_um"][2] == pytest.approx(2 * axis)
    assert {pin["name"] for pin in record["pins"]} == {"c_a", "b_a", "e_a", "c_b", "b_b", "e_b", "vss"}
    assert os.path.getsize(tmp_path / "gds" / "pair_sidecar.gds") > 0
