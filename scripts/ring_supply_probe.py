#!/usr/bin/env python3
# Ring oscillator supply probe
import argparse
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ametripler.kit import Kit

STAGES = 31
CROSSINGS = [
    ("mos_tt", 27, 1.20), ("mos_tt", 27, 1.08), ("mos_tt", 27, 1.32),
    ("mos_ss", 27, 1.20), ("mos_ff", 27, 1.20),
    ("mos_ff", -40, 1.08), ("mos_ff", -40, 1.32),
    ("mos_ss", 125, 1.08), ("mos_ss", 125, 1.32),
]


def deck(kit, corner, temperature, supply):
    half = supply / 2
    lines = [
        "* ring oscillator supply probe",
        f".lib {kit.models}/cornerMOSlv.lib {corner}",
        f".temp {temperature}",
        ".subckt inverter in out vdd",
        "xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "xp out in vdd vdd sg13_lv_pmos w=1.0u l=0.13u",
        ".ends",
        f"vdd vdd 0 {supply}",
    ]
    lines += [f"xi{stage} n{stage} n{(stage + 1) % STAGES} vdd inverter" for stage in range(STAGES)]
    lines += [
        ".ic v(n0)=0",
        ".control",
        "set num_threads=1",
        f"pre_osdi {kit.osdi}/psp103.osdi",
        "tran 5p 40n",
        f"meas tran first when v(n0)={half} rise=5",
        f"meas tran last when v(n0)={half} rise=15",
        "let frequency = 10/(last-first)",
        "print frequency",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frequency(kit, corner, temperature, supply, folder):
    path = os.path.join(folder, "ring.sp")
    with open(path, "w") as handle:
        handle.write(deck(kit, corner, temperature, supply))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("frequency"):
            return float(line.split("=")[1])
    raise RuntimeError(f"ngspice gave no frequency at {corner} {temperature} C {supply} V")


def main():
    argparse.ArgumentParser(description=f"{STAGES}-stage sg13_lv ring against supply and corner").parse_args()
    kit = Kit()
    with tempfile.TemporaryDirectory() as folder:
        print("| MOS corner | temperature | vdd | frequency |")
        print("| --- | --- | --- | --- |")
        for corner, temperature, supply in CROSSINGS:
            value = frequency(kit, corner, temperature, supply, folder)
            print(f"| {corner[4:]} | {temperature} C | {supply:.2f} V | {value / 1e6:.0f} MHz |", flush=True)


if __name__ == "__main__":
    main()
