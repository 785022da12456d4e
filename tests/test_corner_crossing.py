# Locked corners, runs at a corner and shared report tables
import importlib
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import corner_crossing  # noqa: E402
from ametripler import biasmap  # noqa: E402

TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nparams = {vcc = 1.5}\n'
PROGRESS = ["tripler: run, 9 GHz, 0.5 dBm, code 25, tone off, settle 10.0 ns",
            "tripler: run servo settled at 0.5400 V after 1 runs (0 retried), 1.0141 of target"]
FIGURES = ("target_ma", "class_c_ma")
SLOW = {"temperature": 125.0, "process": "ss", "vdd": 1.08, "vcc": 1.35}
PRINT_SIGNOFF = ("import os, sys\n"
                 "for name in sorted(os.environ):\n"
                 "    if name.startswith('SIGNOFF_'):\n"
                 "        print(name, '=', os.environ[name])\n"
                 "print('bench: done', file=sys.stderr)\n")


def limits_case(tmp_path, old, new):
    with open(corner_crossing.LIMITS) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return str(path)


def corner_blocks():
    """The limits file cut into its opening, each corner, and the specs."""
    with open(corner_crossing.LIMITS) as handle:
        opening, *corners = handle.read().split("[[corner]]")
    last, specs = corners[-1].split("[[spec]]", 1)
    return opening, ["[[corner]]" + block for block in corners[:-1] + [last]], "[[spec]]" + specs


# values of the locked corners
def test_locked_corners_and_their_map_codes():
    corners = corner_crossing.locked_corners()
    print(corners)
    assert list(corners) == ["tt", "slow", "fast"]
    assert corners["tt"] == {"mos": "mos_tt", "hbt": "hbt_typ", "passive": "typ", "process": "tt",
                             "temperature": 27.0, "vdd": 1.2, "vcc": 1.5}
    assert corners["slow"] == {"mos": "mos_ss", "hbt": "hbt_wcs", "passive": "wcs", "process": "ss",
                               "temperature": 125.0, "vdd": 1.08, "vcc": 1.35}
    assert corners["fast"] == {"mos": "mos_ff", "hbt": "hbt_bcs", "passive": "bcs", "process": "ff",
                               "temperature": -40.0, "vdd": 1.32, "vcc": 1.65}
    assert set(corners["tt"]) == set(corner_crossing.CROSSINGS["slow_bcs"])

    # hand calculation: temperature code floor((T + 42) / 170 * 64), then offset + floor(code * 18 / 64)
    # tt 27 C: code 25, 8 + 7 = 15; slow 125 C: code 62, 8 + 17 = 25; fast -40 C: code 0, 7 + 0 = 7
    codes = [biasmap.corner_code(values["temperature"], values["process"]) for values in corners.values()]
    assert codes == [15, 25, 7]


def test_header_of_a_locked_corner(kit):
    text = corner_crossing.header(kit, "slow", "inductors.spice", corner_crossing.locked_corners()["slow"])
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* slow"
    for line in (f".lib {kit.models}/cornerMOSlv.lib mos_ss", f".lib {kit.models}/cornerHBT.lib hbt_wcs",
                 f".lib {kit.models}/cornerRES.lib res_wcs", f".lib {kit.models}/cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vcc=1.35", ".param vdd=1.08", ".include inductors.spice"):
        assert line in lines
    tt = corner_crossing.header(kit, "tt", "inductors.spice", corner_crossing.locked_corners()["tt"])
    assert f".lib {kit.models}/cornerRES.lib res_typ" in tt and f".lib {kit.models}/cornerCAP.lib cap_typ" in tt


# order of the file and of the names
def test_corners_come_in_the_order_asked_whatever_the_file_order(tmp_path):
    opening, blocks, specs = corner_blocks()
    assert len(blocks) == 3
    for order in (blocks, blocks[::-1]):
        path = tmp_path / "limits.toml"
        path.write_text(opening + "".join(order) + specs)
        assert list(corner_crossing.locked_corners(str(path))) == ["tt", "slow", "fast"]
        assert list(corner_crossing.locked_corners(str(path), names=("fast", "tt"))) == ["fast", "tt"]


def test_a_subset_of_the_corners_reads():
    assert list(corner_crossing.locked_corners(names=("slow",))) == ["slow"]


# limits the header cannot use
@pytest.mark.parametrize("old, new, message", [
    ('name = "fast"', 'name = "quick"', "no corner fast"),
    ('name = "fast"', 'name = "slow"', "two corners named slow"),
    ('name = "fast"\n', "", "corner without a name"),
    ('cap = "wcs"', 'cap = "bcs"', "res wcs but cap bcs"),
    ('res = "wcs"', 'res = "bcs"', "res bcs but cap wcs"),
    ('cap = "wcs"\n', "", "res wcs but cap typ"),
    ('res = "wcs"\n', "", "res typ but cap wcs"),
    ("temp = 125", 'temp = 125\nlib = ["extra.lib"]', "cannot carry: lib"),
    ("vdd = 1.08", "vdd = 1.08\nseed = 3", "fields the header cannot carry: seed"),
    ("params = {vcc = 1.35}", "params = {vcc = 1.35, vbias = 0.8}", "cannot carry: params.vbias"),
    ("params = {vcc = 1.35}", "params = {}", "lacks params.vcc"),
    ("params = {vcc = 1.35}", "params = 1.35", "not a table"),
    ('process = "ss"\n', "", "lacks process"),
    ("temp = 125\n", "", "lacks temp"),
    ("vdd = 1.08", 'vdd = "low"', "vdd 'low', which is not a number"),
    ("vdd = 1.08", "vdd = nan", "vdd nan, which is not a number"),
    ("temp = 125", "temp = true", "temp True, which is not a number"),
    ('process = "ss"', "process = 2", "process 2, which is no model section"),
    ('hbt = "wcs"', 'hbt = "w cs"', "hbt 'w cs', which is no model section"),
    ("vdd = 1.08", "vdd = ", "limits.toml"),
])
def test_limits_that_the_header_cannot_use_fail(tmp_path, old, new, message):
    with pytest.raises(corner_crossing.CornerError, match=message):
        corner_crossing.locked_corners(limits_case(tmp_path, old, new))


def test_a_garbled_corner_fails_even_when_it_is_not_asked_for(tmp_path):
    path = limits_case(tmp_path, 'cap = "wcs"', 'cap = "bcs"')
    with pytest.raises(corner_crossing.CornerError, match="corner slow has res wcs but cap bcs"):
        corner_crossing.locked_corners(path, names=("tt",))


# missing, short or garbled files
def test_missing_limits_fail(tmp_path):
    with pytest.raises(corner_crossing.CornerError, match="cannot read .*absent.toml"):
        corner_crossing.locked_corners(str(tmp_path / "absent.toml"))


def test_a_short_limits_file_fails(tmp_path):
    short = tmp_path / "short.toml"
    short.write_text(TT)
    assert list(corner_crossing.locked_corners(str(short), names=("tt",))) == ["tt"]
    with pytest.raises(corner_crossing.CornerError, match="no corner slow, fast"):
        corner_crossing.locked_corners(str(short))
    short.write_text(TT.replace("params = {vcc = 1.5}\n", ""))
    with pytest.raises(corner_crossing.CornerError, match="lacks params.vcc"):
        corner_crossing.locked_corners(str(short), names=("tt",))
    short.write_text('kind = "analog"\n')
    with pytest.raises(corner_crossing.CornerError, match="no corner tt, slow, fast"):
        corner_crossing.locked_corners(str(short))


@pytest.mark.parametrize("text", ["[[corner]\n", "corner = 5\n", "corner = [1, 2]\n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(corner_crossing.CornerError, match="garbled.toml"):
        corner_crossing.locked_corners(str(path))


# runs at a corner
@pytest.mark.parametrize("keep_seed, seed", [(True, "7"), (False, None)])
def test_a_run_gets_its_corner_and_leaves_its_log(tmp_path, monkeypatch, keep_seed, seed):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    folder = tmp_path / "run"
    result = corner_crossing.run_at_corner([sys.executable, "-c", PRINT_SIGNOFF], "slow", SLOW, str(folder),
                                           "header.spice", "tripler.spice", keep_seed=keep_seed)
    print(result.stdout)
    variables = dict(line.split(" = ") for line in corner_crossing.checked_output(result).splitlines())
    assert variables.pop("SIGNOFF_SEED", None) == seed
    assert variables == {"SIGNOFF_CORNER": "slow", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "header.spice",
                         "SIGNOFF_NETLIST": "tripler.spice", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125",
                         "SIGNOFF_VCC": "1.35", "SIGNOFF_VDD": "1.08"}
    assert (folder / "run.log").read_text() == result.stdout + "bench: done\n"


@pytest.mark.parametrize("stdout, stderr, message", [
    ("tripler: run\n", "Traceback\nFailure: no servo\n", "exit 3: Failure: no servo"),
    ("tripler: run\nstopped at 2 ns\n", "", "exit 3: stopped at 2 ns"),
    ("", "  \n", "exit 3: no output"),
])
def test_a_run_that_exits_with_an_error_fails_with_its_last_line(stdout, stderr, message):
    result = subprocess.CompletedProcess(["bench"], 3, stdout, stderr)
    with pytest.raises(corner_crossing.RunError, match=f"^{message}$"):
        corner_crossing.checked_output(result)


def test_a_clean_exit_hands_over_its_output_despite_warnings():
    result = subprocess.CompletedProcess(["bench"], 0, "target_ma = 3.4188\n", "warning: slow step\n")
    assert corner_crossing.checked_output(result) == "target_ma = 3.4188\n"


# printed figures
def test_only_the_named_figures_are_read():
    text = "\n".join([PROGRESS[0], "target_ma = 3.418800", "settle_ns = nan", PROGRESS[1], "class_c_ma = 3.466900"])
    assert corner_crossing.read_figures(text, FIGURES) == {"target_ma": pytest.approx(3.4188),
                                                           "class_c_ma": pytest.approx(3.4669)}


@pytest.mark.parametrize("lines, message", [
    ([], "printed no target_ma, class_c_ma"),
    (["target_ma = 3.4188"], "printed no class_c_ma"),
    (["class_c_ma = 3.4669"], "printed no target_ma"),
    (["target_ma = 3.41x8", "class_c_ma = 3.4669"], "not a number"),
    (["target_ma = ", "class_c_ma = 3.4669"], "not a number"),
    (["target_ma = nan", "class_c_ma = 3.4669"], "is nan"),
    (["target_ma = 3.4188", "class_c_ma = 3.4669", "target_ma = 3.5"], "printed twice"),
])
def test_missing_or_garbled_run_output_fails(lines, message):
    with pytest.raises(corner_crossing.RunError, match=message):
        corner_crossing.read_figures("\n".join(PROGRESS + lines), FIGURES)


# report tables
def test_list_table_drops_the_trailing_space_of_an_empty_cell():
    text = corner_crossing.list_table("title", [["corner", "code"], ["tt", 15], ["slow", ""]])
    print(text)
    assert text.splitlines() == [".. list-table:: title", "   :header-rows: 1", "", "   * - corner", "     - code",
                                 "   * - tt", "     - 15", "   * - slow", "     -"]


# study scripts that read the locked corners
@pytest.mark.parametrize("script, prefix", [("bias_table", "bias table"), ("gain_budget", "budget"),
                                            ("common_mode", "common mode")])
@pytest.mark.parametrize("limits, message", [(None, "cannot read .*limits.toml"), ("[[corner]\n", "limits.toml:")])
def test_study_scripts_stop_on_missing_or_garbled_limits(tmp_path, monkeypatch, capsys, script, prefix, limits,
                                                         message):
    netlist = tmp_path / "tripler.spice"
    netlist.write_text("* stand-in, never simulated\n")
    path = tmp_path / "limits.toml"
    if limits is not None:
        path.write_text(limits)
    monkeypatch.setattr(corner_crossing, "LIMITS", str(path))
    print(f"running {script} against {path}")
    assert importlib.import_module(script).main(["--netlist", str(netlist), "--folder", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"{prefix}: ")
    assert re.search(message, error)
    assert not (tmp_path / "runs").exists()
