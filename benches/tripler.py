#!/usr/bin/env python3
# Tripler benches
import argparse
import functools
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ametripler import biasmap  # noqa: E402
from ametripler.analysis import servo, spectrum  # noqa: E402
from ametripler.bench import render  # noqa: E402
from ametripler.blocks import tripler  # noqa: E402
from ametripler.blocks.hierarchy import HierarchyError  # noqa: E402
from ametripler.ngspice import SimulationError, run  # noqa: E402
from ametripler.wrdata import BenchError, read_waveforms  # noqa: E402

# time grid: 128 points an input period, 8 periods analysed after the settle time
# The devices heat and the bias loops move for tens of ns after the drive starts, most at the
# fast corner. A run that has not settled after the first settle time runs once more with the
# longer one before it fails. The supply runs start under load and take the longer one.
POINTS = 128
PERIODS = 8
SETTLE_S = (10e-9, 16e-9)
SUPPLY_SETTLE_S = 16e-9

# drive and supplies
POWER_DBM = 0.5
OVERDRIVE_DBM = 3.5
PACKAGE_H = 0.5e-9
BAND_HZ = (7.5e9, 8e9, 8.5e9, 9e9)
OVERDRIVE_HZ = (8e9, 9e9)
EDGE_HZ = 9e9

# supply tone: the window holds one tone period and whole input periods
TONE_V = 0.01
TONE_HZ = 50e6
TONE_WINDOW_S = 20e-9
FLOOR_LIMIT_DBC = -60.0

# supply start: a short run holds the slow bias nodes and reads the rise of their loads under drive,
# and the supply runs start with those loads drawn from them, each released over its build-up time
# The holds are 10 nF, which move a node by microvolts in the run. With 1 uF on the cascode base,
# all 21 starts at tt stopped in their first time steps once the output tap had its feed resistor.
START_NODES = ("xdut.amp_bias", "xdut.cascode_base")
START_SETTLE_S = 3e-9
START_WINDOW_S = 2e-9
START_HOLD_F = 10e-9
START_LOAD_LIMIT_A = 1e-3
TAP_RELEASE_S = 0.375e-9
LOAD_RELEASE_S = 1e-9

# class-C servo: its integrator node, the range of the settled-state search, its first guess from
# schematic runs (at 8 GHz and 0.5 dBm, with its change over temperature, input power and
# frequency) and its volts a neper of class-C current at 300 K. A poor guess costs runs, never
# accuracy.
INTEGRATOR = "xdut.x_bias.servo_int"
SEARCH_RANGE_V = (0.2, 1.0)
SEARCH_GUESS_V = 0.540
SEARCH_GUESS_V_PER_K = -0.256e-3
SEARCH_GUESS_V_PER_DB = -0.052
SEARCH_GUESS_V_AT_HZ = {7.5e9: 0.006, 8e9: 0.0, 8.5e9: 0.001, 9e9: 0.013}
SEARCH_SLOPE_V = 0.085

# the servo's pre-amplifier outputs start together at their balanced level below vcc
PRE_DROP_V = 0.26

# A mismatch sample's search first runs 2 ns of settle, whose class-C current read 2 to 7 % below
# the full run's at tt, slow and fast (the devices still heating), and scales it by 1.04.
PREVIEW_SETTLE_S = 2e-9
PREVIEW_FACTOR = 1.04


# servo loop: the step between the two transients, and the AC sweep of the rest of the loop
LOOP_STEP_V = 2e-3
LOOP_HZ = (1e3, 1e9)
LOOP_POINTS = 20

# the servo's rest: how far the sense node's offset from the target is swept each way, and the step
REST_REACH_V = 0.06
REST_STEP_V = 5e-4

# A rest sweep that fails runs again with the next options. KLU and a gmin of 0.1 nS let the
# sweeps of two fast samples pass that failed with the defaults; that gmin alone moved the rest of
# three runs by under 1 uV. The third set is a last try.
REST_OPTIONS = ("", "klu gmin=1e-10", "gmin=1e-9")

# The reference's gate ran 0.55 V below vdd at tt and 0.51 V at fast in operating points of the
# schematic, and a node set there starts it. With the reference off the target's drop read
# 0.64 mV, where the smallest target drop, at code 0 at slow, is about 34 mV.
PGATE_DROP_V = 0.52
REST_DROP_MIN_V = 5e-3

# The rest bench's bound runs put the class-C current this far from its target on either side:
# the bar of the configuration's servo rows, which every sample's rest must meet.
REST_BOUND_PCT = 10.0
# Their searches stop within 1 % of the scale that puts them just past the bar. At fast, a run
# 10 % low still moved 0.016 dB a block after 16 ns, so they may take a third, longer settle.
BOUND_TOLERANCE = 0.01
BOUND_SETTLE_S = SETTLE_S + (24e-9,)
BOUND_KEYS = ("class_c_ma", "target_ma", "servo_error_pct", "conv_gain_db", "hrr1_dbc", "hrr2_dbc", "hrr4_dbc",
              "pdc_mw", "vce_max_v")

# output match
MATCH_HZ = (22.5e9, 27e9)
MATCH_POINTS = 46

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_PROCESS",
               "SIGNOFF_VDD", "SIGNOFF_VCC")


class Failure(RuntimeError):
    pass


INERT = re.compile(r"^\s*x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\b", re.IGNORECASE)


KICK = re.compile(r"^(\s*xmstart_kick\s+\S+\s+)(\S+)(\s)", re.IGNORECASE)


def without_inert(text, kick=False):
    """The netlist without the devices that carry no current once the block runs, and their count.

    These are the npn13G2 devices whose four terminals share one net (the pairs' dummies), which
    add no capacitance between nets either, and the reference's start-up kick, whose gate sits at
    the saturated sense transistor's 10 mV once the reference runs. Under the kit's mismatch model
    both sent some transient operating points to NaN or to no convergence. The dummies are left
    out. The kick stays as an instance with its gate on vss, because the kit draws each
    instance's mismatch in netlist order, so that a copy that keeps the kick working (KICK true,
    for operating points without initial conditions) draws the same mismatch for every device.
    """
    kept, changed = [], 0
    for line in text.splitlines(keepends=True):
        match = INERT.match(line)
        if match and len(set(match.groups())) == 1:
            changed += 1
            continue
        if not kick and KICK.match(line):
            line = KICK.sub(r"\1vss\3", line, count=1)
            changed += 1
        kept.append(line)
    return "".join(kept), changed


def without_self_heating(text):
    """The netlist with every npn13G2's self-heating switched off.

    The rest's operating points failed under self-heating for some mismatch samples at fast, as
    its temperature went to NaN. The servo's amplifiers carry a few uA, so their own heating moves
    their offsets by far less than the sweep's resolution. The instances and their order stay, so
    each keeps its mismatch draw.
    """
    lines = []
    for line in text.splitlines(keepends=True):
        if INERT.match(line):
            body = line.rstrip("\r\n")
            line = body + " selft=0" + line[len(body):]
        lines.append(line)
    return "".join(lines)


class Corner:
    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ENVIRONMENT if not environment.get(name)]
        if missing:
            raise Failure(f"the bench needs {', '.join(missing)} from signoff")
        self.folder = environment["SIGNOFF_DIR"]
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.process = environment["SIGNOFF_PROCESS"]
        self.seed = environment.get("SIGNOFF_SEED", "")
        try:
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vcc = float(environment["SIGNOFF_VCC"])
        except ValueError as error:
            raise Failure(f"a corner value is not a number: {error}") from error
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise Failure(f"{path} is not there")
        self.code = biasmap.corner_code(self.temperature, self.process)
        self.guess = SEARCH_GUESS_V + SEARCH_GUESS_V_PER_K * (self.temperature - 27.0)
        self.resting = None
        with open(self.netlist) as handle:
            text = handle.read()
        try:
            self.hbt = tripler.hbt_devices(text, nets={port: port for port in tripler.PORTS})
        except (HierarchyError, tripler.TriplerError) as error:
            raise Failure(f"{self.netlist}: {error}") from error

        # simulate a copy without the inert devices; the loop's AC run keeps them, because its
        # operating point has no initial conditions and needs the start-up kick
        self.full_netlist = self.netlist
        simulated, self.inert = without_inert(text)
        if self.inert:
            os.makedirs(self.folder, exist_ok=True)
            self.netlist = os.path.join(self.folder, "simulated.spice")
            with open(self.netlist, "w") as handle:
                handle.write(simulated)

        # The rest's operating points have no initial conditions, so they keep the kick working;
        # they run the same instances, and so the same mismatch draws, without self-heating.
        os.makedirs(self.folder, exist_ok=True)
        self.rest_netlist = os.path.join(self.folder, "rest.spice")
        with open(self.rest_netlist, "w") as handle:
            handle.write(without_self_heating(without_inert(text, kick=True)[0]))

    def rest(self):
        """The servo's own rest at this corner and sample, found once for the bench's runs."""
        if self.resting is None:
            self.resting = rest_state(self)
        return self.resting

    def first_guess(self, frequency, power_dbm, scale=None):
        """The integrator's first guess, moved by the class-C current's scale against its target."""
        scale = rest_scale(self.rest()) if scale is None else scale
        return (self.guess + SEARCH_GUESS_V_AT_HZ.get(frequency, 0.0) + SEARCH_GUESS_V_PER_DB * (power_dbm - POWER_DBM)
                + self.slope() * math.log(scale))

    def slope(self):
        return SEARCH_SLOPE_V * (self.temperature + 273.15) / 300.15


def probe(net):
    return f"v({net})"


def search_target(corner, scale=None):
    """The drop that the search holds the sense drop to: the target's less the rest's offset, so
    that the class-C current sits where the servo itself rests, or SCALE times the target's."""
    if scale is None:
        return f"v(vcc) - v(xdut.servo_target) - {corner.rest()['offset_v']:.9g}"
    return f"{scale:.9g} * (v(vcc) - v(xdut.servo_target))"


def rest_scale(state):
    """The class-C current at the servo's rest over its target."""
    scale = 1 - state["offset_v"] / state["drop_v"]
    if not scale > 0:
        raise Failure(f"the servo rests with the sense node {state['offset_v'] * 1e3:.4g} mV above the target, "
                      f"more than the target's drop of {state['drop_v'] * 1e3:.4g} mV, so with no class-C current")
    return scale


def search(corner, step, stop, window, guess, period, fixed=False, scale=None, tolerance=servo.TOLERANCE):
    """Nutmeg search for the class-C servo's settled state over the analysed window.

    A fixed run takes the guess as it is, one run whatever it reads. The window ends a quarter
    step before the run, so that rounding never puts its end past the last time point.
    """
    end = stop - step / 4
    limits = {"tolerance": 0.5, "max_steps": 1} if fixed else {"tolerance": tolerance}

    # a mismatch sample's guess is least sure, so a short run refines it first
    if corner.seed and not fixed:
        preview_stop = round((PREVIEW_SETTLE_S + window) / step) * step
        limits["preview"] = (f"tran {step:.9e} {preview_stop:.9e} 0 {step:.9e}", preview_stop - step / 4 - window,
                             preview_stop - step / 4, PREVIEW_FACTOR)
    return servo.control(INTEGRATOR, "servo_ic", guess, corner.slope(),
                         *SEARCH_RANGE_V, "v(vcc) - v(xdut.generator_tap)", search_target(corner, scale),
                         end - window, end, f"tran {step:.9e} {stop:.9e} 0 {step:.9e}",
                         period=period, companions=[("servo_base_ic", None, 0.0),
                                                    ("servo_pre_ic", corner.vcc - PRE_DROP_V, 0.5)], **limits)


def deck(corner, frequency, power_dbm, code, tone, step, stop, window, vectors, guess=None, fixed=False,
         start=None, scale=None, tolerance=servo.TOLERANCE):
    parameters = tripler.load()["generator"]
    return render("tripler", header=corner.header, netlist=corner.netlist, frequency=frequency,
                  power_dbm=power_dbm, package_h=PACKAGE_H, vcc=corner.vcc, vdd=corner.vdd,
                  tone=tone, tone_v=TONE_V, tone_hz=TONE_HZ, code=code, bits=biasmap.bits(code),
                  amplitude=f"{2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10)):.9g}",
                  omega=f"{2 * math.pi * frequency:.12g}", sense=parameters["sense_unit"],
                  sense_units=parameters["sense_units"], guess=f"{guess:.9g}",
                  pre=f"{corner.vcc - PRE_DROP_V:.6g}", pgate=f"{corner.vdd - PGATE_DROP_V:.6g}",
                  search=search(corner, step, stop, window, guess, 1 / frequency, fixed, scale, tolerance),
                  vectors=vectors,
                  start=start, output="out.dat")


def transient(corner, tag, frequency, power_dbm=POWER_DBM, code=None, tone=None, window_s=None, full=True,
              settle_s=SETTLE_S[0], guess=None, fixed=False, start=None, drift_limit=servo.DRIFT_LIMIT_V,
              scale=None, tolerance=servo.TOLERANCE):
    """Run one coherent transient and return its time grid, columns and analysis window.

    The servo rests where its own loop does, or, with SCALE, at that many times its target; the
    search stops within TOLERANCE of it.
    """
    code = corner.code if code is None else code
    guess = corner.first_guess(frequency, power_dbm, scale) if guess is None else guess
    start = tap_start() if start is None else start
    step = 1.0 / (POINTS * frequency)
    window = PERIODS / frequency if window_s is None else window_s
    settle = math.ceil(settle_s * frequency) / frequency
    samples = round((settle + window) / step)
    vectors = ["v(rf_out)", "i(vvcc)", "i(vvdd)", "v(vcc_pad)", "v(vdd_pad)", f"v({INTEGRATOR})"]
    if full:
        nets = sorted({entry[key] for entry in corner.hbt for key in ("collector", "emitter")})
        vectors += ["v(rf_in)", "v(source)", "v(xdut.base_a)", "v(xdut.base_b)", "v(vcc)",
                    "v(xdut.generator_tap)", "v(xdut.servo_target)", "v(xdut.class_c_bias)", "v(sense_copy)",
                    "v(xdut.amp_base_a)", "v(xdut.amp_base_b)"]
        vectors += [probe(net) for net in nets if probe(net) not in vectors]
    vectors += [hold_probe(index) for index in range(len(start["holds"]))]
    folder = os.path.join(corner.folder, tag)
    print(f"tripler: {tag}, {frequency / 1e9:g} GHz, {power_dbm:g} dBm, code {code}, "
          f"tone {tone or 'off'}, settle {settle * 1e9:.1f} ns", flush=True)
    log = run(deck(corner, frequency, power_dbm, code, tone, step, samples * step, window, vectors, guess, fixed,
                   start, scale, tolerance), folder, outputs=["out.dat"], tolerated=servo.RECOVERED)
    try:
        state = servo.settled(log, drift_limit)
    except servo.ServoError as error:
        raise Failure(f"{tag}: {error}") from error
    print(f"tripler: {tag} servo settled at {state['ic_v']:.4f} V after {state['runs']} runs "
          f"({state['retries']} retried), "
          f"{state['ratio']:.4f} of target, integrator drift {state['drift_v'] * 1e3:.4f} mV", flush=True)
    time, columns = read_waveforms(os.path.join(folder, "out.dat"), vectors)
    return time, columns, window, state


def harmonic_run(corner, tag, frequency, power_dbm=POWER_DBM, code=None, retry=True, scale=None,
                 tolerance=servo.TOLERANCE, settles=SETTLE_S):
    """Figures of one run, run again with each longer settle time while it still moves."""
    guess = None
    for attempt, settle in enumerate(settles if retry else settles[:1]):
        name = tag if attempt == 0 else f"{tag}_long" if attempt == 1 else f"{tag}_long{attempt}"
        time, columns, _, state = transient(corner, name, frequency, power_dbm, code, settle_s=settle, guess=guess,
                                            scale=scale, tolerance=tolerance)
        result = analyse(corner, time, columns, frequency, power_dbm, state)
        guess = state["ic_v"]
        if abs(result["settle_db"]) <= spectrum.SETTLE_LIMIT_DB:
            break
        print(f"tripler: {tag} still moves {result['settle_db']:+.4f} dB between blocks after "
              f"{settle * 1e9:g} ns", flush=True)
    return result


def analyse(corner, time, columns, frequency, power_dbm, state):
    def last(name):
        return spectrum.window(time, columns[name], frequency, PERIODS)

    output = last("v(rf_out)")
    figures = spectrum.harmonic_figures(output, PERIODS, power_dbm)
    count = len(output)
    start = time[-count]
    settle = spectrum.settle_db(time, columns["v(rf_out)"], frequency, PERIODS, start)
    balance_db, balance_deg = spectrum.balance(last("v(xdut.base_a)"), last("v(xdut.base_b)"), PERIODS)
    current_in = (last("v(source)") - last("v(rf_in)")) / 50.0
    return_loss = spectrum.return_loss_db(last("v(rf_in)"), current_in, PERIODS)
    power = -np.mean(last("v(vcc_pad)") * last("i(vvcc)") + last("v(vdd_pad)") * last("i(vvdd)"))
    sense_ohm = np.mean(columns["v(sense_copy)"][-count:]) / 1e-3
    class_c = np.mean(last("v(vcc)") - last("v(xdut.generator_tap)")) / sense_ohm
    target = np.mean(last("v(vcc)") - last("v(xdut.servo_target)")) / sense_ohm
    vce = {}
    for entry in corner.hbt:
        difference = last(probe(entry["collector"])) - last(probe(entry["emitter"]))
        vce[(entry["collector"], entry["emitter"])] = (float(np.max(difference)), float(np.min(difference)),
                                                        entry["common_emitter"])
    highest = max(vce, key=lambda key: vce[key][0])
    common_emitter = [key for key in vce if vce[key][2]]
    if not common_emitter:
        raise Failure("no common-emitter npn13G2 was found in the netlist")
    lowest = min(common_emitter, key=lambda key: vce[key][1])
    result = {
        "conv_gain_db": figures["conv_gain_db"],
        "hrr1_dbc": figures["hrr1_dbc"],
        "hrr2_dbc": figures["hrr2_dbc"],
        "hrr4_dbc": figures["hrr4_dbc"],
        "output_dbm": figures["output_dbm"],
        "goertzel_diff_db": figures["goertzel_diff_db"],
        "pdc_mw": power * 1e3,
        "vce_max_v": vce[highest][0],
        "vce_min_ce_v": vce[lowest][1],
        "settle_db": settle,
        "balance_db": balance_db,
        "balance_deg": balance_deg,
        "rl_in_db": return_loss,
        "class_c_ma": class_c * 1e3,
        "target_ma": target * 1e3,
        "servo_error_pct": (class_c / target - 1) * 100,
        "class_c_bias_v": float(np.mean(last("v(xdut.class_c_bias)"))),
        "sense_v": class_c * sense_ohm,
        "servo_ic_v": state["ic_v"],
        "servo_drift_mv": state["drift_v"] * 1e3,
        "servo_runs": state["runs"],
    }
    result["vce_max_at"] = f"{highest[0]} to {highest[1]}"
    result["vce_min_ce_at"] = f"{lowest[0]} to {lowest[1]}"
    return result


def checked(result, tag):
    try:
        spectrum.check_settled(result["settle_db"])
    except spectrum.SpectrumError as error:
        raise Failure(f"{tag}: {error}") from error
    return result


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def show_run(prefix, result):
    for key in ("conv_gain_db", "hrr1_dbc", "hrr2_dbc", "hrr4_dbc", "pdc_mw", "vce_max_v", "vce_min_ce_v",
                "goertzel_diff_db", "settle_db", "balance_db", "balance_deg", "class_c_ma", "target_ma",
                "servo_error_pct", "class_c_bias_v", "servo_ic_v", "servo_drift_mv"):
        show(f"{prefix}{key}", result[key], 6 if key in ("goertzel_diff_db", "settle_db", "servo_drift_mv") else 4)
    show(f"{prefix}rl_in_db", min(result["rl_in_db"], 99.0))
    print(f"tripler: largest vce {result['vce_max_v']:.3f} V from {result['vce_max_at']}, "
          f"smallest common-emitter vce {result['vce_min_ce_v']:.3f} V from {result['vce_min_ce_at']}",
          flush=True)


# benches
def bench_harmonics(corner, frequency=8e9, power_dbm=POWER_DBM):
    result = checked(harmonic_run(corner, "harmonics", frequency, power_dbm), "harmonics")
    print(f"bias_code = {corner.code}")
    show_run("", result)
    show("rest_error_pct", (rest_scale(corner.rest()) - 1) * 100)

    # the nominal code's figures, for information only, so an unsettled run is printed, not failed
    nominal = biasmap.nominal_code()
    if corner.code != nominal and not corner.seed:
        other = harmonic_run(corner, "harmonics_nominal", frequency, power_dbm, nominal, retry=False)
        print(f"nominal_code = {nominal}")
        for key in ("conv_gain_db", "hrr2_dbc", "pdc_mw", "vce_max_v", "class_c_ma", "settle_db"):
            show(f"nominal_{key}", other[key])


def bench_rest(corner, frequency=8e9):
    """The servo's own rest with no drive, and at the nominal corner the figures of runs with the
    class-C current at either bound that the configuration's servo rows admit."""
    state = corner.rest()
    print(f"bias_code = {corner.code}")
    show("rest_offset_mv", state["offset_v"] * 1e3)
    show("target_drop_mv", state["drop_v"] * 1e3)
    show("rest_error_pct", (rest_scale(state) - 1) * 100)
    if corner.seed:
        return
    results = {}
    for label, scale in bound_scales().items():
        tag = f"rest_{label}"
        results[label] = checked(harmonic_run(corner, tag, frequency, scale=scale, tolerance=BOUND_TOLERANCE,
                                              settles=BOUND_SETTLE_S), tag)
        for key in BOUND_KEYS:
            show(f"{label}_{key}", results[label][key])
    for key, value in bound_figures(results).items():
        show(key, value)


def bound_scales(bar_pct=None, tolerance=None):
    """The search's class-C current over its target for each bound run, so that a run stopping
    anywhere within its tolerance lies at or past the bar."""
    bar = (REST_BOUND_PCT if bar_pct is None else bar_pct) / 100
    tolerance = BOUND_TOLERANCE if tolerance is None else tolerance
    return {"low": (1 - bar) / (1 + tolerance), "high": (1 + bar) / (1 - tolerance)}


def bound_figures(results):
    """The worst of the runs at the class-C current's bounds (a dict of bound name to run figures)."""
    if len(results) < 2:
        raise Failure("the bound figures need the runs at both bounds")
    runs = list(results.values())
    return {
        "bound_conv_gain_db": min(run["conv_gain_db"] for run in runs),
        "bound_hrr1_dbc": min(run["hrr1_dbc"] for run in runs),
        "bound_hrr2_dbc": min(run["hrr2_dbc"] for run in runs),
        "bound_hrr4_dbc": min(run["hrr4_dbc"] for run in runs),
        "bound_pdc_mw": max(run["pdc_mw"] for run in runs),
        "bound_vce_max_v": max(run["vce_max_v"] for run in runs),
    }


def bench_edge(corner):
    result = checked(harmonic_run(corner, "edge", EDGE_HZ), "edge")
    print(f"bias_code = {corner.code}")
    show_run("", result)


def band_figures(results):
    """Band figures from the runs at each input frequency (a dict of frequency to run figures)."""
    if len(results) < 2:
        raise Failure("a band needs runs at two frequencies or more")
    powers = [result["output_dbm"] for result in results.values()]
    return {
        "ripple_db": (max(powers) - min(powers)) / 2,
        "gain_min_db": min(result["conv_gain_db"] for result in results.values()),
        "hrr1_min_dbc": min(result["hrr1_dbc"] for result in results.values()),
        "hrr2_min_dbc": min(result["hrr2_dbc"] for result in results.values()),
        "hrr4_min_dbc": min(result["hrr4_dbc"] for result in results.values()),
        "balance_max_db": max(abs(result["balance_db"]) for result in results.values()),
        "balance_max_deg": max(abs(result["balance_deg"]) for result in results.values()),
        "rl_in_min_db": min(min(result["rl_in_db"], 99.0) for result in results.values()),
        "pdc_max_mw": max(result["pdc_mw"] for result in results.values()),
        "vce_max_v": max(result["vce_max_v"] for result in results.values()),
        "servo_error_max_pct": max(abs(result["servo_error_pct"]) for result in results.values()),
        "class_c_min_ma": min(result["class_c_ma"] for result in results.values()),
        "class_c_max_ma": max(result["class_c_ma"] for result in results.values()),
    }


def bench_band(corner):
    results = {}
    for frequency in BAND_HZ:
        tag = f"band_{frequency / 1e9:g}ghz"
        results[frequency] = checked(harmonic_run(corner, tag, frequency), tag)
        for key in ("conv_gain_db", "hrr1_dbc", "hrr2_dbc", "hrr4_dbc", "balance_db", "balance_deg",
                    "rl_in_db", "class_c_ma", "target_ma", "pdc_mw", "vce_max_v"):
            show(f"{key}_{frequency / 1e8:.0f}", min(results[frequency][key], 99.0))
    print(f"bias_code = {corner.code}")
    for key, value in band_figures(results).items():
        show(key, value)


def bench_overdrive(corner):
    results = {}
    for frequency in OVERDRIVE_HZ:
        tag = f"overdrive_{frequency / 1e9:g}ghz"
        results[frequency] = checked(harmonic_run(corner, tag, frequency, OVERDRIVE_DBM), tag)
        for key in ("vce_max_v", "pdc_mw", "class_c_ma", "target_ma", "conv_gain_db", "balance_db", "balance_deg"):
            show(f"{key}_{frequency / 1e8:.0f}", results[frequency][key])
        print(f"tripler: largest vce {results[frequency]['vce_max_v']:.3f} V from {results[frequency]['vce_max_at']}",
              flush=True)
    print(f"bias_code = {corner.code}")
    show("vce_max_v", max(result["vce_max_v"] for result in results.values()))
    show("pdc_mw", max(result["pdc_mw"] for result in results.values()))
    show("class_c_ma", max(result["class_c_ma"] for result in results.values()))
    show("servo_error_max_pct", max(abs(result["servo_error_pct"]) for result in results.values()))
    show("balance_max_db", max(abs(result["balance_db"]) for result in results.values()))
    show("balance_max_deg", max(abs(result["balance_deg"]) for result in results.values()))


def sideband_bins(frequency):
    """Bins of the third harmonic and of the tone offset in the tone window."""
    return spectrum.bins(3 * frequency, TONE_WINDOW_S), spectrum.bins(TONE_HZ, TONE_WINDOW_S)


def spur_figures(on, off, frequency):
    """Worst supply spur and tone-off floor at the third harmonic plus or minus the tone."""
    return spectrum.sidebands(on, off, *sideband_bins(frequency))


def hold_probe(index):
    return f"i(vstart_hold{index})"


def named_nets(text, cell=tripler.NAME, instance="xdut"):
    """Every word after the name on the element lines of one subcircuit, as a bench probes its nets."""
    found, inside = set(), False
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0].isalpha():
            found.update(f"{instance}.{word}" for word in words[1:] if "=" not in word)
    return found


def start_loads(time, columns, frequency, window, nodes=START_NODES):
    """Mean current that each held node gave its loads over the window, in amperes.

    At the operating point the hold capacitors carry nothing, so this is the rise under drive.
    """
    loads = []
    for index, node in enumerate(nodes):
        if hold_probe(index) not in columns:
            raise Failure(f"the start run wrote no {hold_probe(index)} for {node}")
        held = spectrum.window(time, columns[hold_probe(index)], frequency, spectrum.bins(frequency, window))
        load = -float(np.mean(held))
        if not abs(load) <= START_LOAD_LIMIT_A:
            raise Failure(f"{node} gave {load * 1e6:.4g} uA more under drive, beyond "
                          f"{START_LOAD_LIMIT_A * 1e6:g} uA for a bias node")
        loads.append((node, load))
    return loads


def tap_start():
    """The start of every transient: a source draws the servo target's current from the generator
    tap and hands it over to the class-C stage, with no bias node held or loaded."""
    return {"tap_release": f"{TAP_RELEASE_S:.6g}", "release": f"{LOAD_RELEASE_S:.6g}", "hold_f": f"{START_HOLD_F:g}",
            "holds": (), "loads": []}


def supply_start(corner, frequency):
    """Start of the supply runs, with the loads of the slow bias nodes under drive."""
    with open(corner.netlist) as handle:
        nets = named_nets(handle.read())
    missing = [node for node in START_NODES if node not in nets]
    if missing:
        raise Failure(f"the netlist has no {', '.join(missing)} for the supply runs to start under load")
    start = dict(tap_start(), holds=START_NODES)

    # Let the integrator drift, because the supply runs search their own servo state.
    time, columns, window, _ = transient(corner, "supply_start", frequency, window_s=START_WINDOW_S, full=False,
                                         settle_s=START_SETTLE_S, start=start, drift_limit=math.inf)
    loads = start_loads(time, columns, frequency, window)
    print("tripler: supply_start loads " + ", ".join(f"{node} {load * 1e6:.4f} uA" for node, load in loads),
          flush=True)
    return dict(start, holds=(), loads=loads)


def bench_supply(corner, frequency=8e9):
    def record(tone, settle, settled=None):
        tag = f"supply_{tone or 'off'}"
        time, columns, window, state = transient(
            corner, tag, frequency, tone=tone, window_s=TONE_WINDOW_S, full=False, settle_s=settle,
            guess=settled and settled["ic_v"], start=start)
        return spectrum.window(time, columns["v(rf_out)"], frequency, spectrum.bins(frequency, window)), state

    # Run tone-off first, because every tone-on run shares its time grid, start and servo state.
    # With 16 ns of settle the tone-off floor at tt read -75 dBc, where 10 ns left -67 dBc.
    start = supply_start(corner, frequency)
    settle = SUPPLY_SETTLE_S
    off, state = record(None, settle)
    floor = spectrum.floor(off, *sideband_bins(frequency))
    show("floor_dbc", floor)
    if floor > FLOOR_LIMIT_DBC:
        raise Failure(f"the tone-off sidebands read {floor:.1f} dBc, above {FLOOR_LIMIT_DBC:g} dBc: "
                      "the run has not settled")
    spurs = {}
    for tone in ("vcc", "vdd"):
        spurs[tone], _ = spur_figures(record(tone, settle, state)[0], off, frequency)
        show(f"spur_{tone}_dbc", spurs[tone])
    print(f"bias_code = {corner.code}")
    show("spur_dbc", max(spurs.values()))


def bench_match(corner):
    start, stop = MATCH_HZ
    deck = render("tripler_match", header=corner.header, netlist=corner.netlist, package_h=PACKAGE_H,
                  vcc=corner.vcc, vdd=corner.vdd, code=corner.code, bits=biasmap.bits(corner.code),
                  pgate=f"{corner.vdd - PGATE_DROP_V:.6g}", points=MATCH_POINTS, start=f"{start:.6e}",
                  stop=f"{stop:.6e}", output="match.dat")
    folder = os.path.join(corner.folder, "match")
    print(f"tripler: match, {start / 1e9:g} to {stop / 1e9:g} GHz, code {corner.code}", flush=True)
    run(deck, folder, outputs=["match.dat"])
    frequency, columns = read_waveforms(os.path.join(folder, "match.dat"), ["real(s_1_1)", "imag(s_1_1)"],
                                        scale="frequency")
    reflection = np.abs(columns["real(s_1_1)"] + 1j * columns["imag(s_1_1)"])
    if len(frequency) != MATCH_POINTS:
        raise Failure(f"the match run gave {len(frequency)} points, expected {MATCH_POINTS}")
    if np.any(reflection <= 0):
        raise Failure("the match run gave a reflection of zero, which no drawn port reaches")
    print(f"bias_code = {corner.code}")
    show("rl_out_min_db", float(np.min(-20 * np.log10(reflection))))


def rest_sweep(deck, folder):
    """Run a rest deck with each set of options in turn until one runs through, and return its
    log and folder.

    DECK renders the deck for the extra options. Each attempt runs in its own folder, and each
    that stops short is printed.
    """
    for attempt, options in enumerate(REST_OPTIONS):
        where = folder if attempt == 0 else f"{folder}_{attempt}"
        try:
            return run(deck(options=options and f" {options}"), where, outputs=["rest.dat"]), where
        except SimulationError:
            if attempt == len(REST_OPTIONS) - 1:
                raise
            print(f"tripler: the rest sweep {os.path.basename(where)} stopped short; running it again with "
                  f".options {REST_OPTIONS[attempt + 1]}", flush=True)


def rest_state(corner):
    """The servo's own rest with no drive: the sense node's offset from the target, in volts.

    The loop is opened at the sense node and the integrator held at the corner's first guess, so
    the class-C stage cannot pull the operating point; the offset at which the integrator takes
    no current is where the closed loop settles, with every amplifier's offset in it. One sweep
    raises the sense node from the target's voltage and one lowers it.
    """
    points = round(REST_REACH_V / REST_STEP_V) + 1
    sweeps = {}
    for direction in ("above", "below"):
        deck = functools.partial(
            render, "tripler_rest", header=corner.header, netlist=corner.rest_netlist, package_h=PACKAGE_H,
            vcc=corner.vcc, vdd=corner.vdd, code=corner.code, bits=biasmap.bits(corner.code),
            hold=f"{corner.guess:.9g}", pre=f"{corner.vcc - PRE_DROP_V:.6g}", pgate=f"{corner.vdd - PGATE_DROP_V:.6g}",
            direction=direction, reach=f"{REST_REACH_V:g}", step=f"{REST_STEP_V:g}", output="rest.dat")
        folder = os.path.join(corner.folder, f"rest_{direction}")
        print(f"tripler: rest, no drive, integrator held at {corner.guess:.4f} V, sense node swept {direction} "
              "the target", flush=True)
        _, folder = rest_sweep(deck, folder)
        sweep, columns = read_waveforms(os.path.join(folder, "rest.dat"), ["current", "drop"], scale="v-sweep")
        if len(sweep) != points:
            raise Failure(f"rest: the sweep {direction} the target gave {len(sweep)} points, expected {points}")
        sweeps[direction] = (sweep, columns)

    # one sweep of rising offset: the one below reversed, then the one above past its start
    below, above = sweeps["below"], sweeps["above"]
    offset = np.concatenate([-below[0][::-1], above[0][1:]])
    current = np.concatenate([below[1]["current"][::-1], above[1]["current"][1:]])
    drops = np.concatenate([below[1]["drop"][::-1], above[1]["drop"][1:]])
    try:
        found = servo.rest_offset(offset, current)
    except servo.ServoError as error:
        raise Failure(f"rest: {error}") from error
    drop = float(np.interp(found, offset, drops))
    if not drop >= REST_DROP_MIN_V:
        raise Failure(f"rest: the target's drop reads {drop * 1e3:.4g} mV at the rest, below "
                      f"{REST_DROP_MIN_V * 1e3:g} mV, as with the reference off")
    print(f"tripler: rest at {found * 1e3:+.4f} mV from the target, target drop {drop * 1e3:.4f} mV", flush=True)
    return {"offset_v": found, "drop_v": drop}


def plant_gain(first, second):
    """Volts of sense drop for each volt of class-C bias, between two runs a small step apart."""
    step = second["class_c_bias_v"] - first["class_c_bias_v"]
    if not abs(step) >= 0.1 * LOOP_STEP_V:
        raise Failure(f"the class-C bias moved {step * 1e3:.4f} mV between the two loop runs, "
                      f"against a step of {LOOP_STEP_V * 1e3:g} mV")
    gain = (second["sense_v"] - first["sense_v"]) / step
    if not gain > 0:
        raise Failure(f"the sense drop moved by {gain:.4g} V a volt of class-C bias, so the class-C stage "
                      "does not close the loop negatively")
    return gain


def loop_response(corner, hold):
    """AC response of the class-C bias to the sense node with the integrator held at HOLD."""
    start, stop = LOOP_HZ
    deck = render("tripler_loop", header=corner.header, netlist=corner.full_netlist, package_h=PACKAGE_H,
                  vcc=corner.vcc, vdd=corner.vdd, code=corner.code, bits=biasmap.bits(corner.code),
                  hold=f"{hold:.9g}", points=LOOP_POINTS, start=f"{start:.6e}", stop=f"{stop:.6e}",
                  output="loop.dat")
    folder = os.path.join(corner.folder, "loop_ac")
    print(f"tripler: loop_ac, {start:g} to {stop:g} Hz, integrator held at {hold:.4f} V", flush=True)
    run(deck, folder, outputs=["loop.dat"])
    frequency, columns = read_waveforms(os.path.join(folder, "loop.dat"), ["real(gain)", "imag(gain)"],
                                        scale="frequency")
    return frequency, columns["real(gain)"] + 1j * columns["imag(gain)"]


def bench_loop(corner, frequency=8e9):
    time, columns, _, state = transient(corner, "loop_settled", frequency)
    first = analyse(corner, time, columns, frequency, POWER_DBM, state)
    time, columns, _, stepped = transient(corner, "loop_step", frequency, guess=state["ic_v"] + LOOP_STEP_V,
                                          fixed=True)
    second = analyse(corner, time, columns, frequency, POWER_DBM, stepped)
    plant = plant_gain(first, second)
    hertz, response = loop_response(corner, state["ic_v"])
    static = (rest_scale(corner.rest()) - 1) * 100
    try:
        crossing, margin = servo.margin(hertz, plant * response)
    except servo.ServoError as error:
        raise Failure(f"loop: {error}") from error
    print(f"bias_code = {corner.code}")
    show("class_c_ma", first["class_c_ma"])
    show("class_c_step_ma", second["class_c_ma"])
    show("plant_v_per_v", plant)
    show("phase_margin_deg", margin, 2)
    show("bandwidth_mhz", crossing / 1e6)
    show("static_error_pct", static)
    try:
        servo.check_margin(crossing, margin)
    except servo.ServoError as error:
        raise Failure(f"loop: {error}") from error


BENCHES = {"harmonics": bench_harmonics, "rest": bench_rest, "band": bench_band, "edge": bench_edge,
           "overdrive": bench_overdrive, "supply": bench_supply, "match": bench_match, "loop": bench_loop}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="run a tripler bench at the corner that signoff sets")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)
    try:
        corner = Corner()
        print(f"tripler: {options.bench} at {corner.process}, {corner.temperature:g} C, vdd {corner.vdd:g} V, "
              f"vcc {corner.vcc:g} V, seed {corner.seed or 'none'}; {corner.inert} devices that carry no "
              "current once the block runs left out of the simulated copy or switched off", flush=True)
        BENCHES[options.bench](corner)
    except (Failure, SimulationError, BenchError, spectrum.SpectrumError, servo.ServoError,
            biasmap.BiasMapError, tripler.TriplerError) as error:
        print(f"tripler: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
