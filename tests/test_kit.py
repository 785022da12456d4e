# Kit facts and PCell driver
import json
import os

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


def test_driver_places_a_kit_pcell(kit):
    print("placing npn13G2 with string parameters in KLayout")
    result = run_klayout(PROBE, {"kit": "ihp-sg13g2", "pcell": "npn13G2",
                                 "values": json.dumps({"Nx": "2"})}, kit)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "placed npn13G2" in result.stdout


def test_driver_refuses_a_wrong_kit(kit):
    result = run_klayout(PROBE, {"kit": "nokit", "pcell": "npn13G2",
                                 "values": json.dumps({"Nx": "2"})}, kit)
    assert result.returncode != 0
    assert "kit 'nokit' is not installed" in result.stdout


def test_driver_refuses_an_unknown_parameter(kit):
    result = run_klayout(PROBE, {"kit": "ihp-sg13g2", "pcell": "npn13G2",
                                 "values": json.dumps({"Nx": "2", "emitters": "2"})}, kit)
    assert result.returncode != 0
    assert "npn13G2 has no parameter emitters" in result.stdout


def test_driver_refuses_a_number_parameter(kit):
    result = run_klayout(PROBE, {"kit": "ihp-sg13g2", "pcell": "npn13G2",
                                 "values": json.dumps({"Nx": 2})}, kit)
    assert result.returncode != 0
    assert "must be a string" in result.stdout
