# Gain budget script
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gain_budget  # noqa: E402

FREQUENCY = 8e9
PERIODS = 8

# hand values: 0.6 V EMF, so 0.3 V available, then 0.6 V across the bases at f, 1.0 V across the
# generator tank, 0.5 V across the amplifier bases, 2.0 V across the output tank and 0.4 V on the
# load, all at 3f
AVAILABLE_V = 0.3
INPUT_DB = 20 * math.log10(0.6 / 0.3)
GENERATOR_DB = 20 * math.log10(1.0 / 0.6)
INTERSTAGE_DB = 20 * math.log10(0.5 / 1.0)
AMPLIFIER_DB = 20 * math.log10(2.0 / 0.5)
BALUN_DB = 20 * math.log10(0.4 / 2.0)

# 0.3 V peak in 50 ohm: 0.09 / 100 W, so 10 log10(0.9) dBm
AVAILABLE_DBM = 10 * math.log10(0.9)


def tone(time, amplitude, harmonic, degrees=0.0):
    return amplitude * np.sin(2 * math.pi * harmonic * FREQUENCY * time + math.radians(degrees))


def chain(periods=10):
    """Time grid and columns of a run whose amplitudes are the hand values."""
    time = np.arange(periods * 128 + 1) / (128 * FREQUENCY)
    columns = {
        "v(source)": tone(time, 0.6, 1),
        "v(rf_in)": 0.2 * tone(time, 0.6, 1),

        # the bases also carry a common 3f ripple, and the tanks a common f leak
        "v(xdut.base_a)": 0.9 + tone(time, 0.3, 1) + tone(time, 0.05, 3),
        "v(xdut.base_b)": 0.9 - tone(time, 0.3, 1) + tone(time, 0.05, 3),
        "v(xdut.tank_a)": 1.5 + tone(time, 0.5, 3, 30) + tone(time, 0.1, 1),
        "v(xdut.tank_b)": 1.5 - tone(time, 0.5, 3, 30) + tone(time, 0.1, 1),
        "v(xdut.amp_base_a)": 0.85 + tone(time, 0.3, 3, 50),
        "v(xdut.amp_base_b)": 0.85 + tone(time, 0.2, 3, 230),
        "v(xdut.out_a)": 1.5 + tone(time, 1.0, 3, 70) + tone(time, 0.02, 2),
        "v(xdut.out_b)": 1.5 - tone(time, 1.0, 3, 70) + tone(time, 0.02, 2),
        "v(rf_out)": tone(time, 0.4, 3, 160) + tone(time, 0.01, 1),
    }
    return time, columns


def figures(columns=None, power_dbm=AVAILABLE_DBM):
    time, built = chain()
    return gain_budget.budget(time, built if columns is None else columns, FREQUENCY, PERIODS, power_dbm)


# stages against the hand values
@pytest.mark.parametrize("key, value", [("input_db", INPUT_DB), ("generator_db", GENERATOR_DB),
                                        ("interstage_db", INTERSTAGE_DB), ("amplifier_db", AMPLIFIER_DB),
                                        ("balun_db", BALUN_DB)])
def test_stage_reads_its_hand_value(key, value):
    assert abs(figures()[key] - value) < 0.01


def test_amplitudes_read_the_hand_values():
    values = figures()["amplitudes"]
    expected = {"source": AVAILABLE_V, "base": 0.6, "tank": 1.0, "amp_base": 0.5, "out": 2.0, "load": 0.4}
    for point, amplitude in expected.items():
        assert values[point] == pytest.approx(amplitude, rel=1e-9), point


def test_sum_is_the_product_of_the_ratios():
    # 2 x 5/3 x 1/2 x 4 x 1/5 = 4/3, so 20 log10(4/3) = 2.4988 dB
    product = 2 * (5 / 3) * (1 / 2) * 4 * (1 / 5)
    result = figures()
    assert result["sum_db"] == pytest.approx(20 * math.log10(product), abs=1e-9)
    assert result["sum_db"] == pytest.approx(2.4988, abs=1e-4)


def test_sum_matches_the_conversion_gain():
    result = figures()
    assert result["conv_gain_db"] == pytest.approx(result["sum_db"], abs=1e-6)


# the amplifier bases swing 0.3 V and 0.2 V, so their swap also puts unequal halves in both orders
@pytest.mark.parametrize("point, first_net, second_net", [
    ("base", "v(xdut.base_a)", "v(xdut.base_b)"),
    ("amp_base", "v(xdut.amp_base_a)", "v(xdut.amp_base_b)"),
])
def test_swapped_pair_gives_the_same_amplitude(point, first_net, second_net):
    time, columns = chain()
    swapped = dict(columns, **{first_net: columns[second_net], second_net: columns[first_net]})
    first = gain_budget.budget(time, columns, FREQUENCY, PERIODS, AVAILABLE_DBM)
    second = gain_budget.budget(time, swapped, FREQUENCY, PERIODS, AVAILABLE_DBM)
    assert second["amplitudes"][point] == pytest.approx(first["amplitudes"][point], rel=1e-12)
    for key, _ in gain_budget.STAGES:
        assert second[key] == pytest.approx(first[key], abs=1e-12), key


# agreement with the conversion gain, just inside and just past 0.05 dB both ways
@pytest.mark.parametrize("offset", [0.04, -0.04])
def test_sum_within_the_limit_passes(offset):
    result = figures(power_dbm=AVAILABLE_DBM + offset)
    assert result["sum_db"] - result["conv_gain_db"] == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("offset", [0.06, -0.06])
def test_sum_past_the_limit_fails(offset):
    with pytest.raises(gain_budget.BudgetError, match="apart"):
        figures(power_dbm=AVAILABLE_DBM + offset)


# missing or garbled vectors
@pytest.mark.parametrize("name", gain_budget.VECTORS)
def test_missing_vector_fails(name):
    time, columns = chain()
    del columns[name]
    with pytest.raises(gain_budget.BudgetError, match="saved no"):
        gain_budget.budget(time, columns, FREQUENCY, PERIODS, AVAILABLE_DBM)


@pytest.mark.parametrize("name", ["v(source)", "v(xdut.base_b)", "v(xdut.tank_a)", "v(rf_out)"])
def test_nan_in_a_column_fails(name):
    time, columns = chain()
    columns[name] = columns[name].copy()
    columns[name][-100] = np.nan
    with pytest.raises(gain_budget.BudgetError, match="not finite"):
        gain_budget.budget(time, columns, FREQUENCY, PERIODS, AVAILABLE_DBM)


def test_stage_without_signal_fails():
    time, columns = chain()
    columns["v(xdut.out_b)"] = columns["v(xdut.out_a)"]
    with pytest.raises(gain_budget.BudgetError, match="holds nothing"):
        gain_budget.budget(time, columns, FREQUENCY, PERIODS, AVAILABLE_DBM)


def test_non_finite_sum_fails():
    with pytest.raises(gain_budget.BudgetError, match="not a number"):
        gain_budget.check_agreement(float("nan"), 1.0)


# printed figures of one corner
def printed(**changes):
    values = {"bias_code": "19", "class_c_ma": "3.4669", "input_db": "1.2", "generator_db": "-8.1",
              "interstage_db": "-1.5", "amplifier_db": "9.0", "balun_db": "-3.6", "sum_db": "-3.0",
              "conv_gain_db": "-3.01"}
    values.update(changes)
    lines = ["tripler: budget servo settled at 0.5400 V after 1 runs (0 retried)"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines)


def test_printed_figures_are_read():
    values = gain_budget.parse_run(printed())
    assert values["bias_code"] == 19
    assert values["sum_db"] == pytest.approx(-3.0)


@pytest.mark.parametrize("changes, message", [
    ({"balun_db": None}, "printed no balun_db"),
    ({"class_c_ma": "nan"}, "class_c_ma is nan"),
    ({"generator_db": "-8.1 dB"}, "not a number"),
    ({"bias_code": "19.5"}, "not a whole number"),
    ({"conv_gain_db": "-3.06"}, "apart"),
])
def test_bad_printed_figures_fail(changes, message):
    with pytest.raises(gain_budget.BudgetError, match=message):
        gain_budget.parse_run(printed(**changes))


def test_figure_printed_twice_fails():
    with pytest.raises(gain_budget.BudgetError, match="twice"):
        gain_budget.parse_run(printed() + "\nsum_db = -3.0")


# table
def test_table_puts_stages_in_rows_and_corners_in_columns():
    values = gain_budget.parse_run(printed())
    text = gain_budget.rst_table({"fast": None, "tt": values}, "budget")
    lines = text.splitlines()
    assert lines[:3] == [".. list-table:: budget", "   :header-rows: 1", ""]
    assert lines[3:6] == ["   * - stage", "     - tt", "     - fast"]
    assert "   * - output balun (dB)" in lines
    balun = lines.index("   * - output balun (dB)")
    assert lines[balun + 1:balun + 3] == ["     - -3.60", "     - failed"]
    assert text.count("   * - ") == 1 + len(gain_budget.ROWS)
