# Tripler benches on a stand-in with known harmonics
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import printed_figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tripler as bench  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "tripler.py")
STANDIN = os.path.join(ROOT, "tests", "cases", "tripler_standin.spice")

# Hand calculation for the stand-in at tt. The source is 0.5 dBm available from 50 ohm, so its
# open-circuit amplitude is 2 sqrt(2 * 50 * 1.122 mW) and the 100 ohm input takes two thirds of
# it. The output current k2 v^2 + k3 v^3 + k4 v^4 flows into 50 ohm (bench) parallel 100 ohm
# (stand-in). With v = A cos(wt): v^2 gives A^2/2 at 2w, v^3 gives 3A^3/4 at w and A^3/4 at 3w,
# v^4 gives A^4/2 at 2w and A^4/8 at 4w.
AVAILABLE_W = 1e-3 * 10 ** 0.05
AMPLITUDE = 2 * math.sqrt(2 * 50 * AVAILABLE_W) * 100 / 150
K2, K3, K4 = 0.002, 0.05, 0.004
LOAD = 50 * 100 / 150
CURRENTS = {
    1: K3 * 3 * AMPLITUDE ** 3 / 4,
    2: K2 * AMPLITUDE ** 2 / 2 + K4 * AMPLITUDE ** 4 / 2,
    3: K3 * AMPLITUDE ** 3 / 4,
    4: K4 * AMPLITUDE ** 4 / 8,
}


def dbm(current):
    return 10 * math.log10((current * LOAD) ** 2 / (2 * 50) / 1e-3)


def header(kit, folder):
    path = folder / "header.spice"
    path.write_text("\n".join([
        "* tt",
        f".lib {kit.models}/cornerMOSlv.lib mos_tt",
        f".lib {kit.models}/cornerRES.lib res_typ",
        f".lib {kit.models}/cornerCAP.lib cap_typ",
        f".lib {kit.models}/cornerHBT.lib hbt_typ",
        ".temp 27",
        ".param vdd=1.2",
        ".param vcc=1.5",
    ]) + "\n")
    return str(path)


def environment(kit, folder, netlist=STANDIN, **changes):
    values = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=header(kit, folder),
                  SIGNOFF_NETLIST=netlist, SIGNOFF_TEMP="27", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2",
                  SIGNOFF_VCC="1.5", SIGNOFF_SEED="")
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def run_bench(name, env):
    print(f"running the {name} bench in {env.get('SIGNOFF_DIR')}")
    return subprocess.run([sys.executable, BENCH, name], cwd=ROOT, env=env, capture_output=True, text=True)


def standin_output(name, kit, tmp_path_factory):
    """The printed output of one bench on the stand-in, which must exit cleanly."""
    result = run_bench(name, environment(kit, tmp_path_factory.mktemp(name)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


@pytest.fixture(scope="module")
def harmonics(kit, tmp_path_factory):
    return standin_output("harmonics", kit, tmp_path_factory)


def test_harmonics_reads_the_standin_by_hand(harmonics):
    expected = {
        "conv_gain_db": dbm(CURRENTS[3]) - 0.5,
        "hrr1_dbc": dbm(CURRENTS[3]) - dbm(CURRENTS[1]),
        "hrr2_dbc": dbm(CURRENTS[3]) - dbm(CURRENTS[2]),
        "hrr4_dbc": dbm(CURRENTS[3]) - dbm(CURRENTS[4]),
    }
    for name, value in expected.items():
        measured = printed_figure(harmonics, name)
        print(f"{name}: {measured:.4f} against {value:.4f} by hand")
        assert measured == pytest.approx(value, abs=0.05)


def test_harmonics_finds_the_standin_servo_by_hand(harmonics):
    # 3 mA exp((v - 0.5) / 0.05) meets its 3 mA target at 0.5 V, and the search stops within 3 %
    error = printed_figure(harmonics, "servo_error_pct")
    ic = printed_figure(harmonics, "servo_ic_v")
    print(f"servo at {ic:.4f} V, {error:+.3f} % from target; by hand 0.5 V and "
          f"{0.05 * math.log(1 + error / 100) + 0.5:.4f} V for that error")
    assert abs(error) <= 3.0
    assert ic == pytest.approx(0.5 + 0.05 * math.log(1 + error / 100), abs=2e-4)
    # the stand-in's integrator is a bare capacitor to vss, which rings on the package inductance
    assert abs(printed_figure(harmonics, "servo_drift_mv")) < 0.1


def test_harmonics_reads_power_balance_match_and_vce_by_hand(harmonics):
    # vcc feeds 150 ohm, the generator's 3 mA (less the servo's error) and the target's 3/56 mA,
    # vdd feeds 1.2 kohm
    generator = 3e-3 * (1 + printed_figure(harmonics, "servo_error_pct") / 100)
    power_mw = 1e3 * (1.5 * (1.5 / 150 + generator + 3e-3 / 56) + 1.2 * 1.2 / 1200)
    checks = {
        "pdc_mw": (power_mw, 0.01),
        "balance_db": (20 * math.log10(1 / 0.8912509381337456), 1e-3),
        "balance_deg": (0.0, 1e-3),
        "rl_in_db": (20 * math.log10(3), 1e-3),
        "vce_max_v": (1.5, 1e-3),
        "vce_min_ce_v": (1.5, 1e-3),
    }
    for name, (value, tolerance) in checks.items():
        measured = printed_figure(harmonics, name)
        print(f"{name}: {measured:.4f} against {value:.4f} by hand")
        assert measured == pytest.approx(value, abs=tolerance)
    assert abs(printed_figure(harmonics, "settle_db")) < 1e-3
    assert printed_figure(harmonics, "goertzel_diff_db") < 1e-6


# slow bias nodes for the supply start, each with a load of k v(rf_in)^2 on top of a fixed one
START_LINES = """
vcascode_feed cascode_feed vss dc 1.5
rcascode cascode_feed cascode_base 430
bcascode cascode_base vss i = 2u + 20u*v(rf_in)*v(rf_in)
vamp_feed amp_feed vss dc 0.9
ramp amp_feed amp_bias 1k
bamp amp_bias vss i = 1u + 10u*v(rf_in)*v(rf_in)
.ends tripler
"""
START_LOADS = re.compile(r"^tripler: supply_start loads xdut\.amp_bias (\S+) uA, xdut\.cascode_base (\S+) uA$", re.M)


def supply_standin(folder):
    netlist = folder / "supply_standin.spice"
    netlist.write_text(open(STANDIN).read().replace(".ends tripler\n", START_LINES))
    return str(netlist)


def test_supply_reads_known_sidebands(kit, tmp_path):
    # The stand-in scales its output by 1 + 2 (vcc - 1.5) + 3 (vdd - 1.2), so a 10 mV tone puts
    # each sideband at m/2 of the carrier: 20 log(0.01) = -40 dBc on vcc and
    # 20 log(0.015) = -36.48 dBc on vdd. The tone-off record has no sideband at all.
    result = run_bench("supply", environment(kit, tmp_path, SIGNOFF_NETLIST=supply_standin(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # The held nodes keep their feed currents, so the start run reads k A^2 / 2 of each load. The
    # 10 nF holds sag by about a microvolt, which the feeds make up to within 0.1 %.
    loads = START_LOADS.search(result.stdout)
    assert loads, result.stdout[-2000:]
    for measured, scale in zip(loads.groups(), (10e-6, 20e-6)):
        print(f"start load {measured} uA against {scale * AMPLITUDE ** 2 / 2 * 1e6:.4f} uA by hand")
        assert float(measured) == pytest.approx(scale * AMPLITUDE ** 2 / 2 * 1e6, rel=2e-3)
    for name, value in (("spur_vcc_dbc", 20 * math.log10(0.01)), ("spur_vdd_dbc", 20 * math.log10(0.015)),
                        ("spur_dbc", 20 * math.log10(0.015))):
        measured = printed_figure(result.stdout, name)
        print(f"{name}: {measured:.3f} against {value:.3f} by hand")
        assert measured == pytest.approx(value, abs=0.5)
    floor = printed_figure(result.stdout, "floor_dbc")
    print(f"tone-off floor {floor:.1f} dBc")
    assert floor < -60


def test_supply_without_the_start_nodes_fails(kit, tmp_path):
    result = run_bench("supply", environment(kit, tmp_path))
    print(result.stderr.strip())
    assert result.returncode != 0 and "xdut.amp_bias, xdut.cascode_base" in result.stderr


def held(frequency, currents, periods=16, points=128):
    time = np.arange(periods * points + 1) / (points * frequency)
    ripple = 1e-6 * np.sin(2 * math.pi * 3 * frequency * time)
    return time, {bench.hold_probe(index): -current + ripple for index, current in enumerate(currents)}


def test_start_loads_read_the_mean_hold_currents():
    time, columns = held(8e9, (2.5e-6, -0.5e-6))
    loads = bench.start_loads(time, columns, 8e9, 2e-9)
    print(loads)
    assert [node for node, _ in loads] == list(bench.START_NODES)
    assert [load for _, load in loads] == pytest.approx([2.5e-6, -0.5e-6], abs=1e-12)


@pytest.mark.parametrize("current, passes", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False),
                                             (-1.001e-3, False)])
def test_start_loads_refuse_what_no_bias_node_gives(current, passes):
    time, columns = held(8e9, (current, 1e-6))
    if passes:
        assert bench.start_loads(time, columns, 8e9, 2e-9)[0][1] == pytest.approx(current)
    else:
        with pytest.raises(bench.Failure, match="for a bias node"):
            bench.start_loads(time, columns, 8e9, 2e-9)


def test_start_loads_refuse_a_garbled_record():
    time, columns = held(8e9, (1e-6, 1e-6))
    columns[bench.hold_probe(1)][-5] = math.nan
    with pytest.raises(bench.spectrum.SpectrumError, match="finite"):
        bench.start_loads(time, columns, 8e9, 2e-9)


def test_start_loads_need_every_hold_current():
    time, columns = held(8e9, (1e-6,))
    with pytest.raises(bench.Failure, match="wrote no"):
        bench.start_loads(time, columns, 8e9, 2e-9)


def test_named_nets_keep_to_the_tripler():
    text = ("* two cells\n.subckt other a b\nr1 a lost 1k\n.ends other\n"
            ".subckt tripler rf_in vss\n* cascode_comment\nxr1 rf_in cascode_base vss rppd w=1u\n"
            "+ l=2u\nxc1 cascode_base\n+ amp_bias vss cap_cmim w=1u l=1u\nx2 a b other\n.ends tripler\n")
    nets = bench.named_nets(text)
    print(sorted(nets))
    assert {"xdut.cascode_base", "xdut.amp_bias", "xdut.rf_in", "xdut.a"} <= nets
    assert not {"xdut.lost", "xdut.cascode_comment"} & nets
    assert not any("=" in net for net in nets)


def test_match_reads_the_standin_by_hand(kit, tmp_path):
    result = run_bench("match", environment(kit, tmp_path))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    measured = printed_figure(result.stdout, "rl_out_min_db")
    print(f"100 ohm at rf_out reads {measured:.3f} dB against 9.542 dB by hand")
    assert measured == pytest.approx(20 * math.log10(3), abs=0.01)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                                     "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VCC"])
def test_a_missing_setting_fails(kit, tmp_path, missing):
    result = run_bench("harmonics", environment(kit, tmp_path, **{missing: None}))
    print(result.stderr.strip())
    assert result.returncode != 0 and missing in result.stderr


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_TEMP": "warm"}, "not a number"),
    ({"SIGNOFF_PROCESS": "nokit"}, "not one of"),
    ({"SIGNOFF_NETLIST": os.path.join(ROOT, "tests", "cases", "missing.spice")}, "is not there"),
])
def test_a_garbled_setting_fails(kit, tmp_path, changes, message):
    result = run_bench("harmonics", environment(kit, tmp_path, **changes))
    print(result.stderr.strip())
    assert result.returncode != 0 and message in result.stderr


def test_a_netlist_without_the_tripler_fails(kit, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    result = run_bench("harmonics", environment(kit, tmp_path, SIGNOFF_NETLIST=str(netlist)))
    print(result.stderr.strip())
    assert result.returncode != 0 and "no subcircuit tripler" in result.stderr


def test_a_failed_simulation_fails(kit, tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(open(STANDIN).read().replace("rin rf_in vss 100", "rin rf_in vss nomodel"))
    result = run_bench("harmonics", environment(kit, tmp_path, SIGNOFF_NETLIST=str(netlist)))
    print(result.stderr.strip()[-300:])
    assert result.returncode != 0 and "ngspice failed" in result.stderr


# figures picked over the band and the settle check

def run(gain, hrr1, rl_in, vce, output_dbm, servo_error=0.0):
    return {"conv_gain_db": gain, "hrr1_dbc": hrr1, "hrr2_dbc": 30.0, "hrr4_dbc": 30.0, "balance_db": 0.1,
            "balance_deg": -1.0, "rl_in_db": rl_in, "pdc_mw": 20.0, "vce_max_v": vce,
            "class_c_ma": 3.0, "output_dbm": output_dbm, "servo_error_pct": servo_error}


@pytest.mark.parametrize("order", [(7.5e9, 9e9), (9e9, 7.5e9)])
def test_band_picks_the_worst_in_either_order(order):
    runs = {7.5e9: run(-2.0, 31.0, 12.0, 1.2, -1.5, -4.0), 9e9: run(-1.0, 29.0, 9.0, 1.3, -0.5, 2.0)}
    figures = bench.band_figures({frequency: runs[frequency] for frequency in order})
    print(figures)
    assert figures["gain_min_db"] == -2.0
    assert figures["hrr1_min_dbc"] == 29.0
    assert figures["rl_in_min_db"] == 9.0
    assert figures["vce_max_v"] == 1.3
    assert figures["balance_max_deg"] == 1.0
    assert figures["ripple_db"] == pytest.approx(0.5)
    assert figures["servo_error_max_pct"] == 4.0


def test_band_needs_two_frequencies():
    with pytest.raises(bench.Failure):
        bench.band_figures({8e9: run(-1.0, 30.0, 10.0, 1.2, -0.5)})


@pytest.mark.parametrize("settle, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_a_drifting_run_fails(settle, passes):
    print(f"settle {settle} dB")
    if passes:
        bench.checked({"settle_db": settle}, "case")
    else:
        with pytest.raises(bench.Failure):
            bench.checked({"settle_db": settle}, "case")


def test_a_drifting_standin_fails(kit, tmp_path):
    # the output grows by 1 % a nanosecond, 0.086 dB between blocks
    netlist = tmp_path / "drifting.spice"
    netlist.write_text(open(STANDIN).read().replace("*(1 + 2*(v(vcc,vss) - 1.5)", "*(1 + 1e7*time + 2*(v(vcc,vss) - 1.5)"))
    result = run_bench("harmonics", environment(kit, tmp_path, SIGNOFF_NETLIST=str(netlist)))
    print(result.stderr.strip())
    assert result.returncode != 0 and "still moves" in result.stderr


# servo loop figures

def loop_run(class_c_ma, bias_v, sense_v):
    return {"class_c_ma": class_c_ma, "class_c_bias_v": bias_v, "sense_v": sense_v}


def test_plant_gain_against_a_hand_calculation():
    # 0.1 mA more through 5 ohm for 2 mV more bias: 0.5 mV / 2 mV
    gain = bench.plant_gain(loop_run(3.0, 0.540, 0.0150), loop_run(3.1, 0.542, 0.0155))
    assert gain == pytest.approx(0.25)


@pytest.mark.parametrize("second, message", [
    (loop_run(3.1, 0.5401, 0.0155), "moved"),
    (loop_run(2.9, 0.542, 0.0145), "negatively"),
])
def test_plant_gain_refuses_a_lost_step_and_a_reversed_sense(second, message):
    with pytest.raises(bench.Failure, match=message):
        bench.plant_gain(loop_run(3.0, 0.540, 0.0150), second)


def test_dummies_are_left_out_and_the_start_up_kick_switched_off():
    text = ("* pair\n.subckt pair c_a b_a e_a vss\n"
            "xqd1 vss vss vss vss npn13G2 Nx=2\n"
            "xqa1 c_a b_a e_a vss npn13G2 Nx=2\n"
            "xqd2 vss vss e_a vss npn13G2 Nx=2\n"
            "XQD3 c_a c_a c_a c_a npn13g2 Nx=4\n"
            "xmstart_kick pgate start_g vss vss sg13_lv_nmos w=0.5u l=4.0u ng=1\n"
            "xmstart_load0 start_g vss vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1\n"
            "xr1 vss vss vss rppd w=1u l=1u\n.ends pair\n")
    kept, changed = bench.without_inert(text)
    print(kept)
    assert changed == 3
    assert "xqd1" not in kept and "XQD3" not in kept
    assert "xmstart_kick pgate vss vss vss sg13_lv_nmos w=0.5u l=4.0u ng=1\n" in kept
    assert "xmstart_load0 start_g vss vdd vdd" in kept
    assert "xqa1 c_a" in kept and "xqd2 vss vss e_a" in kept and "xr1 vss vss vss" in kept

    # the copy for operating points keeps the kick as it is, and leaves the same dummies out
    working, changed = bench.without_inert(text, kick=True)
    assert changed == 2
    assert "xmstart_kick pgate start_g vss vss" in working
    assert working.replace("start_g vss vss sg13_lv_nmos", "vss vss vss sg13_lv_nmos") == kept


# the servo's own rest

# The stand-in's error amplifier charges the integrator with 1 uS (v(sense) - v(target) - 0.3 mV),
# so the rest puts the sense node 0.3 mV above the target. The target's drop is 560 ohm times
# 3/56 mA, 30 mV, so the class-C current rests 0.3 / 30 = 1 % below its target.
STANDIN_REST_OFFSET_MV = 0.3
STANDIN_TARGET_DROP_MV = 560 * 3 / 56


@pytest.fixture(scope="module")
def rest(kit, tmp_path_factory):
    return standin_output("rest", kit, tmp_path_factory)


def test_rest_reads_the_standin_offset_by_hand(rest):
    checks = {"rest_offset_mv": STANDIN_REST_OFFSET_MV, "target_drop_mv": STANDIN_TARGET_DROP_MV,
              "rest_error_pct": -STANDIN_REST_OFFSET_MV / STANDIN_TARGET_DROP_MV * 100}
    # the deck's 1 Tohm from every node to ground draws picoamperes from the integrator's hold,
    # which move the rest by about a microvolt at 1 uS
    tolerance = {"rest_offset_mv": 2e-3, "target_drop_mv": 1e-3, "rest_error_pct": 0.01}
    for name, value in checks.items():
        measured = printed_figure(rest, name)
        print(f"{name}: {measured:.5f} against {value:.5f} by hand")
        assert measured == pytest.approx(value, abs=tolerance[name])


def test_rest_bounds_put_the_class_c_current_at_either_side(rest):
    # each bound run stops at or past 0.9 or 1.1 times the target, by at most twice its tolerance
    span = 2 * bench.BOUND_TOLERANCE
    for label, bar in (("low", 0.9), ("high", 1.1)):
        ratio = printed_figure(rest, f"{label}_class_c_ma") / printed_figure(rest, f"{label}_target_ma")
        print(f"{label} bound: class-C current {ratio:.4f} of its target against the bar {bar}")
        if label == "low":
            assert bar * (1 - span) <= ratio <= bar
        else:
            assert bar <= ratio <= bar * (1 + span)
    # the stand-in's output does not depend on the class-C current, so both bounds read the
    # hand-calculated harmonics, and the bound figures are those of the worse run
    assert printed_figure(rest, "bound_conv_gain_db") == pytest.approx(dbm(CURRENTS[3]) - 0.5, abs=0.05)
    assert printed_figure(rest, "bound_pdc_mw") == max(printed_figure(rest, "low_pdc_mw"),
                                                       printed_figure(rest, "high_pdc_mw"))


def test_harmonics_rests_where_the_standin_servo_does(harmonics):
    rest_error = printed_figure(harmonics, "rest_error_pct")
    error = printed_figure(harmonics, "servo_error_pct")
    print(f"class-C current {error:+.3f} % from its target, rest {rest_error:+.3f} %")
    assert rest_error == pytest.approx(-1.0, abs=0.01)
    assert abs((1 + error / 100) / (1 + rest_error / 100) - 1) <= bench.servo.TOLERANCE


def test_a_sample_prints_its_rest_without_bound_runs(kit, tmp_path):
    result = run_bench("rest", environment(kit, tmp_path, SIGNOFF_SEED="3"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert printed_figure(result.stdout, "rest_error_pct") == pytest.approx(-1.0, abs=0.01)
    assert "bound_conv_gain_db" not in result.stdout


@pytest.mark.parametrize("change, message", [
    ("berror vss servo_int i = -1u*(v(sense, target) - 0.3m)", "feeds back positively"),
    ("berror vss servo_int i = 1u*(v(sense, target) - 90m)", "keeps one sign"),
])
def test_a_standin_without_a_rest_in_reach_fails(kit, tmp_path, change, message):
    netlist = tmp_path / "unrested.spice"
    netlist.write_text(open(STANDIN).read().replace("berror vss servo_int i = 1u*(v(sense, target) - 0.3m)", change))
    result = run_bench("rest", environment(kit, tmp_path, SIGNOFF_NETLIST=str(netlist)))
    print(result.stderr.strip())
    assert result.returncode != 0 and message in result.stderr


def test_a_standin_whose_target_does_not_drop_fails(kit, tmp_path):
    # a target current of a twentieth leaves 1.5 mV of drop, as a reference that did not start
    netlist = tmp_path / "dead.spice"
    netlist.write_text(open(STANDIN).read().replace("itarget servo_target vss dc 53.571428571428571u",
                                                    "itarget servo_target vss dc 2.6785714u"))
    result = run_bench("rest", environment(kit, tmp_path, SIGNOFF_NETLIST=str(netlist)))
    print(result.stderr.strip())
    assert result.returncode != 0 and "as with the reference off" in result.stderr


@pytest.mark.parametrize("offset, drop, scale", [(0.3e-3, 30e-3, 0.99), (-0.6e-3, 60e-3, 1.01)])
def test_rest_scale_against_a_hand_calculation(offset, drop, scale):
    assert bench.rest_scale({"offset_v": offset, "drop_v": drop}) == pytest.approx(scale, abs=1e-12)


@pytest.mark.parametrize("offset, passes", [(29.9e-3, True), (30.1e-3, False)])
def test_a_rest_past_the_whole_target_drop_fails(offset, passes):
    state = {"offset_v": offset, "drop_v": 30e-3}
    if passes:
        assert bench.rest_scale(state) > 0
    else:
        with pytest.raises(bench.Failure, match="no class-C current"):
            bench.rest_scale(state)


@pytest.mark.parametrize("bar, tolerance", [(10.0, 0.01), (5.0, 0.04)])
def test_bound_scales_put_a_search_at_or_past_the_bar(bar, tolerance):
    scales = bench.bound_scales(bar, tolerance)
    print(scales)
    assert scales["low"] * (1 + tolerance) == pytest.approx(1 - bar / 100, abs=1e-12)
    assert scales["high"] * (1 - tolerance) == pytest.approx(1 + bar / 100, abs=1e-12)
    assert scales["low"] < 1 - bar / 100 and scales["high"] > 1 + bar / 100


def bound_run(gain, hrr1, hrr2, hrr4, pdc, vce):
    return {"conv_gain_db": gain, "hrr1_dbc": hrr1, "hrr2_dbc": hrr2, "hrr4_dbc": hrr4, "pdc_mw": pdc,
            "vce_max_v": vce}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_bound_figures_pick_the_worst_in_either_order(order):
    runs = {"low": bound_run(-3.0, 30.0, 41.0, 27.0, 15.0, 1.2), "high": bound_run(-2.0, 31.0, 40.0, 28.0, 16.0, 1.3)}
    figures = bench.bound_figures({name: runs[name] for name in order})
    assert figures == {"bound_conv_gain_db": -3.0, "bound_hrr1_dbc": 30.0, "bound_hrr2_dbc": 40.0,
                       "bound_hrr4_dbc": 27.0, "bound_pdc_mw": 16.0, "bound_vce_max_v": 1.3}


def test_bound_figures_need_both_runs():
    with pytest.raises(bench.Failure, match="both bounds"):
        bench.bound_figures({"low": bound_run(-3.0, 30.0, 41.0, 27.0, 15.0, 1.2)})


def test_the_rest_bounds_are_the_servo_rows_bar(root):
    # the bound runs stand for every sample that the rest row admits, so they sit on its bar
    with open(os.path.join(root, "signoff", "tripler.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for name in ("servo_rest_mc", "servo_error_mc", "servo_error"):
        assert (rows[name]["min"], rows[name]["max"]) == (-bench.REST_BOUND_PCT, bench.REST_BOUND_PCT)


def test_self_heating_is_switched_off_on_every_npn13g2_alone():
    text = ("xqa1 c_a b_a e_a vss npn13G2 Nx=2\n"
            "XQB c b e vss NPN13G2 Nx=1\r\n"
            "xr1 a b vss rppd w=1u l=1u\n"
            "xm1 d g s b sg13_lv_nmos w=1u l=1u\n")
    changed = bench.without_self_heating(text)
    print(changed)
    assert changed == ("xqa1 c_a b_a e_a vss npn13G2 Nx=2 selft=0\n"
                       "XQB c b e vss NPN13G2 Nx=1 selft=0\r\n"
                       "xr1 a b vss rppd w=1u l=1u\n"
                       "xm1 d g s b sg13_lv_nmos w=1u l=1u\n")


def test_a_failed_rest_sweep_runs_again_with_the_next_options(monkeypatch, tmp_path, capsys):
    tried = []

    def fake_run(text, folder, outputs=()):
        tried.append(text)
        if "klu" not in text:
            raise bench.SimulationError("ngspice failed in the fake sweep")
        return "log"

    monkeypatch.setattr(bench, "run", fake_run)
    folder = str(tmp_path / "rest_above")
    assert bench.rest_sweep(lambda options: f"deck{options}", folder) == ("log", folder + "_1")
    assert tried == ["deck", "deck klu gmin=1e-10"]
    printed = capsys.readouterr().out
    assert "again with .options klu gmin=1e-10" in printed
    # signoff takes a printed line that says failed or error for a failed run
    assert "fail" not in printed.lower() and "error" not in printed.lower()


def test_a_rest_sweep_that_fails_with_every_option_fails(monkeypatch, tmp_path):
    def fake_run(text, folder, outputs=()):
        raise bench.SimulationError(f"ngspice failed on {text}")

    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(bench.SimulationError, match="gmin=1e-9"):
        bench.rest_sweep(lambda options: f"deck{options}", str(tmp_path))
