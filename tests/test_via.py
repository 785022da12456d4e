# Via-stack generator
import pya
import pytest

from ametripler.kit import Kit
from ametripler.via import ViaError, ViaRules, via_stack


def draw(box, bottom="Metal1", top="Metal2"):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stack")
    rules = ViaRules(Kit())
    via_stack(cell, layout, box, bottom, top, rules)
    return layout, cell, rules


def shapes(layout, cell, name):
    index = layout.find_layer(*Kit().layer(name))
    return pya.Region(cell.begin_shapes_rec(index)) if index is not None else pya.Region()


def test_one_via_fits_exactly():
    print("smallest box that holds one Via1")
    layout, cell, rules = draw((0, 0, 0.29, 0.29))
    assert shapes(layout, cell, "Via1").count() == 1


def test_box_just_too_small_fails():
    with pytest.raises(ViaError, match="holds no Via1"):
        draw((0, 0, 0.285, 0.29))


def test_large_array_takes_the_wider_space(kit):
    print("a 4 by 4 fit at normal space falls back to the array space")
    layout, cell, rules = draw((0, 0, 1.52, 1.52))
    vias = shapes(layout, cell, "Via1")
    assert vias.count() == 9
    space = int(round(kit.rule("V1_b1") * 1000))
    assert vias.space_check(space).is_empty()


def test_three_by_three_keeps_the_normal_space(kit):
    layout, cell, rules = draw((0, 0, 1.11, 1.11))
    vias = shapes(layout, cell, "Via1")
    assert vias.count() == 9
    assert vias.space_check(int(round(kit.rule("V1_b") * 1000))).is_empty()
    assert not vias.space_check(int(round(kit.rule("V1_b1") * 1000))).is_empty()


def test_small_pads_grow_to_minimum_area(kit):
    layout, cell, rules = draw((0, 0, 0.29, 0.29), "Metal1", "Metal3")
    for name, rule in (("Metal1", "M1_d"), ("Metal2", "Mn_d"), ("Metal3", "Mn_d")):
        area = shapes(layout, cell, name).merged().area() * 1e-6
        assert area >= kit.rule(rule) - 1e-9, name


def test_stack_order_and_names_are_checked():
    with pytest.raises(ViaError, match="bottom must lie below top"):
        draw((0, 0, 1, 1), "Metal3", "Metal2")
    with pytest.raises(ViaError, match="unknown metal"):
        draw((0, 0, 1, 1), "Metal1", "Metal9")
