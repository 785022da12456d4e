# Even-order cancellation study
import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "cancellation.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import cancellation  # noqa: E402
from cancellation import StudyError  # noqa: E402

PAIR = """.subckt pair c_a b_a e_a c_b b_b e_b vss
xqd1 vss vss vss vss npn13G2 Nx=2
xqa1 c_a b_a e_a vss npn13G2 Nx=2
xqb1 c_b b_b e_b vss npn13G2 Nx=2
xqb2 c_b b_b e_b vss npn13G2 Nx=2
xqa2 c_a b_a e_a vss npn13G2 Nx=2
xqd2 vss vss vss vss npn13G2 Nx=2
.ends pair
"""

TRIPLER = """.subckt tripler rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss
xc_base base_a base_b cap_cmim w=8.43u l=8.43u
xl_trap base_a trap_tap base_b vss inductor3 w=5u s=2.1u d=90u nr_r=4
xc_trap trap_tap vss cap_cmim w=42.37u l=42.37u
x_generator collector_a base_a vss collector_b base_b vss vss pair
x_generator_cascode tank_a cascode_base collector_a tank_b cascode_base collector_b vss pair
xc_trap_a tank_a fundamental_a cap_cmim w=24.71u l=24.71u
xl_fundamental fundamental_a fundamental_b vss inductor2 w=5u s=2.1u d=100u nr_r=2
xc_trap_b fundamental_b tank_b cap_cmim w=24.71u l=24.71u
.ends tripler
"""

NETLIST = PAIR + TRIPLER
SIDE_A = ["xdut.x_generator.xqa1", "xdut.x_generator.xqa2"]
SIDE_B = ["xdut.x_generator.xqb1", "xdut.x_generator.xqb2"]

# Hand calculation of eq. (2) of "22.5-27 GHz High Suppression Frequency Tripler with Excellent Output
# Power Flatness in 65nm CMOS", section II.A, with V_in = A cos(wt). V^2 gives A^2/2 at 2w, V^3 gives
# 3A^3/4 at w and A^3/4 at 3w, V^4 gives A^4/2 at 2w and A^4/8 at 4w. With A = 0.3 (A^2 = 0.09,
# A^3 = 0.027, A^4 = 0.0081):
#   k = 1, 0.5, 0.3, 0.2: 0.3 + 0.75 * 0.3 * 0.027, 0.5 * 0.045 + 0.2 * 0.00405, 0.3 * 0.00675,
#                         0.2 * 0.0010125
#   k = 0.2, 0.3, 0.5, 1: 0.2 * 0.3 + 0.75 * 0.5 * 0.027, 0.3 * 0.045 + 1 * 0.00405, 0.5 * 0.00675,
#                         1 * 0.0010125
HAND = {
    (1.0, 0.5, 0.3, 0.2): (0.306075, 0.02331, 0.002025, 0.0002025),
    (0.2, 0.3, 0.5, 1.0): (0.070125, 0.01755, 0.003375, 0.0010125),
}


# eq. (1) to (4)
@pytest.mark.parametrize("coefficients", list(HAND))
def test_polynomial_split_by_hand(coefficients):
    split = cancellation.polynomial_split(0.3, coefficients)
    print(f"k = {coefficients}: V_out+ {np.abs(split['plus'])}, V_out {np.abs(split['difference'])}")
    for index, (harmonic, plus) in enumerate(zip(cancellation.HARMONICS, HAND[coefficients])):
        assert cancellation.closed_form(0.3, coefficients, harmonic) == pytest.approx(plus, rel=1e-12)
        assert split["plus"][index] == pytest.approx(plus, rel=1e-9, abs=1e-15)
        assert split["minus"][index] == pytest.approx((-1) ** harmonic * plus, rel=1e-9, abs=1e-15)
        if harmonic % 2:
            assert split["difference"][index] == pytest.approx(2 * plus, rel=1e-9)
        else:
            assert abs(split["difference"][index]) < 1e-15
    cancellation.check_split(split, 0.3, coefficients)


def test_check_split_refuses_a_phasor_just_past_the_tolerance():
    coefficients = (1.0, 0.5, 0.3, 0.2)
    limit = cancellation.TOLERANCE * (0.3 + 0.5 * 0.09 + 0.3 * 0.027 + 0.2 * 0.0081)
    for name, index in (("plus", 1), ("minus", 2), ("difference", 3)):
        split = cancellation.polynomial_split(0.3, coefficients)
        split[name][index] += 0.5 * limit
        cancellation.check_split(split, 0.3, coefficients)
        split[name][index] += limit
        print(f"{name}, harmonic {index + 1}: off by 1.5 times the tolerance")
        with pytest.raises(StudyError, match=f"harmonic {index + 1} of {name}"):
            cancellation.check_split(split, 0.3, coefficients)


def test_check_split_refuses_swapped_sides():
    split = cancellation.polynomial_split(0.3, (1.0, 0.5, 0.3, 0.2))
    split["plus"], split["minus"] = split["minus"], split["plus"]
    with pytest.raises(StudyError, match="harmonic 1 of plus"):
        cancellation.check_split(split, 0.3, (1.0, 0.5, 0.3, 0.2))


def test_polynomial_refuses_an_order_that_aliases():
    cancellation.polynomial_split(0.3, (1.0, 0.5, 0.3, 0.2), points=9)
    with pytest.raises(StudyError, match="harmonic 4 aliases"):
        cancellation.polynomial_split(0.3, (1.0, 0.5, 0.3, 0.2), points=8)
    cancellation.polynomial_split(0.3, (1.0, 0.5, 0.3, 0.2, 0.1), points=11)
    with pytest.raises(StudyError, match="harmonic 5 aliases"):
        cancellation.polynomial_split(0.3, (1.0, 0.5, 0.3, 0.2, 0.1), points=10)
    with pytest.raises(StudyError, match="one coefficient"):
        cancellation.polynomial_split(0.3, ())


# netlist
def test_generator_units_by_side():
    units = cancellation.generator_units(NETLIST)
    print(f"units {units}")
    assert units == {"a": SIDE_A, "b": SIDE_B}
    assert cancellation.current_vector("xdut.x_generator.XQA1") == "@q.xdut.x_generator.xqa1.qnpn13g2[ic]"


def test_generator_units_follow_the_collector_in_both_orders():
    swapped = NETLIST.replace("x_generator collector_a base_a vss collector_b base_b vss vss pair",
                              "x_generator collector_b base_b vss collector_a base_a vss vss pair")
    assert swapped != NETLIST
    assert cancellation.generator_units(swapped) == {"a": SIDE_B, "b": SIDE_A}


def test_generator_units_refuse_a_netlist_without_both_sides():
    probe = ".subckt tripler rf_in rf_out vcc vdd vss\nxq1 rf_out rf_in vss vss npn13G2 Nx=2\n.ends tripler\n"
    with pytest.raises(StudyError, match="no class-C unit"):
        cancellation.generator_units(probe)
    one_sided = NETLIST.replace("xqb1 c_b", "xqb1 c_a").replace("xqb2 c_b", "xqb2 c_a")
    with pytest.raises(StudyError, match="collector_b"):
        cancellation.generator_units(one_sided)
    with pytest.raises(StudyError, match="cannot be walked"):
        cancellation.generator_units(PAIR)


def test_without_trap_removes_exactly_the_two_trap_lines():
    text, removed = cancellation.without_trap(NETLIST)
    gone = set(NETLIST.splitlines()) - set(text.splitlines())
    print(f"removed {removed}")
    assert removed == ["xl_trap", "xc_trap"]
    assert gone == {line for line in NETLIST.splitlines() if line.startswith(("xl_trap ", "xc_trap "))}
    assert len(text.splitlines()) == len(NETLIST.splitlines()) - 2
    assert "xc_trap_a " in text and "xc_trap_b " in text


def test_without_trap_takes_continuations_and_split_capacitors():
    text = NETLIST.replace("xl_trap base_a trap_tap base_b vss inductor3 w=5u s=2.1u d=90u nr_r=4",
                           "xl_trap base_a trap_tap base_b vss inductor3\n+ w=5u s=2.1u d=90u nr_r=4")
    text = text.replace("xc_trap trap_tap vss cap_cmim w=42.37u l=42.37u",
                        "xc_trap_0 trap_tap vss cap_cmim w=30u l=30u\nxc_trap_1 trap_tap vss cap_cmim w=30u l=30u")
    variant, removed = cancellation.without_trap(text)
    assert removed == ["xl_trap", "xc_trap_0", "xc_trap_1"]
    assert "trap_tap" not in variant and "nr_r=4" not in variant
    assert len(variant.splitlines()) == len(text.splitlines()) - 4


def test_without_trap_refuses_a_netlist_that_lacks_them():
    coil = "xl_trap base_a trap_tap base_b vss inductor3 w=5u s=2.1u d=90u nr_r=4\n"
    capacitor = "xc_trap trap_tap vss cap_cmim w=42.37u l=42.37u\n"
    cases = {
        "no coil": (NETLIST.replace(coil, ""), "0 trap coil lines"),
        "no capacitor": (NETLIST.replace(capacitor, ""), "no trap capacitor"),
        "two coils": (NETLIST.replace(coil, coil + coil.replace("trap_tap", "other_tap")), "2 trap coil lines"),
        "trap in another subcircuit": (PAIR.replace(".ends pair", coil + capacitor + ".ends pair")
                                       + TRIPLER.replace(coil, "").replace(capacitor, ""), "0 trap coil lines"),
        "trap after the subcircuit": (NETLIST.replace(coil, "").replace(capacitor, "") + coil + capacitor,
                                      "0 trap coil lines"),
    }
    for name, (text, message) in cases.items():
        print(f"{name}: expecting {message!r}")
        with pytest.raises(StudyError, match=message):
            cancellation.without_trap(text)


def test_deck_saves_the_vectors_before_the_control_block():
    vectors = ["v(rf_out)", cancellation.current_vector(SIDE_A[0])]
    text = cancellation.deck("header.spice", "tripler.spice", 8e9, vectors, 14)
    lines = text.splitlines()
    saved = f".save {' '.join(vectors + cancellation.SERVO_VECTORS)}"
    assert lines.count(saved) == 1
    assert lines.index(saved) < lines.index(".control")
    assert "set num_threads=1" in lines
    assert any(line.strip().startswith("tran 9.765625000e-13 ") for line in lines)


# waveform figures
def record(frequency, functions, periods=None):
    # whole periods at 128 points each, so the last block starts at zero phase
    periods = periods or 2 * cancellation.bench.PERIODS
    step = 1 / (cancellation.bench.POINTS * frequency)
    time_grid = np.arange(periods * cancellation.bench.POINTS) * step
    phase = 2 * np.pi * frequency * time_grid
    return time_grid, {name: function(phase) for name, function in functions.items()}


def unit(scale, sign):
    # 0.4 mA + cos + 0.5 cos 2 + 0.3 cos 3 + 0.2 cos 4 mA, odd ones flipped by sign
    return lambda phase: scale * 1e-3 * (0.4 + sign * np.cos(phase) + 0.5 * np.cos(2 * phase)
                                         + sign * 0.3 * np.cos(3 * phase) + 0.2 * np.cos(4 * phase))


def test_current_split_by_hand_in_both_orders():
    # side a units carry 1 and 0.5 of the unit shape, side b units 0.5 and 0.3 with odd ones flipped,
    # so i_a = 1.5 (1, 0.5, 0.3, 0.2) mA and i_b = 0.8 (-1, 0.5, -0.3, 0.2) mA
    vector = cancellation.current_vector
    functions = {vector(SIDE_A[0]): unit(1.0, 1), vector(SIDE_A[1]): unit(0.5, 1),
                 vector(SIDE_B[0]): unit(0.5, -1), vector(SIDE_B[1]): unit(0.3, -1)}
    time_grid, columns = record(8e9, functions)
    shape = np.array([1, 0.5, 0.3, 0.2]) * 1e-3
    signs = np.array([-1, 1, -1, 1])
    side_a, side_b = 1.5 * shape, 0.8 * signs * shape
    expected = {"i_a": side_a, "i_b": side_b, "i_a - i_b": side_a - side_b, "(i_a + i_b)/2": (side_a + side_b) / 2}
    split = cancellation.current_split(time_grid, columns, {"a": SIDE_A, "b": SIDE_B}, 8e9)
    for name, values in expected.items():
        print(f"{name}: {np.abs(split[name]) * 1e3} mA")
        assert np.allclose(split[name], values, rtol=1e-9, atol=1e-15)

    swapped = cancellation.current_split(time_grid, columns, {"a": SIDE_B, "b": SIDE_A}, 8e9)
    assert np.allclose(swapped["i_a"], side_b, rtol=1e-9, atol=1e-15)
    assert np.allclose(swapped["i_a - i_b"], side_b - side_a, rtol=1e-9, atol=1e-15)


def test_trap_figures_by_hand_in_both_orders():
    # base_b = -0.8 of base_a, 10 degrees late: a 1.938 dB amplitude error and -10 degrees from
    # antiphase, and the common mode over the differential part is |1 - 0.8 e^j10| / |1 + 0.8 e^j10|
    shifted = math.radians(10)
    functions = {cancellation.BASE_A: lambda phase: np.cos(phase),
                 cancellation.BASE_B: lambda phase: -0.8 * np.cos(phase + shifted)}
    time_grid, columns = record(8.25e9, functions)
    ratio = 20 * math.log10(abs(1 - 0.8 * cmath.exp(1j * shifted)) / abs(1 + 0.8 * cmath.exp(1j * shifted)))
    figures = cancellation.trap_figures(time_grid, columns, 8.25e9)
    print(f"figures {figures}, common mode {ratio:.3f} dB by hand")
    assert figures["cm_db"] == pytest.approx(ratio, abs=1e-9)
    assert figures["balance_db"] == pytest.approx(20 * math.log10(1 / 0.8), abs=1e-9)
    assert figures["balance_deg"] == pytest.approx(-10, abs=1e-9)

    columns = {cancellation.BASE_A: columns[cancellation.BASE_B], cancellation.BASE_B: columns[cancellation.BASE_A]}
    figures = cancellation.trap_figures(time_grid, columns, 8.25e9)
    assert figures["cm_db"] == pytest.approx(ratio, abs=1e-9)
    assert figures["balance_db"] == pytest.approx(-20 * math.log10(1 / 0.8), abs=1e-9)
    assert figures["balance_deg"] == pytest.approx(10, abs=1e-9)


def test_trap_figures_refuse_bases_in_phase():
    functions = {cancellation.BASE_A: np.cos, cancellation.BASE_B: np.cos}
    time_grid, columns = record(9e9, functions)
    with pytest.raises(StudyError, match="no differential drive"):
        cancellation.trap_figures(time_grid, columns, 9e9)


# whole script with stand-in runs
def fake_run(writer):
    # stands in for ngspice: reads the grid and vectors from the deck and writes out.dat
    def run(text, folder, outputs=(), tolerated=()):
        step, stop = [float(value) for value in re.search(r"^\s*tran (\S+) (\S+)", text, re.M).groups()]
        vectors = re.search(r"^wrdata out.dat (.+)$", text, re.M).group(1).split()
        frequency = float(re.search(r"^\* Tripler transient at (\S+) GHz", text, re.M).group(1)) * 1e9
        time_grid = np.arange(round(stop / step) + 1) * step
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "out.dat"), "w") as handle:
            writer(handle, time_grid, vectors, frequency)
        return "servo search: step 0 ic 0.54 ratio 1.0 drift 0\nservo search: done 1\n"
    return run


def write_table(handle, time_grid, vectors, shapes):
    handle.write(" time " + " ".join(vectors) + "\n")
    for row in np.column_stack([time_grid] + [shapes[name] for name in vectors]):
        handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def steady(handle, time_grid, vectors, frequency):
    phase = 2 * np.pi * frequency * time_grid
    shapes = {"v(rf_out)": 0.2 * np.cos(3 * phase), cancellation.BASE_A: np.cos(phase),
              cancellation.BASE_B: -0.9 * np.cos(phase)}
    for index, path in enumerate(SIDE_A + SIDE_B):
        shapes[cancellation.current_vector(path)] = unit(1.0, 1 if index < 2 else -1)(phase)
    write_table(handle, time_grid, vectors, shapes)


def script(monkeypatch, tmp_path, writer):
    netlist = tmp_path / "tripler.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(cancellation, "run", fake_run(writer))
    return cancellation.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")])


def test_script_prints_the_tables_from_steady_runs(monkeypatch, tmp_path, capsys):
    assert script(monkeypatch, tmp_path, steady) == 0
    output = capsys.readouterr().out
    print(output)
    assert (tmp_path / "run" / "tripler_no_trap.spice").read_text() == cancellation.without_trap(NETLIST)[0]
    assert len(re.findall(r"^cancellation: \S+ghz done in ", output, re.M)) == 7

    # i_a = 2 (1, 0.5, 0.3, 0.2) mA, i_b = 2 (-1, 0.5, -0.3, 0.2) mA
    assert "       2           1.0000           1.0000           0.0000           1.0000" in output
    assert "       3           0.6000           0.6000           1.2000           0.0000" in output

    # (1 - 0.9) / (1 + 0.9) is -25.58 dB and 20 log(1 / 0.9) is 0.915 dB
    assert "     7.50  as built      -25.58      +0.915        +0.00" in output
    assert "nothing else is retuned" in output


def test_script_fails_on_garbled_output(monkeypatch, tmp_path, capsys):
    def garbled(handle, time_grid, vectors, frequency):
        steady(handle, time_grid, vectors, frequency)
        handle.write("1.0e-08 0.1 nan?\n")

    assert script(monkeypatch, tmp_path, garbled) == 1
    error = capsys.readouterr().err
    print(error)
    assert "line" in error and "values for" in error


def test_script_fails_on_a_failed_simulation(monkeypatch, tmp_path, capsys):
    def failed(handle, time_grid, vectors, frequency):
        raise cancellation.SimulationError("ngspice failed: timestep too small")

    assert script(monkeypatch, tmp_path, failed) == 1
    assert "timestep too small" in capsys.readouterr().err


def test_script_fails_on_a_run_that_has_not_settled(monkeypatch, tmp_path, capsys):
    def growing(handle, time_grid, vectors, frequency):
        # the third harmonic at the output doubles over the run
        phase = 2 * np.pi * frequency * time_grid
        shapes = {name: np.cos(phase) for name in vectors}
        shapes["v(rf_out)"] = (1 + time_grid / time_grid[-1]) * np.cos(3 * phase)
        shapes[cancellation.BASE_B] = -np.cos(phase)
        write_table(handle, time_grid, vectors, shapes)

    assert script(monkeypatch, tmp_path, growing) == 1
    assert "still moves" in capsys.readouterr().err


def test_script_fails_on_a_missing_netlist(tmp_path):
    missing = tmp_path / "nothere.spice"
    print(f"running {SCRIPT} on {missing}")
    result = subprocess.run([sys.executable, SCRIPT, "--netlist", str(missing), "--folder", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode == 1
    assert f"{missing} is not there; run make" in result.stderr
    assert not (tmp_path / "run").exists()


def test_script_fails_on_a_netlist_without_the_class_c_pair(tmp_path):
    build = tmp_path / "build"
    (build / "spice").mkdir(parents=True)
    (build / "spice" / "tripler.spice").write_text(
        ".subckt tripler rf_in rf_out vcc vdd vss\nxq1 rf_out rf_in vss vss npn13G2 Nx=2\n.ends tripler\n")
    result = subprocess.run([sys.executable, SCRIPT, "--build", str(build)], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr[-500:])
    assert result.returncode == 1
    assert "no class-C unit under x_generator" in result.stderr


def test_script_fails_when_the_servo_search_misses_its_target(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "tripler.spice"
    netlist.write_text(NETLIST)
    settled = fake_run(steady)

    def unsettled(text, folder, outputs=(), tolerated=()):
        settled(text, folder, outputs, tolerated)
        return "servo search: step 0 ic 0.54 ratio 1.4 drift 0\nservo search: done 0\n"

    monkeypatch.setattr(cancellation, "run", unsettled)
    assert cancellation.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    assert "did not meet its target" in capsys.readouterr().err
