# Servo start-up and corner-crossing scripts
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import corner_crossing  # noqa: E402
import servo_startup  # noqa: E402

FREQUENCY = servo_startup.FREQUENCY_HZ
RAMP = 1e-6


def record(stop, sense_of_time, target_v=0.02):
    step = 1 / (servo_startup.POINTS * FREQUENCY)
    time_grid = np.arange(round(stop / step)) * step
    # a ripple at the input frequency that the period means must remove
    ripple = 0.005 * np.sin(2 * math.pi * FREQUENCY * time_grid)
    columns = {name: np.zeros_like(time_grid) for name in servo_startup.VECTORS}
    columns["target"] = np.full_like(time_grid, target_v)
    columns["sense"] = sense_of_time(time_grid) * target_v + ripple
    return time_grid, columns


def test_settling_times_against_a_hand_calculation():
    # the sense drop rises as 1 - exp(-(t - ramp) / tau) after the ramp: 10 % at tau ln 10
    tau = 0.4e-6
    time_grid, columns = record(4e-6, lambda t: np.where(t > RAMP, 1 - np.exp(-(t - RAMP) / tau), 0.0))
    result = servo_startup.figures(time_grid, columns, FREQUENCY, RAMP)
    print(result)
    assert result["settle_10pct_us"] == pytest.approx(tau * math.log(10) * 1e6, abs=2e-3)
    assert result["settle_3pct_us"] == pytest.approx(tau * math.log(1 / 0.03) * 1e6, abs=2e-3)
    assert result["ratio_end"] == pytest.approx(1 - math.exp(-3e-6 / tau), abs=1e-4)


def test_a_reference_that_never_starts_fails():
    time_grid, columns = record(2e-6, lambda t: np.zeros_like(t), target_v=0.0)
    with pytest.raises(servo_startup.StartupError, match="has not started"):
        servo_startup.figures(time_grid, columns, FREQUENCY, RAMP)


def test_a_current_that_ends_outside_the_band_fails():
    time_grid, columns = record(2e-6, lambda t: np.where(t > RAMP, 0.85, 0.0))
    with pytest.raises(servo_startup.servo.ServoError, match="outside"):
        servo_startup.figures(time_grid, columns, FREQUENCY, RAMP)


def bias_record(stop, rises):
    """Bias columns that rise as 1 - exp(-(t - ramp) / tau) to their values, one tau each."""
    time_grid, columns = record(stop, lambda t: np.where(t > RAMP, 1.0, 0.0))
    for (_, name), (value, tau) in zip(servo_startup.BIASES, rises):
        columns[name] = np.where(time_grid > RAMP, value * (1 - np.exp(-(time_grid - RAMP) / tau)), 0.0)
    return time_grid, columns


def test_bias_settling_against_a_hand_calculation():
    # 3 % at tau ln(1 / 0.03) after the ramp, less the small shortfall of the final value itself
    rises = [(0.48, 0.2e-6), (0.98, 0.5e-6), (0.18, 0.3e-6), (0.019, 0.1e-6), (0.75, 0.4e-6)]
    time_grid, columns = bias_record(8e-6, rises)
    result = servo_startup.bias_settling(time_grid, columns, FREQUENCY, RAMP)
    print(result)
    for (label, _), (value, tau) in zip(servo_startup.BIASES, rises):
        assert result[f"{label}_settle_us"] == pytest.approx(tau * math.log(1 / 0.03) * 1e6, abs=3e-3)
        assert result[f"{label}_end"] == pytest.approx(value, rel=1e-3)
        assert abs(result[f"{label}_drift_pct"]) < 0.01
    assert result["amp_bias_settle_us"] > result["class_c_bias_settle_us"] > result["pgate_settle_us"]


def test_bias_settling_reports_a_bias_still_drifting():
    # a bias that rises 2 % over the last microsecond settles late and shows its drift
    rises = [(0.48, 0.2e-6), (0.98, 20e-6), (0.18, 0.3e-6), (0.019, 0.1e-6), (0.75, 0.4e-6)]
    time_grid, columns = bias_record(4e-6, rises)
    result = servo_startup.bias_settling(time_grid, columns, FREQUENCY, RAMP)
    assert result["amp_bias_drift_pct"] > 2.0
    assert result["amp_bias_settle_us"] > result["pgate_settle_us"]


def test_bias_settling_fails_on_a_bias_that_stays_at_zero():
    rises = [(0.48, 0.2e-6), (0.98, 0.5e-6), (0.0, 0.3e-6), (0.019, 0.1e-6), (0.75, 0.4e-6)]
    time_grid, columns = bias_record(4e-6, rises)
    with pytest.raises(servo_startup.StartupError, match="amp_drop ends at"):
        servo_startup.bias_settling(time_grid, columns, FREQUENCY, RAMP)


def test_bias_settling_fails_on_a_run_too_short_for_its_drift():
    time_grid, columns = bias_record(1.5e-6, [(0.5, 0.1e-6)] * len(servo_startup.BIASES))
    with pytest.raises(servo_startup.StartupError, match="less than"):
        servo_startup.bias_settling(time_grid, columns, FREQUENCY, RAMP)


def test_bias_settling_fails_on_a_garbled_record():
    time_grid, columns = bias_record(4e-6, [(0.5, 0.1e-6)] * len(servo_startup.BIASES))
    columns["v(xdut.amp_bias)"][-200] = np.nan
    with pytest.raises((servo_startup.StartupError, servo_startup.servo.ServoError)):
        servo_startup.bias_settling(time_grid, columns, FREQUENCY, RAMP)


def test_startup_refuses_a_missing_netlist(tmp_path, capsys):
    assert servo_startup.main(["--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path)]) == 1
    assert "is not there" in capsys.readouterr().err


def test_headers_name_the_crossed_corners(kit):
    text = corner_crossing.header(kit, "fast_wcs", "inductors.spice")
    print(text)
    for line in ("cornerMOSlv.lib mos_ff", "cornerHBT.lib hbt_bcs", "cornerRES.lib res_wcs",
                 "cornerCAP.lib cap_wcs", ".temp -40", ".param vcc=1.65"):
        assert line in text
    text = servo_startup.header(kit, "slow", -40.0, "inductors.spice")
    for line in ("cornerMOSlv.lib mos_ss", "cornerHBT.lib hbt_wcs", "cornerRES.lib res_wcs", ".temp -40",
                 ".param vdd=1.08"):
        assert line in text


def test_crossing_refuses_a_missing_netlist(tmp_path, capsys):
    assert corner_crossing.main(["slow_bcs", "harmonics", "--netlist", str(tmp_path / "missing.spice")]) == 1
    assert "is not there" in capsys.readouterr().err
