# Tripler schematic and its parameter file
import os
import shutil

import pytest

from ametripler.blocks import hierarchy, tripler

NESTED = """* two levels
.subckt inner c b e
xq c b e e npn13G2 Nx=2
.ends inner
.subckt tripler rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss
x_generator node vcc vss inner
x_other vcc vcc vss inner
r1 node vss 1k
.ends tripler
"""


def copy_parameters(tmp_path, text=None):
    path = tmp_path / "tripler.toml"
    if text is None:
        shutil.copy(tripler.PARAMETERS, path)
    else:
        path.write_text(text)
    return str(path)


def test_parameter_file_loads_every_section():
    values = tripler.load()
    print(sorted(values))
    for section in tripler.SECTIONS:
        assert section in values


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[output]", "[outputs]"), "section [output] is missing"),
    (lambda text: text.replace("nr_r = 4", "nr_r = 4.0", 1), "nr_r must be an integer"),
    (lambda text: text.replace("pair = {units = 2, nx = 2}", "pair = {units = 2}", 1), "integer units and nx"),
    (lambda text: text.replace("feed = {w = 1.0", "feed = {w = -1.0", 1), "positive number"),
    (lambda text: text.replace("feed = {w = 1.0", "feed = {width = 1.0", 1), "must give exactly"),
    (lambda text: text + "\n[input\n", "tripler.toml"),
])
def test_parameter_file_refuses_garbage(tmp_path, edit, message):
    text = edit(open(tripler.PARAMETERS).read())
    with pytest.raises(tripler.TriplerError) as caught:
        tripler.load(copy_parameters(tmp_path, text))
    print(caught.value)
    assert message in str(caught.value)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(tripler.TriplerError):
        tripler.load(str(tmp_path / "none.toml"))


def test_hierarchy_names_nets_as_a_bench_probes_them():
    found = hierarchy.devices(NESTED, "tripler", "npn13G2", nets={"vcc": "vcc", "vss": "vss"})
    print(found)
    assert [device["path"] for device in found] == ["xdut.x_generator.xq", "xdut.x_other.xq"]
    assert found[0]["nets"] == ["xdut.node", "vcc", "vss", "vss"]
    assert found[1]["parameters"] == {"nx": "2"}


def test_hbt_devices_mark_the_common_emitter_pairs():
    found = tripler.hbt_devices(NESTED, nets={port: port for port in tripler.PORTS})
    print(found)
    assert [(entry["collector"], entry["emitter"], entry["common_emitter"]) for entry in found] == [
        ("xdut.node", "vss", True), ("vcc", "vss", False)]


@pytest.mark.parametrize("text, message", [
    (NESTED.replace(".subckt tripler", ".subckt other"), "no subcircuit tripler"),
    (NESTED.replace(".ends inner", ""), "opens inside"),
    (NESTED.replace("x_generator node vcc vss inner", "x_generator node vcc inner"), "gives 2 nets"),
    (NESTED.replace("npn13G2", "rppd"), "no npn13G2"),
])
def test_hbt_devices_refuse_a_broken_netlist(text, message):
    with pytest.raises((hierarchy.HierarchyError, tripler.TriplerError)) as caught:
        tripler.hbt_devices(text)
    print(caught.value)
    assert message in str(caught.value)
