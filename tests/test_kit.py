# Kit facts and PCell driver
import json
import os
import subprocess
import sys

import pytest

from ametripler.kit import Kit, KitError
from conftest import run_klayout

PROBE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "pcell_probe.py")


def test_layers_come_from_the_kit(kit):
    print("reading layer numbers from the kit's layer properties")
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Via1") == (19, 0)
    assert kit.rule("V1_a") == pytest.approx(0.19)


def test_missing_layer_and_rule_fail(kit):
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="V9_a"):
        kit.rule("V9_a")


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_garbled_layer_properties_fail(kit, tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Metal1")
    broken = Kit()
    broken.layer_properties = str(garbled)
    with pytest.raises(KitError, match="layer properties"):
        broken.layer("Metal1")


INDUCTOR = {"w": "2u", "s": "2.1u", "d": "30u"}
CASES = {
    "npn13G2 Nx=2": ("ihp-sg13g2", "npn13G2", {"Nx": 2}, 0),
    "wrong kit": ("nokit", "npn13G2", {"Nx": 2}, 0),
    "unknown parameter": ("ihp-sg13g2", "npn13G2", {"Nx": 2, "emitters": "2"}, 0),
    "Nx as a string": ("ihp-sg13g2", "npn13G2", {"Nx": "2"}, 0),
    "inductor2 nr_r=1": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, nr_r=1), 0),
    "inductor2 nr_r=2": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, nr_r=2), 0),
    "inductor2 nr_r=1 turned": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, nr_r=1), 90),
    "nr_r as a string": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, nr_r="2"), 0),
    "nr_r as a boolean": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, nr_r=True), 0),
    "nr_r as a float": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, nr_r=2.0), 0),
    "w as a number": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, w=2, nr_r=1), 0),
    "odd rotation": ("ihp-sg13g2", "inductor2", dict(INDUCTOR, nr_r=1), 45),
}


@pytest.fixture(scope="module")
def probe(kit):
    cases = [{"kit": name, "pcell": pcell, "values": values, "rotation_deg": rotation}
             for name, pcell, values, rotation in CASES.values()]
    print(f"placing {len(cases)} PCell cases in one KLayout run")
    result = run_klayout(PROBE, {"cases": json.dumps(cases)}, kit)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("case ")]
    assert len(lines) == len(cases), result.stdout + result.stderr
    return {label: line.split(": ", 1)[1] for label, line in zip(CASES, lines)}


def size(line):
    width, _, height, _ = line.rsplit(": ", 1)[1].split()
    return float(width), float(height)


def test_driver_places_a_kit_pcell(probe):
    assert probe["npn13G2 Nx=2"].startswith("placed npn13G2")


def test_driver_refuses_a_wrong_kit(probe):
    assert "kit 'nokit' is not installed" in probe["wrong kit"]


def test_driver_refuses_an_unknown_parameter(probe):
    assert "npn13G2 has no parameter emitters" in probe["unknown parameter"]


def test_driver_passes_integer_parameters_as_integers(probe):
    one, two = size(probe["inductor2 nr_r=1"]), size(probe["inductor2 nr_r=2"])
    print(f"inductor2 at nr_r=1 is {one}, at nr_r=2 {two}")
    assert two[0] > one[0] and two[1] > one[1]
    assert size(probe["inductor2 nr_r=1 turned"]) == (one[1], one[0])


@pytest.mark.parametrize("label", ["Nx as a string", "nr_r as a string", "nr_r as a boolean",
                                   "nr_r as a float"])
def test_driver_refuses_a_non_integer_for_an_integer_parameter(probe, label):
    assert "must be an integer" in probe[label]


def test_driver_refuses_a_number_for_a_string_parameter(probe):
    assert "parameter w must be a string, got 2" in probe["w as a number"]


def test_driver_refuses_an_odd_rotation(probe):
    assert "rotation must be 0, 90, 180 or 270" in probe["odd rotation"]


def test_each_klayout_run_has_its_own_temporary_folder(kit):
    with kit.klayout_environment() as first, kit.klayout_environment() as second:
        assert first["KLAYOUT_PATH"] == kit.klayout_path
        assert first["TMPDIR"] != second["TMPDIR"]
        assert os.path.isdir(first["TMPDIR"]) and os.path.isdir(second["TMPDIR"])
    assert not os.path.exists(first["TMPDIR"])


def test_klayout_runs_started_together_all_draw(root, tmp_path):
    print("starting three KLayout runs together")
    runs = [subprocess.Popen([sys.executable, "-m", "ametripler.draw", "guard_ring_s", "--build",
                              str(tmp_path / f"run{number}")], cwd=root,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for number in range(3)]
    for run in runs:
        output, _ = run.communicate()
        assert run.returncode == 0, output
