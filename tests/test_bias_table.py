# Class-C bias table script
import argparse
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import bias_table  # noqa: E402

PROGRESS = ["tripler: run, 9 GHz, 0.5 dBm, code 25, tone off, settle 10.0 ns",
            "tripler: run servo settled at 0.5400 V after 1 runs (0 retried), 1.0141 of target"]


def row(code, failure=None, corner="slow", frequency=9e9, target=4.0, measured=3.9):
    entry = {"corner": corner, "frequency": frequency, "code": code, "mark": bias_table.mark(code, 25),
             "failure": failure}
    if not failure:
        entry.update(target=target, measured=measured, error=bias_table.error_pct(target, measured))
    return entry


# error against a hand calculation
def test_error_below_target_is_negative():
    # 3.9 mA against 4.0 mA: 3.9 / 4.0 - 1 = -0.025, so -2.5 %
    assert bias_table.error_pct(4.0, 3.9) == pytest.approx(-2.5)


def test_error_above_target_is_positive():
    # 3.3 mA against 3.0 mA: 3.3 / 3.0 - 1 = 0.1, so +10 %
    assert bias_table.error_pct(3.0, 3.3) == pytest.approx(10.0)


@pytest.mark.parametrize("target, measured", [(0.0, 3.0), (-1.0, 3.0), (float("nan"), 3.0), (3.0, float("inf"))])
def test_error_refuses_a_target_or_current_that_is_no_current(target, measured):
    with pytest.raises(bias_table.TableError):
        bias_table.error_pct(target, measured)


# run output
def test_figures_are_read_between_progress_lines():
    text = "\n".join([PROGRESS[0], "target_ma = 3.418800", PROGRESS[1], "class_c_ma = 3.466900"])
    assert bias_table.parse_run(text) == (pytest.approx(3.4188), pytest.approx(3.4669))


def test_a_figure_that_is_no_current_fails_as_a_table_error():
    with pytest.raises(bias_table.TableError, match="class_c_ma is inf"):
        bias_table.parse_run("\n".join(PROGRESS + ["target_ma = 3.4188", "class_c_ma = inf"]))


def test_a_run_that_cannot_start_is_a_failed_row(tmp_path):
    # the bench stops before any simulation because the netlist is not there
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    values = {"temperature": 27.0, "process": "tt", "vdd": 1.2, "vcc": 1.5}
    job = ("tt", values, 7.5e9, 15, 15, str(tmp_path / "run"), str(header), str(tmp_path / "missing.spice"))
    result = bias_table.run_one(job)
    print(result)
    assert "is not there" in result["failure"]
    assert "exit 1" in result["failure"]
    assert (tmp_path / "run" / "run.log").is_file()


# marks and codes
def test_map_code_is_marked():
    assert bias_table.mark(25, 25) == "map"
    assert bias_table.mark(7, 7) == "map"
    assert bias_table.mark(7, 25) == ""
    assert bias_table.mark(25, 7) == ""


def test_nominal_code_is_marked_and_shares_a_row_with_the_map_code():
    assert bias_table.mark(15, 25) == "nominal"
    assert bias_table.mark(15, 15) == "map, nominal"
    assert bias_table.mark(16, 15) == ""
    assert bias_table.mark(14, 15) == ""


def test_codes_run_at_each_corner():
    assert bias_table.run_codes(bias_table.CODES, 15) == [0, 4, 8, 12, 15, 16, 20, 24, 28, 31]
    assert bias_table.run_codes(bias_table.CODES, 25) == [0, 4, 8, 12, 15, 16, 20, 24, 25, 28, 31]
    assert bias_table.run_codes(bias_table.CODES, 7) == [0, 4, 7, 8, 12, 15, 16, 20, 24, 28, 31]
    assert bias_table.run_codes((31, 4), 7) == [4, 7, 15, 31]


def test_codes_option_takes_the_whole_range():
    assert bias_table.codes_option("0, 31") == (0, 31)
    assert bias_table.codes_option("12") == (12,)


@pytest.mark.parametrize("text", ["32", "-1", "4,x", "", "4,,8", "7.5"])
def test_codes_option_refuses_codes_past_the_range_or_garbled(text):
    with pytest.raises(argparse.ArgumentTypeError):
        bias_table.codes_option(text)


# table
def test_table_marks_rows_and_prints_failed_runs():
    lines = bias_table.table([row(24), row(25, target=3.0, measured=3.3), row(15, failure="exit 1: no servo")])
    print("\n".join(lines))
    assert lines[0].split()[:3] == ["corner", "input", "(GHz)"]
    assert lines[1].split() == ["slow", "9", "24", "4.000", "3.900", "-2.50"]
    assert lines[2].split() == ["slow", "9", "25", "3.000", "3.300", "+10.00", "map"]
    assert lines[3].split() == ["slow", "9", "15", "failed", "nominal"]


def test_rows_are_ordered_by_corner_input_and_code():
    rows = [row(7, corner="fast", frequency=7.5e9), row(31, corner="tt", frequency=9e9),
            row(0, corner="tt", frequency=9e9), row(4, corner="tt", frequency=7.5e9), row(25)]
    assert [(entry["corner"], entry["frequency"], entry["code"]) for entry in bias_table.ordered(rows)] == [
        ("tt", 7.5e9, 4), ("tt", 9e9, 0), ("tt", 9e9, 31), ("slow", 9e9, 25), ("fast", 7.5e9, 7)]


def test_rst_list_table():
    text = bias_table.rst_table([row(25), row(15, failure="exit 1")], "Class-C current")
    print(text)
    lines = text.splitlines()
    assert lines[:3] == [".. list-table:: Class-C current", "   :header-rows: 1", ""]
    assert lines[3:5] == ["   * - corner", "     - input (GHz)"]
    assert lines[10:17] == ["   * - slow", "     - 9", "     - 25", "     - 4.000", "     - 3.900", "     - -2.50",
                            "     - map"]
    assert lines[17:] == ["   * - slow", "     - 9", "     - 15", "     - failed", "     -", "     -",
                          "     - nominal"]


# script
def test_a_failed_run_makes_the_script_fail_after_the_table(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "tripler.spice"
    netlist.write_text("* stand-in, never simulated\n")

    def stand_in(job):
        label, _, frequency, code, map_code = job[:5]
        if (label, frequency, code) == ("slow", 9e9, 31):
            return dict(row(code, failure="exit 1: servo left its range", corner=label, frequency=frequency),
                        mark=bias_table.mark(code, map_code))
        return dict(row(code, corner=label, frequency=frequency), mark=bias_table.mark(code, map_code))

    monkeypatch.setattr(bias_table, "run_one", stand_in)
    rst = tmp_path / "table.rst"
    assert bias_table.main(["--netlist", str(netlist), "--folder", str(tmp_path / "runs"), "--rst", str(rst)]) == 1
    output = capsys.readouterr()
    print(output.out)
    assert "64 runs" in output.out
    table = [line.split() for line in output.out.splitlines() if line.startswith(("     tt", "   slow", "   fast"))]
    assert len(table) == 64
    assert ["slow", "9", "31", "failed"] in table
    assert ["tt", "7.5", "15", "4.000", "3.900", "-2.50", "map,", "nominal"] in table
    assert ["fast", "9", "7", "4.000", "3.900", "-2.50", "map"] in table
    assert "slow 9 GHz code 31 failed: exit 1: servo left its range" in output.err
    assert "failed" in rst.read_text()
    assert ".temp -40" in (tmp_path / "runs" / "fast" / "header.spice").read_text().splitlines()


def test_script_refuses_a_missing_netlist(tmp_path, capsys):
    assert bias_table.main(["--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path)]) == 1
    assert "is not there" in capsys.readouterr().err
