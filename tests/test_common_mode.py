# Common-mode resonance study
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import common_mode  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "common_mode_coils.spice")


def case_text():
    with open(CASES) as handle:
        return handle.read()


def run_case(top, coil, henry, kind, folder, sweep=None, view="own"):
    text = case_text()
    found = common_mode.coil(text, coil, top=top)
    start, stop = sweep or common_mode.SWEEPS[kind]
    copy = common_mode.with_return(text, found, henry, drive=True, top=top, view=view)
    deck = (f"* {top} driven in common mode\n" + copy + f"vground vss 0 dc 0\nxdut vss {top}\n"
            + common_mode.control(found, start, stop) + ".end\n")
    print(f"running {top} in the {view} view from {start / 1e9:g} to {stop / 1e9:g} GHz in {folder}")
    return common_mode.measure(deck, str(folder), kind, start, stop)


def rows(*values, view="own"):
    return [{"corner": corner, "coil": "xl_generator", "kind": "tank", "view": view, "scale": scale,
             "frequency_hz": frequency}
            for corner, scale, frequency in values]


def changes(before, after):
    """Lines that differ once the added inductors are taken out, and the added inductors."""
    added = [line for line in after.splitlines() if line.startswith(("l_return_", "l_route_"))]
    rest = [line for line in after.splitlines() if not line.startswith(("l_return_", "l_route_"))]
    assert len(rest) == len(before.splitlines())
    return [(old, new) for old, new in zip(before.splitlines(), rest) if old != new], added


# resonances against hand calculations
def test_tank_peak_against_a_hand_calculation(tmp_path):
    # L_cm = 200 pH (1 - 0.4) / 2 = 60 pH plus 100 pH of return, against 2 x 100 fF at the ends
    # in series with the 20 pF at the tap
    inductance = 60e-12 + 100e-12
    capacitance = 200e-15 * 20e-12 / (200e-15 + 20e-12)
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    frequency, size = run_case("tank_case", "xl_case", 100e-12, "tank", tmp_path)
    print(f"peak {frequency / 1e9:.3f} GHz, {size:.1f} ohm; hand calculation {expected / 1e9:.3f} GHz")
    assert frequency == pytest.approx(expected, rel=0.02)


def test_trap_minimum_against_a_hand_calculation(tmp_path):
    # L_cm = 600 pH (1 - 0.7) / 2 = 90 pH plus 40 pH of return, in series with 2.7 pF
    expected = 1 / (2 * math.pi * math.sqrt((90e-12 + 40e-12) * 2.7e-12))
    frequency, size = run_case("trap_case", "xl_notch", 40e-12, "trap", tmp_path)
    print(f"minimum {frequency / 1e9:.3f} GHz, {size:.2f} ohm; hand calculation {expected / 1e9:.3f} GHz")
    assert frequency == pytest.approx(expected, rel=0.02)
    assert size == pytest.approx(0.5, rel=0.1)


def test_two_equal_returns_act_as_half_the_inductance(tmp_path):
    # hand calculation: two paths of 100 pH and 10 pF each in parallel are 50 pH and 20 pF, so the
    # peak is that of 60 pH + 50 pH against 2 x 100 fF in series with 20 pF
    inductance = 60e-12 + 100e-12 / 2
    capacitance = 200e-15 * 20e-12 / (200e-15 + 20e-12)
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    every, size = run_case("twin_case", "xl_twin", 100e-12, "tank", tmp_path / "every", view="every")
    own, _ = run_case("twin_case", "xl_twin", 100e-12, "tank", tmp_path / "own")
    print(f"peak {every / 1e9:.3f} GHz, {size:.1f} ohm, own decoupling only {own / 1e9:.3f} GHz; "
          f"hand calculation {expected / 1e9:.3f} GHz")
    assert every == pytest.approx(expected, rel=0.02)
    assert own > every * 1.02


@pytest.mark.parametrize("top, coil, kind", [("tank_case", "xl_case", "tank"), ("trap_case", "xl_notch", "trap")])
def test_a_tap_with_no_second_path_reads_the_same_in_both_views(tmp_path, top, coil, kind):
    text = case_text()
    found = common_mode.coil(text, coil, top=top)
    assert found["returns"][1:] == [] and found["kept"] == []
    assert common_mode.with_return(text, found, 1e-10, top=top, view="every") == \
        common_mode.with_return(text, found, 1e-10, top=top)
    own = run_case(top, coil, 1e-10, kind, tmp_path / "own")
    every = run_case(top, coil, 1e-10, kind, tmp_path / "every", view="every")
    print(f"own decoupling {own[0] / 1e9:.3f} GHz, every return {every[0] / 1e9:.3f} GHz")
    assert every == pytest.approx(own, rel=1e-9)


def test_a_sweep_that_misses_the_peak_fails(tmp_path):
    with pytest.raises(common_mode.StudyError, match="no impedance peak"):
        run_case("tank_case", "xl_case", 100e-12, "tank", tmp_path, sweep=(2e9, 15e9))


def test_a_monotonic_sweep_fails():
    frequency = np.geomspace(10e9, 200e9, 50)
    for kind, impedance in (("tank", frequency / 1e9), ("tank", 1e12 / frequency), ("trap", frequency / 1e9)):
        with pytest.raises(common_mode.StudyError, match="no impedance"):
            common_mode.resonance(frequency, impedance, kind)


def test_prominence_just_past_its_limit():
    frequency = np.geomspace(12.5e9, 200e9, 41)
    bump = np.exp(-((np.log(frequency / 50e9)) / 0.3) ** 2)
    for height, passes in ((common_mode.PROMINENCE_DB + 0.01, True), (common_mode.PROMINENCE_DB - 0.01, False)):
        impedance = 10 ** (height * bump / 20)
        if passes:
            assert common_mode.resonance(frequency, impedance, "tank")[0] == pytest.approx(50e9, rel=0.02)
            assert common_mode.resonance(frequency, 1 / impedance, "trap")[0] == pytest.approx(50e9, rel=0.02)
        else:
            with pytest.raises(common_mode.StudyError):
                common_mode.resonance(frequency, impedance, "tank")
            with pytest.raises(common_mode.StudyError):
                common_mode.resonance(frequency, 1 / impedance, "trap")


def test_a_zero_or_nan_impedance_fails():
    frequency = np.geomspace(10e9, 200e9, 5)
    for impedance in ([1, 2, 0, 2, 1], [1, 2, np.nan, 2, 1]):
        with pytest.raises(common_mode.StudyError, match="zero or not a number"):
            common_mode.resonance(frequency, np.array(impedance, dtype=float), "tank")


# output tables
def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def good_lines(start, stop):
    frequency = start * (stop / start) ** (np.arange(261) / 260)
    return [" frequency real(zcm) imag(zcm)"] + [f" {value:.12e} 1.0 0.5" for value in frequency]


def test_a_good_table_reads(tmp_path):
    frequency, impedance = common_mode.read_impedance(write_table(tmp_path / "zcm.dat", good_lines(10e9, 200e9)),
                                                      10e9, 200e9)
    assert len(frequency) == 261 and impedance[0] == 1.0 + 0.5j


@pytest.mark.parametrize("damage", ["garbled", "short row", "nan", "no header", "too few points", "wrong range",
                                    "empty"])
def test_a_garbled_table_fails(tmp_path, damage):
    lines = good_lines(10e9, 200e9)
    row = lines[100].split()
    if damage == "garbled":
        lines[100] = " ".join([row[0], "1.0x", row[2]])
    elif damage == "short row":
        lines[100] = " ".join(row[:2])
    elif damage == "nan":
        lines[100] = " ".join([row[0], "nan", row[2]])
    elif damage == "no header":
        lines = lines[1:]
    elif damage == "too few points":
        lines = lines[:200]
    elif damage == "wrong range":
        lines = good_lines(5e9, 100e9)
    else:
        lines = []
    print(f"reading a table with {damage}")
    with pytest.raises(common_mode.StudyError):
        common_mode.read_impedance(write_table(tmp_path / "zcm.dat", lines), 10e9, 200e9)


@pytest.mark.parametrize("count, passes", [(260, True), (259, False)])
def test_point_count_just_past_its_limit(tmp_path, count, passes):
    # 10 to 200 GHz at 200 points a decade is 261.2 points, and the reader allows 2 either way
    path = write_table(tmp_path / "zcm.dat", good_lines(10e9, 200e9)[:count + 1])
    if passes:
        assert len(common_mode.read_impedance(path, 10e9, 200e9)[0]) == count
    else:
        with pytest.raises(common_mode.StudyError, match="points"):
            common_mode.read_impedance(path, 10e9, 200e9)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(common_mode.StudyError, match="cannot read"):
        common_mode.read_impedance(str(tmp_path / "zcm.dat"), 10e9, 200e9)


# netlist copy
def test_return_lands_in_series_with_the_named_decoupling_only():
    text = case_text()
    found = common_mode.coil(text, "xl_probe", top="placement_case")
    assert found["tap"] == "probe_tap" and found["ends"] == ("probe_a", "probe_b")
    assert [capacitor["name"] for capacitor in found["capacitors"]] == ["xc_probe_tap_0", "xc_probe_tap_1"]
    assert found["others"] == ["xc_probe_spare", "xc_probe_tap_2", "xr_probe_feed"]
    copy = common_mode.with_return(text, found, 75e-12, top="placement_case")
    before, after = text.splitlines(), copy.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    print("\n".join(f"{old!r} -> {new!r}" for old, new in changed))
    assert changed == [
        ("xc_probe_tap_0 probe_tap vss cap_cmim w=66.615u l=66.615u",
         "xc_probe_tap_0 probe_tap probe_return cap_cmim w=66.615u l=66.615u"),
        ("xc_probe_tap_1 vss probe_tap cap_cmim w=66.615u l=66.615u",
         "xc_probe_tap_1 probe_return probe_tap cap_cmim w=66.615u l=66.615u"),
        (".ends placement_case", "l_return_probe probe_return vss 7.500000e-11"),
    ]
    assert after[len(before)] == ".ends placement_case"
    assert len(after) == len(before) + 1
    assert sum(line.split()[1:3].count("probe_return") for line in after if line.strip()) == 3


def test_every_return_lands_in_series_with_each_cmim_and_resistor_only():
    text = case_text()
    found = common_mode.coil(text, "xl_probe", top="paths_case")
    print([(group["label"], group["members"], group["far"]) for group in found["returns"]], found["kept"])
    assert [(group["label"], group["members"], group["far"]) for group in found["returns"]] == [
        ("probe", ["xc_probe_tap"], "vss"),
        ("c_spill", ["xc_spill", "xc_spill_0", "xc_spill_1"], "vss"),
        ("c_spill0", ["xc_spill0"], "vss"),
        ("r_bleed", ["xr_bleed"], "vss"),
        ("r_feed", ["xr_feed_0", "xr_feed_1"], "vcc"),
    ]
    assert found["kept"] == ["x_sense (sense_amplifier)", "xc_link (cap_cmim)", "xl_shunt (inductor2)",
                             "xr_link (rppd)", "xr_supply (rppd)"]
    copy = common_mode.with_return(text, found, 5e-11, top="paths_case", view="every")
    changed, added = changes(text, copy)
    print("\n".join(f"{old!r} -> {new!r}" for old, new in changed))
    assert changed == [
        ("xc_probe_tap probe_tap vss cap_cmim w=66.615u l=66.615u",
         "xc_probe_tap probe_tap probe_return cap_cmim w=66.615u l=66.615u"),
        ("xc_spill_0 probe_tap vss cap_cmim w=20u l=20u", "xc_spill_0 probe_tap c_spill_route cap_cmim w=20u l=20u"),
        ("xc_spill_1 vss probe_tap cap_cmim w=20u l=20u", "xc_spill_1 c_spill_route probe_tap cap_cmim w=20u l=20u"),
        ("xc_spill probe_tap vss cap_cmim w=20u l=20u", "xc_spill probe_tap c_spill_route cap_cmim w=20u l=20u"),
        ("xc_spill0 probe_tap vss cap_cmim w=20u l=20u", "xc_spill0 probe_tap c_spill0_route cap_cmim w=20u l=20u"),
        ("xr_feed_0 vcc probe_tap vss rppd w=5u l=0.5u", "xr_feed_0 r_feed_route probe_tap vss rppd w=5u l=0.5u"),
        ("xr_feed_1 probe_tap vcc vss rppd w=5u l=0.5u", "xr_feed_1 probe_tap r_feed_route vss rppd w=5u l=0.5u"),
        ("xr_bleed probe_tap vss vss rppd w=1u l=10u", "xr_bleed probe_tap r_bleed_route vss rppd w=1u l=10u"),
    ]

    # place one inductor a route, just before the end of the cell
    assert added == [
        "l_return_probe probe_return vss 5.000000e-11",
        "l_route_c_spill c_spill_route vss 5.000000e-11",
        "l_route_c_spill0 c_spill0_route vss 5.000000e-11",
        "l_route_r_bleed r_bleed_route vss 5.000000e-11",
        "l_route_r_feed r_feed_route vcc 5.000000e-11",
    ]
    after = copy.splitlines()
    assert after[after.index(added[-1]) + 1] == ".ends paths_case"
    assert after.index(added[0]) == after.index(".ends paths_case") - len(added)


def test_own_view_of_the_same_tap_moves_only_the_named_decoupling():
    text = case_text()
    found = common_mode.coil(text, "xl_probe", top="paths_case")
    copy = common_mode.with_return(text, found, 5e-11, top="paths_case")
    assert changes(text, copy) == ([("xc_probe_tap probe_tap vss cap_cmim w=66.615u l=66.615u",
                                     "xc_probe_tap probe_tap probe_return cap_cmim w=66.615u l=66.615u")],
                                   ["l_return_probe probe_return vss 5.000000e-11"])


@pytest.mark.parametrize("change, message", [
    (("xr_feed_1 probe_tap vcc", "xr_feed_1 probe_tap vdd"), "do not all run to vcc"),
    (("xr_bleed probe_tap vss vss rppd", "xc_spill_2 probe_tap vss vss rppd"), "do not all run to vss as cmims"),
    (("xr_link probe_tap probe_b", "xr_link probe_tap r_feed_route"), "r_feed_route of xl_probe is already in use"),
    (("xl_probe probe_a probe_tap probe_b", "xl_probe probe_a vcc probe_b"), "is on vcc"),
])
def test_a_tap_with_unclear_returns_fails(change, message):
    text = case_text().replace(*change)
    with pytest.raises(common_mode.StudyError, match=message):
        common_mode.coil(text, "xl_probe", top="paths_case")


def test_a_return_split_over_lines_or_an_unknown_view_fails():
    text = case_text().replace("xr_feed_0 vcc probe_tap vss", "xr_feed_0 vcc\n+ probe_tap vss")
    found = common_mode.coil(text, "xl_probe", top="paths_case")
    assert "l_return_probe probe_return vss" in common_mode.with_return(text, found, 5e-11, top="paths_case")
    with pytest.raises(common_mode.StudyError, match="first line"):
        common_mode.with_return(text, found, 5e-11, top="paths_case", view="every")
    with pytest.raises(common_mode.StudyError, match="no view"):
        common_mode.with_return(text, found, 5e-11, top="paths_case", view="all")


def test_other_coils_keep_their_decoupling():
    text = case_text()
    copy = common_mode.with_return(text, common_mode.coil(text, "xl_case", top="tank_case"), 1e-10, top="tank_case")
    assert "xc_notch notch_tap vss cap_cmim" in copy
    assert "xc_probe_tap_0 probe_tap vss cap_cmim" in copy
    assert copy.count("l_return_") == 1


def test_drive_enters_both_coil_ends():
    text = case_text()
    copy = common_mode.with_return(text, common_mode.coil(text, "xl_notch", top="trap_case"), 4e-11, drive=True,
                                   top="trap_case")
    assert "i_common_a vss base_a dc 0 ac 0.5" in copy and "i_common_b vss base_b dc 0 ac 0.5" in copy


@pytest.mark.parametrize("change, message", [
    (("xl_probe probe_a probe_tap probe_b vss inductor3", "xl_probe probe_a probe_tap probe_b vss inductor2"),
     "not a centre-tapped"),
    (("xl_probe probe_a probe_tap probe_b", "xl_probe probe_a vss probe_b"), "is on vss"),
    (("xc_probe_tap_0 probe_tap vss", "xc_spare_0 probe_tap vss"), None),
    (("w=66.615u l=66.615u", "w=66.615 l=66.615u"), "is not a number of um"),
])
def test_a_coil_without_usable_decoupling_fails(change, message):
    text = case_text().replace(*change)
    if message is None:
        text = text.replace("xc_probe_tap_1 vss probe_tap", "xc_spare_1 vss probe_tap")
        message = "no cmim named xc_probe"
    with pytest.raises(common_mode.StudyError, match=message):
        common_mode.coil(text, "xl_probe", top="placement_case")


def test_a_missing_coil_or_cell_fails():
    with pytest.raises(common_mode.StudyError, match="holds no coil"):
        common_mode.coil(case_text(), "xl_absent", top="placement_case")
    with pytest.raises(common_mode.StudyError, match="no subcircuit"):
        common_mode.coil(case_text(), "xl_probe", top="tripler")
    with pytest.raises(common_mode.StudyError, match="does not parse"):
        common_mode.coil(case_text() + ".subckt open vss\n", "xl_probe", top="placement_case")


# return inductance
def test_route_of_one_width_against_grovers_bar(monkeypatch):
    # a plate as wide and thick as the strip makes one bar of 200 um by 20 um by 2 um: Grover's
    # partial inductance 2e-7 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
    monkeypatch.setattr(common_mode, "CMIM_PLATE_UM", 2.0)
    found = {"name": "xl_bar", "capacitors": [{"name": "xc_bar", "w_um": 20.0, "l_um": 50.0}]}
    estimate = common_mode.route_inductance(found, 150.0, 20.0)
    length, section = 200e-6, 22e-6
    expected = 2e-7 * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)
    print(f"route {estimate * 1e12:.2f} pH, bar {expected * 1e12:.2f} pH")
    assert estimate == pytest.approx(expected, rel=0.02)


def test_route_grows_with_its_length():
    found = common_mode.coil(case_text(), "xl_probe", top="placement_case")
    short, long = (common_mode.route_inductance(found, length, 20.0) for length in (100.0, 200.0))
    assert 1.5 < long / short < 2.5


# verdicts and summaries
def test_tank_floor_just_past_its_limit():
    floor = common_mode.TANK_FLOOR_HZ
    assert common_mode.meets("tank", floor * (1 + 1e-6))
    assert not common_mode.meets("tank", floor)
    assert not common_mode.meets("tank", floor * (1 - 1e-6))


def test_lowest_picks_the_lowest_in_either_order():
    values = rows(("tt", 1.0, 48e9), ("slow", 2.0, 41e9)) + rows(("fast", 0.5, 35e9), ("tt", 2.0, 36e9), view="every")
    for ordered in (values, values[::-1]):
        assert common_mode.lowest(ordered, "xl_generator", "own")["corner"] == "slow"
        assert common_mode.lowest(ordered, "xl_generator", "every")["corner"] == "fast"
    with pytest.raises(common_mode.StudyError):
        common_mode.lowest(values, "xl_output", "own")
    with pytest.raises(common_mode.StudyError, match="every return view"):
        common_mode.lowest(values[:2], "xl_generator", "every")


def test_spread_in_either_order():
    values = (rows(("tt", 0.5, 52e9), ("tt", 1.0, 50e9), ("tt", 2.0, 46e9))
              + rows(("tt", 0.5, 40e9), ("tt", 1.0, 35e9), ("tt", 2.0, 30e9), view="every"))
    for ordered in (values, values[::-1]):
        assert common_mode.spread(ordered, "xl_generator", "tt", "own") == pytest.approx(-12.0)
        assert common_mode.spread(ordered, "xl_generator", "tt", "every") == pytest.approx(-10 / 35 * 100)
    with pytest.raises(common_mode.StudyError, match="no spread"):
        common_mode.spread(values[:2] + values[3:], "xl_generator", "tt", "own")


def test_tables_hold_every_row():
    values = [dict(row, tap="generator_tap", return_ph=row["scale"] * 100, impedance_ohm=40.0,
                   meets=common_mode.meets("tank", row["frequency_hz"]))
              for row in rows(("tt", 1.0, 48e9)) + rows(("tt", 1.0, 39e9), view="every")]
    text = common_mode.table(values)
    print(text)
    lines = text.splitlines()
    assert "own decoupling" in lines[1] and "above 40 GHz" in lines[1]
    assert "every return" in lines[2] and "at or below 40 GHz" in lines[2]
    listed = common_mode.rst(values, "title")
    assert listed.count("   * - ") == 3 and "48.00 GHz peak" in listed
    assert "     - own decoupling" in listed and "     - every return" in listed


# command line
def test_study_refuses_a_missing_netlist(tmp_path, capsys):
    assert common_mode.main(["--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path)]) == 1
    assert "is not there" in capsys.readouterr().err
