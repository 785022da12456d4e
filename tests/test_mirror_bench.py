# Mirror bench and its post script
import importlib.util
import os
import re
import tomllib

import pytest

from ametripler.bench import render
from ametripler.primitives import mos_mirror
from ametripler.wrdata import read_operating_point
from conftest import printed_figure, run_ngspice, run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "mirror_post.py")
STEP_V = 0.1


def load_post():
    spec = importlib.util.spec_from_file_location("mirror_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mirror_post = load_post()


def post(folder):
    return run_post(POST, folder)


def limit():
    with open(os.path.join(ROOT, "signoff", "primitives.limits.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    (row,) = [row for row in rows if row["figure"] == "mirror.ratio_error_pct"]
    return row["max"]


# a clean operating point: 20 uA into each reference, drains at equal voltage
def table(**changes):
    values = {}
    for key, ratio in mirror_post.drawn_ratios().items():
        reference_current, output_current, reference, output = mirror_post.columns(key)
        values[reference_current] = 2e-05
        values[output_current] = 2e-05 * ratio
        values[reference] = values[output] = 0.45
    for name, value in changes.items():
        values[name] = value
    return values


def write_table(folder, values):
    names = list(values)
    row = [value if isinstance(value, str) else f"{value:.9e}" for value in values.values()]
    (folder / "mirror.dat").write_text(" ".join(names) + "\n" + " ".join(row) + "\n")


def output_with_error(key, error_pct):
    return 2e-05 * mirror_post.drawn_ratios()[key] * (1 + error_pct / 100)


def test_post_reads_a_clean_table(tmp_path):
    write_table(tmp_path, table())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    assert printed_figure(result.stdout, "ratio_m") == pytest.approx(4)
    assert printed_figure(result.stdout, "ratio_l") == pytest.approx(8)
    assert printed_figure(result.stdout, "ratio_error_pct") == 0


@pytest.mark.parametrize("error_pct, above", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_post_figure_against_the_limit(tmp_path, error_pct, above):
    write_table(tmp_path, table(**{"i(vsense_out_m)": output_with_error("m", error_pct)}))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    measured = printed_figure(result.stdout, "ratio_error_pct")
    print(f"{error_pct} % in the 1:4 cell reads {measured} against {limit()}")
    assert measured == pytest.approx(abs(error_pct), abs=1e-4)
    assert printed_figure(result.stdout, "error_pct_m") == pytest.approx(error_pct, abs=1e-4)
    assert (measured > limit()) == above


@pytest.mark.parametrize("first, second", [(1.5, -0.5), (-0.5, 1.5), (-1.5, 0.5), (0.5, -1.5)])
def test_post_takes_the_largest_magnitude(tmp_path, first, second):
    write_table(tmp_path, table(**{"i(vsense_out_s)": output_with_error("s", first),
                                   "i(vsense_out_l)": output_with_error("l", second)}))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figure(result.stdout, "ratio_error_pct") == pytest.approx(1.5, abs=1e-4)


@pytest.mark.parametrize("errors, expected", [
    ({"s": 0.2, "m": -0.9, "l": 0.4}, ("m", 0.9)),
    ({"l": 0.4, "m": -0.9, "s": 0.2}, ("m", 0.9)),
    ({"s": 0.9, "m": -0.2}, ("s", 0.9)),
    ({"m": -0.2, "s": 0.9}, ("s", 0.9)),
])
def test_worst_picks_the_largest_magnitude_in_any_order(errors, expected):
    assert mirror_post.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(mirror_post.BenchError):
        mirror_post.worst({})


def test_post_fails_on_missing_output(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr


def garbled():
    names = list(table())
    good = " ".join(f"{value:.9e}" for value in table().values())
    return [
        "",
        " ".join(names) + "\n",
        " ".join(names) + "\n" + good + "\n" + good + "\n",
        " ".join(names) + "\n" + good.rsplit(" ", 1)[0] + "\n",
        " ".join(names) + "\n" + good.replace("4.500000000e-01", "nan", 1) + "\n",
        " ".join(names) + "\n" + good.replace("e-05", "x-05", 1) + "\n",
    ]


@pytest.mark.parametrize("text", garbled())
def test_post_fails_on_garbled_output(tmp_path, text):
    (tmp_path / "mirror.dat").write_text(text)
    result = post(tmp_path)
    assert result.returncode != 0, result.stdout
    assert "mirror_post:" in result.stderr


def test_post_fails_on_a_wrong_column(tmp_path):
    values = table()
    values["i(vsense_out_x)"] = values.pop("i(vsense_out_m)")
    write_table(tmp_path, values)
    result = post(tmp_path)
    assert result.returncode != 0 and "missing i(vsense_out_m)" in result.stderr


@pytest.mark.parametrize("name", ["i(vsense_ref_s)", "i(vsense_out_m)", "i(vsense_out_l)"])
def test_post_fails_on_a_wrong_current_sign(tmp_path, name):
    values = table()
    values[name] = -values[name]
    write_table(tmp_path, values)
    result = post(tmp_path)
    assert result.returncode != 0 and "own sense" in result.stderr


@pytest.mark.parametrize("offset, passes", [(0.0009, True), (0.0011, False), (-0.0011, False)])
def test_post_holds_the_drains_equal(tmp_path, offset, passes):
    write_table(tmp_path, table(**{"v(out_l)": 0.45 + offset}))
    assert (post(tmp_path).returncode == 0) == passes


# schematic simulation at tt
def simulate(kit, folder, shift):
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi '{kit.osdi}/psp103.osdi'\n")
    cells = "".join(mos_mirror.schematic(mos_mirror.parameters(size))[1] for size in mos_mirror.SIZES)
    (folder / "cells.spice").write_text(cells)
    header = [f".lib {kit.models}/cornerMOSlv.lib mos_tt", ".include cells.spice", ".param vdd=1.2",
              ".temp 27"]
    deck = render("mirror", header=header, shift=f"{shift}")

    # print the small-signal output conductance of one output unit of the 1:4 cell
    device = "@n.xdut_m.xout1.nsg13_lv_pmos"
    deck = deck.replace(".endc", f"print {device}[gds] {device}[ids]\n.endc")
    (folder / "mirror.sp").write_text(deck)
    result = run_ngspice("mirror.sp", folder)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    printed = dict(re.findall(r"^@\S+\[(gds|ids)\] = (\S+)$", result.stdout, re.MULTILINE))
    assert set(printed) == {"gds", "ids"}, result.stdout[-2000:]
    values = read_operating_point(folder / "mirror.dat",
                                    [name for key in mos_mirror.SIZES for name in mirror_post.columns(key)])
    return values, float(printed["gds"]), abs(float(printed["ids"]))


def test_pmos_mirror_reads_four_and_follows_its_output_conductance(kit, tmp_path):
    print("simulating the three mirror schematics at tt with equal drains, then the output drains 0.1 V up")
    values, gds, ids = simulate(kit, tmp_path / "equal", 0)
    checked = post(tmp_path / "equal")
    assert checked.returncode == 0, checked.stderr
    ratio, error = mirror_post.cell_error(values, "m", 4)
    print(f"1:4 pmos: ratio {ratio:.6f}, error {error:.4f} %, one unit at {1e6 * ids:.3f} uA "
          f"with gds {1e6 * gds:.4f} uS")
    assert ratio == pytest.approx(4, rel=0.01)
    assert printed_figure(checked.stdout, "ratio_m") == pytest.approx(ratio, abs=1e-6)

    # A raised drain takes STEP_V off the output's source-drain voltage, so the output current
    # falls by about gds * STEP_V a unit.
    raised, _, _ = simulate(kit, tmp_path / "raised", STEP_V)
    ratio_raised, error_raised = mirror_post.cell_error(raised, "m", 4, shift=STEP_V)
    predicted = -100 * gds * STEP_V / ids
    print(f"raised by {STEP_V} V: error {error_raised:.4f} %, moved {error_raised - error:.4f} % "
          f"against {predicted:.4f} % from gds")
    assert predicted < -0.05
    assert error_raised - error == pytest.approx(predicted, rel=0.25)
