# Balun error of eq. (5)
import cmath
import json
import math
import os
import subprocess
import sys

import numpy as np

import pytest

from ametripler import balun
from ametripler.balun import BalunError, Ideal, Lattice, Network
from ametripler.model import coupled, inductor, spiral

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUB = os.path.join(ROOT, "tests", "cases", "inductor2_stub.spice")
SCRIPT = os.path.join(ROOT, "scripts", "balun_error.py")

CENTRE = 8e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
IMAGE_OHM = math.sqrt(SOURCE_OHM * 2 * LOAD_OHM)
INDUCTANCE, CAPACITANCE = balun.lattice_values(CENTRE, SOURCE_OHM, 2 * LOAD_OHM)


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def ideal_lattice(low_pass=1.0, high_pass=1.0, swapped=False):
    # low_pass scales the series L and shunt C of the arm to port 2, high_pass those of the arm to port 3
    lattice = Lattice(Ideal("l", low_pass * INDUCTANCE), Ideal("c", low_pass * CAPACITANCE),
                      Ideal("c", high_pass * CAPACITANCE), Ideal("l", high_pass * INDUCTANCE))
    text = lattice.subcircuit("lattice")
    if swapped:
        text = text.replace(".subckt lattice single plus minus", ".subckt lattice single minus plus")
    return text


def network(text, frequencies=(CENTRE,)):
    return Network("test", text, frequencies, (SOURCE_OHM, LOAD_OHM, LOAD_OHM))


def hand_ratio(frequency, low_pass=1.0, high_pass=1.0):
    # each arm is a divider from the port 1 node to its loaded output node
    omega = 2 * math.pi * frequency
    load = LOAD_OHM

    def parallel(a, b):
        return a * b / (a + b)

    shunt_c = parallel(load, 1 / (1j * omega * low_pass * CAPACITANCE))
    plus = shunt_c / (1j * omega * low_pass * INDUCTANCE + shunt_c)
    shunt_l = parallel(load, 1j * omega * high_pass * INDUCTANCE)
    minus = shunt_l / (1 / (1j * omega * high_pass * CAPACITANCE) + shunt_l)
    return plus / minus


# eq. (5) on hand-made values
@pytest.mark.parametrize("s21, s31, amplitude, phase", [
    (-0.5, 0.5, 0.0, 0.0),
    (-0.55, 0.5, 0.1, 0.0),
    (0.3, -0.6, -0.5, 0.0),
    (polar(0.55, 185.0), 0.5, 0.1, 5.0),
    (polar(0.45, 175.0), 0.5, -0.1, -5.0),
    (0.5j, polar(0.5, -85.0), 0.0, -5.0),
    (polar(0.5, -0.5), 0.5, 0.0, 179.5),
    (polar(0.5, 0.5), 0.5, 0.0, -179.5),
    (0.5, 0.5, 0.0, 180.0),
    (polar(0.5, 179.5), 0.5, 0.0, -0.5),
    (polar(0.5, -179.5), 0.5, 0.0, 0.5),
])
def test_balance_reads_hand_ratios(s21, s31, amplitude, phase):
    print(f"S21 {s21:.4f}, S31 {s31:.4f}: expecting A_err {amplitude}, phi_err {phase} deg")
    measured = balun.balance(complex(s21), complex(s31))
    assert measured == pytest.approx((amplitude, phase), abs=1e-9)


@pytest.mark.parametrize("s21, s31, passes", [
    (0.5, 1.01e-3, True),
    (0.5, 0.99e-3, False),
    (1.01e-3, 0.5, True),
    (0.99e-3, 0.5, False),
    (complex(math.nan, 0), 0.5, False),
    (0.5, complex(0, math.inf), False),
])
def test_balance_refuses_a_dead_or_broken_port(s21, s31, passes):
    if passes:
        balun.balance(complex(s21), complex(s31))
    else:
        with pytest.raises(BalunError):
            balun.balance(complex(s21), complex(s31))


def test_ideal_lattice_has_no_error_at_its_centre(tmp_path):
    # At f0 each reactance is Z = sqrt(50 * 100) = 70.7 ohm. The lattice presents 50 ohm at
    # port 1, so V1 = 0.5 for a 1 V source, and the arms give V2 = -j V1 R/Z and
    # V3 = +j V1 R/Z with R = 50 ohm: S21 = -j 0.7071, S31 = +j 0.7071, S11 = 0.
    print(f"ideal lattice L {INDUCTANCE * 1e12:.1f} pH, C {CAPACITANCE * 1e15:.2f} fF at 8 GHz")
    point, = balun.simulate(network(ideal_lattice()), str(tmp_path))
    print(f"S11 {point.s11:.2e}, S21 {point.s21:.6f}, S31 {point.s31:.6f}")
    assert abs(point.s11) < 1e-6
    assert point.s21 == pytest.approx(-1j * LOAD_OHM / IMAGE_OHM, abs=1e-6)
    assert point.s31 == pytest.approx(1j * LOAD_OHM / IMAGE_OHM, abs=1e-6)
    assert (point.amplitude, point.phase) == pytest.approx((0.0, 0.0), abs=1e-6)


def test_ideal_lattice_off_centre_follows_the_dividers(tmp_path):
    frequencies = (7.5e9, 9e9)
    points = balun.simulate(network(ideal_lattice(), frequencies), str(tmp_path))
    for point in points:
        ratio = hand_ratio(point.frequency)
        expected = (abs(ratio) - 1, math.degrees(cmath.phase(-ratio)))
        print(f"{point.frequency / 1e9:g} GHz: A_err {point.amplitude:+.5f}, phi_err {point.phase:+.5f} "
              f"against {expected[0]:+.5f}, {expected[1]:+.5f}")
        assert (point.amplitude, point.phase) == pytest.approx(expected, abs=1e-6)
    assert points[0].amplitude > 0.1 and points[1].amplitude < -0.2


# With one arm's L and C both scaled by k at f0 (x = R/Z = 0.7071, R = 50 ohm):
#   arm to port 2 scaled: S21/S31 = -1 / (k + j x (k^2 - 1))
#   arm to port 3 scaled: S21/S31 = -(1/k + j x (k^2 - 1) / k^2)
# so phi_err = -/+ atan(x (k^2 - 1) / k) and A_err = 1/sqrt(k^2 + x^2 (k^2 - 1)^2) - 1 or
# sqrt(k^2 + x^2 (k^2 - 1)^2) / k^2 - 1.
#   k = 1.2: k^2 + x^2 (k^2 - 1)^2 = 1.44 + 0.5 * 0.1936 = 1.5368, root 1.23968, atan(0.25927) = 14.535 deg
#   k = 0.8: 0.64 + 0.5 * 0.1296 = 0.7048, root 0.83952, atan(-0.31820) = -17.650 deg
@pytest.mark.parametrize("low_pass, high_pass, amplitude, phase", [
    (1.2, 1.0, 1 / 1.23968 - 1, -14.535),
    (1.0, 1.2, 1.23968 / 1.44 - 1, 14.535),
    (0.8, 1.0, 1 / 0.83952 - 1, 17.650),
    (1.0, 0.8, 0.83952 / 0.64 - 1, -17.650),
])
def test_detuned_lattice_gives_the_hand_error(tmp_path, low_pass, high_pass, amplitude, phase):
    print(f"arm to port 2 scaled by {low_pass}, arm to port 3 by {high_pass}: "
          f"expecting A_err {amplitude:+.4f}, phi_err {phase:+.3f} deg")
    point, = balun.simulate(network(ideal_lattice(low_pass, high_pass)), str(tmp_path))
    print(f"measured A_err {point.amplitude:+.5f}, phi_err {point.phase:+.4f} deg")
    assert point.amplitude == pytest.approx(amplitude, abs=2e-5)
    assert point.phase == pytest.approx(phase, abs=2e-3)

    ratio = hand_ratio(CENTRE, low_pass, high_pass)
    assert point.amplitude == pytest.approx(abs(ratio) - 1, abs=1e-6)
    assert point.phase == pytest.approx(math.degrees(cmath.phase(-ratio)), abs=1e-5)


def test_swapped_outputs_invert_the_ratio(tmp_path):
    straight, = balun.simulate(network(ideal_lattice(1.2, 1.0)), str(tmp_path / "straight"))
    swapped, = balun.simulate(network(ideal_lattice(1.2, 1.0, swapped=True)), str(tmp_path / "swapped"))
    print(f"straight {straight.amplitude:+.5f}, {straight.phase:+.4f} deg; "
          f"swapped {swapped.amplitude:+.5f}, {swapped.phase:+.4f} deg")
    assert swapped.amplitude == pytest.approx(1 / (1 + straight.amplitude) - 1, abs=1e-6)
    assert swapped.phase == pytest.approx(-straight.phase, abs=1e-5)
    assert straight.amplitude < 0 < swapped.amplitude and straight.phase < 0 < swapped.phase


def test_coupled_pair_through_the_three_port_wrapper(tmp_path):
    # Primary 1 nH driven at la with lb grounded, secondary 1 nH floating into ports 2 and 3,
    # k = 0.5. Meshes: (50 + jwL) I1 + jwM I2 = 1 V and jwM I1 + (100 + jwL) I2 = 0, with
    # V2 = -V3 = 50 I2 up to the dot sign, so |S21| = |S31| = 100 |I2| and S21/S31 = -1.
    text = ("* coupled pair\n.subckt pair p_la p_lb s_la s_lb sub\nlp p_la p_lb 1n\nls s_la s_lb 1n\n"
            "kps lp ls 0.5\n.ends pair\n")
    built = balun.transformer_network(text, "pair", "p1 0 p2 p3 0", ())
    point = balun.simulate(built, str(tmp_path))[-1]
    omega = 2 * math.pi * point.frequency
    primary, secondary, mutual = SOURCE_OHM + 1j * omega * 1e-9, 2 * LOAD_OHM + 1j * omega * 1e-9, 0.5j * omega * 1e-9
    current = -mutual / (primary * secondary - mutual ** 2)
    print(f"{point.frequency / 1e9:g} GHz: |S21| {abs(point.s21):.5f}, |S31| {abs(point.s31):.5f} "
          f"against {100 * abs(current):.5f}")
    assert abs(point.s21) == pytest.approx(100 * abs(current), rel=1e-5)
    assert abs(point.s31) == pytest.approx(100 * abs(current), rel=1e-5)
    assert (point.amplitude, point.phase) == pytest.approx((0.0, 0.0), abs=1e-6)


# failures
def test_dead_port_fails(tmp_path):
    text = ".subckt open single plus minus\nrthrough single plus 10\n.ends open\n"
    with pytest.raises(BalunError, match="S31 .* no response"):
        balun.simulate(network(text), str(tmp_path))


def test_ngspice_error_fails(tmp_path):
    text = ".subckt broken single plus minus\nxmissing single plus nothere\n.ends broken\n"
    with pytest.raises(BalunError, match="ngspice failed"):
        balun.simulate(network(text), str(tmp_path))


def test_network_must_have_three_ports():
    with pytest.raises(BalunError, match="3"):
        balun.deck(network(".subckt four a b c d\n.ends four\n"))
    with pytest.raises(BalunError, match="no .subckt"):
        balun.deck(network("rload a b 50\n"))


GOOD_HEADER = " ".join(balun.COLUMNS)
GOOD_ROW = "8.0e+09 0.5 0.0 -0.35 0.0 0.35 0.0"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "expected 1"),
    (GOOD_HEADER + "\n", "expected 1"),
    (GOOD_HEADER.replace("v(p3)", "v(p4)") + "\n" + GOOD_ROW + "\n", "unexpected header"),
    (GOOD_HEADER + "\n" + GOOD_ROW.replace("-0.35", "-0.3x5") + "\n", "not a number"),
    (GOOD_HEADER + "\n" + GOOD_ROW.replace("-0.35", "nan") + "\n", "nan"),
    (GOOD_HEADER + "\n" + GOOD_ROW.rsplit(" ", 1)[0] + "\n", "6 values"),
    (GOOD_HEADER + "\n" + GOOD_ROW.replace("8.0e+09", "9.0e+09") + "\n", "frequency"),
    ((GOOD_HEADER + "\n" + GOOD_ROW + "\n") * 2, "expected 1"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / balun.OUTPUT
    if text is not None:
        path.write_text(text)
    with pytest.raises(BalunError, match=message):
        balun.read_response(str(path), [CENTRE])


def test_good_output_is_read(tmp_path):
    path = tmp_path / balun.OUTPUT
    path.write_text(GOOD_HEADER + "\n" + GOOD_ROW + "\n")
    (frequency, v1, v2, v3), = balun.read_response(str(path), [CENTRE])
    assert (frequency, v1, v2, v3) == (CENTRE, 0.5, -0.35, 0.35)


# element sizing
def test_cmim_sizing_matches_the_kit_model(kit, tmp_path):
    header = (f".lib {kit.models}/cornerCAP.lib cap_typ",)
    sizes = [balun.Mim.for_capacitance(target) for target in (CAPACITANCE, 10e-12)]
    impedances = balun.element_impedances(sizes, CENTRE, header, str(tmp_path))
    for target, size, impedance in zip((CAPACITANCE, 10e-12), sizes, impedances):
        measured = balun.effective_capacitance(impedance, CENTRE)
        print(f"{size.describe()}: {measured * 1e15:.2f} fF against {target * 1e15:.2f} fF")
        assert measured == pytest.approx(target, rel=2e-3)


def test_coil_sizing_finds_the_stub_diameter(tmp_path):
    # The stub is 3 pH per um of d per turn squared with 20 fF at each terminal. A series coil
    # is sized on its la-lb path alone, so L = 4 * 3 pH * d. A shunt coil is sized on 1/Y11,
    # which holds the la capacitance: L_eff = L / (1 - w^2 L C), so L = L_eff / (1 + w^2 L_eff C).
    header = (f".include {STUB}",)
    d_min = spiral.minimum_diameter(8.0, 2.1, 2)
    omega = 2 * math.pi * CENTRE
    for branch, inductance in (("series", INDUCTANCE),
                               ("shunt", INDUCTANCE / (1 + omega ** 2 * INDUCTANCE * 20e-15))):
        coil = balun.size_coil(INDUCTANCE, CENTRE, 8.0, 2.1, 2, d_min, 300.0, header, str(tmp_path), branch)
        expected = inductance / 12e-12
        print(f"{branch} coil: chose d = {coil.d} um against {expected:.3f} um")
        assert coil.d == pytest.approx(expected, abs=0.006)
    with pytest.raises(BalunError, match="reaches"):
        balun.size_coil(INDUCTANCE, CENTRE, 8.0, 2.1, 2, d_min, 110.0, header, str(tmp_path), "series")
    with pytest.raises(BalunError, match="shunt or series"):
        balun.size_coil(INDUCTANCE, CENTRE, 8.0, 2.1, 2, d_min, 300.0, header, str(tmp_path), "parallel")


def test_planned_lattice_absorbs_the_coil_capacitance(kit, tmp_path):
    # With the stub's 20 fF taken off the shunt capacitor at port 2 and no cold-end return, the
    # lattice is ideal at f0 but for the cmim's 55 mohm and its grid (Q near 1300, 0.04 deg).
    header = (f".lib {kit.models}/cornerCAP.lib cap_typ", f".include {STUB}")
    plan = balun.LatticePlan("stub lattice", CENTRE, (CENTRE,), (8.0, 2.1, 2), None, None)
    built = balun.planned_lattice(plan, header, str(tmp_path / "absorbed"))
    print("\n".join(built.notes))
    assert "20.00 fF" in built.notes[1]
    point, = balun.simulate(built, str(tmp_path / "absorbed"))
    print(f"absorbed: A_err {point.amplitude:+.5f}, phi_err {point.phase:+.4f} deg")
    assert abs(point.amplitude) < 1e-3 and abs(point.phase) < 0.1

    # Left in place, the 20 fF scales that capacitor by q = 1 + 20/281.35, and the arm to port 2
    # gives S21/S31 = -1 / (1 + j x (q - 1)) with x = 0.7071: A_err -0.00126, phi_err -2.878 deg.
    coils = dict(built.elements)
    lattice = Lattice(coils["series L to port 2"], balun.Mim.for_capacitance(CAPACITANCE),
                      balun.Mim.for_capacitance(CAPACITANCE), coils["shunt L at port 3"])
    loaded = Network("loaded", lattice.subcircuit("loaded"), (CENTRE,), header=header)
    point, = balun.simulate(loaded, str(tmp_path / "loaded"))
    ratio = -1 / (1 + 1j * (LOAD_OHM / IMAGE_OHM) * 20e-15 / CAPACITANCE)
    print(f"left in: A_err {point.amplitude:+.5f}, phi_err {point.phase:+.4f} deg against "
          f"{abs(ratio) - 1:+.5f}, {math.degrees(cmath.phase(-ratio)):+.4f} deg")
    assert point.amplitude == pytest.approx(abs(ratio) - 1, abs=1e-3)
    assert point.phase == pytest.approx(math.degrees(cmath.phase(-ratio)), abs=0.1)
    assert point.phase == pytest.approx(-2.878, abs=0.1)


@pytest.mark.parametrize("w, s, nr_r, expected", [(2, 2.1, 1, 14.76), (2, 2.1, 2, 25.84)])
def test_minimum_diameter_of_the_default_coils(w, s, nr_r, expected):
    assert spiral.minimum_diameter(w, s, nr_r) == pytest.approx(expected)


# transformer as a balun
def nested(primary, secondary):
    # The generator turns the secondary by 180 degrees about a point that puts both coil
    # centres 30 um + w + d/2 above their origins, so the two are concentric.
    (primary_w, primary_d), (secondary_w, secondary_d) = primary, secondary
    height = (30 + primary_w + primary_d / 2) + (30 + secondary_w + secondary_d / 2)
    windings = []
    for name, w, d, origin, rotation in (("primary", primary_w, primary_d, 0.0, 0),
                                         ("secondary", secondary_w, secondary_d, height, 180)):
        windings.append({"name": name, "pcell": "inductor2", "w_um": w, "s_um": 2.1, "d_um": d, "nr_r": 1,
                         "origin_um": [0.0, origin], "rotation_deg": rotation, "mirror": False})
    return {"cell": "nested_test", "windings": windings}


NESTED_M = nested((5.0, 140.0), (5.0, 60.0))


def nodal_balance(record, frequency, ohm=50.0):
    # Nodal analysis in numpy of both windings' elements, their mutual inductance, the
    # capacitors between them and the ports: 1 V behind 50 ohm at p_la, p_lb grounded,
    # 50 ohm from s_la and from s_lb to ground.
    model = coupled.coupled_model(record["windings"])
    parts, amounts, inductance = [], {}, {}
    for winding in sorted(record["windings"], key=lambda item: item["name"]):
        prefix = winding["name"][0] + "_"
        arguments = (winding["pcell"], winding["w_um"], winding["s_um"], winding["d_um"], winding["nr_r"])
        found, values, _ = inductor.element_values(*arguments)
        inductance[prefix] = inductor.evaluate(*arguments)["ltotal"]
        for kind, name, first, second, _ in found:
            nodes = (node if node == "sub" else prefix + node for node in (first, second))
            parts.append((kind, prefix + name, *nodes))
            amounts[prefix + name] = values[name]
    for (first, second), farad in model.capacitance.items():
        parts.append(("C", f"cw_{first}_{second}", "p_" + first, "s_" + second))
        amounts[f"cw_{first}_{second}"] = farad

    ground = {"sub", "p_lb"}
    nodes = sorted({node for part in parts for node in part[2:]} - ground)
    index = {node: position for position, node in enumerate(nodes)}
    coils = [part[1] for part in parts if part[0] == "L"]
    branch = {name: len(nodes) + position for position, name in enumerate(coils)}
    matrix = np.zeros((len(nodes) + len(coils),) * 2, dtype=complex)
    omega = 2 * math.pi * frequency
    for kind, name, first, second in parts:
        ends = [(index[node], sign) for node, sign in ((first, 1), (second, -1)) if node in index]
        if kind == "L":
            for row, sign in ends:
                matrix[row, branch[name]] += sign
                matrix[branch[name], row] += sign
            matrix[branch[name], branch[name]] -= 1j * omega * amounts[name]
            continue
        admittance = 1 / amounts[name] if kind == "R" else 1j * omega * amounts[name]
        for row, sign in ends:
            for column, other in ends:
                matrix[row, column] += sign * other * admittance
    mutual = model.k * math.sqrt(inductance["p_"] * inductance["s_"])
    matrix[branch["p_lcoil"], branch["s_lcoil"]] -= 1j * omega * mutual
    matrix[branch["s_lcoil"], branch["p_lcoil"]] -= 1j * omega * mutual
    for node in ("p_la", "s_la", "s_lb"):
        matrix[index[node], index[node]] += 1 / ohm
    current = np.zeros(len(matrix), dtype=complex)
    current[index["p_la"]] = 1 / ohm
    voltage = np.linalg.solve(matrix, current)
    return balun.balance(2 * voltage[index["s_la"]], 2 * voltage[index["s_lb"]])


def test_nested_transformer_against_a_nodal_solution(tmp_path):
    points = balun.simulate(balun.transformer_case(NESTED_M), str(tmp_path))
    for point in points:
        expected = nodal_balance(NESTED_M, point.frequency)
        print(f"{point.frequency / 1e9:g} GHz: ngspice A_err {point.amplitude:+.6f}, phi_err {point.phase:+.5f} deg; "
              f"numpy {expected[0]:+.6f}, {expected[1]:+.5f} deg")
        assert point.amplitude == pytest.approx(expected[0], abs=2e-5)
        assert point.phase == pytest.approx(expected[1], abs=2e-3)
    assert points[-1].frequency == 24e9 and points[-1].phase > 0.5


def test_nested_transformer_error_follows_the_drive_and_the_capacitance(tmp_path):
    straight = balun.simulate(balun.transformer_case(NESTED_M), str(tmp_path / "la"))
    reverse = balun.simulate(balun.transformer_case(NESTED_M, drive="lb"), str(tmp_path / "lb"))
    model = coupled.coupled_model(NESTED_M["windings"], "nested_test_windings")
    swapped = balun.simulate(balun.transformer_network(model.text, "nested_test_windings", "p1 0 p3 p2 0", ()),
                             str(tmp_path / "swapped"))
    for point, other, crossed in zip(straight, reverse, swapped):
        print(f"{point.frequency / 1e9:g} GHz: at la {point.amplitude:+.5f}, {point.phase:+.4f} deg; "
              f"at lb {other.amplitude:+.5f}, {other.phase:+.4f} deg; ports swapped "
              f"{crossed.amplitude:+.5f}, {crossed.phase:+.4f} deg")
        assert abs(point.phase) > 0.3
        assert other.amplitude == pytest.approx(1 / (1 + point.amplitude) - 1, abs=1e-6)
        assert other.phase == pytest.approx(-point.phase, abs=1e-4)
        assert (crossed.amplitude, crossed.phase) == pytest.approx((other.amplitude, other.phase), abs=1e-6)

    # without the capacitance between the windings the secondary is balanced
    plain = balun.transformer_case(NESTED_M)
    plain.subcircuit = plain.subcircuit.replace(" cwind=1", " cwind=0")
    for point in balun.simulate(plain, str(tmp_path / "plain")):
        assert (point.amplitude, point.phase) == pytest.approx((0.0, 0.0), abs=1e-6)


def test_bad_transformer_records_fail(tmp_path):
    with pytest.raises(BalunError, match="is not there"):
        balun.transformer_record(str(tmp_path / "transformer_nested_s.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(BalunError, match="cannot read"):
        balun.transformer_record(str(garbled))
    garbled.write_text(json.dumps({"cell": "transformer_nested_s"}))
    with pytest.raises(BalunError, match="no list of windings"):
        balun.transformer_record(str(garbled))
    broken = json.loads(json.dumps(NESTED_M))
    del broken["windings"][1]["mirror"]
    with pytest.raises(BalunError, match="mirror"):
        balun.transformer_case(broken)
    with pytest.raises(BalunError, match="la or lb"):
        balun.transformer_case(NESTED_M, drive="lc")
    tapped = json.loads(json.dumps(NESTED_M))
    tapped["windings"][0].update(pcell="inductor3", w_um=4.0, d_um=120.0, nr_r=2)
    tapped["windings"][1].update(w_um=2.0, d_um=40.0, origin_um=[0.0, 152.1])
    with pytest.raises(BalunError, match="two inductor2 windings"):
        balun.transformer_case(tapped)


# command line
def test_script_runs_both_lattices(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--build", str(tmp_path), "--inductors", STUB,
                             "--cases", "input", "output"], capture_output=True, text=True)
    print(result.stdout[-1500:])
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith(("input lattice", "output lattice"))]
    assert len(rows) == 8
    assert "input transformer: 0.052, 1.308 deg" in result.stdout
    assert "output transformer: 0.107, 5.615 deg" in result.stdout


def test_script_runs_the_drawn_nested_transformers(library, tmp_path):
    records = os.path.join(str(library), "sidecar")
    result = subprocess.run([sys.executable, SCRIPT, "--build", str(tmp_path), "--records", records,
                             "--cases", "nested_s", "nested_m", "nested_l"], capture_output=True, text=True)
    print(result.stdout[-2500:])
    assert result.returncode == 0, result.stdout[-1500:] + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("transformer_nested_")]
    assert [(row[0], row[1]) for row in rows] == [(f"transformer_nested_{size}", frequency)
                                                  for size in "sml" for frequency in ("8.00", "24.00")]
    assert all(abs(float(row[4])) > 0.3 for row in rows)
    assert result.stdout.count("input transformer: 0.052, 1.308 deg") == 3
    assert result.stdout.count("output transformer: 0.107, 5.615 deg") == 3

    # the k printed is the coupled model's for the drawn windings
    with open(os.path.join(records, "transformer_nested_m.json")) as handle:
        k = coupled.coupled_model(json.load(handle)["windings"]).k
    assert f"k {k:+.4f} from the Neumann sum" in result.stdout


def test_script_fails_without_the_transformer_records(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--build", str(tmp_path), "--records", str(tmp_path / "none"),
                             "--cases", "nested_s"], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0 and "is not there; run make" in result.stdout


def test_script_fails_without_the_inductor_model(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--build", str(tmp_path), "--inductors",
                             str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "is not there" in result.stderr
