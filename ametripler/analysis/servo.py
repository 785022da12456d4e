# Servo settled state and loop margin
import math
import re

import numpy as np

# the integrator node may move by no more than this over the analysed window
DRIFT_LIMIT_V = 1e-3

# a search stops when the sensed quantity is within this fraction of its target
TOLERANCE = 0.04
MAX_STEPS = 6

# A step whose transient stops short (an operating point or first step that does not converge)
# runs again from an initial condition this much higher, at most this many times in a search.
NUDGE_V = 0.25e-3
SHIFT_V = 0.01
RETRIES = 20

# ngspice's lines for such a transient, which a search's retry lines must account for. A run
# may also abort at its very end, where ngspice's accumulated time falls about 1e-24 s short of
# the stop and that last step fails: its data covers the window, and when it is the deck's last
# analysis ngspice ends by reporting an empty netlist.
ABORTED = "simulation(s) aborted"
LAST_TIME = 'rhs "time[length(time) - 1]" invalid'
RECOVERED = ("timestep too small", ABORTED, "the operating point could not be simulated",
             "transient solution failed", "transient op failed", LAST_TIME, "incomplete or empty netlist")

# the loop's own bars from the plan's signal path
PHASE_MARGIN_MIN_DEG = 45.0
BANDWIDTH_MAX_HZ = 5e6

STEP = re.compile(r"^servo search: step (\d+) ic (\S+) ratio (\S+) drift (\S+)\s*$")
RETRY = re.compile(r"^servo search: retry (\d+|preview) ic (\S+)\s*$")
PREVIEW = re.compile(r"^servo search: preview ic (\S+) ratio (\S+)\s*$")
DONE = re.compile(r"^servo search: done (\S+)\s*$")


class ServoError(RuntimeError):
    pass


def control(node, parameter, guess, slope, low, high, sense, target, start, stop, analysis,
            tolerance=TOLERANCE, max_steps=MAX_STEPS, period=None, preview=None, companions=()):
    """Nutmeg lines that search the integrator's initial condition until sense meets target.

    The deck holds `.param PARAMETER=...` and `.ic v(NODE)={PARAMETER}`. Each step alters the
    parameter, resets and runs ANALYSIS, then reads the window averages of the SENSE and TARGET
    expressions. The first step is a Newton step on log(sense / target) with SLOPE volts for
    each neper, then a secant, held inside the bracket that the runs have found so far. The
    integrator's drift is the change of its mean from the window's first PERIOD to its last
    (or of its value from the window's start to its end without one).

    COMPANIONS lists (parameter, value, scale) for other initial conditions: each run sets the
    parameter to VALUE (the integrator's initial condition where VALUE is None) plus SCALE times
    a shift. A retry steps that shift through -10, +10, -20, +20 mV and again, because nudging
    the integrator alone left some operating points failing. A node whose shift reaches the
    state that the window reads (one sharing charge with a slow node) must take a scale of 0.

    PREVIEW, a shorter analysis, the start and end of its window and a factor, runs once before
    the steps: its ratio times the factor stands for a full run's, and a Newton step from it
    sets the first step's initial condition. It is never accepted as the settled state.
    """
    if not low < guess < high:
        raise ServoError(f"the first guess {guess} V is outside {low} to {high} V")
    if slope <= 0 or not 0 < tolerance < 1 or max_steps < 1 or not start < stop \
            or (period is not None and not 0 < period <= (stop - start) / 2):
        raise ServoError("the search needs a positive slope, a tolerance below 1, one step or more, "
                         "a window that ends after it starts and a period of at most half the window")
    lines = [
        "* settled-state search on the integrator's initial condition",
        f"let servo_ic = {guess:.9g}",
        f"let servo_low = {low:.9g}",
        f"let servo_high = {high:.9g}",
        "let servo_step = 0",
        "let servo_done = 0",
        "let servo_ratio = 0",
        "let servo_drift = 0",
        "let servo_log = 0",
        "let servo_next = 0",
        "let servo_prev_ic = 0",
        "let servo_prev_log = 0",
        "let servo_retry = 0",
        "let servo_last = 0",
        "let servo_shift = 0",
        "let servo_sign = 1",
        "let servo_size = 0.02",
        "let servo_companion = 0",
        *preview_lines(parameter, sense, target, slope, preview, guess, low, high),
        f"while servo_step < {max_steps}",
        f"  alterparam {parameter} = $&servo_ic",
        *companion_lines(companions, "  "),
        "  reset",
        "  let servo_last = 0",
        f"  {analysis}",
        "  let servo_last = time[length(time) - 1]",
        f"  if servo_last < {stop:.9e}",
        '    echo "servo search: retry $&servo_retry ic $&servo_ic"',
        "    let servo_retry = servo_retry + 1",
        f"    let servo_ic = servo_ic + {NUDGE_V:.9g}",
        "    let servo_sign = -servo_sign",
        "    if servo_sign < 0",
        f"      let servo_size = {3 * SHIFT_V:.9g} - servo_size",
        "    end",
        "    let servo_shift = servo_sign * servo_size",
        f"    if servo_retry > {RETRIES}",
        "      break",
        "    end",
        "  else",
        f"    let servo_sense_wave = {sense}",
        f"    let servo_target_wave = {target}",
        f"    meas tran servo_sense avg servo_sense_wave from={start:.9e} to={stop:.9e}",
        f"    meas tran servo_target avg servo_target_wave from={start:.9e} to={stop:.9e}",
        *["  " + line for line in drift(node, start, stop, period)],
        "    let servo_ratio = servo_sense / servo_target",
        "    let servo_drift = servo_end - servo_begin",
        '    echo "servo search: step $&servo_step ic $&servo_ic ratio $&servo_ratio drift $&servo_drift"',
        f"    if abs(servo_ratio - 1) <= {tolerance:.9g}",
        "      let servo_done = 1",
        "      break",
        "    end",
        "    if servo_ratio <= 0",
        "      break",
        "    end",
        "",
        "    * narrow the bracket, then take a Newton or secant step inside it",
        "    let servo_log = ln(servo_ratio)",
        "    if servo_ratio < 1",
        "      let servo_low = servo_ic",
        "    else",
        "      let servo_high = servo_ic",
        "    end",
        "    if servo_step eq 0 | abs(servo_log - servo_prev_log) < 1e-12",
        f"      let servo_next = servo_ic - {slope:.9g} * servo_log",
        "    else",
        "      let servo_next = servo_ic - servo_log * (servo_ic - servo_prev_ic) / (servo_log - servo_prev_log)",
        "    end",
        "    if servo_next <= servo_low | servo_next >= servo_high",
        "      let servo_next = (servo_low + servo_high) / 2",
        "    end",
        "    let servo_prev_ic = servo_ic",
        "    let servo_prev_log = servo_log",
        "    let servo_ic = servo_next",
        "    let servo_step = servo_step + 1",
        "  end",
        "end",
        'echo "servo search: done $&servo_done"',
    ]
    return "\n".join(lines)


def companion_lines(companions, indent):
    lines = []
    for name, value, scale in companions:
        base = "servo_ic" if value is None else f"{value:.9g}"
        lines += [f"{indent}let servo_companion = {base} + {scale:.9g} * servo_shift",
                  f"{indent}alterparam {name} = $&servo_companion"]
    return lines


def preview_lines(parameter, sense, target, slope, preview, guess, low, high):
    if preview is None:
        return []
    analysis, start, stop, factor = preview
    if not start < stop or not factor > 0:
        raise ServoError("a preview needs a window that ends after it starts and a positive factor")
    return [
        "* preview: a shorter run for the first Newton step",
        f"alterparam {parameter} = $&servo_ic",
        "reset",
        "let servo_last = 0",
        analysis,
        "let servo_last = time[length(time) - 1]",
        f"if servo_last >= {stop:.9e}",
        f"  let servo_sense_wave = {sense}",
        f"  let servo_target_wave = {target}",
        f"  meas tran servo_sense avg servo_sense_wave from={start:.9e} to={stop:.9e}",
        f"  meas tran servo_target avg servo_target_wave from={start:.9e} to={stop:.9e}",
        f"  let servo_ratio = servo_sense / servo_target * {factor:.9g}",
        '  echo "servo search: preview ic $&servo_ic ratio $&servo_ratio"',
        "  if servo_ratio > 0",
        f"    let servo_ic = servo_ic - {slope:.9g} * ln(servo_ratio)",
        "  end",
        f"  if servo_ic <= {low:.9g} | servo_ic >= {high:.9g}",
        f"    let servo_ic = {guess:.9g}",
        "  end",
        "else",
        '  echo "servo search: retry preview ic $&servo_ic"',
        "end",
    ]


def drift(node, start, stop, period):
    if period is None:
        return [f"  meas tran servo_begin find v({node}) at={start:.9e}",
                f"  meas tran servo_end find v({node}) at={stop:.9e}"]
    return [f"  meas tran servo_begin avg v({node}) from={start:.9e} to={start + period:.9e}",
            f"  meas tran servo_end avg v({node}) from={stop - period:.9e} to={stop:.9e}"]


def steps(log):
    """Steps of a search from an ngspice log, and whether it met its target."""
    found, done, retries = [], None, 0
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("servo search:"):
            continue
        step, end, retry, preview = STEP.match(line), DONE.match(line), RETRY.match(line), PREVIEW.match(line)
        try:
            if retry:
                retries += 1
            elif preview:
                float(preview.group(1)), float(preview.group(2))
            elif step:
                found.append({"step": int(step.group(1)), "ic_v": float(step.group(2)),
                              "ratio": float(step.group(3)), "drift_v": float(step.group(4))})
            elif end:
                done = float(end.group(1)) == 1.0
            else:
                raise ValueError(line)
        except ValueError as error:
            raise ServoError(f"a search line does not parse: {line!r}") from error
    if done is None or (not found and not retries):
        raise ServoError("the log holds no complete settled-state search")
    if not found:
        raise ServoError(f"every run of the settled-state search stopped short ({retries} tries)")
    if [entry["step"] for entry in found] != list(range(len(found))):
        raise ServoError("the search steps in the log are out of order")
    # every run that stopped short aborted and was retried; a run that covered its window may
    # also have aborted at its last step
    aborted = sum(ABORTED in line.lower() for line in log.splitlines())
    previews = sum(1 for line in log.splitlines() if PREVIEW.match(line.strip()))
    if not retries <= aborted <= retries + len(found) + previews:
        raise ServoError(f"the log holds {aborted} aborted analyses against {retries} retried steps "
                         f"of {len(found) + previews} whole runs")
    return found, done


def settled(log, drift_limit=DRIFT_LIMIT_V):
    """The last step of a search that met its target with an integrator that held still."""
    found, done = steps(log)
    retries = sum(1 for line in log.splitlines() if RETRY.match(line.strip()))
    previews = sum(1 for line in log.splitlines() if PREVIEW.match(line.strip()))
    last = found[-1]
    if not done:
        raise ServoError(f"the settled-state search did not meet its target in {len(found)} runs: "
                         f"the last read {last['ratio']:.4f} of target at {last['ic_v']:.4f} V")
    if not math.isfinite(last["drift_v"]) or abs(last["drift_v"]) > drift_limit:
        raise ServoError(f"the integrator node moved {last['drift_v'] * 1e3:.3f} mV over the window, "
                         f"more than {drift_limit * 1e3:g} mV")
    return dict(last, runs=len(found) + retries, retries=retries, previews=previews)


def margin(frequency, loop):
    """Unity-gain frequency and phase margin of a return ratio sampled at rising frequencies.

    LOOP is the return ratio T(jw), positive at low frequency for negative feedback. The first
    crossing of |T| through 1 is interpolated in log frequency, and the phase margin is
    180 degrees plus the unwrapped phase of T there.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise ServoError("the loop needs two or more points of frequency and gain")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop)) or np.any(frequency <= 0) \
            or np.any(np.diff(frequency) <= 0):
        raise ServoError("the loop's frequencies must be positive and rising, and its gains finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ServoError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, already below one")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise ServoError(f"the loop gain stays above one up to {frequency[-1]:g} Hz")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    if not -150.0 <= math.degrees(phase[0]) <= 30.0:
        raise ServoError(f"the loop's phase is {math.degrees(phase[0]):.0f} degrees at {frequency[0]:g} Hz, "
                         "so it does not feed back negatively")
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    fraction = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = math.exp(low + fraction * (high - low))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return crossing, 180.0 + math.degrees(angle)


def check_margin(crossing_hz, margin_deg):
    if not margin_deg >= PHASE_MARGIN_MIN_DEG:
        raise ServoError(f"the servo's phase margin is {margin_deg:.1f} degrees, below {PHASE_MARGIN_MIN_DEG:g}")
    if not crossing_hz < BANDWIDTH_MAX_HZ:
        raise ServoError(f"the servo's bandwidth is {crossing_hz / 1e6:.2f} MHz, not below "
                         f"{BANDWIDTH_MAX_HZ / 1e6:g} MHz")


def settle_time(time, ratio, band):
    """First time after which RATIO stays within BAND of one to the end of the run."""
    time = np.asarray(time, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if time.ndim != 1 or time.shape != ratio.shape or len(time) < 2 or not 0 < band < 1:
        raise ServoError("a settling time needs matching time and ratio samples and a band between 0 and 1")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(ratio)) or np.any(np.diff(time) <= 0):
        raise ServoError("the settling record holds a sample that is not a number, or time that does not rise")
    outside = np.nonzero(np.abs(ratio - 1) > band)[0]
    if not len(outside):
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise ServoError(f"the ratio ends at {ratio[-1]:.4f}, outside {band:.0%} of one")
    return float(time[outside[-1] + 1])



def rest_offset(offset, current):
    """The offset at which the integrator's current crosses zero in a sweep of rising offsets.

    OFFSET is the sense node's voltage above the target's and CURRENT the integrator's. The sweep
    must hold one crossing; it is interpolated linearly between the two points around it. The
    current must rise through it: a sense node above the target means too little class-C current,
    so the integrator must then be charged, as the loop's negative feedback needs.
    """
    offset = np.asarray(offset, dtype=float)
    current = np.asarray(current, dtype=float)
    if offset.ndim != 1 or offset.shape != current.shape or len(offset) < 2:
        raise ServoError("the rest sweep needs two or more points of offset and current")
    if not np.all(np.isfinite(offset)) or not np.all(np.isfinite(current)) or np.any(np.diff(offset) <= 0):
        raise ServoError("the rest sweep holds a value that is not a number, or offsets that do not rise")
    sign = np.sign(current)
    kept = np.flatnonzero(sign != 0)
    if len(kept) < len(sign) - 1:
        raise ServoError("the integrator's current is zero at more than one point of the rest sweep")
    changes = np.flatnonzero(sign[kept][1:] != sign[kept][:-1])
    if not len(changes):
        raise ServoError(f"the integrator's current keeps one sign from {offset[0] * 1e3:g} to "
                         f"{offset[-1] * 1e3:g} mV, so the loop does not rest inside the sweep")
    if len(changes) > 1:
        raise ServoError(f"the integrator's current changes sign {len(changes)} times in the rest sweep")
    before, after = kept[changes[0]], kept[changes[0] + 1]
    if current[before] > 0:
        raise ServoError("the integrator's current falls through zero in the rest sweep, so the loop "
                         "feeds back positively there")
    if after - before == 2:
        return float(offset[before + 1])
    fraction = current[before] / (current[before] - current[after])
    return float(offset[before] + fraction * (offset[after] - offset[before]))
