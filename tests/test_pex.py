# Extraction of cells with kit inductors
import os
import random
import shutil

import pya
import pytest

from ametripler import pex
from ametripler.model.inductor import evaluate
from ametripler.pex import Coil, PexError, Terminal
from conftest import run_klayout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROBE = os.path.join(ROOT, "tests", "cases", "pex_probe.py")
SMALL = {"w": "2u", "s": "2.1u", "d": "25u", "nr_r": 1}
LARGE = {"w": "3u", "s": "2.1u", "d": "36u", "nr_r": 2}
TAP = {"w": "2u", "s": "2.1u", "d": "25.84u", "nr_r": 2}

# Metal5 and TopMetal2 to substrate in the kit's Magic extraction rules, in aF/um2 and aF/um
METAL5_AREA_CAP = 7.136
METAL5_FRINGE_CAP = 27.527
TOPMETAL2_AREA_CAP = 3.233
TOPMETAL2_FRINGE_CAP = 31.175
COIL_MODEL_TOLERANCE = 0.30
COIL_RULES_TOLERANCE = 0.05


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


def test_pins_and_coil_nets_replace_the_coils(probes, kit, tmp_path):
    path = str(probes / "gds" / "pex_pair.gds")
    layout, top = pex.read_layout(path, "pex_pair")
    coils = pex.find_coils(layout, top, pex.pcell_contexts(path), kit)
    drawn = [pex.coil_metal(layout, coil, kit) for coil in coils]
    pins = str(tmp_path / "pins.gds")
    nets = pex.pin_layout(layout, top, coils, kit, pins)

    # read the copy back
    copy = pya.Layout()
    copy.read(pins)
    assert [cell.name for cell in copy.each_cell()] == ["pex_pair"]
    cell = copy.cell("pex_pair")
    assert pya.Region(cell.begin_shapes_rec(copy.layer(*kit.layer("IND")))).is_empty()
    stubs = pya.Region()
    for coil in coils:
        for terminal in coil.terminals:
            stubs.insert(pya.DBox(*terminal.box).to_itype(copy.dbu))
    gap = round(pex.LEAD_GAP / copy.dbu)
    for coil, metal, net in zip(coils, drawn, nets):
        print(f"{coil.name}: {net['TopMetal2'].area() * 1e-6:.1f} of "
              f"{metal['TopMetal2'].area() * 1e-6:.1f} um2 of TopMetal2 kept as its coil net")
        for name in pex.COIL_METALS:
            copied = pya.Region(cell.begin_shapes_rec(copy.layer(*kit.layer(name))))
            assert (net[name] - copied).is_empty()
            assert (net[name] - metal[name]).is_empty()
            assert net[name].interacting(stubs.sized(gap - 1)).is_empty()
        assert sum((metal[name] - net[name]).area() for name in pex.COIL_METALS) > 0

    # find one label on each stub and each coil net
    labels = {}
    for name in pex.TERMINAL_METALS:
        for shape in cell.shapes(copy.layer(*kit.layer(name, "text"))).each():
            labels[shape.text_string] = shape.dtext.position()
    for coil, net in zip(coils, nets):
        for terminal in coil.terminals:
            assert pya.DBox(*terminal.box).contains(labels[terminal.label])
        point = labels[coil.label].to_itype(copy.dbu)
        spot = pya.Region(pya.Box(point, point).enlarged(1, 1))
        assert net["TopMetal2"].interacting(spot).count() == 1


# extracted netlists
def test_coils_come_back_at_their_pin_nets(extracted):
    text = extracted("pex_pair")
    assert ".subckt pex_pair la1 lb1 la2 lb2 bot sub" in text
    lines = device_lines(text)
    assert lines["xl1"] == "xl1 la1 lb1 sub inductor2 w=2u s=2.1u d=25u nr_r=1 csub=0"
    assert lines["xl2"] == "xl2 la2 lb2 sub inductor2 w=3u s=2.1u d=36u nr_r=2 csub=0"
    assert "pexcoil" not in text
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
            **{key: str(value) for key, value in values.items()}, "csub": "0"}


def test_inductor3_terminals_keep_the_kit_order(extracted):
    assert device_lines(extracted("pex_tap")) == {
        "xl1": "xl1 a c b sub inductor3 w=2u s=2.1u d=25.84u nr_r=2 csub=0"}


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


# The primary of transformer_side_s (w=5u d=60u nr_r=1) against the model and the kit's Magic
# rules. For a 5 um TopMetal2 line the model gives 94 aF/um where the rules give 78.5, and the
# coil net lacks 4 um of each lead (pin box and gap), so Magic is expected 20 to 30 % below the
# model. The hand calculation closes the 2.1 um slot between the two leads, whose facing edges
# carry no fringe to the substrate in Magic.
def test_coil_capacitance_agrees_with_the_model(library, kit, tmp_path):
    figures = {}
    pex.extract("transformer_side_s", str(library), figures=figures)
    magic = sum(figures["xl1"].values())
    path = str(library / "gds" / "transformer_side_s.gds")
    layout, top = pex.read_layout(path, "transformer_side_s")
    coils = pex.find_coils(layout, top, pex.pcell_contexts(path), kit)
    net = pex.pin_layout(layout, top, coils, kit, str(tmp_path / "pins.gds"))[0]["TopMetal2"]
    closed = net.sized(1100).sized(-1100)
    rules = (net.area() * 1e-6 * TOPMETAL2_AREA_CAP
             + closed.perimeter() * 1e-3 * TOPMETAL2_FRINGE_CAP) * 1e-18
    model = 2 * evaluate("inductor2", 5.0, 2.1, 60.0, 1)["cend"]
    print(f"xl1 coil: Magic {magic * 1e15:.2f} fF ({figures['xl1']['vss'] * 1e15:.2f} fF to vss), "
          f"rules by hand {rules * 1e15:.2f} fF, model {model * 1e15:.2f} fF "
          f"({magic / model - 1:+.1%} from the model)")
    assert coils[0].parameters == {"w": "5u", "s": "2.1u", "d": "60u", "nr_r": 1}
    assert magic == pytest.approx(rules, rel=COIL_RULES_TOLERANCE)
    assert magic == pytest.approx(model, rel=COIL_MODEL_TOLERANCE)


def test_turned_coil_lists_its_ends_as_the_schematic_does(library):
    text = open(pex.extract("transformer_nested_s", str(library))).read()
    with open(library / "spice" / "transformer_nested_s.spice") as handle:
        schematic = [line.split()[1:4] for line in handle if line.startswith("xl")]
    extracted = [line.split()[1:4] for line in device_lines(text).values()]
    print(f"schematic {schematic}, extracted {extracted}")
    assert extracted == schematic == [["p1", "p2", "vss"], ["s2", "s1", "vss"]]


@pytest.mark.parametrize("left, right", [("LA", "LB"), ("LB", "LA")])
def test_inductor2_ends_are_numbered_from_left_to_right(left, right):
    coil = Coil("inductor2", "inductor2$1", dict(SMALL), (0.0, 0.0), name="xl1")
    coil.terminals = [Terminal(right, "TopMetal2", (1.05, -1, 4.05, 1)),
                      Terminal(left, "TopMetal2", (-4.05, -1, -1.05, 1))]
    coil.terminals.sort(key=lambda terminal: terminal.name)
    assert [terminal.name for terminal in pex.deck_order(coil)] == [left, right]


def test_inductor3_keeps_the_kit_order():
    coil = Coil("inductor3", "inductor3$1", dict(TAP), (0.0, 0.0), name="xl1")
    coil.terminals = [Terminal(name, "TopMetal1", (x, -1, x + 2, 1))
                      for name, x in (("LA", 5.0), ("LC", 0.0), ("LB", -5.0))]
    assert [terminal.name for terminal in pex.deck_order(coil)] == ["LA", "LC", "LB"]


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
node "pexcoil_xl1" 0 2.0 0 0 m7
node "pexcoil_xl2" 0 3.0 0 0 m7
substrate "VSUBS" 0 0 0 0 m1
"""
MAGIC = """* made-up Magic netlist
.subckt series la lb
C0 la VSUBS 0.5f
C1 pexpin_xl1_lb VSUBS 0.25f
C2 lb VSUBS 0.5f
C3 pexcoil_xl1 VSUBS {first}f
C4 pexcoil_xl2 VSUBS {second}f $ **FLOATING
C5 pexcoil_xl1 lb 0.3f
C6 pexcoil_xl2 pexcoil_xl1 0.8f
.ends
"""


def magic(first=2.0, second=3.0):
    return MAGIC.format(first=first, second=second)


def coils(first=SMALL, second=LARGE):
    made = []
    for number, values in ((1, first), (2, second)):
        coil = Coil("inductor2", f"inductor2${number}", dict(values), (number * 100.0, 0.0),
                    name=f"xl{number}", label=f"pexcoil_xl{number}")
        for terminal in ("LA", "LB"):
            coil.terminals.append(Terminal(terminal, "TopMetal2", (0, 0, 1, 1),
                                           f"pexpin_xl{number}_{terminal.lower()}"))
        made.append(coil)
    return made


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            key = frozenset(words[1:3])
            found[key] = found.get(key, 0.0) + pex.spice_number(words[3])
    return found


@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_series_coils_share_their_inner_net(first, second):
    text = pex.assemble("series", ["la", "lb"], coils(first, second), magic(), EXT, ["made up"])
    lines = device_lines(text)
    values = [" ".join(f"{key}={coil[key]}" for key in pex.PARAMETERS) for coil in (first, second)]
    assert lines["xl1"] == f"xl1 la xl1_lb VSUBS inductor2 {values[0]} csub=0"
    assert lines["xl2"] == f"xl2 xl1_lb lb VSUBS inductor2 {values[1]} csub=0"
    assert "Cw1 xl1_lb VSUBS 0.25f" in text


# Each coil's capacitance goes half to LA and half to LB. The coupling between the two coils
# goes a quarter to each pair of their terminals, and the quarter between the shared net and
# itself is dropped.
@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_coil_capacitance_moves_to_the_terminals(first, second):
    figures = {}
    text = pex.assemble("series", ["la", "lb"], coils(), magic(first, second), EXT, ["made up"],
                        figures)
    assert "pexcoil" not in text
    found = capacitors(text)
    expected = {
        ("la", "VSUBS"): 0.5 + first / 2,
        ("xl1_lb", "VSUBS"): 0.25 + first / 2 + second / 2,
        ("lb", "VSUBS"): 0.5 + second / 2,
        ("la", "lb"): 0.3 / 2 + 0.8 / 4,
        ("xl1_lb", "lb"): 0.3 / 2 + 0.8 / 4,
        ("la", "xl1_lb"): 0.8 / 4,
    }
    assert set(found) == {frozenset(pair) for pair in expected}
    for pair, value in expected.items():
        print(f"{pair[0]} to {pair[1]}: {found[frozenset(pair)] * 1e15:.4f} fF, "
              f"{value:.4f} fF by hand")
        assert found[frozenset(pair)] == pytest.approx(value * 1e-15, rel=1e-5)
    total = 1.25 + first + second + 0.3 + 0.6
    assert pex.wiring_capacitance(text) == pytest.approx(total * 1e-15)
    assert figures["xl1"] == pytest.approx({"VSUBS": first * 1e-15, "lb": 0.3e-15,
                                            "pexcoil_xl2": 0.8e-15})
    assert figures["xl2"] == pytest.approx({"VSUBS": second * 1e-15, "pexcoil_xl1": 0.8e-15})


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_redistribution_follows_unequal_shares(order):
    shares = {"coil": [("a", 0.3), ("c", 0.5), ("b", 0.2)]}
    made = [("coil", "sub", 10e-15), ("x", "coil", 2e-15), ("a", "sub", 1e-15)]
    kept, moved, dropped = pex.redistribute([made[index] for index in order], shares)
    assert kept == [("a", "sub", 1e-15)]
    found = {frozenset(pair): value for *pair, value in moved}
    assert found == pytest.approx({frozenset(("a", "sub")): 3e-15, frozenset(("c", "sub")): 5e-15,
                                   frozenset(("b", "sub")): 2e-15, frozenset(("x", "a")): 0.6e-15,
                                   frozenset(("x", "c")): 1e-15, frozenset(("x", "b")): 0.4e-15})
    assert dropped == 0.0


def test_coupling_between_a_coil_and_its_own_terminal_is_split():
    shares = {"coil": [("a", 0.25), ("b", 0.75)]}
    kept, moved, dropped = pex.redistribute([("coil", "a", 4e-15)], shares)
    assert kept == [] and dropped == pytest.approx(1e-15)
    assert [(set(pair), value) for *pair, value in moved] == [({"a", "b"}, pytest.approx(3e-15))]


def test_inductor3_coil_splits_as_the_model_does():
    coil = Coil("inductor3", "inductor3$1", dict(TAP), (0.0, 0.0), name="xl1", label="pexcoil_xl1")
    for terminal in ("LA", "LC", "LB"):
        coil.terminals.append(Terminal(terminal, "TopMetal1", (0, 0, 1, 1),
                                       f"pexpin_xl1_{terminal.lower()}"))
    values = evaluate("inductor3", 2.0, 2.1, 25.84, 2)
    total = 2 * values["cend"] + values["cctr"]
    shares = dict(pex.coil_shares(coil))
    print(f"inductor3 {TAP}: la {shares['LA']:.4f}, lc {shares['LC']:.4f}, lb {shares['LB']:.4f}")
    assert shares == pytest.approx({"LA": values["cend"] / total, "LC": values["cctr"] / total,
                                    "LB": values["cend"] / total})
    assert shares["LC"] > shares["LA"]


# Magic names an untapped substrate sub! in its extraction but sub in its netlist.
def test_untapped_substrate_takes_the_printed_name():
    ext = EXT.replace('substrate "VSUBS"', 'substrate "sub!"')
    text = pex.assemble("series", ["la", "lb"], coils(), magic().replace("VSUBS", "sub"), ext,
                        ["made up"])
    assert [line.split()[3] for line in device_lines(text).values()] == ["sub", "sub"]


def test_ports_follow_the_schematic_order():
    text = pex.assemble("series", ["lb", "la"], coils(), magic(), EXT, ["made up"])
    assert ".subckt series lb la" in text


def test_port_missing_from_the_layout_fails():
    with pytest.raises(PexError, match="missing vss"):
        pex.assemble("series", ["la", "lb", "vss"], coils(), magic(), EXT, ["made up"])


def test_terminal_missing_from_the_extraction_fails():
    broken = EXT.replace('equiv "lb" "pexpin_xl2_lb"\n', "")
    with pytest.raises(PexError, match="no node named pexpin_xl2_lb"):
        pex.assemble("series", ["la", "lb"], coils(), magic(), broken, ["made up"])


@pytest.mark.parametrize("ext, netlist, message", [
    (EXT.replace('node "pexcoil_xl2" 0 3.0 0 0 m7\n', ""), None, "no node named pexcoil_xl2"),
    (EXT, "drop", "pexcoil_xl2 holds nothing"),
    (EXT + 'equiv "lb" "pexcoil_xl2"\n', "rename", "xl2 .*one net with lb"),
    (EXT + 'equiv "pexcoil_xl1" "pexcoil_xl2"\n', "merge", "xl2 .*one net with the coil of xl1"),
    (EXT, "garble", "not a SPICE number"),
    (EXT, "device", "xl1 .*pexcoil_xl1 is a port or holds a device"),
])
def test_missing_or_garbled_coil_net_fails(ext, netlist, message):
    text = magic()
    if netlist == "drop":
        text = "\n".join(line for line in text.splitlines() if "pexcoil_xl2" not in line)
    elif netlist == "rename":
        text = text.replace("pexcoil_xl2", "lb")
    elif netlist == "merge":
        text = text.replace("pexcoil_xl2", "pexcoil_xl1")
        text = text.replace("C6 pexcoil_xl1 pexcoil_xl1 0.8f\n", "")
    elif netlist == "garble":
        text = text.replace("C3 pexcoil_xl1 VSUBS 2.0f", "C3 pexcoil_xl1 VSUBS two")
    elif netlist == "device":
        text = text.replace("C0", "X0 pexcoil_xl1 VSUBS cap_cmim w=1u l=1u\nC0")
    with pytest.raises(PexError, match=message):
        pex.assemble("series", ["la", "lb"], coils(), text, ext, ["made up"])


def test_npn_from_magic_is_refused():
    text = magic().replace("C2", "X0 la lb VSUBS VSUBS npn13g2 le=70n we=0.9u\nC2")
    with pytest.raises(PexError, match="npn13G2"):
        pex.assemble("series", ["la", "lb"], coils(), text, EXT, ["made up"])


# lead cuts on made-up coils, in nm: a 2 um wide turn open at the bottom, whose leads run
# down 30 um to 2 um pin boxes
LOOP = [(0, 30000, 8000, 32000), (12000, 30000, 20000, 32000), (0, 30000, 2000, 60000),
        (18000, 30000, 20000, 60000), (0, 58000, 20000, 60000), (6000, 0, 8000, 32000),
        (12000, 0, 14000, 32000)]
LOOP_PINS = [(6000, 0, 8000, 2000), (12000, 0, 14000, 2000)]
LEFT_LEAD = (6000, 0, 8000, 30000)


def regions(boxes=(), layer="TopMetal2"):
    made = {name: pya.Region() for name in pex.COIL_METALS}
    for box in boxes:
        made[layer].insert(pya.Box(*box))
    made[layer].merge()
    return made


def cut(foreign=(), gap=2000, reach=10000):
    pins = regions(LOOP_PINS)["TopMetal2"]
    others = regions(LOOP_PINS + list(foreign))
    return pex.cut_coil("xl1 (inductor2)", regions(LOOP), pins, others, gap, reach, 0.001)


def test_lead_cut_keeps_the_coil_apart_from_its_pins():
    net = cut()["TopMetal2"]
    pins = regions(LOOP_PINS)["TopMetal2"]
    assert net.interacting(pins.sized(1999)).is_empty()
    assert not net.interacting(pins.sized(2001)).is_empty()
    assert len(list(net.each_merged())) == 1
    assert net.bbox().bottom == 4000


def test_metal_landing_on_a_lead_is_cut_back_with_the_pin():
    pad = (6000, 0, 8000, 8000)
    net = cut(foreign=[pad])["TopMetal2"]
    assert (net & pya.Region(pya.Box(*LEFT_LEAD))).bbox().bottom == 10000
    assert net.bbox().bottom == 4000
    assert net.interacting(regions([pad])["TopMetal2"].sized(1999)).is_empty()


# A pad 10 um long brings the cut to exactly 10 um past the pin, the limit, and 10 nm more fails.
@pytest.mark.parametrize("top, passes", [(10000, True), (10010, False)])
def test_lead_cut_may_reach_10_um_past_the_pin(top, passes):
    if passes:
        net = cut(foreign=[(6000, 0, 8000, top)])["TopMetal2"]
        assert (net & pya.Region(pya.Box(*LEFT_LEAD))).bbox().bottom == top + 2000
    else:
        with pytest.raises(PexError, match="cannot be cut back: the cut reaches"):
            cut(foreign=[(6000, 0, 8000, top)])


@pytest.mark.parametrize("foreign, gap, reach, message", [
    ([(18000, 40000, 22000, 42000)], 2000, 10000, "lands on the coil away from its pins"),
    ([(6000, 0, 8000, 11000)], 2000, 10000, "cannot be cut back: the cut reaches"),
    ([], 2000, 1000, "cannot be cut back: the cut reaches"),
    ([], 100000, 200000, "no TopMetal2 of the coil is left"),
])
def test_lead_that_cannot_be_cut_fails(foreign, gap, reach, message):
    with pytest.raises(PexError, match=message):
        cut(foreign=foreign, gap=gap, reach=reach)


# Two arms joined only by a TopMetal1 bridge 3 to 5 um above the pins, which a 4 um gap cuts away.
def test_cut_that_splits_the_coil_fails():
    arms = regions([(6000, 0, 8000, 40000), (12000, 0, 14000, 40000)])
    arms["TopMetal1"].insert(pya.Box(6000, 3000, 14000, 5000))
    arms["TopVia2"].insert(pya.Box(6500, 3500, 7500, 4500))
    arms["TopVia2"].insert(pya.Box(12500, 3500, 13500, 4500))
    pins = regions(LOOP_PINS)
    assert len(pex.cut_coil("xl1", arms, pins["TopMetal2"], pins, 1000, 10000, 0.001)
               ["TopMetal2"]) == 2
    with pytest.raises(PexError, match="xl1: cutting its leads back leaves the coil in 2 pieces"):
        pex.cut_coil("xl1", arms, pins["TopMetal2"], pins, 4000, 10000, 0.001)


@pytest.mark.parametrize("apart", [True, False])
def test_coils_must_stay_apart(apart):
    first = regions([(0, 0, 10000, 2000)])
    second = regions([(10000 + (1 if apart else 0), 0, 20000, 2000)])
    if apart:
        pex.check_apart(["xl1", "xl2"], [first, second], 0.001)
    else:
        with pytest.raises(PexError, match="coils of xl1 and xl2 touch at 10, 0, 20, 2 um"):
            pex.check_apart(["xl1", "xl2"], [first, second], 0.001)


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
