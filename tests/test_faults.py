# Fault patches on a copy of the generators
import json
import os
import shutil
import subprocess
import sys

import pya
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")


def copy_project(folder):
    for name in ("ametripler", "benches"):
        shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name),
                        ignore=shutil.ignore_patterns("__pycache__"))


def apply(patch, folder):
    result = subprocess.run(["patch", "-p1", "-i", os.path.join(FAULTS, patch)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def via1_space_errors(folder, kit):
    result = subprocess.run([sys.executable, "-m", "ametripler.primitives.hbt_pair", "s",
                             "--build", "build"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = pya.Layout()
    layout.read(os.path.join(folder, "build", "gds", "hbt_pair_s.gds"))
    index = layout.find_layer(*kit.layer("Via1"))
    vias = pya.Region(layout.top_cell().begin_shapes_rec(index))
    return vias.space_check(int(round(kit.rule("V1_b") / layout.dbu))).count()


# Stands in for the cut_spacing fault's drc item, which signoff cannot judge while the
# library lists cells that have no layout yet.
def test_cut_spacing_patch_breaks_the_via1_space(kit, tmp_path):
    clean, faulted = tmp_path / "clean", tmp_path / "faulted"
    for folder in (clean, faulted):
        copy_project(folder)
    apply("cut_spacing.patch", faulted)
    print("drawing hbt_pair_s from a clean and a patched copy")
    assert via1_space_errors(clean, kit) == 0
    assert via1_space_errors(faulted, kit) > 0


def test_asymmetric_pair_patch_breaks_the_mirror_symmetry(kit, tmp_path):
    from conftest import mirror_xor

    copy_project(tmp_path)
    apply("asymmetric_pair.patch", tmp_path)
    print("drawing mos_mirror_s from a patched copy")
    result = subprocess.run([sys.executable, "-m", "ametripler.primitives.mos_mirror", "s",
                             "--build", "build"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "build" / "sidecar" / "mos_mirror_s.json") as handle:
        pair = json.load(handle)["geometry"]["pairs"][0]
    areas = mirror_xor(tmp_path / "build" / "gds" / "mos_mirror_s.gds", pair, kit)
    print(f"XOR about the recorded axis: {areas}")
    assert areas["Activ"] > 0.01 and areas["GatPoly"] > 0.01


@pytest.mark.parametrize("patch", sorted(name for name in os.listdir(FAULTS) if name.endswith(".patch")))
def test_patch_says_it_is_a_test_bug(patch):
    with open(os.path.join(FAULTS, patch)) as handle:
        assert "deliberate test bug" in handle.readline().lower()
