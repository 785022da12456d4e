# Fault patches
import os
import shutil
import subprocess
import sys

import pytest

from ametripler.blocks import hierarchy, tripler

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")
PATCHES = sorted(name for name in os.listdir(FAULTS) if name.endswith(".patch"))


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug(patch):
    with open(os.path.join(FAULTS, patch)) as handle:
        assert "deliberate test bug" in handle.readline().lower()


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_to_the_sources(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", os.path.join(FAULTS, patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_half_emitter_halves_one_class_c_side(tmp_path):
    # patch a copy of the generators
    shutil.copytree(os.path.join(ROOT, "ametripler"), tmp_path / "ametripler",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patch = os.path.join(FAULTS, "half_emitter.patch")
    result = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", patch], cwd=tmp_path,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not list(tmp_path.rglob("*.rej"))

    # build the faulted schematic from the copy
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "-m", "ametripler.blocks.tripler", "--build", str(tmp_path / "build")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    faulted = (tmp_path / "build" / "spice" / "tripler.spice").read_text()
    _, clean = tripler.schematic()

    # compare every npn13G2 of both netlists
    before = {device["path"]: device for device in hierarchy.devices(clean, "tripler", "npn13G2")}
    after = {device["path"]: device for device in hierarchy.devices(faulted, "tripler", "npn13G2")}
    assert sorted(after) == sorted(before)
    side_a = [path for path, device in before.items()
              if path.startswith("xdut.x_generator.") and device["nets"][0] == "xdut.collector_a"]
    side_b = [path for path, device in before.items()
              if path.startswith("xdut.x_generator.") and device["nets"][0] == "xdut.collector_b"]
    print(f"class-C side a {side_a}, side b {side_b}")
    assert side_a and len(side_a) == len(side_b)
    for path, device in before.items():
        nx = int(device["parameters"]["nx"])
        expected = nx // 2 if path in side_a else nx
        assert int(after[path]["parameters"]["nx"]) == expected, path
        assert after[path]["nets"] == device["nets"], path

    # check that no other line changed
    changed = [(old, new) for old, new in zip(clean.splitlines(), faulted.splitlines()) if old != new]
    print(f"{len(changed)} lines differ")
    assert len(clean.splitlines()) == len(faulted.splitlines())
    assert len(changed) == len(side_a)
