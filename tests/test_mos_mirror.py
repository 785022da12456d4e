# MOS mirror generator
import json
import subprocess
import sys

import pytest

from ametripler.primitives import mos_mirror
from ametripler.primitives.mos_mirror import MirrorError
from ametripler.record import off_grid, snap
from ametripler.schematic import SchematicError, render

CELLS = [f"mos_mirror_{size}" for size in mos_mirror.SIZES]


def centroid(order, side):
    places = [index for index, name in enumerate(order) if name == side]
    return sum(places) / len(places)


def load_record(folder, name):
    with open(folder / "sidecar" / f"{name}.json") as handle:
        return json.load(handle)


@pytest.mark.parametrize("size, kind, ratio", [("s", "nmos", 1), ("m", "pmos", 4), ("l", "nmos", 8)])
def test_library_sizes(size, kind, ratio):
    values = mos_mirror.parameters(size)
    assert values["name"] == f"mos_mirror_{size}"
    assert values["type"] == kind and mos_mirror.ratio(values) == ratio


@pytest.mark.parametrize("overrides, message", [
    ({"type": "npn"}, "nmos or pmos"),
    ({"units_ref": 0}, "positive integer"),
    ({"units_out": 2.0}, "positive integer"),
    ({"units_ref": True}, "positive integer"),
    ({"units_ref": 1, "units_out": 3}, "no mirror-symmetric order"),
    ({"w": 0.5}, "fingers of 0.25 um"),
    ({"w": 1.01}, "whole 10 nm"),
    ({"w": "4u"}, "positive length"),
    ({"w": float("nan")}, "positive length"),
    ({"l": 0.12}, "at least 0.13 um"),
    ({"l": 2.002}, "on the 0.005 um grid"),
    ({"l": -2.0}, "positive length"),
    ({"name": "mirror-1"}, "identifier"),
    ({"ratio": 4}, "unknown parameter ratio"),
])
def test_wrong_parameters_are_refused(overrides, message):
    print(f"refusing {overrides}")
    with pytest.raises(MirrorError, match=message):
        mos_mirror.parameters("s", **overrides)


def test_missing_parameter_and_size_are_refused():
    with pytest.raises(MirrorError, match="missing parameter l"):
        mos_mirror.parameters(name="mirror_test", type="nmos", units_ref=2, units_out=2, w=4.0)
    with pytest.raises(MirrorError, match="no size 'xl'"):
        mos_mirror.parameters("xl")


@pytest.mark.parametrize("units_ref, units_out", [(2, 2), (2, 8), (2, 16), (1, 4), (4, 2)])
def test_pattern_is_mirror_symmetric(units_ref, units_out):
    values = mos_mirror.parameters("s", units_ref=units_ref, units_out=units_out)
    order = [device["side"] for device in mos_mirror.devices(values)]
    print(f"{units_ref}:{units_out} gives {''.join(order).upper()}")
    assert order == order[::-1]
    assert order[0] == order[-1] == "d" and order.count("d") == 2
    assert order.count("a") == units_ref and order.count("b") == units_out
    assert centroid(order, "a") == centroid(order, "b")


def netlist(text):
    devices = []
    for line in text.splitlines():
        if line.startswith("x"):
            fields = line.split()
            devices.append((fields[0], fields[1:5], fields[5], fields[6:]))
    return devices


@pytest.mark.parametrize("size, rail, model", [("s", "vss", "sg13_lv_nmos"), ("m", "vdd", "sg13_lv_pmos")])
def test_schematic_text(size, rail, model):
    values = mos_mirror.parameters(size)
    name, text = mos_mirror.schematic(values)
    assert name == values["name"]
    assert f".subckt {name} ref out {rail}\n" in text
    assert text.rstrip().endswith(f".ends {name}")
    assert "do not edit" in text.splitlines()[1]
    sides = {"ref": 0, "out": 0, "dummy": 0}
    for device, nodes, device_model, sizes in netlist(text):
        assert device_model == model
        assert sizes == ["w=4u", "l=2u", "ng=2"]
        if device.startswith("xref"):
            assert nodes == ["ref", "ref", rail, rail]
            sides["ref"] += 1
        elif device.startswith("xout"):
            assert nodes == ["out", "ref", rail, rail]
            sides["out"] += 1
        else:
            assert device.startswith("xdummy") and nodes == [rail] * 4
            sides["dummy"] += 1
    assert sides == {"ref": values["units_ref"], "out": values["units_out"], "dummy": 2}


def test_schematic_follows_the_parameters():
    values = {"name": "mirror_test", "type": "pmos", "units_ref": 1, "units_out": 4, "w": 1.2,
              "l": 0.5}
    text = mos_mirror.schematic(values)[1]
    assert "1:4" in text.splitlines()[0]
    assert all(sizes == ["w=1.2u", "l=0.5u", "ng=2"] for _, _, _, sizes in netlist(text))
    assert [device for device, _, _, _ in netlist(text)] == [
        "xdummy1", "xout1", "xout2", "xref1", "xout3", "xout4", "xdummy2"]


def test_template_missing_value_fails():
    with pytest.raises(SchematicError, match="missing parameter l"):
        render("mos_mirror.spice.j2", {"name": "x", "type": "nmos", "units_ref": 2, "units_out": 2,
                                       "w": 4.0}, mos_mirror.REQUIRED)
    with pytest.raises(SchematicError, match="undefined"):
        render("mos_mirror.spice.j2", dict(mos_mirror.parameters("s")), ())


def test_command_line_writes_schematic_and_refuses_bad_sizes(root, tmp_path):
    command = [sys.executable, "-m", "ametripler.primitives.mos_mirror", "--name", "mirror_cli",
               "--type", "pmos", "--units-ref", "2", "--units-out", "6", "--w", "4", "--l", "2",
               "--schematic-only", "--build", str(tmp_path)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "spice" / "mirror_cli.spice").read_text()
    assert sum(device.startswith("xout") for device, _, _, _ in netlist(text)) == 6
    command[command.index("--units-ref") + 1] = "1"
    command[command.index("--units-out") + 1] = "3"
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "mirror-symmetric" in result.stderr


@pytest.mark.parametrize("name", CELLS)
def test_record_holds_the_intended_row(library, kit, name):
    record = load_record(library, name)
    values = mos_mirror.parameters(name.rsplit("_", 1)[1])
    count = values["units_ref"] + values["units_out"] + 2
    grid = kit.grid
    assert off_grid(record, grid) == []
    assert record["parameters"] == {key: values[key] for key in mos_mirror.REQUIRED}
    assert record["ratio"] == mos_mirror.ratio(values)
    assert record["pattern"] == "".join(mos_mirror.pattern(values["units_ref"], values["units_out"])).upper()

    # placed units step by the pitch and mirror about the recorded axis
    geometry = record["geometry"]
    assert geometry["shields"] == []
    (pair,) = geometry["pairs"]
    axis, box = pair["axis_um"], pair["box_um"]
    pitch = record["pitch_um"]
    devices = record["devices"]
    assert len(devices) == count
    assert pair["axis"] == "vertical"
    assert snap(2 * axis, grid) == pytest.approx(2 * axis)
    assert box[0] + box[2] == pytest.approx(2 * axis)
    for index, device in enumerate(devices):
        assert device["x_um"] == pytest.approx(index * pitch) and device["y_um"] == 0
        assert box[0] <= device["box_um"][0] and device["box_um"][2] <= box[2]
        assert box[1] <= device["box_um"][1] and device["box_um"][3] <= box[3]
    for device, mirrored in zip(devices, devices[::-1]):
        assert device["side"] == mirrored["side"]
        assert device["box_um"][0] + mirrored["box_um"][2] == pytest.approx(2 * axis)
    assert box[2] - box[0] == pytest.approx((count - 1) * pitch + devices[0]["box_um"][2]
                                            - devices[0]["box_um"][0])
    expected_layers = ["Activ", "GatPoly", "Cont"] + (["pSD", "NWell"] if values["type"] == "pmos" else [])
    assert pair["layers"] == expected_layers

    # the tap ring encloses the row
    (ring,) = geometry["guard_rings"]
    assert ring["layers"] == (["Activ", "pSD"] if values["type"] == "nmos" else ["Activ"])
    outer, inner, region = ring["outer_um"], ring["inner_um"], ring["region_um"]
    assert region == box
    assert outer[0] < inner[0] <= region[0] and outer[1] < inner[1] <= region[1]
    assert region[2] <= inner[2] < outer[2] and region[3] <= inner[3] < outer[3]
    assert outer[0] + outer[2] == pytest.approx(2 * axis)

    # pins at both ends of every bus and on the ring
    rail = "vss" if values["type"] == "nmos" else "vdd"
    pins = record["pins"]
    for port, layer in (("ref", "Metal2"), ("out", "Metal2"), (rail, "Metal1")):
        assert sorted(pin["side"] for pin in pins if pin["name"] == port) == ["left", "right"]
        assert {pin["layer"] for pin in pins if pin["name"] == port} == {layer}
    assert {pin["name"] for pin in pins} == {"ref", "out", rail}
