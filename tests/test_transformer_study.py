# Coupled resonator loss and the transformer study
import glob
import json
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_ngspice
from ametripler.model.inductor import ModelError
from ametripler.model.resonators import link_efficiency, loss_db, transformer_figures
from ametripler.model.spiral import GeometryError

KEPT = os.path.join(ROOT, "tests", "cases", "transformer_side_coupling.txt")


def test_efficiency_against_hand_calculation():
    # k = 0.05 and Q = 12: x^2 = 0.36, sqrt(1.36) = 1.16619, 0.36 / 2.16619^2 = 0.076720
    efficiency = link_efficiency(0.05, 12, 12)
    assert efficiency == pytest.approx(0.076720, rel=1e-4)
    assert loss_db(efficiency) == pytest.approx(11.150, abs=0.002)


def test_efficiency_with_unequal_q_in_both_orders_and_either_sign_of_k():
    # x^2 = 0.1^2 * 10 * 40 = 4, sqrt(5) = 2.23607, 4 / 3.23607^2 = 0.381966
    assert link_efficiency(0.1, 10, 40) == pytest.approx(0.381966, rel=1e-5)
    assert link_efficiency(0.1, 40, 10) == pytest.approx(0.381966, rel=1e-5)
    assert link_efficiency(-0.1, 10, 40) == pytest.approx(0.381966, rel=1e-5)
    assert link_efficiency(0.1, 10, 40) > link_efficiency(0.1, 10, 39)


@pytest.mark.parametrize("k, q_first, q_second", [
    (1.0, 10, 10), (-1.0, 10, 10), (0.1, 0, 10), (0.1, 10, -1), (float("nan"), 10, 10),
    (0.1, float("inf"), 10), ("0.1", 10, 10), (0.1, None, 10),
])
def test_garbled_inputs_fail(k, q_first, q_second):
    with pytest.raises(ModelError):
        link_efficiency(k, q_first, q_second)


@pytest.mark.parametrize("efficiency", [0.0, -0.1, 1.01, float("nan")])
def test_loss_outside_a_passive_link_fails(efficiency):
    with pytest.raises(ModelError):
        loss_db(efficiency)


def test_efficiency_against_an_ngspice_run_of_two_coupled_resonators(tmp_path):
    # Two series resonators of 300 pH at 24 GHz with Q 12 and k 0.05. The Z parameters at
    # resonance give the maximum available gain of the two-port, K - sqrt(K^2 - 1).
    frequency, inductance, q, k = 24e9, 300e-12, 12.0, 0.05
    omega = 2 * math.pi * frequency
    capacitance = 1 / (omega * omega * inductance)
    resistance = omega * inductance / q
    deck = tmp_path / "resonators.sp"
    deck.write_text(f"""* two coupled series resonators
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let z11r = real(v(a))
let z11i = imag(v(a))
let z21r = real(v(d))
let z21i = imag(v(d))
print z11r z11i z21r z21i
.endc
i1 0 a dc 0 ac 1
c1 a b {capacitance}
l1 b c {inductance}
r1 c 0 {resistance}
c2 d e {capacitance}
l2 e f {inductance}
r2 f 0 {resistance}
k12 l1 l2 {k}
.end
""")
    print("running ngspice on two coupled resonators")
    result = run_ngspice(str(deck), str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name in ("z11r", "z11i", "z21r", "z21i"):
        found = re.search(rf"^{name} = ([-+.\deE]+)\s*$", result.stdout, re.MULTILINE)
        assert found is not None, f"ngspice printed no {name}:\n{result.stdout}"
        values[name] = float(found.group(1))
    z11 = complex(values["z11r"], values["z11i"])
    z21 = complex(values["z21r"], values["z21i"])

    # the network is reciprocal and both ports see the same resistance
    rollett = (2 * z11.real * z11.real - (z21 * z21).real) / abs(z21 * z21)
    gain = rollett - math.sqrt(rollett * rollett - 1)
    assert gain == pytest.approx(link_efficiency(k, q, q), rel=0.01)


def _records(folder):
    paths = sorted(glob.glob(os.path.join(str(folder), "sidecar", "transformer_*.json")))
    assert paths, f"the library in {folder} holds no transformer record"
    return {os.path.basename(path)[:-5]: json.load(open(path)) for path in paths}


def test_side_windings_couple_weakly_and_nested_ones_strongly(library):
    rows = {name: transformer_figures(record) for name, record in _records(library).items()}
    for name, row in rows.items():
        print(f"{name}: k {row['k']:+.4f}, loss {row['loss_db']:.2f} dB")
    side = [row for name, row in rows.items() if "_side_" in name]
    nested = [row for name, row in rows.items() if "_nested_" in name]
    assert len(side) == 3 and len(nested) == 3
    assert max(abs(row["k"]) for row in side) < min(row["k"] for row in nested)
    assert min(row["loss_db"] for row in side) > max(row["loss_db"] for row in nested)


def test_kept_study_output_matches_a_fresh_run(library):
    with open(KEPT) as handle:
        kept = handle.read()
    paths = sorted(glob.glob(os.path.join(str(library), "sidecar", "transformer_*.json")))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "transformer_study.py"), *paths],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout in kept, "renew the study output kept in tests/cases"


def test_study_of_a_record_without_windings_fails(tmp_path):
    with pytest.raises(GeometryError):
        transformer_figures({"cell": "transformer_side_s"})
    broken = tmp_path / "transformer_side_s.json"
    broken.write_text("{ not json")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "transformer_study.py"), str(broken)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read the record" in result.stderr


def test_study_of_a_winding_with_a_missing_key_fails(library):
    record = next(iter(_records(library).values()))
    del record["windings"][1]["d_um"]
    with pytest.raises(GeometryError):
        transformer_figures(record)
