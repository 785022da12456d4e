# Fault patches
import os
import subprocess

import pytest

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
