# Shared test fixtures
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def kit():
    from ametripler.kit import Kit

    return Kit()


def run_klayout(script, variables, kit):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-zz", "-r", script]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_path)
    return subprocess.run(command, env=environment, capture_output=True, text=True)


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    print(f"drawing the whole library into {folder} in one KLayout run")
    result = subprocess.run([sys.executable, "-m", "ametripler.draw", "--library", "--build",
                             str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def mirror_xor(gds, pair, kit):
    """Area in um2 of each listed layer, clipped to the pair's box, XOR its mirror image."""
    import pya

    layout = pya.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu
    left, bottom, right, top_edge = (round(value / dbu) for value in pair["box_um"])
    clip = pya.Region(pya.Box(left, bottom, right, top_edge))
    assert pair["axis"] == "vertical"
    mirror = pya.Trans(pya.Trans.M90, pya.Vector(round(2 * pair["axis_um"] / dbu), 0))
    areas = {}
    for name in pair["layers"]:
        index = layout.find_layer(*kit.layer(name))
        assert index is not None, f"{gds} holds no {name}"
        region = pya.Region(top.begin_shapes_rec(index)) & clip
        assert not region.is_empty(), f"{gds} holds no {name} inside {pair['box_um']}"
        areas[name] = (region ^ region.transformed(mirror)).area() * dbu * dbu
    return areas
