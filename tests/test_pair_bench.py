# Pair bench and its post script
import math
import os

import pytest

from ametripler.bench import render
from ametripler.primitives import hbt_pair
from conftest import printed_figure, run_ngspice, run_post

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
POST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "pair_post.py")
HEADER_NAMES = "v(b_a) v(b_b) i(vsense_a) i(vsense_b) v(c_a) v(c_b) v(reference)"


def post(folder):
    return run_post(POST, folder)


@pytest.mark.parametrize("units_a, units_b, sign", [(2, 4, 1), (4, 2, -1)])
def test_ratio_pair_reads_vt_ln2(kit, tmp_path, units_a, units_b, sign):
    print(f"simulating a {units_a}:{units_b} pair at equal collector currents, 27 C")
    name = f"hbt_pair_ratio_{units_a}_{units_b}"
    values = {"name": name, "units_a": units_a, "units_b": units_b, "nx": 2}
    (tmp_path / f"{name}.spice").write_text(hbt_pair.schematic(values)[1])
    header = [f".lib {kit.models}/cornerHBT.lib hbt_typ", f".include {name}.spice", ".temp 27"]
    (tmp_path / "pair.sp").write_text(render("pair", cell=name, header=header))
    result = run_ngspice("pair.sp", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    checked = post(tmp_path)
    assert checked.returncode == 0, checked.stderr
    expected = sign * 1000 * BOLTZMANN_OVER_CHARGE * 300.15 * math.log(2)
    measured = printed_figure(checked.stdout, "offset_mv")
    print(f"offset {measured:.3f} mV against VT ln 2 = {expected:.3f} mV")
    assert measured == pytest.approx(expected, rel=0.05)


def write_table(folder, values):
    names = HEADER_NAMES.split()
    row = dict(zip(names, ["0.672", "0.670", "2e-05", "2e-05", "0.9", "0.9", "0.9"]))
    row.update(values)
    (folder / "pair.dat").write_text(" ".join(names) + "\n" + " ".join(row[name] for name in names) + "\n")


def test_post_reads_a_good_table(tmp_path):
    write_table(tmp_path, {})
    result = post(tmp_path)
    assert result.returncode == 0
    assert printed_figure(result.stdout, "offset_mv") == pytest.approx(2.0)


def test_post_fails_on_missing_output(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "v(b_a) v(b_b)\n0.6 0.6\n",
    HEADER_NAMES + "\n",
    HEADER_NAMES + "\n0.67 0.67 2e-05 2e-05 0.9 0.9\n",
    HEADER_NAMES + "\n0.67 nan 2e-05 2e-05 0.9 0.9 0.9\n",
    HEADER_NAMES + "\n0.67 0.6x7 2e-05 2e-05 0.9 0.9 0.9\n",
])
def test_post_fails_on_garbled_output(tmp_path, text):
    (tmp_path / "pair.dat").write_text(text)
    result = post(tmp_path)
    assert result.returncode != 0, result.stdout
    assert "pair_post:" in result.stderr


@pytest.mark.parametrize("current_a, current_b, passes", [
    ("2e-05", "2.0019e-05", True), ("2e-05", "2.0021e-05", False),
    ("2.0021e-05", "2e-05", False), ("-2e-05", "-2e-05", False),
])
def test_post_holds_currents_equal(tmp_path, current_a, current_b, passes):
    write_table(tmp_path, {"i(vsense_a)": current_a, "i(vsense_b)": current_b})
    assert (post(tmp_path).returncode == 0) == passes


@pytest.mark.parametrize("side, collector, passes", [
    ("a", "0.9099", True), ("a", "0.9101", False), ("b", "0.8899", False), ("b", "0.8901", True),
])
def test_post_holds_the_servo_in_regulation(tmp_path, side, collector, passes):
    write_table(tmp_path, {f"v(c_{side})": collector})
    assert (post(tmp_path).returncode == 0) == passes
