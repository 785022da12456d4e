#!/usr/bin/env python3
# Class-C servo start-up from ramped supplies
import argparse
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler import biasmap  # noqa: E402
from ametripler.analysis import servo  # noqa: E402
from ametripler.bench import render  # noqa: E402
from ametripler.kit import Kit, KitError  # noqa: E402
from ametripler.ngspice import SimulationError, run  # noqa: E402
from ametripler.wrdata import BenchError, read_waveforms  # noqa: E402

# slow devices at the cold end, where the reference is hardest to start
CORNERS = {
    "slow": {"mos": "mos_ss", "passive": "wcs", "process": "ss", "vdd": 1.08, "vcc": 1.35},
    "tt": {"mos": "mos_tt", "passive": "typ", "process": "tt", "vdd": 1.2, "vcc": 1.5},
    "fast": {"mos": "mos_ff", "passive": "bcs", "process": "ff", "vdd": 1.32, "vcc": 1.65},
}
FREQUENCY_HZ = 8e9
POWER_DBM = 0.5
PACKAGE_H = 0.5e-9
RAMP_S = 1e-6

# the run is coarse because it spans thousands of input periods
POINTS = 16
BANDS = (0.1, 0.03)

# target drops below this are a reference that has not started
TARGET_FLOOR_V = 1e-3

VECTORS = ["v(vcc)", "v(vdd)", "sense", "target", "v(xdut.x_bias.servo_int)", "v(xdut.class_c_bias)",
           "v(xdut.amp_bias)", "v(xdut.x_bias.pgate)", "amp_drop", "i(vvdd)", "i(vvcc)"]

# bias quantities timed against their own value at the end of the run: the reference's PMOS gate,
# the amplifier's bias and its current (the drop across the output tap's feed), the servo's
# target and the class-C bias
BIASES = [("pgate", "v(xdut.x_bias.pgate)"), ("amp_bias", "v(xdut.amp_bias)"), ("amp_drop", "amp_drop"),
          ("target", "target"), ("class_c_bias", "v(xdut.class_c_bias)")]
BIAS_BAND = 0.03
DRIFT_SPAN_S = 1e-6


class StartupError(RuntimeError):
    pass


def header(kit, corner, temperature, inductors):
    values = CORNERS[corner]
    passive = values["passive"]
    return "\n".join([
        f"* {corner}, {temperature:g} C",
        f".lib {kit.models}/cornerMOSlv.lib {values['mos']}",
        f".lib {kit.models}/cornerRES.lib res_{passive}",
        f".lib {kit.models}/cornerCAP.lib cap_{passive}",
        f".lib {kit.models}/cornerHBT.lib hbt_{passive}",
        f".temp {temperature:g}",
        f".param vdd={values['vdd']:g}",
        f".param vcc={values['vcc']:g}",
        f".include {inductors}",
    ]) + "\n"


def period_means(time_grid, columns, frequency):
    """Each vector averaged over whole input periods of the uniform grid."""
    per_period = round(1 / (frequency * (time_grid[1] - time_grid[0])))
    count = len(time_grid) // per_period
    if count < 2:
        raise StartupError("the run holds fewer than two input periods")
    means = {name: values[:count * per_period].reshape(count, per_period).mean(axis=1)
             for name, values in columns.items()}
    return time_grid[:count * per_period].reshape(count, per_period)[:, -1], means


def figures(time_grid, columns, frequency, ramp):
    """Settling times of the class-C current against its target, counted from the end of the ramp."""
    ends, means = period_means(time_grid, columns, frequency)
    running = ends >= ramp
    if not np.any(running) or not means["target"][-1] > TARGET_FLOOR_V:
        raise StartupError(f"the servo's target drop ends at {means['target'][-1] * 1e3:.3f} mV: the reference "
                           "has not started")

    # a target still near zero has not started, which reads as far outside every band
    ratio = means["sense"][running] / np.maximum(means["target"][running], TARGET_FLOOR_V)
    result = {"ratio_end": float(ratio[-1])}
    for band in BANDS:
        result[f"settle_{round(band * 100)}pct_us"] = (servo.settle_time(ends[running], ratio, band) - ramp) * 1e6
    for name in VECTORS[4:8]:
        result[name] = float(means[name][-1])
    result["idd_ma"] = -float(means["i(vvdd)"][-1]) * 1e3
    result["icc_ma"] = -float(means["i(vvcc)"][-1]) * 1e3
    return result


def bias_settling(time_grid, columns, frequency, ramp, band=BIAS_BAND):
    """Time after the ramp from which each bias quantity stays within BAND of its value at the end
    of the run, with that value and its change over the run's last DRIFT_SPAN_S."""
    ends, means = period_means(time_grid, columns, frequency)
    running = ends >= ramp
    earlier = ends <= ends[-1] - DRIFT_SPAN_S
    if not np.any(running) or not np.any(earlier & running):
        raise StartupError(f"the run ends less than {DRIFT_SPAN_S * 1e6:g} us after the ramp")
    result = {}
    for label, name in BIASES:
        values = means[name][running]
        final = float(values[-1])
        if not math.isfinite(final) or abs(final) < TARGET_FLOOR_V:
            raise StartupError(f"{label} ends at {final:.4g} V, so it has no value to settle to")
        result[f"{label}_end"] = final
        result[f"{label}_settle_us"] = (servo.settle_time(ends[running], values / final, band) - ramp) * 1e6
        result[f"{label}_drift_pct"] = (final / float(means[name][earlier][-1]) - 1) * 100
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="start the tripler from ramped supplies and time its servo")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="slow")
    parser.add_argument("--temperature", type=float, default=-40.0)
    parser.add_argument("--stop", type=float, default=5e-6, help="end of the run in s")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "spice", "tripler.spice"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "startup"))
    options = parser.parse_args(arguments)
    try:
        if not os.path.isfile(options.netlist):
            raise StartupError(f"{options.netlist} is not there; run make blocks first")
        kit = Kit()
        os.makedirs(options.folder, exist_ok=True)
        header_path = os.path.join(options.folder, "header.spice")
        with open(header_path, "w") as handle:
            handle.write(header(kit, options.corner, options.temperature,
                                os.path.join(ROOT, "models", "inductors.spice")))
        values = CORNERS[options.corner]
        code = biasmap.corner_code(options.temperature, values["process"])
        step = 1 / (POINTS * FREQUENCY_HZ)
        deck = render("tripler_startup", header=header_path, netlist=os.path.abspath(options.netlist),
                      frequency=FREQUENCY_HZ, power_dbm=POWER_DBM, package_h=PACKAGE_H, vcc=values["vcc"],
                      vdd=values["vdd"], ramp=f"{RAMP_S:.6e}", code=code, bits=biasmap.bits(code),
                      amplitude=f"{2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (POWER_DBM / 10)):.9g}",
                      omega=f"{2 * math.pi * FREQUENCY_HZ:.12g}", step=f"{step:.9e}",
                      stop=f"{options.stop:.9e}", output="startup.dat")
        print(f"startup: {options.corner} at {options.temperature:g} C, code {code}, supplies ramped in "
              f"{RAMP_S * 1e6:g} us, {options.stop * 1e6:g} us at {POINTS} points an input period", flush=True)
        started = time.monotonic()
        run(deck, options.folder, outputs=["startup.dat"])
        print(f"startup: ran in {time.monotonic() - started:.0f} s", flush=True)
        time_grid, columns = read_waveforms(os.path.join(options.folder, "startup.dat"), VECTORS)
        result = figures(time_grid, columns, FREQUENCY_HZ, RAMP_S)
        result.update(bias_settling(time_grid, columns, FREQUENCY_HZ, RAMP_S))
    except (StartupError, SimulationError, BenchError, servo.ServoError, KitError, biasmap.BiasMapError) as error:
        print(f"startup: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
