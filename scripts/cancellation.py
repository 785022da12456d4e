#!/usr/bin/env python3
# Even-order cancellation study
import argparse
import concurrent.futures
import math
import os
import re
import sys
import time
import types

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tripler as bench  # noqa: E402
from ametripler import biasmap  # noqa: E402
from ametripler.analysis import servo, spectrum  # noqa: E402
from ametripler.blocks import tripler as block  # noqa: E402
from ametripler.blocks.hierarchy import HierarchyError, devices  # noqa: E402
from ametripler.kit import Kit, KitError  # noqa: E402
from ametripler.ngspice import SimulationError, run  # noqa: E402
from ametripler.wrdata import BenchError, read_waveforms  # noqa: E402

# polynomial of eq. (2), sampled over one input period
AMPLITUDE = 0.3
COEFFICIENTS = (1.0, 0.5, 0.3, 0.2)
POLYNOMIAL_POINTS = 64
HARMONICS = (1, 2, 3, 4)
TOLERANCE = 1e-9

# typical corner
PROCESS = "tt"
TEMPERATURE_C = 27.0
VDD = 1.2
VCC = 1.5

# transistor-level runs
SPLIT_HZ = 8e9
TRAP_HZ = (7.5e9, 8.25e9, 9e9)
WORKERS = 4
VARIANTS = ("as built", "no trap")

# The kit wraps each npn13G2 in a subcircuit around one VBIC instance of this name, so a unit's
# collector current is read as @q.<path>.qnpn13g2[ic].
DEVICE = "qnpn13g2"
TRAP_COIL = "xl_trap"
TRAP_CAPACITOR = re.compile(r"xc_trap(_\d+)?$")

BASE_A = "v(xdut.base_a)"
BASE_B = "v(xdut.base_b)"
OUTPUT = "v(rf_out)"


class StudyError(RuntimeError):
    pass


# eq. (1) to (4) of "22.5-27 GHz High Suppression Frequency Tripler with Excellent Output Power
# Flatness in 65nm CMOS", section II.A
def polynomial(drive, coefficients):
    return sum(k * drive ** power for power, k in enumerate(coefficients, start=1))


def polynomial_split(amplitude, coefficients, points=POLYNOMIAL_POINTS):
    """Harmonic phasors of V_out+, V_out- and V_out = V_out+ - V_out- for V_in = A cos(wt)."""
    if not coefficients:
        raise StudyError("the polynomial needs one coefficient or more")
    highest = max(len(coefficients), *HARMONICS)
    if 2 * highest >= points:
        raise StudyError(f"harmonic {highest} aliases on {points} points a period")
    drive = amplitude * np.cos(2 * np.pi * np.arange(points) / points)
    plus = polynomial(drive, coefficients)
    minus = polynomial(-drive, coefficients)
    return {name: spectrum.phasors(samples, 1, HARMONICS)
            for name, samples in (("plus", plus), ("minus", minus), ("difference", plus - minus))}


def closed_form(amplitude, coefficients, harmonic):
    """Harmonic of V_out+ from cos^n = 2^(1-n) sum over C(n, (n-m)/2) cos(m wt), m of the parity of n."""
    total = 0.0
    for power, k in enumerate(coefficients, start=1):
        if harmonic <= power and (power - harmonic) % 2 == 0:
            total += k * amplitude ** power * math.comb(power, (power - harmonic) // 2) / 2 ** (power - 1)
    return total


def check_split(split, amplitude, coefficients):
    """Refuse a split whose phasors differ from the closed form."""
    scale = sum(abs(k) * abs(amplitude) ** power for power, k in enumerate(coefficients, start=1))
    for index, harmonic in enumerate(HARMONICS):
        plus = closed_form(amplitude, coefficients, harmonic)
        sign = (-1) ** harmonic
        expected = {"plus": plus, "minus": sign * plus, "difference": (1 - sign) * plus}
        for name, value in expected.items():
            error = abs(split[name][index] - value)
            if error > TOLERANCE * scale:
                raise StudyError(f"harmonic {harmonic} of {name} reads {split[name][index]:.9g}, "
                                 f"closed form {value:.9g}")


def show_polynomial(split, amplitude, coefficients):
    print(f"\neq. (1) to (4): A = {amplitude:g} V, k1..k{len(coefficients)} = "
          f"{', '.join(f'{k:g}' for k in coefficients)}, {POLYNOMIAL_POINTS} points a period")
    print(f"{'harmonic':>8} {'V_out+ V':>12} {'V_out- V':>12} {'V_out V':>12} {'closed V_out+':>14}")
    for index, harmonic in enumerate(HARMONICS):
        print(f"{harmonic:>8} {abs(split['plus'][index]):>12.4e} {abs(split['minus'][index]):>12.4e} "
              f"{abs(split['difference'][index]):>12.4e} {abs(closed_form(amplitude, coefficients, harmonic)):>14.4e}")


# netlist
def generator_units(text):
    """Paths of the class-C units on side a and side b, told apart by the collector net they drive."""
    try:
        found = devices(text, block.NAME, "npn13G2", "xdut", {port: port for port in block.PORTS})
    except HierarchyError as error:
        raise StudyError(f"the netlist cannot be walked: {error}") from error
    sides = {"a": [], "b": []}
    for device in found:
        parts = device["path"].split(".")
        if len(parts) != 3 or parts[1] != "x_generator":
            continue
        for side in sides:
            if device["nets"][0] == f"xdut.collector_{side}":
                sides[side].append(device["path"])
    for side, paths in sides.items():
        if not paths:
            raise StudyError(f"the netlist holds no class-C unit under x_generator on collector_{side}")
    return sides


def current_vector(path):
    return f"@q.{path.lower()}.{DEVICE}[ic]"


def without_trap(text):
    """The netlist with the trap coil and trap capacitor lines of the tripler subcircuit removed."""
    kept, removed = [], []
    inside = dropping = False
    for line in text.splitlines(keepends=True):
        words = line.split()
        first = words[0].lower() if words else ""

        # drop the continuation lines of a removed element
        if dropping and first.startswith("+"):
            removed.append(line)
            continue
        dropping = False

        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == block.NAME
        elif first == ".ends":
            inside = False
        elif inside and (first == TRAP_COIL or TRAP_CAPACITOR.match(first)):
            removed.append(line)
            dropping = True
            continue
        kept.append(line)

    names = [line.split()[0].lower() for line in removed if not line.lstrip().startswith("+")]
    coils = names.count(TRAP_COIL)
    if coils != 1:
        raise StudyError(f"the tripler subcircuit holds {coils} trap coil lines ({TRAP_COIL}), expected one")
    if coils == len(names):
        raise StudyError("the tripler subcircuit holds no trap capacitor (xc_trap)")
    return "".join(kept), names


def header(kit, inductors):
    return "\n".join([
        f"* {PROCESS}, {TEMPERATURE_C:g} C",
        f".lib {kit.models}/cornerMOSlv.lib mos_tt",
        f".lib {kit.models}/cornerRES.lib res_typ",
        f".lib {kit.models}/cornerCAP.lib cap_typ",
        f".lib {kit.models}/cornerHBT.lib hbt_typ",
        f".temp {TEMPERATURE_C:g}",
        f".param vdd={VDD:g}",
        f".param vcc={VCC:g}",
        ".option seed=1",
        f".include {inductors}",
    ]) + "\n"


# transients; the servo's search reads these as well
SERVO_VECTORS = ["v(vcc)", "v(xdut.generator_tap)", "v(xdut.servo_target)", "v(xdut.x_bias.servo_int)"]


def deck(header_path, netlist, frequency, vectors, code):
    """The tripler bench deck with the vectors saved, device currents included."""
    step = 1.0 / (bench.POINTS * frequency)
    settle = math.ceil(bench.SETTLE_S[-1] * frequency) / frequency
    samples = round((settle + bench.PERIODS / frequency) / step)
    corner = types.SimpleNamespace(header=header_path, netlist=netlist, vcc=VCC, vdd=VDD, temperature=TEMPERATURE_C,
                                   seed="", slope=lambda: bench.SEARCH_SLOPE_V * (TEMPERATURE_C + 273.15) / 300.15)
    window = bench.PERIODS / frequency

    # the study holds the class-C current at its target, not at the servo's rest
    text = bench.deck(corner, frequency, bench.POWER_DBM, code, None, step, samples * step, window, vectors,
                      guess=bench.SEARCH_GUESS_V, scale=1.0)

    # save the device currents, which a transient drops unless named
    anchor = "\n.control\n"
    if text.count(anchor) != 1:
        raise StudyError("the tripler bench deck has no single .control block to save vectors before")
    saved = vectors + [vector for vector in SERVO_VECTORS if vector not in vectors]
    return text.replace(anchor, f"\n.save {' '.join(saved)}{anchor}")


def transient(job):
    tag, text, folder, frequency, vectors = job
    started = time.monotonic()
    log = run(text, folder, outputs=["out.dat"], tolerated=servo.RECOVERED)
    try:
        servo.settled(log)
    except servo.ServoError as error:
        raise StudyError(f"{folder}: {error}") from error
    result = read_waveforms(os.path.join(folder, "out.dat"), vectors)
    print(f"cancellation: {tag} done in {time.monotonic() - started:.1f} s", flush=True)
    return result


def last(time_grid, columns, name, frequency):
    return spectrum.window(time_grid, columns[name], frequency, bench.PERIODS)


def settled(tag, time_grid, columns, frequency):
    """Refuse a run whose third harmonic at the output still moves, as the tripler benches do."""
    try:
        start = time_grid[-len(last(time_grid, columns, OUTPUT, frequency))]
        return spectrum.check_settled(spectrum.settle_db(time_grid, columns[OUTPUT], frequency,
                                                         bench.PERIODS, start))
    except spectrum.SpectrumError as error:
        raise StudyError(f"{tag}: {error}") from error


def current_split(time_grid, columns, units, frequency):
    """Harmonic phasors of the side currents, their difference and their common mode."""
    sides = {side: sum(last(time_grid, columns, current_vector(path), frequency) for path in paths)
             for side, paths in units.items()}
    records = {"i_a": sides["a"], "i_b": sides["b"], "i_a - i_b": sides["a"] - sides["b"],
               "(i_a + i_b)/2": (sides["a"] + sides["b"]) / 2}
    return {name: spectrum.phasors(record, bench.PERIODS, HARMONICS) for name, record in records.items()}


def show_currents(split, netlist):
    print(f"\nclass-C collector currents at {SPLIT_HZ / 1e9:g} GHz, {bench.POWER_DBM:g} dBm, {PROCESS} "
          f"{TEMPERATURE_C:g} C, vdd {VDD:g} V, vcc {VCC:g} V ({netlist})")
    names = list(split)
    print(f"{'harmonic':>8} " + " ".join(f"{name + ' mA':>16}" for name in names) + f" {'cm/diff dB':>11}")
    for index, harmonic in enumerate(HARMONICS):
        amplitudes = [abs(split[name][index]) for name in names]
        print(f"{harmonic:>8} " + " ".join(f"{1e3 * value:>16.4f}" for value in amplitudes)
              + f" {ratio_db(amplitudes[3], amplitudes[2]):>11.1f}")


def ratio_db(value, reference):
    if reference <= 0:
        return math.inf
    return 20 * math.log10(value / reference) if value > 0 else -math.inf


def trap_figures(time_grid, columns, frequency):
    """Common-mode to differential drive at the class-C bases in dB, and their balance."""
    base_a = last(time_grid, columns, BASE_A, frequency)
    base_b = last(time_grid, columns, BASE_B, frequency)
    (common,) = spectrum.phasors((base_a + base_b) / 2, bench.PERIODS, [1])
    (differential,) = spectrum.phasors((base_a - base_b) / 2, bench.PERIODS, [1])
    if differential == 0:
        raise StudyError(f"no differential drive at the bases at {frequency / 1e9:g} GHz")
    balance_db, balance_deg = spectrum.balance(base_a, base_b, bench.PERIODS)
    return {"cm_db": ratio_db(abs(common), abs(differential)), "balance_db": balance_db,
            "balance_deg": balance_deg}


def show_trap(figures, netlist):
    print(f"\ncommon-mode drive at the class-C bases, fundamental of (base_a + base_b)/2 over "
          f"(base_a - base_b)/2 ({netlist})")
    print("The no-trap variant only drops xl_trap and xc_trap; nothing else is retuned.")
    print(f"{'input GHz':>9} {'netlist':>9} {'cm/diff dB':>11} {'balance dB':>11} {'balance deg':>12}")
    for (frequency, variant), values in figures.items():
        print(f"{frequency / 1e9:>9.2f} {variant:>9} {values['cm_db']:>11.2f} {values['balance_db']:>+11.3f} "
              f"{values['balance_deg']:>+12.2f}")


def study(options):
    started = time.monotonic()

    # check eq. (1) to (4)
    split = polynomial_split(AMPLITUDE, COEFFICIENTS)
    show_polynomial(split, AMPLITUDE, COEFFICIENTS)
    check_split(split, AMPLITUDE, COEFFICIENTS)
    print("cancellation: the polynomial split agrees with the closed form", flush=True)

    # read the netlist and write the variant
    netlist = os.path.abspath(options.netlist or os.path.join(options.build, "spice", "tripler.spice"))
    if not os.path.isfile(netlist):
        raise StudyError(f"{netlist} is not there; run make to build the tripler schematic")
    with open(netlist) as handle:
        text = handle.read()
    try:
        units = generator_units(text)
        variant_text, removed = without_trap(text)
    except StudyError as error:
        raise StudyError(f"{netlist}: {error}") from error
    print(f"cancellation: {netlist}, side a units {', '.join(units['a'])}, "
          f"side b units {', '.join(units['b'])}", flush=True)
    folder = os.path.abspath(options.folder or os.path.join(options.build, "cancellation"))
    os.makedirs(folder, exist_ok=True)
    variant = os.path.join(folder, "tripler_no_trap.spice")
    with open(variant, "w") as handle:
        handle.write(variant_text)
    print(f"cancellation: wrote {variant} without {', '.join(removed)}", flush=True)
    header_path = os.path.join(folder, "header.spice")
    with open(header_path, "w") as handle:
        handle.write(header(Kit(), os.path.join(ROOT, "models", "inductors.spice")))

    # set up the runs
    code = biasmap.corner_code(TEMPERATURE_C, PROCESS)
    currents = [current_vector(path) for side in ("a", "b") for path in units[side]]
    jobs = {"split": (SPLIT_HZ, netlist, [OUTPUT, BASE_A, BASE_B] + currents)}
    for frequency in TRAP_HZ:
        jobs[("as built", frequency)] = (frequency, netlist, [OUTPUT, BASE_A, BASE_B])
        jobs[("no trap", frequency)] = (frequency, variant, [OUTPUT, BASE_A, BASE_B])
    work = {}
    for key, (frequency, path, vectors) in jobs.items():
        tag = "split_8ghz" if key == "split" else f"{key[0].replace(' ', '_')}_{frequency / 1e9:g}ghz"
        work[key] = (tag, deck(header_path, path, frequency, vectors, code), os.path.join(folder, tag),
                     frequency, vectors)
    print(f"cancellation: {len(work)} transients at code {code}, {WORKERS} at once, in {folder}", flush=True)

    # run them
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(transient, job) for key, job in work.items()}
        results = {key: future.result() for key, future in futures.items()}
    for key, (time_grid, columns) in results.items():
        settled(work[key][0], time_grid, columns, work[key][3])
    print(f"cancellation: every run settled within {spectrum.SETTLE_LIMIT_DB} dB at the third harmonic "
          "of rf_out", flush=True)

    # print the transistor-level tables
    time_grid, columns = results["split"]
    show_currents(current_split(time_grid, columns, units, SPLIT_HZ), netlist)
    figures = {}
    for frequency in TRAP_HZ:
        for variant_name in VARIANTS:
            time_grid, columns = results[(variant_name, frequency)]
            figures[(frequency, variant_name)] = trap_figures(time_grid, columns, frequency)
    show_trap(figures, netlist)
    print(f"\ncancellation: done in {time.monotonic() - started:.1f} s", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="even-order cancellation of the tripler, eq. (1) to (4)")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--folder", help="run folder, <build>/cancellation if not given")
    parser.add_argument("--netlist", help="tripler schematic, <build>/spice/tripler.spice if not given")
    options = parser.parse_args(arguments)
    try:
        study(options)
    except (StudyError, SimulationError, BenchError, spectrum.SpectrumError, biasmap.BiasMapError,
            block.TriplerError, KitError, OSError) as error:
        print(f"cancellation: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
