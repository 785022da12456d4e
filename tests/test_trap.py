# Common-mode trap against a hand calculation
import math
import os
import sys

import pytest

from ametripler.blocks import tripler
from ametripler.model import inductor
from conftest import run_ngspice

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import common_mode  # noqa: E402

FREQUENCIES = (7.5e9, 8.25e9, 9e9)

# kit cmim at the typical corner: 1.5 fF/um2 and 40 aF/um of perimeter, 55 mohm in series
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CMIM_SERIES = 0.055


def cmim(size):
    return size["m"] * (CMIM_AREA * size["w"] * size["l"] + CMIM_PERIMETER * 2 * (size["w"] + size["l"]))


def hand_impedance(coil, capacitor, frequency):
    # Both ends driven together, each half carries half the current against its partner's
    # mutual flux: L_cm = L_half (1 - k) / 2, in series with the tap's capacitance to vss, and
    # the two end capacitances across the drive.
    values = inductor.evaluate("inductor3", coil["w"], coil["s"], coil["d"], coil["nr_r"])
    omega = 2 * math.pi * frequency
    common = values["lhalf"] * (1 - values["kk"]) / 2
    resistance = (values["rdca"] + values["rdcb"]) / 4 + values["rdcc"] + CMIM_SERIES / capacitor["m"]
    series = resistance + 1j * omega * common + 1 / (1j * omega * (cmim(capacitor) + values["cctr"]))
    ends = 1 / (1j * omega * 2 * values["cend"])
    return series * ends / (series + ends)


def test_trap_common_mode_impedance_by_hand(kit, root, tmp_path):
    values = tripler.load()["input"]
    coil, capacitor = values["trap_coil"], values["trap_capacitor"]
    lines = ["* Trap alone, both ends driven together",
             f".lib {kit.models}/cornerCAP.lib cap_typ",
             f".include {root}/models/inductors.spice",
             f"xl_trap drive tap drive 0 inductor3 w={coil['w']}u s={coil['s']}u d={coil['d']}u nr_r={coil['nr_r']}"]
    lines += [f"xc_trap{index} tap 0 cap_cmim w={capacitor['w']}u l={capacitor['l']}u"
              for index in range(capacitor["m"])]
    lines += ["isource 0 drive dc 0 ac 1", ".control", "set num_threads=1", "set wr_vecnames",
              "set wr_singlescale", "set numdgt=12"]
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"ac lin 1 {frequency:.6e} {frequency:.6e}", f"wrdata z{index}.txt v(drive)"]
    lines += [".endc", ".end"]
    (tmp_path / "trap.sp").write_text("\n".join(lines) + "\n")
    result = run_ngspice("trap.sp", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    for index, frequency in enumerate(FREQUENCIES):
        rows = [line.split() for line in (tmp_path / f"z{index}.txt").read_text().splitlines() if line.strip()]
        assert len(rows) == 2 and len(rows[1]) == 3, f"no impedance written at {frequency:g} Hz"
        assert float(rows[1][0]) == pytest.approx(frequency)
        simulated = complex(float(rows[1][1]), float(rows[1][2]))
        expected = hand_impedance(coil, capacitor, frequency)
        print(f"{frequency / 1e9:g} GHz: simulated {simulated:.2f} ohm, by hand {expected:.2f} ohm")
        assert abs(simulated - expected) <= 0.1 * abs(expected) + 0.5


def test_trap_resonates_inside_the_band_with_its_return():
    # series resonance of L_cm and the route's return inductance with the tap's capacitance, by hand
    values = tripler.load()["input"]
    coil, capacitor = values["trap_coil"], values["trap_capacitor"]
    model = inductor.evaluate("inductor3", coil["w"], coil["s"], coil["d"], coil["nr_r"])
    common = model["lhalf"] * (1 - model["kk"]) / 2
    found = {"name": "xl_trap", "capacitors": [{"name": "xc_trap", "w_um": capacitor["w"], "l_um": capacitor["l"]}]}
    route = common_mode.ROUTES["trap"]
    returned = common_mode.route_inductance(found, route["length"], route["width"])
    total = cmim(capacitor) + model["cctr"]
    bare = 1 / (2 * math.pi * math.sqrt(common * total))
    resonance = 1 / (2 * math.pi * math.sqrt((common + returned) * total))
    print(f"L_cm {common * 1e12:.1f} pH, return {returned * 1e12:.1f} pH, resonance {resonance / 1e9:.2f} GHz, "
          f"{bare / 1e9:.2f} GHz without the return")
    assert 8.0e9 <= resonance <= 9e9
    assert bare > resonance
