# Extraction of cells with kit inductors
import os
import random
import shutil

import pya
import pytest

from ametripler import pex
from ametripler.pex import Coil, PexError, Terminal
from conftest import run_klayout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROBE = os.path.join(ROOT, "tests", "cases", "pex_probe.py")
SMALL = {"w": "2u", "s": "2.1u", "d": "25u", "nr_r": 1}
LARGE = {"w": "3u", "s": "2.1u", "d": "36u", "nr_r": 2}

# Metal5 to substrate in the kit's Magic extraction rules, in aF/um2 and aF/um
METAL5_AREA_CAP = 7.136
METAL5_FRINGE_CAP = 27.527


@pytest.fixture(scope="module")
def probes(tmp_path_factory, kit):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    folder = tmp_path_factory.mktemp("pex")
    print(f"drawing the inductor probe cells into {folder} in one KLayout run")
    result = run_klayout(PROBE, {"out": folder}, kit)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def extracted(probes):
    texts = {}

    def get(cell):
        if cell not in texts:
            print(f"extracting {cell}")
            with open(pex.extract(cell, str(probes))) as handle:
                texts[cell] = handle.read()
        return texts[cell]

    return get


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("xl")}


def net_capacitance(text, first, second):
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and {first, second} == set(words[1:3]):
            total += pex.spice_number(words[3])
    return total


# layout reading
def test_context_gives_the_pcell_parameters(probes):
    cells = pex.inductor_cells(pex.pcell_contexts(str(probes / "gds" / "pex_pair.gds")))
    found = sorted(({key: context["parameters"][key] for key in pex.PARAMETERS}
                    for context in cells.values()), key=lambda values: values["w"])
    assert found == [SMALL, LARGE]


def test_coils_are_found_with_their_terminals(probes, kit):
    layout, top = pex.read_layout(str(probes / "gds" / "pex_pair.gds"), "pex_pair")
    path = str(probes / "gds" / "pex_pair.gds")
    coils = pex.find_coils(layout, top, pex.pcell_contexts(path), kit)
    assert [coil.name for coil in coils] == ["xl1", "xl2"]
    assert [coil.parameters for coil in coils] == [SMALL, LARGE]
    assert [(terminal.name, terminal.metal) for terminal in coils[0].terminals] == [
        ("LA", "TopMetal2"), ("LB", "TopMetal2")]
    assert [(terminal.name, terminal.metal) for terminal in coils[1].terminals] == [
        ("LA", "TopMetal1"), ("LB", "TopMetal1")]
    assert coils[0].terminals[0].box == pytest.approx((-3.05, -1.0, -1.05, 1.0))


def test_pins_replace_the_coils(probes, kit, tmp_path):
    path = str(probes / "gds" / "pex_pair.gds")
    layout, top = pex.read_layout(path, "pex_pair")
    coils = pex.find_coils(layout, top, pex.pcell_contexts(path), kit)
    coil_area = pya.Region(top.begin_shapes_rec(layout.layer(*kit.layer("IND")))).bbox()
    pins = str(tmp_path / "pins.gds")
    pex.pin_layout(layout, top, coils, kit, pins)

    # read the copy back
    copy = pya.Layout()
    copy.read(pins)
    assert [cell.name for cell in copy.each_cell()] == ["pex_pair"]
    cell = copy.cell("pex_pair")
    assert pya.Region(cell.begin_shapes_rec(copy.layer(*kit.layer("IND")))).is_empty()
    inside = pya.Region(coil_area)
    metal = pya.Region()
    for name in pex.TERMINAL_METALS:
        metal += pya.Region(cell.begin_shapes_rec(copy.layer(*kit.layer(name)))) & inside
    stubs = pya.Region()
    for coil in coils:
        for terminal in coil.terminals:
            stubs.insert(pya.DBox(*terminal.box).to_itype(copy.dbu))
    assert (metal ^ (stubs & inside)).is_empty()

    # find one label on each stub
    labels = {}
    for name in pex.TERMINAL_METALS:
        for shape in cell.shapes(copy.layer(*kit.layer(name, "text"))).each():
            labels[shape.text_string] = shape.dtext.position()
    for coil in coils:
        for terminal in coil.terminals:
            assert pya.DBox(*terminal.box).contains(labels[terminal.label])


# extracted netlists
def test_coils_come_back_at_their_pin_nets(extracted):
    text = extracted("pex_pair")
    assert ".subckt pex_pair la1 lb1 la2 lb2 bot sub" in text
    lines = device_lines(text)
    assert lines["xl1"] == "xl1 la1 lb1 sub inductor2 w=2u s=2.1u d=25u nr_r=1"
    assert lines["xl2"] == "xl2 la2 lb2 sub inductor2 w=3u s=2.1u d=36u nr_r=2"
    assert "X0 lb1 bot cap_cmim l=10u w=10u" in text
    for line in text.splitlines():
        assert line[0] in "*.XxC", f"unexpected line {line!r}"


@pytest.mark.parametrize("cell, left, right", [("pex_pair", SMALL, LARGE),
                                               ("pex_pair_swapped", LARGE, SMALL)])
def test_unequal_coils_keep_their_parameters_in_both_orders(extracted, cell, left, right):
    lines = {line.split()[1]: line for line in device_lines(extracted(cell)).values()}
    for net, values in (("la1", left), ("la2", right)):
        words = lines[net].split()
        assert words[2:5] == [net.replace("a", "b"), "sub", "inductor2"]
        assert dict(word.split("=") for word in words[5:]) == {
            key: str(value) for key, value in values.items()}


def test_inductor3_terminals_keep_the_kit_order(extracted):
    assert device_lines(extracted("pex_tap")) == {
        "xl1": "xl1 a c b sub inductor3 w=2u s=2.1u d=25.84u nr_r=2"}


def test_a_terminal_on_no_net_fails(probes):
    with pytest.raises(PexError, match="xl2 .*terminal LB.* lands on no net"):
        pex.extract("pex_open", str(probes))


# Metal5 plate of the 10 um cmim (0.6 um beyond the MIM on every side) and its 14.4 x 3 um lead,
# which share a 3 um edge, against the substrate.
def test_wiring_capacitance_matches_a_hand_calculation(extracted):
    area = 11.2 * 11.2 + 14.4 * 3.0
    perimeter = 4 * 11.2 + 2 * (14.4 + 3.0) - 2 * 3.0
    expected = (area * METAL5_AREA_CAP + perimeter * METAL5_FRINGE_CAP) * 1e-18
    measured = net_capacitance(extracted("pex_pair"), "bot", "sub")
    print(f"bot to sub: {measured * 1e15:.4f} fF extracted, {expected * 1e15:.4f} fF by hand")
    assert measured == pytest.approx(expected, rel=0.02)
    assert pex.wiring_capacitance(extracted("pex_pair"), "bot") > measured


def test_cell_without_inductor_is_refused(tmp_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(8, 0)).insert(pya.DBox(0, 0, 5, 1))
    for kind in ("gds", "spice"):
        os.makedirs(tmp_path / kind)
    layout.write(str(tmp_path / "gds" / "plain.gds"))
    (tmp_path / "spice" / "plain.spice").write_text(".subckt plain a\n.ends plain\n")
    with pytest.raises(PexError, match="holds no kit inductor"):
        pex.extract("plain", str(tmp_path))


def test_library_run_skips_cells_without_inductor(probes, monkeypatch, capsys):
    from ametripler import library

    os.makedirs(probes / "pex_library" / "gds")
    shutil.copy(probes / "gds" / "pex_tap.gds", probes / "pex_library" / "gds" / "pex_tap.gds")
    layout = pya.Layout()
    layout.create_cell("plain").shapes(layout.layer(8, 0)).insert(pya.Box(0, 0, 100, 100))
    layout.write(str(probes / "pex_library" / "gds" / "plain.gds"))
    monkeypatch.setattr(library, "cells", lambda: ["plain", "pex_tap"])
    monkeypatch.setattr(pex, "extract", lambda name, *arguments: print(f"extracting {name}"))
    pex.main(["--library", "--build", str(probes / "pex_library")])
    printed = capsys.readouterr().out
    assert "plain holds no kit inductor, skipped" in printed
    assert "extracting pex_tap" in printed and "extracting plain" not in printed


# broken inputs
def test_missing_layout_fails(tmp_path):
    with pytest.raises(PexError, match="cannot read"):
        pex.extract("pex_pair", str(tmp_path))


@pytest.mark.parametrize("damage", ["noise", "truncated"])
def test_garbled_layout_fails(probes, tmp_path, damage):
    data = (probes / "gds" / "pex_pair.gds").read_bytes()
    data = random.Random(7).randbytes(4000) if damage == "noise" else data[:len(data) // 2]
    os.makedirs(tmp_path / "gds")
    (tmp_path / "gds" / "pex_pair.gds").write_bytes(data)
    shutil.copytree(probes / "spice", tmp_path / "spice")
    with pytest.raises(PexError):
        pex.extract("pex_pair", str(tmp_path))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("* nothing here\n", "holds 0 subcircuits named pex_pair"),
    (".subckt pex_pair\n.ends\n", "has no ports"),
])
def test_broken_schematic_fails(probes, tmp_path, text, message):
    shutil.copytree(probes / "gds", tmp_path / "gds")
    os.makedirs(tmp_path / "spice")
    if text is not None:
        (tmp_path / "spice" / "pex_pair.spice").write_text(text)
    with pytest.raises(PexError, match=message):
        pex.extract("pex_pair", str(tmp_path))


@pytest.mark.parametrize("text, message", [
    (".subckt c a b\nC0 a b 1f\n", "no .ends"),
    (".subckt c a b\n.ends\n.subckt d a\n.ends\n", "2 subcircuits"),
    (".subckt c a b\nL0 a b 1n\n.ends\n", "cannot read Magic's netlist line"),
    (".subckt c a b\nK0 l1 l2 0.5\n.ends\n", "cannot read Magic's netlist line"),
    (".subckt c a b\nC0 a b one\n.ends\n", "not a SPICE number"),
])
def test_garbled_magic_netlist_fails(text, message):
    with pytest.raises(PexError, match=message):
        pex.parse_magic(text)


@pytest.mark.parametrize("text, value", [("'2u'", "2u"), ("#l2", 2), ("true", True),
                                         ("'it\\'s'", "it's")])
def test_context_values_are_read(text, value):
    assert pex._context_value(text) == value


def test_unreadable_context_value_fails():
    with pytest.raises(PexError, match="cannot read the context value"):
        pex._context_value("[2, 3]")


# netlist assembly from made-up Magic output
EXT = """node "la" 0 1.0 0 0 m7
equiv "la" "pexpin_xl1_la"
node "pexpin_xl1_lb" 0 1.0 0 0 m7
node "pexpin_xl2_la" 0 1.0 0 0 m7
equiv "pexpin_xl1_lb" "pexpin_xl2_la"
node "lb" 0 1.0 0 0 m7
equiv "lb" "pexpin_xl2_lb"
substrate "VSUBS" 0 0 0 0 m1
"""
MAGIC = """* made-up Magic netlist
.subckt series la lb
C0 la VSUBS 0.5f
C1 pexpin_xl1_lb VSUBS 0.25f
C2 lb VSUBS 0.5f
.ends
"""


def coils(first=SMALL, second=LARGE):
    made = []
    for number, values in ((1, first), (2, second)):
        coil = Coil("inductor2", f"inductor2${number}", dict(values), (number * 100.0, 0.0),
                    name=f"xl{number}")
        for terminal in ("LA", "LB"):
            coil.terminals.append(Terminal(terminal, "TopMetal2", (0, 0, 1, 1),
                                           f"pexpin_xl{number}_{terminal.lower()}"))
        made.append(coil)
    return made


@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_series_coils_share_their_inner_net(first, second):
    text = pex.assemble("series", ["la", "lb"], coils(first, second), MAGIC, EXT, ["made up"])
    lines = device_lines(text)
    values = [" ".join(f"{key}={coil[key]}" for key in pex.PARAMETERS) for coil in (first, second)]
    assert lines["xl1"] == f"xl1 la xl1_lb VSUBS inductor2 {values[0]}"
    assert lines["xl2"] == f"xl2 xl1_lb lb VSUBS inductor2 {values[1]}"
    assert "Cw1 xl1_lb VSUBS 0.25f" in text
    assert pex.wiring_capacitance(text) == pytest.approx(1.25e-15)


# Magic names an untapped substrate sub! in its extraction but sub in its netlist.
def test_untapped_substrate_takes_the_printed_name():
    ext = EXT.replace('substrate "VSUBS"', 'substrate "sub!"')
    text = pex.assemble("series", ["la", "lb"], coils(), MAGIC.replace("VSUBS", "sub"), ext,
                        ["made up"])
    assert [line.split()[3] for line in device_lines(text).values()] == ["sub", "sub"]


def test_ports_follow_the_schematic_order():
    text = pex.assemble("series", ["lb", "la"], coils(), MAGIC, EXT, ["made up"])
    assert ".subckt series lb la" in text


def test_port_missing_from_the_layout_fails():
    with pytest.raises(PexError, match="missing vss"):
        pex.assemble("series", ["la", "lb", "vss"], coils(), MAGIC, EXT, ["made up"])


def test_terminal_missing_from_the_extraction_fails():
    broken = EXT.replace('equiv "lb" "pexpin_xl2_lb"\n', "")
    with pytest.raises(PexError, match="no node named pexpin_xl2_lb"):
        pex.assemble("series", ["la", "lb"], coils(), MAGIC, broken, ["made up"])


def test_npn_from_magic_is_refused():
    magic = MAGIC.replace("C2", "X0 la lb VSUBS VSUBS npn13g2 le=70n we=0.9u\nC2")
    with pytest.raises(PexError, match="npn13G2"):
        pex.assemble("series", ["la", "lb"], coils(), magic, EXT, ["made up"])


# parameter label of the PCell, printed to 0.1 um for w and s and 0.01 um for d
@pytest.mark.parametrize("key, value, passes", [
    ("w", "2.05u", True), ("w", "2.06u", False), ("w", "1.94u", False),
    ("d", "25.005u", True), ("d", "25.01u", False), ("nr_r", 2, False),
])
def test_parameters_must_agree_with_the_pcell_label(kit, key, value, passes):
    layout = pya.Layout()
    cell = layout.create_cell("inductor2")
    label = "  width=2.0\n  space=2.1\n  diameter=25.00\n  turns=1"
    cell.shapes(layout.layer(*kit.layer("TEXT"))).insert(pya.DText(label, pya.DTrans()))
    parameters = dict(SMALL, **{key: value})
    if passes:
        pex._check_label(cell, layout, kit, "inductor2", parameters)
    else:
        with pytest.raises(PexError, match="but the PCell drew"):
            pex._check_label(cell, layout, kit, "inductor2", parameters)
