# Servo search and loop margin
import math
import os

import jinja2
import numpy as np
import pytest

from ametripler.analysis import servo
from ametripler.ngspice import run

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19


def diode_deck(target_v, guess=0.65, leak=None):
    search = servo.control("int", "servo_ic", guess, 0.026, 0.2, 1.0, "v(drive) - v(mid)", "v(target)",
                           8e-9, 10e-9, "tran 10p 10n 0 10p")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    return environment.get_template("servo_diode.sp.j2").render(guess=guess, target_v=target_v, leak=leak,
                                                                 search=search)


def test_search_finds_the_hand_calculated_diode_bias(tmp_path):
    # 100 uA through 1 kohm and a diode of 1e-14 A: 0.1 V + VT ln(1e10 + 1)
    log = run(diode_deck(0.1), str(tmp_path), init="set num_threads=1\n")
    state = servo.settled(log)
    expected = 0.1 + THERMAL_V * math.log(1e-4 / 1e-14 + 1)
    print(f"search: {state['ic_v']:.5f} V after {state['runs']} runs, hand calculation {expected:.5f} V")
    assert abs(state["ratio"] - 1) <= servo.TOLERANCE
    assert abs(state["ic_v"] - expected) < 1e-3


def test_search_fails_on_an_unreachable_target(tmp_path):
    # 10 mA needs 10.7 V, far above the search's 1 V ceiling
    log = run(diode_deck(10.0), str(tmp_path), init="set num_threads=1\n")
    with pytest.raises(servo.ServoError, match="did not meet its target"):
        servo.settled(log)


def test_search_fails_on_a_drifting_integrator(tmp_path):
    # 100 uA into 100 pF moves the node by 2 mV over the 2 ns window
    log = run(diode_deck(0.1, leak="100u"), str(tmp_path), init="set num_threads=1\n")
    found, _ = servo.steps(log)
    assert abs(found[-1]["drift_v"] + 2e-3) < 0.1e-3
    with pytest.raises(servo.ServoError, match="moved"):
        servo.settled(log)


def log_of(*steps, done=1):
    lines = [f"servo search: step {index} ic {ic} ratio {ratio} drift {drift}"
             for index, (ic, ratio, drift) in enumerate(steps)]
    return "\n".join(lines + [f"servo search: done {done}"])


def test_drift_just_past_its_limit_fails():
    assert servo.settled(log_of((0.5, 1.0, 0.999e-3)))["ic_v"] == 0.5
    with pytest.raises(servo.ServoError, match="moved"):
        servo.settled(log_of((0.5, 1.0, 1.001e-3)))
    with pytest.raises(servo.ServoError, match="moved"):
        servo.settled(log_of((0.5, 1.0, -1.001e-3)))


def test_settled_takes_the_last_step():
    state = servo.settled(log_of((0.6, 1.3, 0.0), (0.55, 1.01, 0.0)))
    assert (state["ic_v"], state["runs"]) == (0.55, 2)


@pytest.mark.parametrize("log", [
    "",
    "servo search: step 0 ic 0.5 ratio 1.0 drift 0\n",
    "servo search: step 0 ic 0.5 ratio one drift 0\nservo search: done 1\n",
    "servo search: step 1 ic 0.5 ratio 1.0 drift 0\nservo search: done 1\n",
    "servo search: started\nservo search: done 1\n",
])
def test_garbled_or_missing_search_fails(log):
    with pytest.raises(servo.ServoError):
        servo.settled(log)


def test_control_refuses_a_guess_outside_its_range():
    with pytest.raises(servo.ServoError, match="outside"):
        servo.control("int", "servo_ic", 1.2, 0.026, 0.2, 1.0, "v(a)", "v(b)", 1e-9, 2e-9, "tran 1p 2n")


def loop(frequency, gain, zero=None, pole=None):
    s = 2j * math.pi * np.asarray(frequency)
    value = gain / s
    if zero:
        value = value * (1 + s / (2 * math.pi * zero))
    if pole:
        value = value / (1 + s / (2 * math.pi * pole))
    return value


FREQUENCY = np.logspace(3, 9, 1201)


def test_margin_of_a_pole_and_zero_against_a_hand_calculation():
    # T = K (1 + s/wz) / (s (1 + s/wp)) with K = 2 pi 1 MHz, zero 2 MHz, pole 4 MHz
    gain, zero, pole = 2 * math.pi * 1e6, 2e6, 4e6
    # |T| = 1 gives x**2 (1 + x/p**2) = k**2 (1 + x/z**2) in x = f**2, with k the gain in Hz
    k = gain / (2 * math.pi)
    a, b, c = 1 / pole ** 2, 1 - k ** 2 / zero ** 2, -k ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 90 + math.degrees(math.atan(crossing / zero) - math.atan(crossing / pole))
    found, margin_deg = servo.margin(FREQUENCY, loop(FREQUENCY, gain, zero, pole))
    print(f"margin: {found / 1e6:.4f} MHz, {margin_deg:.3f} deg; hand {crossing / 1e6:.4f} MHz, {expected:.3f} deg")
    assert abs(found / crossing - 1) < 0.005
    assert abs(margin_deg - expected) < 0.1


def test_margin_just_under_45_degrees_fails():
    # one pole beyond the integrator: the margin is 90 - atan(fc / fp), 45 degrees where fc = fp
    pole = 1e6
    for target, passes in ((44.8, False), (45.2, True)):
        crossing = pole * math.tan(math.radians(90 - target))
        gain = 2 * math.pi * crossing * math.sqrt(1 + (crossing / pole) ** 2)
        found, margin_deg = servo.margin(FREQUENCY, loop(FREQUENCY, gain, pole=pole))
        assert abs(margin_deg - target) < 0.1
        if passes:
            servo.check_margin(found, margin_deg)
        else:
            with pytest.raises(servo.ServoError, match="phase margin"):
                servo.check_margin(found, margin_deg)


def test_bandwidth_just_past_its_limit_fails():
    servo.check_margin(4.99e6, 60.0)
    with pytest.raises(servo.ServoError, match="bandwidth"):
        servo.check_margin(5.01e6, 60.0)


def test_margin_refuses_positive_feedback_and_garbage():
    with pytest.raises(servo.ServoError, match="negatively"):
        servo.margin(FREQUENCY, -loop(FREQUENCY, 2 * math.pi * 1e6))
    with pytest.raises(servo.ServoError, match="below one"):
        servo.margin(FREQUENCY, loop(FREQUENCY, 1.0))
    with pytest.raises(servo.ServoError, match="stays above one"):
        servo.margin(FREQUENCY, loop(FREQUENCY, 1e12))
    with pytest.raises(servo.ServoError):
        servo.margin(FREQUENCY[::-1], loop(FREQUENCY, 1e6)[::-1])
    with pytest.raises(servo.ServoError):
        servo.margin(FREQUENCY[:10], loop(FREQUENCY, 1e6))
    bad = loop(FREQUENCY, 1e6)
    bad[5] = np.nan
    with pytest.raises(servo.ServoError):
        servo.margin(FREQUENCY, bad)


def test_settle_time_of_an_exponential_against_a_hand_calculation():
    # 1 - exp(-t / tau) reaches 10 % of its end at tau ln 10
    tau = 1e-6
    time = np.linspace(0, 10e-6, 100001)
    found = servo.settle_time(time, 1 - np.exp(-time / tau), 0.1)
    assert abs(found - tau * math.log(10)) < 2e-10
    found = servo.settle_time(time, 1 + np.exp(-time / tau), 0.03)
    assert abs(found - tau * math.log(1 / 0.03)) < 2e-10


def test_settle_time_fails_when_the_end_is_just_outside():
    time = np.linspace(0, 1e-6, 11)
    ratio = np.full(11, 1.0)
    ratio[-1] = 1.101
    with pytest.raises(servo.ServoError, match="outside"):
        servo.settle_time(time, ratio, 0.1)
    ratio[-1] = 1.099
    assert servo.settle_time(time, ratio, 0.1) == 0.0


@pytest.mark.parametrize("time, ratio", [
    ([0, 1, 2], [1, 1]),
    ([0, 1, 1], [1, 1, 1]),
    ([0, 1, 2], [1, np.nan, 1]),
    ([0], [1]),
])
def test_settle_time_refuses_garbage(time, ratio):
    with pytest.raises(servo.ServoError):
        servo.settle_time(time, ratio, 0.1)


def test_drift_over_periods_reads_period_means():
    text = servo.control("int", "servo_ic", 0.5, 0.026, 0.2, 1.0, "v(a)", "v(b)", 8e-9, 10e-9, "tran 10p 10n",
                         period=0.5e-9)
    assert "meas tran servo_begin avg v(int) from=8.000000000e-09 to=8.500000000e-09" in text
    assert "meas tran servo_end avg v(int) from=9.500000000e-09 to=1.000000000e-08" in text
    with pytest.raises(servo.ServoError, match="half the window"):
        servo.control("int", "servo_ic", 0.5, 0.026, 0.2, 1.0, "v(a)", "v(b)", 8e-9, 10e-9, "tran 10p 10n",
                      period=1.01e-9)


def test_retries_are_read_and_accounted():
    log = "\n".join(["doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xq",
                     "tran simulation(s) aborted",
                     "servo search: retry 0 ic 0.54",
                     "servo search: step 0 ic 0.5405 ratio 1.01 drift 0",
                     "servo search: done 1"])
    state = servo.settled(log)
    assert (state["runs"], state["retries"]) == (2, 1)
    # a retry with no abort, and more aborts than runs, fail
    with pytest.raises(servo.ServoError, match="aborted analyses"):
        servo.settled(log.replace("tran simulation(s) aborted\n", ""))
    with pytest.raises(servo.ServoError, match="aborted analyses"):
        servo.settled("tran simulation(s) aborted\n" * 3 + log)
    # a whole run may abort at its last step, once
    late = log + "\ntran simulation(s) aborted"
    assert servo.settled(late)["runs"] == 2
    with pytest.raises(servo.ServoError, match="aborted analyses"):
        servo.settled(late + "\ntran simulation(s) aborted")
    with pytest.raises(servo.ServoError, match="does not parse"):
        servo.settled(log.replace("retry 0 ic 0.54", "retry zero ic 0.54"))
    with pytest.raises(servo.ServoError, match="stopped short"):
        servo.settled("tran simulation(s) aborted\nservo search: retry 0 ic 0.54\nservo search: done 0\n")


def test_preview_sets_the_first_step_and_is_never_accepted(tmp_path):
    # a 4 ns preview of the diode case, scaled by 1.02, takes a Newton step from the guess; the
    # search must still take a full step of its own and settle within 3 % (1k x 3 uA + VT ln 1.03)
    search = servo.control("int", "servo_ic", 0.65, 0.026, 0.2, 1.0, "v(drive) - v(mid)", "v(target)",
                           8e-9, 10e-9, "tran 10p 10n 0 10p", preview=("tran 10p 4n 0 10p", 3e-9, 4e-9, 1.02))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    deck = environment.get_template("servo_diode.sp.j2").render(guess=0.65, target_v=0.1, leak=None, search=search)
    log = run(deck, str(tmp_path), init="set num_threads=1\n")
    found, done = servo.steps(log)
    state = servo.settled(log)
    expected = 0.1 + THERMAL_V * math.log(1e-4 / 1e-14 + 1)
    print(f"first step at {found[0]['ic_v']:.5f} V, settled at {state['ic_v']:.5f} V, hand {expected:.5f} V")
    previewed = [line for line in log.splitlines() if line.startswith("servo search: preview")][0]
    ratio = float(previewed.split()[-1])
    assert state["previews"] == 1 and found
    assert found[0]["ic_v"] == pytest.approx(0.65 - 0.026 * math.log(ratio), abs=1e-6)
    assert abs(state["ratio"] - 1) <= servo.TOLERANCE
    assert abs(state["ic_v"] - expected) < 4e-3
    with pytest.raises(servo.ServoError, match="positive factor"):
        servo.control("int", "servo_ic", 0.65, 0.026, 0.2, 1.0, "v(a)", "v(b)", 8e-9, 10e-9, "tran 10p 10n",
                      preview=("tran 10p 4n", 3e-9, 4e-9, 0.0))


def test_rest_offset_against_a_hand_calculation():
    # a current of 2 uS (offset - 1.3 mV) crosses zero at 1.3 mV, between the points at 1 and 1.5 mV
    offset = np.arange(-0.01, 0.0100001, 5e-4)
    found = servo.rest_offset(offset, 2e-6 * (offset - 1.3e-3))
    print(f"rest at {found * 1e3:.6f} mV, 1.3 mV by hand")
    assert found == pytest.approx(1.3e-3, abs=1e-9)


def test_rest_offset_takes_a_zero_on_the_grid():
    offset = np.array([-1e-3, 0.0, 1e-3])
    assert servo.rest_offset(offset, np.array([-1e-7, 0.0, 2e-7])) == 0.0


def test_rest_offset_reads_a_saturating_current_between_its_neighbours():
    # a tanh that saturates on both sides crosses at -2 mV; linear interpolation over 0.5 mV
    # points around it lands within a microvolt for this slope
    offset = np.arange(-0.06, 0.0600001, 5e-4)
    current = 3e-6 * np.tanh((offset + 2e-3) / 0.01)
    assert servo.rest_offset(offset, current) == pytest.approx(-2e-3, abs=1e-6)


@pytest.mark.parametrize("current, message", [
    (np.array([1e-7, 5e-8, -1e-8, -2e-7]), "feeds back positively"),
    (np.array([-3e-7, -2e-7, -1e-7, -1e-9]), "keeps one sign"),
    (np.array([1e-9, 2e-7, 3e-7, 4e-7]), "keeps one sign"),
    (np.array([-1e-7, 1e-7, -1e-7, 1e-7]), "changes sign 3 times"),
    (np.array([-1e-7, 0.0, 0.0, 1e-7]), "zero at more than one point"),
    (np.array([-1e-7, np.nan, 1e-7, 2e-7]), "not a number"),
    (np.array([-1e-7, 1e-7]), "two or more points of offset and current"),
])
def test_rest_offset_refuses_a_sweep_without_one_rising_crossing(current, message):
    offset = np.linspace(-1e-3, 1e-3, 4)
    with pytest.raises(servo.ServoError, match=message):
        servo.rest_offset(offset, current)


def test_rest_offset_refuses_offsets_that_do_not_rise():
    with pytest.raises(servo.ServoError, match="do not rise"):
        servo.rest_offset(np.array([0.0, 1e-3, 1e-3]), np.array([-1e-7, 1e-7, 2e-7]))
