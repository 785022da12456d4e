# Neumann sums and drawn centrelines
import json
import math
import os

import numpy as np
import pytest

from ametripler.model import inductor, neumann, spiral
from ametripler.model.neumann import Path
from ametripler.model.spiral import GeometryError, Size

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
POLYGONS = os.path.join(CASES, "inductor_polygons.json")
DRAWN = spiral.read_drawn(POLYGONS)


def segment_path(points, gmd=1.0):
    points = np.asarray(points, dtype=float)
    return Path(points[:-1], points[1:], [gmd] * (len(points) - 1))


def brute_force(start1, end1, start2, end2, count=1200):
    """Midpoint rule over both filaments, in pH (mu0/4pi = 0.1 pH/um)."""
    start1, end1, start2, end2 = (np.asarray(point, dtype=float) for point in (start1, end1, start2, end2))
    steps = (np.arange(count) + 0.5) / count
    first = start1 + np.outer(steps, end1 - start1)
    second = start2 + np.outer(steps, end2 - start2)
    dot = float((end1 - start1) @ (end2 - start2)) / count ** 2
    distance = np.linalg.norm(first[:, None, :] - second[None, :, :], axis=2)
    return 0.1 * dot * float(np.sum(1 / distance))


# closed forms by hand
def test_straight_segment_self_inductance_by_hand():
    # 100 um of 2 by 3 um line: g = 0.2235 (2 + 3) = 1.1175 um, L = 0.2 l (asinh(l/g) - sqrt(1 + (g/l)^2) + g/l)
    hand = 0.2 * 100 * (math.asinh(100 / 1.1175) - math.sqrt(1 + (1.1175 / 100) ** 2) + 1.1175 / 100)
    assert hand == pytest.approx(83.97, abs=0.01)
    path = Path([[0, 0, 0]], [[100, 0, 0]], [neumann.GMD_RECTANGLE * 5])
    assert neumann.self_inductance(path) == pytest.approx(hand, rel=1e-9)


def test_square_loop_by_hand():
    # four 100 um sides: 4 self terms less 4 opposite-side terms, 0.2 a (asinh(1) - sqrt(2) + 1) each
    side, gmd = 100.0, 1.1175
    self_term = 0.2 * side * (math.asinh(side / gmd) - math.sqrt(1 + (gmd / side) ** 2) + gmd / side)
    opposite = 0.2 * side * (math.asinh(1) - math.sqrt(2) + 1)
    hand = 4 * self_term - 4 * opposite
    assert hand == pytest.approx(298.497, abs=1e-3)

    # the textbook square loop, (2 mu0 a / pi)(ln(a/g) - 0.774), lies within 0.5 %
    assert 0.8 * side * (math.log(side / gmd) - 0.774) == pytest.approx(hand, rel=5e-3)
    square = segment_path([[0, 0, 0], [side, 0, 0], [side, side, 0], [0, side, 0], [0, 0, 0]], gmd)
    print(f"square loop: Neumann {neumann.self_inductance(square):.2f} pH, hand {hand:.2f} pH")
    assert neumann.self_inductance(square) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_parallel_filaments_by_hand(sign):
    # two 50 um filaments 10 um apart, side by side: M = 0.2 (l asinh(l/D) - sqrt(l^2 + D^2) + D)
    hand = 0.2 * (50 * math.asinh(5) - math.sqrt(50 ** 2 + 10 ** 2) + 10)
    assert hand == pytest.approx(14.926, abs=1e-3)
    first = Path([[0, 0, 0]], [[50, 0, 0]], [1.0])
    second = Path([[0, 10, 0]], [[50, 10, 0]], [1.0]) if sign > 0 else Path([[50, 10, 0]], [[0, 10, 0]], [1.0])
    assert neumann.mutual_inductance(first, second) == pytest.approx(sign * hand, rel=1e-9)
    assert neumann.mutual_inductance(second, first) == pytest.approx(sign * hand, rel=1e-9)


@pytest.mark.parametrize("start1, end1, start2, end2", [
    ([0, 0, 0], [20, 0, 0], [20, 0, 0], [20 - 7 * math.sqrt(0.5), 7 * math.sqrt(0.5), 0]),
    ([0, 0, 0], [20, 0, 0], [30, 5, 0], [40, 15, 0]),
    ([0, 0, 0], [20, 0, 0], [5, -3, 5.3], [15, 7, 5.3]),
    ([0, 0, 0], [20, 0, 0], [25, 4, 0], [45, 4, 0]),
    ([0, 0, 0], [20, 0, 0], [25, 0, 0], [45, 0, 0]),
])
def test_filament_pairs_against_brute_force(start1, end1, start2, end2):
    formula = neumann.mutual_inductance(Path([start1], [end1], [1.0]), Path([start2], [end2], [1.0]))
    direct = brute_force(start1, end1, start2, end2)
    print(f"pair {start2} {end2}: formula {formula:.5f} pH, midpoint rule {direct:.5f} pH")
    assert formula == pytest.approx(direct, rel=2e-3, abs=1e-4)


def test_perpendicular_filaments_do_not_couple():
    first = Path([[0, 0, 0]], [[20, 0, 0]], [1.0])
    assert neumann.mutual_inductance(first, Path([[5, 3, 0]], [[5, 30, 0]], [1.0])) == 0.0


def test_overlapping_filaments_fail():
    first = Path([[0, 0, 0]], [[20, 0, 0]], [1.0])
    with pytest.raises(GeometryError, match="overlap"):
        neumann.mutual_inductance(first, Path([[10, 0, 0]], [[30, 0, 0]], [1.0]))


def test_quadrature_has_converged():
    size = Size("inductor3", 4.0, 2.1, 100.0, 4)
    coarse = neumann.coil(size)
    fine = neumann.coil(size, points=96)
    assert coarse["l_ph"] == pytest.approx(fine["l_ph"], rel=1e-6)
    assert coarse["k"] == pytest.approx(fine["k"], abs=1e-6)


def test_halves_add_up_to_the_coil():
    result = neumann.coil(Size("inductor3", 2.0, 2.1, 25.84, 2))
    first, second = result["l_halves_ph"]
    assert first + second + 2 * result["mutual_ph"] == pytest.approx(result["l_ph"], rel=1e-9)
    assert result["k"] > 0


# drawn centrelines
@pytest.mark.parametrize("name", sorted(DRAWN))
def test_centrelines_lie_in_the_drawn_metal(name):
    entry = DRAWN[name]
    size = Size(entry["pcell"], entry["w_um"], entry["s_um"], entry["d_um"], entry["nr_r"])
    checked = spiral.check_centrelines(size, entry)
    assert checked["outside"] == []
    for layer, (drawn, expected) in checked["area"].items():
        print(f"{name} {layer}: drawn {drawn:.1f} um2, length times width {expected:.1f} um2")
        assert expected == pytest.approx(drawn, rel=0.01, abs=1e-6)


def test_moved_centreline_leaves_the_metal():
    entry = DRAWN["ind3_default"]
    size = Size("inductor3", 2.0, 2.1, 25.84, 2)
    wider = dict(entry, layers=dict(entry["layers"]))
    wider["layers"]["TopMetal1"] = {"area_um2": entry["layers"]["TopMetal1"]["area_um2"],
                                    "polygons": entry["layers"]["TopMetal1"]["polygons"][1:]}
    assert spiral.check_centrelines(size, wider)["outside"]


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_model_lengths_match_the_centrelines(name):
    entry = DRAWN[name]
    arguments = (entry["pcell"], entry["w_um"], entry["s_um"], entry["d_um"], entry["nr_r"])
    values = inductor.evaluate(*arguments)
    found = neumann.paths(Size(*arguments))
    vias = lambda path: sum(1 for layer in path.layers if layer == "TopVia2")
    if entry["pcell"] == "inductor2":
        assert values["tm2"] == pytest.approx(found["la-lb"].length("TopMetal2"), rel=5e-3)
        assert values["tm1"] == pytest.approx(found["la-lb"].length("TopMetal1"), rel=5e-3, abs=1e-9)
        assert (0 if entry["nr_r"] == 1 else 2 * entry["nr_r"]) == vias(found["la-lb"])
        return
    for half, path, count in (("a", "la-lc", entry["nr_r"] - 1), ("b", "lc-lb", entry["nr_r"] + 1)):
        assert values[f"tm1{half}"] == pytest.approx(found[path].length("TopMetal1"), rel=5e-3)
        assert values[f"tm2{half}"] + values["lclead"] == pytest.approx(found[path].length("TopMetal2"), rel=5e-3)
        assert vias(found[path]) == count


@pytest.mark.parametrize("w, s, turns", [(2, 2.1, 1), (2, 2.1, 2), (2, 2.1, 3), (5.5, 2.6, 2), (9.74, 3.0, 4)])
def test_model_minimum_diameter_is_the_pcell_one(w, s, turns):
    smallest = spiral.minimum_diameter(w, s, turns)
    pcell = "inductor3" if turns % 2 == 0 else "inductor2"
    assert inductor.evaluate(pcell, w, s, smallest + 1, turns)["dmin"] == pytest.approx(smallest, abs=1e-9)


@pytest.mark.parametrize("w, cuts", [(2.0, 1), (3.84, 1), (3.86, 4), (5.82, 4), (5.84, 9), (9.74, 25), (10.0, 25)])
def test_via_cuts_follow_the_pcell_rounding(w, cuts):
    # the PCell rounds (w + 0.06)/1.96 - 0.5 half to even, so 5.82 um gives 2 by 2 cuts and 9.74 um 5 by 5
    assert Size("inductor2", w, 2.1, 200.0, 2).via_count == cuts
    assert inductor.evaluate("inductor2", w, 2.1, 200.0, 2)["cuts"] == cuts


# garbled geometry input
def test_unreadable_polygon_dump_fails(tmp_path):
    with pytest.raises(GeometryError, match="cannot read"):
        spiral.read_drawn(str(tmp_path / "missing.json"))
    (tmp_path / "broken.json").write_text("{\"sizes\": {")
    with pytest.raises(GeometryError, match="cannot read"):
        spiral.read_drawn(str(tmp_path / "broken.json"))


@pytest.mark.parametrize("damage, message", [
    (lambda entry: entry["layers"].pop("TopMetal1"), "lacks"),
    (lambda entry: entry.update(nr_r=0), "whole number"),
    (lambda entry: entry["layers"]["TopMetal2"]["polygons"][0][0].__setitem__(0, ["x", 1.0]), "finite number"),
    (lambda entry: entry["layers"]["TopMetal2"]["polygons"][0].__setitem__(0, [[0, 0], [1, 1]]), "ring of 2"),
    (lambda entry: entry["layers"]["TopMetal2"].update(area_um2=None), "finite number"),
])
def test_garbled_polygon_dump_fails(tmp_path, damage, message):
    with open(POLYGONS) as handle:
        dump = json.load(handle)
    damage(dump["sizes"]["ind3_default"])
    (tmp_path / "garbled.json").write_text(json.dumps(dump))
    with pytest.raises(GeometryError, match=message):
        spiral.read_drawn(str(tmp_path / "garbled.json"))


@pytest.mark.parametrize("pcell, w, s, d, nr_r, message", [
    ("inductor2", 2.0, 2.1, 15.48, 1.5, "whole number"),
    ("inductor2", 2.0, 2.1, 15.48, 0, "whole number"),
    ("inductor3", 2.0, 2.1, 25.84, True, "whole number"),
    ("inductor2", -4.0, 2.1, 15.48, 1, "at least"),
    ("inductor2", 2.0, 1.0, 15.48, 1, "at least"),
    ("inductor2", 2.0, 2.1, 14.75, 1, "below the PCell's minimum"),
    ("inductor3", 2.0, 2.1, None, 2, "finite number"),
])
def test_bad_sizes_fail(pcell, w, s, d, nr_r, message):
    with pytest.raises(GeometryError, match=message):
        neumann.coil(Size(pcell, w, s, d, nr_r))


# placed windings
def winding(name, pcell="inductor2", w=4.0, d=40.0, turns=1, origin=(0.0, 0.0), rotation=0, mirror=False):
    return {"name": name, "pcell": pcell, "w_um": w, "s_um": 2.1, "d_um": d, "nr_r": turns,
            "origin_um": list(origin), "rotation_deg": rotation, "mirror": mirror}


def test_placement_keeps_self_inductance_and_symmetry():
    alone = neumann.coil(Size("inductor2", 4.0, 2.1, 40.0, 1))["l_ph"]
    for rotation in (0, 90, 180, 270):
        for mirror in (False, True):
            placed = neumann.winding_paths(winding("primary", origin=(13.0, -7.0), rotation=rotation, mirror=mirror))
            assert neumann.self_inductance(placed["la-lb"]) == pytest.approx(alone, rel=1e-9)
    pair = [winding("primary"), winding("secondary", origin=(80.0, 0.0))]
    swapped = [dict(pair[1], name="primary"), dict(pair[0], name="secondary")]
    assert neumann.coupling(pair)["mutual_ph"] == pytest.approx(neumann.coupling(swapped)["mutual_ph"], rel=1e-9)


def test_side_by_side_windings_couple_negatively_and_weaker_with_distance():
    near = neumann.coupling([winding("primary"), winding("secondary", origin=(60.0, 0.0))])["k"]
    far = neumann.coupling([winding("primary"), winding("secondary", origin=(200.0, 0.0))])["k"]
    print(f"side by side: k {near:.4f} at 60 um, {far:.4f} at 200 um")
    assert near < far < 0


def test_mirrored_pair_couples_as_the_unmirrored_one():
    straight = neumann.coupling([winding("primary"), winding("secondary", origin=(70.0, 0.0))])["k"]
    mirrored = neumann.coupling([winding("primary", mirror=True, rotation=180),
                                 winding("secondary", origin=(70.0, 0.0), mirror=True, rotation=180)])["k"]
    assert mirrored == pytest.approx(straight, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"rotation_deg": 45}, "rotation"),
    ({"mirror": "no"}, "mirror"),
    ({"origin_um": [1.0]}, "origin"),
    ({"origin_um": [1.0, float("nan")]}, "origin"),
    ({"nr_r": 2.5}, "whole number"),
])
def test_garbled_windings_fail(change, message):
    with pytest.raises(GeometryError, match=message):
        neumann.coupling([dict(winding("primary"), **change), winding("secondary", origin=(80.0, 0.0))])


def test_winding_without_a_key_fails():
    broken = winding("primary")
    del broken["d_um"]
    with pytest.raises(GeometryError, match="d_um"):
        neumann.coupling([broken, winding("secondary", origin=(80.0, 0.0))])
    with pytest.raises(GeometryError, match="two windings"):
        neumann.coupling([winding("primary")])
