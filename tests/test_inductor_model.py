# Inductor model against the Neumann sum, lEstim, hand calculations and ngspice
import cmath
import json
import math
import os

import pytest

from ametripler.model import inductor, neumann, spiral
from ametripler.model.inductor import ModelError
from ametripler.model.spiral import GeometryError, Size
from conftest import run_ngspice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TABLE = json.load(open(os.path.join(CASES, "inductor_sizes.json")))
SIZES = TABLE["sizes"]
DEFAULTS = TABLE["defaults"]
DRAWN = spiral.read_drawn(os.path.join(CASES, "inductor_polygons.json"))
NAMES = [entry["name"] for entry in SIZES]


def arguments(entry):
    return entry["pcell"], entry["w_um"], entry["s_um"], entry["d_um"], entry["nr_r"]


def is_default(entry):
    default = DEFAULTS[entry["pcell"]]
    return all(entry[key] == default[key] for key in ("w_um", "s_um", "d_um", "nr_r"))


def estimate_case(entry):
    if not is_default(entry):
        reason = (f"the PCell's lEstim is its fixed default ({DEFAULTS[entry['pcell']]['l_estimate_ph']} pH) "
                  "and is not recomputed for this geometry")
        return pytest.param(entry, id=entry["name"], marks=pytest.mark.xfail(strict=False, reason=reason))
    if entry["pcell"] == "inductor2":
        reason = ("the model (40.1 pH) and the Neumann sum (40.4 pH) agree, but the PCell's lEstim "
                  "(33.3 pH) is 20 % lower")
        return pytest.param(entry, id=entry["name"], marks=pytest.mark.xfail(strict=False, reason=reason))
    return pytest.param(entry, id=entry["name"])


# model against the Neumann sum
@pytest.mark.parametrize("entry", SIZES, ids=NAMES)
def test_inductance_within_tolerance_of_neumann(entry):
    model = inductor.figures(*arguments(entry))
    summed = neumann.coil(Size(*arguments(entry)))
    error = inductor.relative_error(model["l_ph"], summed["l_ph"])
    print(f"{entry['name']}: model {model['l_ph']:.1f} pH, Neumann {summed['l_ph']:.1f} pH ({error:+.1%})")
    assert inductor.agrees(model["l_ph"], summed["l_ph"], inductor.NEUMANN_TOLERANCE)
    assert model["l_ref_ph"] == pytest.approx(model["l_ph"], rel=1e-9)
    if entry["pcell"] == "inductor3":
        print(f"{entry['name']}: k model {model['k']:.3f}, Neumann {summed['k']:.3f}")
        assert inductor.coupling_agrees(model["k"], summed["k"])
        assert inductor.agrees(model["l_half_ph"], summed["l_half_ph"], inductor.NEUMANN_TOLERANCE)


@pytest.mark.parametrize("entry", [estimate_case(entry) for entry in SIZES])
def test_inductance_within_tolerance_of_pcell_estimate(entry):
    estimate = spiral.spice_number(DRAWN[entry["name"]]["pcell_parameters"]["lEstim"]) * 1e12
    model = inductor.figures(*arguments(entry))["l_ph"]
    print(f"{entry['name']}: model {model:.1f} pH, lEstim {estimate:.1f} pH")
    assert inductor.agrees(model, estimate, inductor.ESTIMATE_TOLERANCE)


def test_pcell_estimate_is_a_fixed_default():
    for name, drawn in DRAWN.items():
        estimate = spiral.spice_number(drawn["pcell_parameters"]["lEstim"]) * 1e12
        assert estimate == pytest.approx(DEFAULTS[drawn["pcell"]]["l_estimate_ph"], abs=1e-6), name


@pytest.mark.parametrize("scale, tolerance, expected", [
    (1.09, inductor.NEUMANN_TOLERANCE, True), (1.11, inductor.NEUMANN_TOLERANCE, False),
    (0.89, inductor.NEUMANN_TOLERANCE, False), (0.91, inductor.NEUMANN_TOLERANCE, True),
    (1.14, inductor.ESTIMATE_TOLERANCE, True), (1.16, inductor.ESTIMATE_TOLERANCE, False),
    (0.84, inductor.ESTIMATE_TOLERANCE, False),
])
def test_comparison_holds_each_tolerance(scale, tolerance, expected):
    reference = neumann.coil(Size("inductor3", 2.0, 2.1, 25.84, 2))["l_ph"]
    assert inductor.agrees(reference * scale, reference, tolerance) is expected


@pytest.mark.parametrize("value, reference", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0),
                                              (1.0, float("inf")), (True, 1.0), ("1", 1.0)])
def test_comparison_refuses_bad_numbers(value, reference):
    with pytest.raises(ModelError):
        inductor.agrees(value, reference, 0.1)


def test_coupling_comparison_in_both_orders():
    assert inductor.coupling_agrees(0.43, 0.40)
    assert not inductor.coupling_agrees(0.44, 0.40)
    assert not inductor.coupling_agrees(0.40, 0.44)
    assert not inductor.coupling_agrees(-0.40, 0.40)
    with pytest.raises(ModelError):
        inductor.coupling_agrees(1.2, 0.4)


# resistance against hand calculations
def test_resistance_of_one_wide_turn_at_125c_by_hand():
    print("inductor2 w=10 s=2.1 d=60 nr_r=1, TopMetal2 only, no vias")

    # centreline: octagon 70 um across flats, two 36 um leads, 12.1 um gap between them
    octagon = 8 * 70.0 * math.tan(math.pi / 8)
    length = octagon + 2 * 36.0 - 12.1
    assert length == pytest.approx(291.860, abs=1e-3)
    rdc_27 = 0.011 * length / 10.0
    rdc_125 = rdc_27 * (1 + 3.8e-3 * (125 - 27))

    # round wire of radius a = w t / (w + t) = 2.308 um at 24 GHz and 125 C: R/R_dc = x/2 + 1/4 + 3/(64 x)
    resistivity = 0.011 * 3e-6 * 1.3724
    depth = math.sqrt(resistivity / (math.pi * 4e-7 * math.pi * 24e9))
    x = 30 / 13 * 1e-6 / depth
    r24_125 = rdc_125 * (x / 2 + 0.25 + 3 / (64 * x))
    print(f"hand: R_dc 27 C {rdc_27:.4f}, 125 C {rdc_125:.4f} ohm; skin depth {depth * 1e6:.3f} um, "
          f"a/delta {x:.3f}, R(24 GHz, 125 C) {r24_125:.4f} ohm")
    assert rdc_125 == pytest.approx(0.4406, abs=1e-4)
    assert r24_125 == pytest.approx(0.8517, abs=1e-3)

    model = inductor.figures("inductor2", 10.0, 2.1, 60.0, 1)
    print(f"model: R_dc 125 C {model['rdc_125c_ohm']:.4f}, R(24 GHz, 125 C) {model['r_125c_ohm']:.4f} ohm")
    assert model["rdc_27c_ohm"] == pytest.approx(rdc_27, rel=1e-3)
    assert model["rdc_125c_ohm"] == pytest.approx(rdc_125, rel=1e-3)
    assert model["r_125c_ohm"] == pytest.approx(r24_125, rel=0.015)
    assert inductor.skin_resistance(0.011, 3.0, 10.0, length, 24e9, 125.0) == pytest.approx(r24_125, rel=0.015)


def test_resistance_of_default_inductor3_at_125c_by_hand():
    print("inductor3 w=2 s=2.1 d=25.84 nr_r=2: TopMetal2 coil, TopMetal1 leads and crossing, four vias")

    # lengths: two octagons of 27.84 and 36.06 um across flats, 36.1 um leads at x = 4.1 um
    turns = 8 * math.tan(math.pi / 8) * (27.84 + 36.06)
    crossing = 2 * 3.35 + 2.0 + (math.sqrt(2) - 1) * 4.1
    total = turns + 2 * 36.1 - 2 * 4.1 + 2 * (math.sqrt(2) - 1) * 4.1
    metal1 = 2 * 36.1 + crossing
    metal2 = total - metal1
    rdc_27 = 0.011 * metal2 / 2 + 0.018 * metal1 / 2 + 4 * 1.1
    rdc_125 = rdc_27 * 1.3724
    print(f"hand: TopMetal2 {metal2:.2f} um, TopMetal1 {metal1:.2f} um, R_dc {rdc_27:.4f} and {rdc_125:.4f} ohm")
    assert rdc_27 == pytest.approx(6.2244, abs=1e-3)

    # skin effect on each metal at 125 C, vias unchanged by frequency
    r24 = (inductor.skin_resistance(0.011, 3.0, 2.0, metal2, 24e9, 125.0)
           + inductor.skin_resistance(0.018, 2.0, 2.0, metal1, 24e9, 125.0) + 4 * 1.1 * 1.3724)
    model = inductor.figures("inductor3", 2.0, 2.1, 25.84, 2)
    print(f"hand R(24 GHz, 125 C) {r24:.3f} ohm, model {model['r_125c_ohm']:.3f} ohm")
    assert model["rdc_125c_ohm"] == pytest.approx(rdc_125, rel=1e-3)
    assert model["r_125c_ohm"] == pytest.approx(r24, rel=0.02)


def test_skin_ladder_follows_the_round_wire():
    fit = inductor.load_fit()
    for nu in (0.3, 1, 3, 10, 30, 120):
        ratio = inductor.ladder_ratio(nu, fit["sections"]).real
        assert ratio == pytest.approx(float(inductor.skin_ratio(nu).real), rel=0.005), nu


def test_round_wire_limits_by_hand():
    # low frequency: R/R_dc = 1 + x^4/48 and L_int = mu0/8pi, that is X/R_dc = x^2/4; high: x/2 + 1/4
    low = complex(inductor.skin_ratio(0.04))
    assert low.real == pytest.approx(1 + 0.04 ** 2 / 48, rel=1e-6)
    assert low.imag == pytest.approx(0.04 / 4, rel=1e-3)
    assert float(inductor.skin_ratio(400).real) == pytest.approx(20 / 2 + 0.25 + 3 / (64 * 20), rel=1e-3)
    with pytest.raises(ModelError):
        inductor.skin_ratio(500)


# ngspice against the Python formulas
DECK = """* inductor model check
.include {model}
x_diff la1 lc1 0 0 inductor3 w=4u s=2.1u d=60u nr_r=2
i_diff 0 la1 dc 0 ac 1
x_open la2 0 lb2 0 inductor3 w=4u s=2.1u d=60u nr_r=2
i_open 0 la2 dc 0 ac 1
x_short la3 0 0 0 inductor3 w=4u s=2.1u d=60u nr_r=2
i_short 0 la3 dc 0 ac 1
x_openb nb5 0 la5 0 inductor3 w=4u s=2.1u d=60u nr_r=2
i_openb 0 la5 dc 0 ac 1
x_two la4 0 0 inductor2 w=2u s=2.1u d=15.48u nr_r=1
i_two 0 la4 dc 0 ac 1
{temperature_line}
.control
set num_threads=1
ac lin 1 24g 24g
print v(la1) v(la2) v(la3) v(la4) v(la5)
.endc
.end
"""


def ngspice_values(output):
    values = {}
    for line in output.splitlines():
        if line.startswith("v(la") and "=" in line:
            name, text = line.split("=")
            real, imaginary = (float(part) for part in text.split(","))
            values[name.strip()] = complex(real, imaginary)
    return values


@pytest.mark.parametrize("temperature, line", [(27.0, ".temp 27"), (125.0, ".temp 125"),
                                               (125.0, ".options temp=125 tnom=50")])
def test_ngspice_subcircuit_matches_python(root, tmp_path, temperature, line):
    print(f"ngspice AC at 24 GHz with '{line}' against the Python nodal solution at {temperature:g} C")
    deck = DECK.format(model=os.path.join(root, "models", "inductors.spice"), temperature_line=line)
    (tmp_path / "model.sp").write_text(deck)
    result = run_ngspice("model.sp", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    measured = ngspice_values(result.stdout)
    assert len(measured) == 5, result.stdout[-2000:]
    size = ("inductor3", 4.0, 2.1, 60.0, 2)
    expected = {
        "v(la1)": inductor.solve(*size, 24e9, temperature, "la", ("sub", "lb")),
        "v(la2)": inductor.solve(*size, 24e9, temperature, "la", ("sub", "lc")),
        "v(la3)": inductor.solve(*size, 24e9, temperature, "la", ("sub", "lc", "lb")),
        "v(la4)": inductor.solve("inductor2", 2.0, 2.1, 15.48, 1, 24e9, temperature, "la", ("sub", "lb")),
        "v(la5)": inductor.solve(*size, 24e9, temperature, "lb", ("sub", "lc")),
    }
    for name, value in expected.items():
        print(f"{name}: ngspice {measured[name]:.4f}, Python {value:.4f}")
        assert measured[name].real == pytest.approx(value.real, rel=1e-4)
        assert measured[name].imag == pytest.approx(value.imag, rel=1e-4)

    # k from the open and short measurements: Z_ab^2 = (Z_a,open - Z_a,short) Z_b,open
    mutual = cmath.sqrt((measured["v(la2)"] - measured["v(la3)"]) * measured["v(la5)"])
    mutual = mutual if mutual.imag > 0 else -mutual
    k = mutual.imag / math.sqrt(measured["v(la2)"].imag * measured["v(la5)"].imag)
    formula = inductor.evaluate(*size)["kk"]
    print(f"k from open/short at 24 GHz {k:.4f}, formula {formula:.4f}")
    assert k == pytest.approx(formula, abs=0.02)

    # L of the whole coil from the la-lb impedance, the capacitors' part taken out by the Python solution
    omega = 2 * math.pi * 24e9
    bare = inductor.solve(*size, 24e9, temperature, "la", ("sub", "lb"), capacitors=False)
    loading = expected["v(la1)"].imag / bare.imag
    model = inductor.figures(*size)
    print(f"L from ngspice {measured['v(la1)'].imag / omega / loading * 1e12:.1f} pH, model {model['l_ph']:.1f} pH")
    assert measured["v(la1)"].imag / omega / loading * 1e12 == pytest.approx(model["l_ph"], rel=0.01)


CSUB_DECK = """* shunt capacitance switch
.include {model}
x_on la1 0 0 inductor2 w=2u s=2.1u d=15.48u nr_r=1
i_on 0 la1 dc 0 ac 1
x_off la2 0 0 inductor2 w=2u s=2.1u d=15.48u nr_r=1 csub=0
i_off 0 la2 dc 0 ac 1
x_tap la3 lc3 0 0 inductor3 w=4u s=2.1u d=60u nr_r=2 csub=0
i_tap 0 la3 dc 0 ac 1
.temp 27
.control
set num_threads=1
ac lin 1 24g 24g
print v(la1) v(la2) v(la3)
.endc
.end
"""


def test_csub_zero_switches_off_the_shunt_capacitance(root, tmp_path):
    print("ngspice AC at 24 GHz with csub=1 and csub=0 against the Python solution with and without C")
    (tmp_path / "csub.sp").write_text(CSUB_DECK.format(model=os.path.join(root, "models", "inductors.spice")))
    result = run_ngspice("csub.sp", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    measured = ngspice_values(result.stdout)
    small = ("inductor2", 2.0, 2.1, 15.48, 1)
    expected = {
        "v(la1)": inductor.solve(*small, 24e9, 27.0, "la", ("sub", "lb")),
        "v(la2)": inductor.solve(*small, 24e9, 27.0, "la", ("sub", "lb"), capacitors=False),
        "v(la3)": inductor.solve("inductor3", 4.0, 2.1, 60.0, 2, 24e9, 27.0, "la", ("sub", "lb"),
                                 capacitors=False),
    }
    for name, value in expected.items():
        print(f"{name}: ngspice {measured[name]:.4f}, Python {value:.4f}")
        assert measured[name].real == pytest.approx(value.real, rel=1e-4)
        assert measured[name].imag == pytest.approx(value.imag, rel=1e-4)
    assert abs(measured["v(la1)"] - measured["v(la2)"]) > 1e-3 * abs(measured["v(la2)"])


def test_shunt_shares_follow_the_model_capacitors():
    assert inductor.shunt_shares("inductor2", 5.0, 2.1, 60.0, 1) == {"la": 0.5, "lb": 0.5}
    values = inductor.evaluate("inductor3", 4.0, 2.1, 60.0, 2)
    total = 2 * values["cend"] + values["cctr"]
    shares = inductor.shunt_shares("inductor3", 4.0, 2.1, 60.0, 2)
    print(f"inductor3 4/2.1/60: la {shares['la']:.4f}, lc {shares['lc']:.4f}, lb {shares['lb']:.4f}")
    assert shares == pytest.approx({"la": values["cend"] / total, "lb": values["cend"] / total,
                                    "lc": values["cctr"] / total}, rel=1e-12)
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-12)
    parts, amounts, _ = inductor.element_values("inductor3", 4.0, 2.1, 60.0, 2, csub=0.0)
    assert [amounts[name] for kind, name, *_ in parts if kind == "C"] == [0.0, 0.0, 0.0]


def test_ngspice_stops_on_a_size_the_pcell_cannot_draw(root, tmp_path):
    deck = DECK.format(model=os.path.join(root, "models", "inductors.spice"), temperature_line=".temp 27")
    deck = deck.replace("x_two la4 0 0 inductor2 w=2u s=2.1u d=15.48u nr_r=1",
                        "x_two la4 0 0 inductor2 w=2u s=2.1u d=12u nr_r=1")
    (tmp_path / "bad.sp").write_text(deck)
    result = run_ngspice("bad.sp", tmp_path)
    assert "v(la" not in result.stdout
    assert "error" in (result.stdout + result.stderr).lower()


# model file, fits and stack
def test_model_file_is_current(root):
    with open(os.path.join(root, "models", "inductors.spice")) as handle:
        committed = handle.read()
    assert committed.startswith("* Lumped models")
    assert "Generated by python3 -m ametripler.model.inductor" in committed.splitlines()[1]
    assert committed == inductor.spice_text(), "models/inductors.spice is stale: run python3 -m ametripler.model.inductor"


def test_stale_model_file_fails_the_check(tmp_path, capsys):
    stale = tmp_path / "inductors.spice"
    stale.write_text(inductor.spice_text().replace("tc1=0.0038", "tc1=0.0039"))
    with pytest.raises(SystemExit) as exit:
        inductor.main(["--check", "--out", str(stale)])
    assert exit.value.code != 0
    stale.write_text(inductor.spice_text())
    inductor.main(["--check", "--out", str(stale)])


def test_fit_file_reproduces():
    fit = inductor.load_fit()
    ladder = inductor.fit_ladder()
    assert ladder["sections"] == fit["data"]["ladder"]["sections"]
    rows = fit["data"]["coupling"]["data"]
    coefficients, error = inductor.fit_coupling(rows)
    assert coefficients == pytest.approx(fit["coupling"], abs=1e-5)
    assert error <= inductor.COUPLING_TOLERANCE
    for turns, w, s, d, k in (rows[0], rows[-1]):
        print(f"Neumann coupling of the coil nr_r={turns} w={w} s={s} d={d}: stored {k}")
        assert inductor.coil_coupling(turns, w, s, d) == pytest.approx(k, abs=1e-5)


def test_garbled_fit_file_fails(tmp_path):
    with pytest.raises(ModelError):
        inductor.load_fit(str(tmp_path / "missing.json"))
    broken = tmp_path / "fit.json"
    broken.write_text(json.dumps({"ladder": {"sections": [[1, 2]]}, "coupling": {"coefficients": [1, 2, 3, 4]}}))
    with pytest.raises(ModelError, match="ladder sections"):
        inductor.load_fit(str(broken))


def test_stack_matches_the_kit_itf(kit):
    stack = inductor.read_itf(os.path.join(kit.root, inductor.ITF_FILE))
    assert stack["dielectrics"] == inductor.DIELECTRICS + stack["dielectrics"][len(inductor.DIELECTRICS):]
    for name, metal in inductor.METALS.items():
        assert stack["metals"][name] == metal
    assert stack["vias"]["TopVia2"] == inductor.TOPVIA2_OHM
    assert inductor.height_um("TopMetal1") == pytest.approx(6.43)
    assert inductor.height_um("TopMetal2") == pytest.approx(11.23)


def test_garbled_itf_fails(tmp_path):
    with pytest.raises(ModelError):
        inductor.read_itf(str(tmp_path / "missing.itf"))
    garbled = tmp_path / "garbled.itf"
    garbled.write_text("DIELECTRIC ox1 {THICKNESS=abc ER=4.1}\nDIELECTRIC Trench {THICKNESS=0.4 ER=8.85}\n")
    with pytest.raises(ModelError, match="not understood"):
        inductor.read_itf(str(garbled))


def test_capacitance_per_area_by_hand():
    # eps0 over the sum of t/er from the substrate plane, in aF/um2
    metal1 = 0.4 / 3.95 + 0.04 / 6.5 + (0.64 + 0.92 + 3 * 1.03 + 1.34) / 4.1
    metal2 = metal1 + 4.8 / 4.1
    for layer, oxide in (("TopMetal1", metal1), ("TopMetal2", metal2)):
        assert inductor.oxide_um(layer) == pytest.approx(oxide, rel=1e-9)
    assert 8.8541878128e-12 / metal1 * 1e12 == pytest.approx(5.645, abs=1e-3)
    assert 8.8541878128e-12 / metal2 * 1e12 == pytest.approx(3.232, abs=1e-3)


# refused sizes
@pytest.mark.parametrize("pcell, w, s, d, nr_r, message", [
    ("inductor2", 2.0, 2.1, 15.48, 2.5, "whole number"),
    ("inductor2", 2.0, 2.1, 15.48, 0, "whole number"),
    ("inductor2", 2.0, 2.1, 15.48, "1", "whole number"),
    ("inductor2", -2.0, 2.1, 15.48, 1, "at least"),
    ("inductor2", 2.0, 2.1, 14.0, 1, "below the PCell's minimum"),
    ("inductor3", 2.0, 2.1, 25.83, 2, "below the PCell's minimum"),
    ("inductor3", 2.0, 2.1, 60.0, 3, "even nr_r"),
    ("inductor2", float("nan"), 2.1, 15.48, 1, "finite number"),
    ("inductor4", 2.0, 2.1, 15.48, 1, "no inductor PCell"),
])
def test_model_refuses_sizes_the_pcell_cannot_draw(pcell, w, s, d, nr_r, message):
    with pytest.raises(GeometryError, match=message):
        inductor.figures(pcell, w, s, d, nr_r)
