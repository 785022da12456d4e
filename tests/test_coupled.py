# Coupled two-winding model
import math
import os
import re

import numpy as np
import pytest

from ametripler.model import coupled, inductor, neumann
from ametripler.model.coupled import Segment
from ametripler.model.inductor import EPSILON0, ModelError
from ametripler.model.spiral import GeometryError
from conftest import run_ngspice

TWO_PI_EPSILON0 = 5.563250e-11


def winding(name, pcell="inductor2", w=4.0, d=40.0, turns=1, origin=(0.0, 0.0), rotation=0, mirror=False):
    return {"name": name, "pcell": pcell, "w_um": w, "s_um": 2.1, "d_um": d, "nr_r": turns,
            "origin_um": list(origin), "rotation_deg": rotation, "mirror": mirror}


def concentric():
    # The inductor3 coil centre lies 100.1 um above its origin and the inductor2 one 52 um below
    # its own when turned, so the secondary's leads end 7 um short of the primary's inner turn.
    return [winding("primary", pcell="inductor3", w=4.0, d=120.0, turns=2),
            winding("secondary", w=2.0, d=40.0, origin=(0.0, 152.1), rotation=180)]


def line(start, end, width=3.0, fractions=(0.0, 1.0)):
    return Segment(start, end, "TopMetal2", width, fractions, ("la", "lb"))


def transposed(found):
    return {(second, first): value for (first, second), value in found.items()}


# line formula
def test_slab_follows_the_kit_itf(kit):
    stack = inductor.read_itf(os.path.join(kit.root, inductor.ITF_FILE))
    listed = inductor.DIELECTRICS + coupled.COVER
    assert stack["dielectrics"][:len(listed)] == listed

    # 14.23 um over the sum of t/er, 3.470835 um, from fox to the oxide around TopMetal2
    height, permittivity = coupled.slab()
    assert height == pytest.approx(14.23)
    assert permittivity == pytest.approx(14.23 / 3.470835, rel=1e-5)


def test_potential_in_air_is_two_wires_over_a_plane():
    # er = 1 leaves one image: p = ln(sqrt(d^2 + 4 h^2) / d) / (2 pi eps0), with h = 10 um and
    # d = 20 um ln(1.414214) = 0.346574
    assert coupled.potential_coefficient(20.0, 10.0, 1.0) == pytest.approx(0.346574 / TWO_PI_EPSILON0, rel=1e-5)


@pytest.mark.parametrize("first, second, expected", [(3.0, 3.0, 3.33678e-12), (3.0, 8.0, 4.45465e-12),
                                                     (8.0, 3.0, 4.45465e-12)])
def test_line_capacitance_in_air_by_hand(first, second, expected):
    # h = 10 um, d = 20 um, t = 3 um: radii 0.295 (w + t) = 1.77 and 3.245 um give
    # p11 = ln(11.343599) = 2.428654 and p22 = ln(6.243926) = 1.831609 with p12 = 0.346574, so
    # c = 2 pi eps0 p12 / (p11 p22 - p12^2) = 3.33678e-12 F/m for two 3 um lines (p11^2 - p12^2 =
    # 5.778245) and 4.45465e-12 F/m for 3 and 8 um (4.328231)
    assert coupled.line_capacitance(first, second, 20.0, 10.0, 1.0) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("distance", [1.77, 38.0, 120.0])
def test_image_series_matches_the_spectral_integral(distance):
    # G(k) = 1 / (eps0 k (1 + er coth(k h))) for a line charge on a grounded slab. The same charge
    # in a medium of eps0 (1 + er) / 2 over the plane has a closed form, so only the difference
    # is integrated.
    height, permittivity = coupled.slab()
    k = np.linspace(1e-9, 40 / height, 400001)
    slab = 1 / (EPSILON0 * k * (1 + permittivity / np.tanh(k * height)))
    uniform = (1 - np.exp(-2 * k * height)) / (EPSILON0 * (1 + permittivity) * k)
    closed = math.log(1 + 4 * height ** 2 / distance ** 2) / (2 * math.pi * EPSILON0 * (1 + permittivity))
    expected = closed + np.trapezoid((slab - uniform) * np.cos(k * distance), k) / math.pi
    measured = coupled.potential_coefficient(distance, height, permittivity)
    print(f"{distance} um: series {measured:.6e} m/F, integral {expected:.6e} m/F")
    assert measured == pytest.approx(expected, rel=1e-5)


def test_bad_line_inputs_fail():
    with pytest.raises(ModelError):
        coupled.potential_coefficient(0.0, 10.0, 4.1)
    with pytest.raises(ModelError):
        coupled.potential_coefficient(float("nan"), 10.0, 4.1)
    with pytest.raises(ModelError):
        coupled.potential_coefficient(10.0, 10.0, 0.5)
    with pytest.raises(GeometryError, match="touch"):
        coupled.line_capacitance(3.0, 8.0, 5.5, 10.0, 1.0)
    assert coupled.line_capacitance(3.0, 8.0, 5.51, 10.0, 1.0) > 0


# segments
def test_parallel_segments_by_hand():
    # A runs 100 um from la to lb and B, 20 um away, lies over x = 20 to 80 um of it, so 60 um
    # face at 3.33678 aF/um: 200.207 aF. With s from 0 to 1 over the overlap, u = 0.2 + 0.6 s on A
    # and v = s on B, the means of (1-u)(1-v), (1-u) v, u (1-v) and u v are 0.3, 0.2, 0.2 and 0.3.
    first = line((0.0, 0.0), (100.0, 0.0))
    second = line((20.0, 20.0), (80.0, 20.0))
    found = coupled.terminal_capacitance([first], [second], 10.0, 1.0)
    total = 200.207e-18
    expected = {("la", "la"): 0.3 * total, ("la", "lb"): 0.2 * total, ("lb", "la"): 0.2 * total,
                ("lb", "lb"): 0.3 * total}
    for pair, value in expected.items():
        assert found[pair] == pytest.approx(value, rel=1e-5)


@pytest.mark.parametrize("swapped", [False, True])
def test_capacitance_near_one_end_of_each_lands_on_that_pair(swapped):
    # B (8 um wide) lies over x = 0 to 10 um of A (3 um wide) and runs back towards x = 0, where
    # A has la and B has lb. With x = u from 0 to 0.1 and v = 1 - x, (la, lb) takes the mean of
    # (1 - x)^2, 0.903333, (la, la) and (lb, lb) that of x (1 - x), 0.046667, and (lb, la) that of
    # x^2, 0.003333, of 10 um at 4.45465 aF/um.
    first = line((0.0, 0.0), (100.0, 0.0))
    second = line((10.0, 20.0), (0.0, 20.0), 8.0, (0.9, 1.0))
    total = 44.5465e-18
    expected = {("la", "lb"): 0.903333 * total, ("la", "la"): 0.046667 * total,
                ("lb", "lb"): 0.046667 * total, ("lb", "la"): 0.003333 * total}
    if swapped:
        found = transposed(coupled.terminal_capacitance([second], [first], 10.0, 1.0))
    else:
        found = coupled.terminal_capacitance([first], [second], 10.0, 1.0)
    for pair, value in expected.items():
        assert found[pair] == pytest.approx(value, rel=1e-4)


def test_segments_that_do_not_face_add_nothing():
    first = line((0.0, 0.0), (100.0, 0.0))
    assert coupled.terminal_capacitance([first], [line((100.5, 20.0), (150.0, 20.0))], 10.0, 1.0) == {}
    assert coupled.terminal_capacitance([first], [line((50.0, 5.0), (50.0, 40.0))], 10.0, 1.0) == {}
    assert coupled.terminal_capacitance(
        [first], [Segment((20.0, 20.0), (80.0, 20.0), "TopMetal1", 3.0, (0.0, 1.0), ("la", "lb"))], 10.0, 1.0) == {}

    # a third line between the two hides them from each other
    hidden = coupled.terminal_capacitance([first, line((0.0, 10.0), (100.0, 10.0))],
                                          [line((20.0, 20.0), (80.0, 20.0))], 10.0, 1.0)
    direct = coupled.terminal_capacitance([line((0.0, 10.0), (100.0, 10.0))],
                                          [line((20.0, 20.0), (80.0, 20.0))], 10.0, 1.0)
    assert sum(hidden.values()) == pytest.approx(sum(direct.values()), rel=1e-9)


def test_segments_that_cross_or_overlap_fail():
    first = line((0.0, 0.0), (100.0, 0.0))
    with pytest.raises(GeometryError, match="cross"):
        coupled.terminal_capacitance([first], [line((50.0, -5.0), (50.0, 5.0))], 10.0, 1.0)
    with pytest.raises(GeometryError, match="touch"):
        coupled.terminal_capacitance([first], [line((20.0, 2.99), (80.0, 2.99))], 10.0, 1.0)


# placed windings
@pytest.mark.parametrize("side, largest", [(-1, ("la", "lb")), (1, ("lb", "la"))])
def test_side_by_side_windings_couple_their_facing_halves(side, largest):
    # The primary runs from la up its left side, so a secondary on its left faces it with its
    # own right half, which ends at lb, and a secondary on its right with its left half.
    small = winding("primary", w=4.0, d=40.0)
    large = winding("secondary", w=8.0, d=60.0, origin=(side * 80.0, 0.0))
    found = coupled.winding_capacitance([small, large])
    print(", ".join(f"{pair}: {value * 1e18:.2f} aF" for pair, value in found.items()))
    assert max(found, key=found.get) == largest
    assert min(found.values()) > 0

    # the same windings with their roles swapped give the transposed table
    swapped = coupled.winding_capacitance([dict(small, name="secondary"), dict(large, name="primary")])
    for pair, value in transposed(found).items():
        assert swapped[pair] == pytest.approx(value, rel=1e-9)


def test_nested_windings_put_the_near_halves_together():
    # The turned secondary's la half lies beside the primary's lb half, so (la, lb) and (lb, la)
    # hold more than (la, la) and (lb, lb), and the mirror symmetry makes them equal in pairs.
    nested = coupled.winding_capacitance([winding("primary", w=5.0, d=140.0),
                                          winding("secondary", w=5.0, d=60.0, origin=(0.0, 170.0), rotation=180)])
    print(", ".join(f"{pair}: {value * 1e18:.2f} aF" for pair, value in nested.items()))
    assert nested["la", "lb"] == pytest.approx(nested["lb", "la"], rel=1e-9)
    assert nested["la", "la"] == pytest.approx(nested["lb", "lb"], rel=1e-9)
    assert nested["la", "lb"] > 1.2 * nested["la", "la"] > 0


@pytest.mark.parametrize("windings, message", [
    ({"primary": winding("primary")}, "list"),
    ([winding("primary")], "one primary and one secondary"),
    ([winding("primary"), winding("tertiary", origin=(80.0, 0.0))], "one primary and one secondary"),
    ([winding("primary"), "secondary"], "one primary and one secondary"),
    ([{key: value for key, value in winding("primary").items() if key != "d_um"},
      winding("secondary", origin=(80.0, 0.0))], "d_um"),
    ([winding("primary"), winding("secondary", origin=(80.0, 0.0), rotation=45)], "rotation"),
    ([winding("primary"), winding("secondary", origin=(80.0, float("nan")))], "origin"),
    ([winding("primary"), winding("secondary", origin=(80.0, 0.0)) | {"nr_r": "1"}], "whole number"),
    ([winding("primary"), winding("secondary")], "touch"),
    ([winding("primary"), winding("secondary", origin=(74.0, 54.0), rotation=90)], "windings (cross|touch)"),
])
def test_garbled_windings_fail(windings, message):
    with pytest.raises(GeometryError, match=message):
        coupled.winding_capacitance(windings)
    with pytest.raises(GeometryError, match=message):
        coupled.coupled_model(windings)


# subcircuit
COUPLED_DECK = """* coupled windings check
.include coupled.spice
.include {model}
x_pair pa pc 0 sa sb 0 coupled_test
i_pair 0 pa dc 0 ac 1
r_sa sa 0 1e9
x_alone qa qc 0 0 inductor3 w=4u s=2.1u d=120u nr_r=2
i_alone 0 qa dc 0 ac 1
.control
set num_threads=1
ac lin 1 1g 1g
print v(pa) v(qa) v(sa,sb)
.endc
.end
"""


def test_coupled_model_in_ngspice(root, tmp_path):
    windings = concentric()
    model = coupled.coupled_model(windings, "coupled_test")
    summed = neumann.coupling(windings)
    print(f"concentric windings: k {model.k:.4f}, M {summed['mutual_ph']:.2f} pH, "
          f"{sum(model.capacitance.values()) * 1e15:.3f} fF between them")
    assert model.k == pytest.approx(summed["k"], rel=1e-12)
    assert 0.05 < model.k < 0.5
    (tmp_path / "coupled.spice").write_text(model.text)
    (tmp_path / "coupled.sp").write_text(COUPLED_DECK.format(model=os.path.join(root, "models", "inductors.spice")))
    result = run_ngspice("coupled.sp", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    printed = {}
    for text in result.stdout.splitlines():
        if text.startswith("v(") and "=" in text:
            name, value = text.split("=")
            real, imaginary = (float(part) for part in value.split(","))
            printed[name.strip()] = complex(real, imaginary)

    # the primary alone, with the secondary open, is the lone model
    assert printed["v(pa)"].imag == pytest.approx(printed["v(qa)"].imag, rel=2e-3)

    # open-circuit secondary voltage against the model inductances and the Neumann k
    omega = 2 * math.pi * 1e9
    primary = inductor.evaluate("inductor3", 4.0, 2.1, 120.0, 2)
    secondary = inductor.evaluate("inductor2", 2.0, 2.1, 40.0, 1)
    expected = model.k * math.sqrt(primary["ltotal"] * secondary["ltotal"]) * 1e12
    measured = printed["v(sa,sb)"].imag / omega * 1e12
    print(f"mutual from ngspice {measured:.2f} pH, from k and the model inductances {expected:.2f} pH")
    assert measured == pytest.approx(expected, rel=0.03)


def test_subcircuit_holds_the_capacitors_between_the_windings():
    model = coupled.coupled_model(concentric(), "coupled_test")
    written = {}
    for first, second, value in re.findall(r"^c_w_(\w+)_(\w+) p_\1 s_\2 \{cwind\*(\S+)\}$", model.text, re.MULTILINE):
        written[first, second] = float(value)
    assert written == pytest.approx(model.capacitance, rel=1e-6)
    assert len(written) == 6
    assert re.search(r"^\.subckt coupled_test p_la p_lc p_lb s_la s_lb sub cwind=1$", model.text, re.MULTILINE)


def test_an_extra_device_parameter_takes_its_default(monkeypatch, root, tmp_path):
    # a parameter that the per-device subcircuit may gain, as csub was, scaling cend
    plain_subcircuit, plain_expressions = inductor.subcircuit, inductor.expressions

    def subcircuit(pcell, fit):
        lines = plain_subcircuit(pcell, fit)
        return [lines[0] + " cscale=1"] + lines[1:]

    def expressions(pcell, fit):
        return [(name, f"({value})*cscale" if name == "cend" else value)
                for name, value in plain_expressions(pcell, fit)]

    monkeypatch.setattr(inductor, "subcircuit", subcircuit)
    monkeypatch.setattr(inductor, "expressions", expressions)
    text = coupled.coupled_model(concentric(), "coupled_test").text
    assert " p_cscale=1" in text and " s_cscale=1" in text and ")*p_cscale}" in text and ")*s_cscale}" in text
    (tmp_path / "coupled.spice").write_text(text)
    (tmp_path / "coupled.sp").write_text(COUPLED_DECK.format(model=os.path.join(root, "models", "inductors.spice")))
    result = run_ngspice("coupled.sp", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # a name that no parameter defines is refused
    monkeypatch.setattr(inductor, "subcircuit", plain_subcircuit)
    with pytest.raises(ModelError, match="cscale"):
        coupled.coupled_model(concentric())
