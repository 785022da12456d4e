# Spectrum figures and waveform tables
import math
import os

import jinja2
import numpy as np
import pytest

from ametripler.analysis.spectrum import (SETTLE_LIMIT_DB, SpectrumError, balance, bins, check_settled, dbm, floor,
                                          goertzel, harmonic_figures, phasors, return_loss_db, settle_db,
                                          sidebands, window)
from ametripler.wrdata import BenchError, read_waveforms
from conftest import run_ngspice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
INPUT = 8e9
POINTS = 128
PERIODS = 8
STEP = 1 / (POINTS * INPUT)


def grid(periods, points=POINTS):
    # The last sample lies one step before a period boundary, so a window ending there
    # starts on a boundary and reads the phases as written.
    return np.arange(periods * points) * (1 / (points * INPUT))


def tones(time, levels, frequency=INPUT):
    signal = np.zeros_like(time)
    for harmonic, (amplitude, degrees) in levels.items():
        signal += amplitude * np.cos(2 * math.pi * harmonic * frequency * time + math.radians(degrees))
    return signal


def degrees(phasor):
    return math.degrees(np.angle(phasor))


# bin counts

def test_bins_counts_whole_cycles():
    print("24 GHz in 20 ns and 8 GHz in 1 ns")
    assert bins(24e9, 20e-9) == 480
    assert bins(8e9, 1e-9) == 8
    assert bins(8e9, 1e-9 * (1 + 5e-7)) == 8


@pytest.mark.parametrize("frequency, duration", [
    (8e9, 1.01e-9), (8e9, 1e-9 * (1 + 2e-6)), (8e9, 0.01e-9), (0.0, 1e-9), (8e9, -1e-9), (math.nan, 1e-9),
])
def test_bins_refuses_part_cycles(frequency, duration):
    print(f"{frequency:g} Hz in {duration:g} s")
    with pytest.raises(SpectrumError):
        bins(frequency, duration)


# FFT and Goertzel against known tones
# Hand calculation in 50 ohm, P = A^2 / (2 R):
#   0.2 V  -> 0.4 mW   -> -3.979 dBm
#   0.1 V  -> 0.1 mW   -> -10 dBm
#   1 mV   -> 1e-5 mW  -> -50 dBm
#   3 mV   -> 9e-5 mW  -> -40.458 dBm

LEVELS = {1: (0.2, 30.0), 2: (0.001, 90.0), 3: (0.1, -60.0), 4: (0.003, 0.0)}
DBM = {1: -3.9794, 2: -50.0, 3: -10.0, 4: -40.4576}


def test_phasors_and_goertzel_read_known_tones():
    print("four harmonics of 8 GHz, last 8 of 12 periods at 128 points a period")
    time = grid(12)
    samples = window(time, tones(time, LEVELS), INPUT, PERIODS)
    assert len(samples) == PERIODS * POINTS
    read = phasors(samples, PERIODS, LEVELS)
    for (harmonic, (amplitude, phase)), phasor in zip(LEVELS.items(), read):
        recursion = goertzel(samples, harmonic * PERIODS)
        print(f"harmonic {harmonic}: fft {abs(phasor):.6f} V {degrees(phasor):+.3f} deg, "
              f"goertzel {abs(recursion):.6f} V {degrees(recursion):+.3f} deg, {dbm(abs(phasor)):.4f} dBm")
        assert abs(phasor) == pytest.approx(amplitude, rel=1e-9)
        assert degrees(phasor) == pytest.approx(phase, abs=1e-6)
        assert recursion == pytest.approx(phasor, rel=1e-9)
        assert dbm(abs(phasor)) == pytest.approx(DBM[harmonic], abs=1e-4)


def test_dbm_by_hand():
    print("0.1 V peak in 50 ohm is 0.1 mW, in 100 ohm 0.05 mW")
    assert dbm(0.1) == pytest.approx(-10.0, abs=1e-12)
    assert dbm(0.1, resistance=100.0) == pytest.approx(-13.0103, abs=1e-4)
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-12)


@pytest.mark.parametrize("amplitude, resistance", [
    (0.0, 50.0), (-0.1, 50.0), (math.nan, 50.0), (math.inf, 50.0), (0.1, 0.0), (0.1, math.nan),
])
def test_dbm_refuses_bad_input(amplitude, resistance):
    print(f"{amplitude} V in {resistance} ohm")
    with pytest.raises(SpectrumError):
        dbm(amplitude, resistance)


# Hand calculation for order 3, the levels above and 0 dBm available:
#   output -10 dBm, gain -10 dB, hrr1 -10 - (-3.979) = -6.021, hrr2 40, hrr4 30.458
# Swapping harmonics 1 and 3 and harmonics 2 and 4:
#   output -3.979 dBm, hrr1 +6.021, hrr2 -3.979 - (-40.458) = 36.479, hrr4 46.021
@pytest.mark.parametrize("levels, expected", [
    ({1: 0.2, 2: 0.001, 3: 0.1, 4: 0.003},
     {"output_dbm": -10.0, "conv_gain_db": -10.0, "hrr1_dbc": -6.0206, "hrr2_dbc": 40.0, "hrr4_dbc": 30.4576}),
    ({1: 0.1, 2: 0.003, 3: 0.2, 4: 0.001},
     {"output_dbm": -3.9794, "conv_gain_db": -3.9794, "hrr1_dbc": 6.0206, "hrr2_dbc": 36.4782,
      "hrr4_dbc": 46.0206}),
])
def test_harmonic_figures_follow_the_levels(levels, expected):
    print(f"harmonic levels {levels} V")
    time = grid(PERIODS)
    signal = tones(time, {harmonic: (amplitude, 10.0 * harmonic) for harmonic, amplitude in levels.items()})
    figures = harmonic_figures(signal, PERIODS, available_dbm=0.0)
    print({key: value for key, value in figures.items() if key != "harmonic_dbm"})
    assert set(figures) == {"output_dbm", "conv_gain_db", "hrr1_dbc", "hrr2_dbc", "hrr4_dbc", "harmonic_dbm",
                            "goertzel_diff_db"}
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, abs=1e-4), key
    assert set(figures["harmonic_dbm"]) == {1, 2, 3, 4}
    assert figures["goertzel_diff_db"] < 1e-9


def test_harmonic_figures_of_a_doubler():
    print("order 2 over 3 harmonics reads hrr1 and hrr3 only")
    time = grid(PERIODS)
    figures = harmonic_figures(tones(time, LEVELS), PERIODS, available_dbm=-20.0, order=2, count=3)
    assert figures["output_dbm"] == pytest.approx(-50.0, abs=1e-6)
    assert figures["conv_gain_db"] == pytest.approx(-30.0, abs=1e-6)
    assert figures["hrr1_dbc"] == pytest.approx(-50.0 + 3.9794, abs=1e-4)
    assert figures["hrr3_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert "hrr4_dbc" not in figures and "hrr2_dbc" not in figures


def test_harmonic_figures_refuse_an_order_above_the_count():
    print("order 3 with 2 harmonics read")
    with pytest.raises(SpectrumError, match="order"):
        harmonic_figures(tones(grid(PERIODS), LEVELS), PERIODS, 0.0, order=3, count=2)


def test_goertzel_diff_is_small_for_clean_input():
    print("clean tones plus a -80 dBc noise floor")
    time = grid(PERIODS)
    noise = np.random.default_rng(7).normal(scale=1e-5, size=len(time))
    figures = harmonic_figures(tones(time, LEVELS) + noise, PERIODS, available_dbm=0.0)
    print(f"goertzel_diff_db = {figures['goertzel_diff_db']:.2e}")
    assert figures["goertzel_diff_db"] < 1e-6


def test_goertzel_does_not_use_the_fft(monkeypatch):
    print("numpy.fft removed while the recursion runs")
    samples = tones(grid(PERIODS), LEVELS)
    expected = phasors(samples, PERIODS, [3])[0]
    monkeypatch.setattr(np, "fft", None)
    assert goertzel(samples, 3 * PERIODS) == pytest.approx(expected, rel=1e-9)


# window and phasor refusals

def test_window_ends_at_the_given_sample():
    time = grid(12)
    end = time[1300]
    print(f"window of 8 periods ending at {end:.6g} s")
    read = window(time, time, INPUT, PERIODS, end=end)
    assert len(read) == PERIODS * POINTS
    assert read[-1] == end
    assert read[0] == pytest.approx(end - (len(read) - 1) * STEP, rel=1e-12)


def test_window_fills_the_whole_record():
    print("a record of exactly 8 periods")
    time = grid(PERIODS)
    assert len(window(time, time, INPUT, PERIODS)) == len(time)


def test_window_refuses_a_part_period():
    print("8 GHz periods on a grid of 127.5 points a period")
    time = np.arange(2000) / (127.5 * INPUT)
    assert len(window(time, time, INPUT, 2)) == 255
    with pytest.raises(SpectrumError, match="not an integer number of periods on this grid"):
        window(time, time, INPUT, 1)
    with pytest.raises(SpectrumError, match="not an integer number of periods on this grid"):
        window(grid(12), grid(12), 8.1e9, PERIODS)


@pytest.mark.parametrize("error, passes", [(1e-7, True), (1e-5, False)])
def test_window_refuses_a_non_uniform_grid(error, passes):
    print(f"one sample moved by {error:g} of a step")
    time = grid(12)
    time[700] += error * STEP
    if passes:
        window(time, time, INPUT, PERIODS)
    else:
        with pytest.raises(SpectrumError, match="not uniform"):
            window(time, time, INPUT, PERIODS)


def test_window_refuses_more_than_the_record():
    print("8 periods asked of a record one sample short of 8 periods")
    time = grid(PERIODS)[1:]
    with pytest.raises(SpectrumError, match="starts before the record"):
        window(time, time, INPUT, PERIODS)
    with pytest.raises(SpectrumError, match="starts before the record"):
        window(grid(12), grid(12), INPUT, PERIODS, end=grid(12)[1022])


@pytest.mark.parametrize("case", ["off grid", "outside", "unequal", "nan", "single"])
def test_window_refuses_bad_input(case):
    print(case)
    time = grid(12)
    signal = tones(time, LEVELS)
    end = None
    if case == "off grid":
        end = time[1500] + 0.5 * STEP
    elif case == "outside":
        end = time[-1] + STEP
    elif case == "unequal":
        signal = signal[:-1]
    elif case == "nan":
        signal[20] = math.nan
    elif case == "single":
        time, signal = time[:1], signal[:1]
    with pytest.raises(SpectrumError):
        window(time, signal, INPUT, PERIODS, end=end)


def test_phasors_refuse_nyquist():
    print("64 samples of one period: harmonic 31 is read, 32 is at Nyquist")
    samples = np.cos(2 * math.pi * 31 * np.arange(64) / 64)
    assert abs(phasors(samples, 1, [31])[0]) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(SpectrumError, match="Nyquist"):
        phasors(samples, 1, [32])
    with pytest.raises(SpectrumError, match="Nyquist"):
        phasors(samples, 1, [1, 40])
    with pytest.raises(SpectrumError, match="Nyquist"):
        goertzel(samples, 32)


@pytest.mark.parametrize("samples, harmonics", [
    ([0.5], [1]), ([], [1]), ([0.1, math.inf, 0.2, 0.3], [1]), ([0.0] * 16, [0]), ([0.0] * 16, [1.5]),
    ([0.0] * 16, []), (["0.1"] * 16, [1]),
])
def test_phasors_refuse_bad_input(samples, harmonics):
    print(f"{len(samples)} samples, harmonics {harmonics}")
    with pytest.raises(SpectrumError):
        phasors(samples, 1, harmonics)


# antiphase balance
# A leads the antiphase of B by 5 degrees and is 1 dB larger: (1, 5); swapped: (-1, -5).

@pytest.mark.parametrize("first, second, expected", [
    ((1.0, 185.0), (0.0, 0.0), (1.0, 5.0)),
    ((0.0, 0.0), (1.0, 185.0), (-1.0, -5.0)),
    ((0.0, -179.0), (0.0, 0.0), (0.0, 1.0)),
    ((0.0, 179.0), (0.0, 0.0), (0.0, -1.0)),
])
def test_balance_reads_amplitude_and_phase(first, second, expected):
    print(f"A at {first[0]} dB {first[1]} deg, B at {second[0]} dB {second[1]} deg")
    time = grid(PERIODS)
    samples_a = tones(time, {1: (0.3 * 10 ** (first[0] / 20), first[1]), 3: (0.05, 12.0)})
    samples_b = tones(time, {1: (0.3 * 10 ** (second[0] / 20), second[1]), 3: (0.07, -40.0)})
    amplitude, phase = balance(samples_a, samples_b, PERIODS)
    print(f"balance {amplitude:+.4f} dB, {phase:+.4f} deg")
    assert amplitude == pytest.approx(expected[0], abs=1e-9)
    assert phase == pytest.approx(expected[1], abs=1e-9)


def test_balance_wraps_in_phase_nodes_to_plus_180():
    print("two equal nodes read 180 degrees, never -180")
    samples = tones(grid(PERIODS), {1: (0.3, 0.0)})
    assert balance(samples, samples, PERIODS) == (0.0, 180.0)


def test_balance_refuses_bad_input():
    print("unequal lengths and a node without the harmonic")
    samples = tones(grid(PERIODS), {1: (0.3, 0.0)})
    with pytest.raises(SpectrumError):
        balance(samples, samples[:-1], PERIODS)
    with pytest.raises(SpectrumError, match="zero"):
        balance(samples, np.zeros_like(samples), PERIODS)


# large-signal return loss
# Hand calculation, gamma = (R - 50) / (R + 50):
#   100 ohm: gamma 1/3, 20 log10(3) = 9.542 dB
#   97.04 ohm: gamma 0.31991, 9.899 dB (just short of a 10 dB limit)
#   95.48 ohm: gamma 0.31262, 10.100 dB (just past it)
#   25.76 ohm = 2500 / 97.04: gamma -0.31991, 9.899 dB
#   50 + j50 and 50 - j50 ohm: |gamma| = |j / (2 + j)| = 1 / sqrt(5), 10 log10(5) = 6.990 dB
#   100 ohm with the current reversed: Z -100 ohm, gamma 3, -9.542 dB

def port(impedance, sign=1.0):
    time = grid(PERIODS)
    current = tones(time, {1: (0.004, 20.0), 3: (0.001, 0.0)})
    voltage = tones(time, {1: (0.004 * abs(impedance), 20.0 + degrees(impedance)), 3: (0.03, 70.0)})
    return voltage, sign * current


@pytest.mark.parametrize("impedance, sign, expected", [
    (100.0, 1.0, 9.5424), (97.04, 1.0, 9.8994), (95.48, 1.0, 10.0997), (2500 / 97.04, 1.0, 9.8994),
    (50 + 50j, 1.0, 6.9897), (50 - 50j, 1.0, 6.9897), (100.0, -1.0, -9.5424),
])
def test_return_loss_by_hand(impedance, sign, expected):
    print(f"port of {impedance} ohm, current sign {sign:+}")
    value = return_loss_db(*port(impedance, sign), PERIODS)
    print(f"return loss {value:.4f} dB")
    assert value == pytest.approx(expected, abs=1e-4)


def test_return_loss_either_side_of_10_db():
    print("97.04 ohm misses a 10 dB limit and 95.48 ohm meets it")
    assert return_loss_db(*port(97.04), PERIODS) < 10.0
    assert return_loss_db(*port(95.48), PERIODS) > 10.0


def test_return_loss_of_a_perfect_match():
    print("a quarter-period sampled 50 ohm load reads gamma 0 exactly")
    assert return_loss_db([50.0, 0.0, -50.0, 0.0], [1.0, 0.0, -1.0, 0.0], 1) == math.inf
    print("a sampled 50 ohm load reads far above any limit")
    assert return_loss_db(*port(50.0), PERIODS) > 200.0


def test_return_loss_refuses_bad_input():
    print("zero current, unequal lengths, a zero reference, a port of exactly -50 ohm")
    voltage, current = port(100.0)
    with pytest.raises(SpectrumError, match="zero"):
        return_loss_db(voltage, np.zeros_like(current), PERIODS)
    with pytest.raises(SpectrumError):
        return_loss_db(voltage, current[:-1], PERIODS)
    with pytest.raises(SpectrumError):
        return_loss_db(voltage, current, PERIODS, reference=0.0)
    with pytest.raises(SpectrumError, match="no finite reflection"):
        return_loss_db([-50.0, 0.0, 50.0, 0.0], [1.0, 0.0, -1.0, 0.0], 1)


# settling between blocks
# The amplitude grows by a fixed number of dB per block of 8 input periods (1 ns). The early
# block shifted by one block is the late block divided by that growth, so settle_db reads it exactly.

def ramped(block_db):
    time = grid(3 * PERIODS)
    growth = 10 ** (block_db * time / (PERIODS / INPUT) / 20)
    return time, growth * tones(time, {1: (0.2, 0.0), 3: (0.1, 45.0)})


@pytest.mark.parametrize("block_db, settled", [
    (0.0, True), (0.02, False), (-0.02, False), (0.0099, True), (-0.0099, True), (0.0101, False),
    (-0.0101, False),
])
def test_settle_reads_the_ramp(block_db, settled):
    print(f"harmonic 3 ramping {block_db:+} dB per block")
    time, signal = ramped(block_db)
    end = time[2 * PERIODS * POINTS]
    value = settle_db(time, signal, INPUT, PERIODS, end)
    print(f"settle_db = {value:+.6f}")
    assert value == pytest.approx(block_db, abs=1e-9)
    if settled:
        assert check_settled(value) == value
    else:
        with pytest.raises(SpectrumError, match="dB between blocks"):
            check_settled(value)


# The growing harmonic 3 is not periodic in the block and leaks about 2e-6 dB into the fundamental.
def test_settle_reads_the_requested_harmonic():
    print("fundamental steady, harmonic 3 growing 0.05 dB per block")
    time = grid(3 * PERIODS)
    growth = 10 ** (0.05 * time / (PERIODS / INPUT) / 20)
    signal = tones(time, {1: (0.2, 0.0)}) + growth * tones(time, {3: (0.1, 45.0)})
    end = time[2 * PERIODS * POINTS]
    assert settle_db(time, signal, INPUT, PERIODS, end) == pytest.approx(0.05, abs=1e-9)
    assert settle_db(time, signal, INPUT, PERIODS, end, harmonic=1) == pytest.approx(0.0, abs=1e-5)


def test_settle_refuses_bad_input():
    print("no early block, no end, a nan figure")
    time, signal = ramped(0.0)
    with pytest.raises(SpectrumError, match="no room"):
        settle_db(time, signal, INPUT, PERIODS, time[2 * PERIODS * POINTS - 2])
    with pytest.raises(SpectrumError):
        settle_db(time, signal, INPUT, PERIODS, None)
    with pytest.raises(SpectrumError):
        check_settled(math.nan)
    assert SETTLE_LIMIT_DB == 0.01


# supply sidebands
# Hand calculation: (1 + m cos(wm t)) cos(wc t) puts m/2 of the carrier at each sideband,
# so m = 0.1 reads 20 log10(0.05) = -26.02 dBc.

SIDEBAND_POINTS = 20480
CARRIER = 24e9
OFFSET = 50e6


def carrier_record():
    time = np.arange(SIDEBAND_POINTS) * STEP
    return time, 0.3 * np.cos(2 * math.pi * CARRIER * time)


def beside(time, lower, upper):
    """Sidebands of the 0.3 V carrier, each given as a fraction of it."""
    return 0.3 * (lower * np.cos(2 * math.pi * (CARRIER - OFFSET) * time)
                  + upper * np.cos(2 * math.pi * (CARRIER + OFFSET) * time))


def test_sidebands_of_am():
    modulation = 0.1
    print(f"24 GHz carrier, AM at 50 MHz with m = {modulation} on a 20 ns window")
    time, off = carrier_record()
    on = off * (1 + modulation * np.cos(2 * math.pi * OFFSET * time))
    carrier_bin, offset_bin = bins(CARRIER, SIDEBAND_POINTS * STEP), bins(OFFSET, SIDEBAND_POINTS * STEP)
    assert (carrier_bin, offset_bin) == (480, 1)
    spur, floor = sidebands(on, off, carrier_bin, offset_bin)
    print(f"spur {spur:.3f} dBc against {20 * math.log10(modulation / 2):.3f}, floor {floor:.1f} dBc")
    assert spur == pytest.approx(20 * math.log10(modulation / 2), abs=0.01)
    assert floor < -200.0


@pytest.mark.parametrize("lower, upper", [(0.01, 0.03), (0.03, 0.01)])
def test_sidebands_pick_the_worst(lower, upper):
    print(f"lower sideband {lower}, upper {upper} of the carrier")
    time, off = carrier_record()
    on = off + beside(time, lower, upper)
    spur, _ = sidebands(on, off, 480, 1)
    print(f"spur {spur:.3f} dBc")
    assert spur == pytest.approx(20 * math.log10(0.03), abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_sideband_floor_picks_the_worst(lower, upper):
    print(f"tone-off record with sidebands {lower} and {upper} of the carrier")
    time, off = carrier_record()
    off = off + beside(time, lower, upper)
    on = off + 0.3 * 0.01 * np.cos(2 * math.pi * (CARRIER + OFFSET) * time)
    spur, tone_off = sidebands(on, off, 480, 1)
    assert spur == pytest.approx(-40.0, abs=1e-6)
    assert tone_off == pytest.approx(20 * math.log10(3e-4), abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_floor_alone_picks_the_worst(lower, upper):
    print(f"tone-off record alone with sidebands {lower} and {upper} of the carrier")
    time, off = carrier_record()
    off = off + beside(time, lower, upper)
    assert floor(off, 480, 1) == pytest.approx(20 * math.log10(3e-4), abs=1e-6)


@pytest.mark.parametrize("case", ["below", "nyquist", "zero carrier", "nan"])
def test_floor_refuses_bad_input(case):
    time, off = carrier_record()
    arguments = {"below": (off, 1, 2), "nyquist": (off, SIDEBAND_POINTS // 2, 1),
                 "zero carrier": (np.zeros_like(off), 480, 1),
                 "nan": (np.where(time > 1e-9, off, np.nan), 480, 1)}[case]
    print(f"floor with {case}")
    with pytest.raises(SpectrumError):
        floor(*arguments)


@pytest.mark.parametrize("case", ["unequal", "below", "nyquist", "no offset", "zero carrier", "copy"])
def test_sidebands_refuse_bad_input(case):
    print(case)
    time, off = carrier_record()
    on = off * (1 + 0.1 * np.cos(2 * math.pi * OFFSET * time))
    carrier_bin, offset_bin = 480, 1
    if case == "unequal":
        on = on[:-1]
    elif case == "below":
        offset_bin = 480
    elif case == "nyquist":
        carrier_bin, offset_bin = 10000, 240
    elif case == "no offset":
        offset_bin = 0
    elif case == "zero carrier":
        off = np.zeros_like(off)
    elif case == "copy":
        on = off.copy()
    with pytest.raises(SpectrumError):
        sidebands(on, off, carrier_bin, offset_bin)


# wrdata waveform tables

GOOD = "time v(out) i(vdd)\n0 0.1 1e-3\n1e-12 0.2 2e-3\n2e-12 0.3 3e-3\n"


def test_read_waveforms_reads_a_good_table(tmp_path):
    print("three rows, two of three columns asked for")
    (tmp_path / "wave.dat").write_text(GOOD)
    time, values = read_waveforms(tmp_path / "wave.dat", ["i(vdd)", "v(out)"])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert set(values) == {"i(vdd)", "v(out)"}
    assert list(values["v(out)"]) == [0.1, 0.2, 0.3]
    assert list(values["i(vdd)"]) == [1e-3, 2e-3, 3e-3]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "empty"),
    ("time v(out)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n", "missing i\\(vdd\\)"),
    ("v(out) time i(vdd)\n0.1 0 1e-3\n0.2 1e-12 2e-3\n", "expected time"),
    (GOOD.replace("0.2 2e-3", "0.2x 2e-3"), "not a number"),
    (GOOD.replace("0.2 2e-3", "0.2"), "holds 2 values"),
    (GOOD.replace("0.2 2e-3", "0.2 2e-3 5"), "holds 4 values"),
    (GOOD.replace("0.2 2e-3", "nan 2e-3"), "is nan"),
    (GOOD.replace("0.2 2e-3", "0.2 inf"), "is inf"),
    ("time v(out) i(vdd)\n0 0.1 1e-3\n", "at least two"),
    ("time v(out) i(vdd)\n", "at least two"),
    (GOOD.replace("2e-12 0.3", "1e-12 0.3"), "does not increase at line 4"),
    (GOOD.replace("2e-12 0.3", "0.5e-12 0.3"), "does not increase at line 4"),
])
def test_read_waveforms_fails_on_a_bad_table(tmp_path, text, message):
    print(f"table {text!r}")
    if text is not None:
        (tmp_path / "wave.dat").write_text(text)
    with pytest.raises(BenchError, match=message):
        read_waveforms(tmp_path / "wave.dat", ["v(out)", "i(vdd)"])


# step error of the transient benches
# An ideal current source of 8 GHz pulses (10 mA, 2 ps edges, 20 ps flat top, 125 ps period)
# drives an ideal parallel tank resonant at 24 GHz with Q 8. Hand calculation:
#   w0 = 2 pi 24 GHz = 1.50796e11 rad/s, R = 100 ohm
#   L = R / (Q w0) = 82.893 pH, C = Q / (w0 R) = 530.52 fF
#   The pulse is a 22 ps rectangle smoothed by a 2 ps one, so its third harmonic has the peak
#   2 x 10 mA x 0.176 x sinc(0.528) x sinc(0.048) = 2 x 10 mA x 0.176 x 0.60053 x 0.99621 = 2.1059 mA
#   and the tank, purely resistive at 24 GHz, gives 0.21059 V, -3.5314 dBm in 50 ohm.

TANK_Q = 8
TANK_RESISTANCE = 100.0
TANK_RESONANCE = 3 * INPUT
PULSE = {"peak": 10e-3, "edge": 2e-12, "width": 20e-12, "period": 1 / INPUT}
STOP = 4e-9


def tank_deck(points, digits=15):
    resonance = 2 * math.pi * TANK_RESONANCE
    step = 1 / (points * INPUT)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {key: f"{value:.9e}" for key, value in PULSE.items()}
    values.update(resistance=f"{TANK_RESISTANCE:g}",
                  inductance=f"{TANK_RESISTANCE / (TANK_Q * resonance):.9e}",
                  capacitance=f"{TANK_Q / (resonance * TANK_RESISTANCE):.9e}", step=f"{step:.12e}",
                  stop=f"{STOP:g}", digits=digits)
    return environment.get_template("q8_tank.sp.j2").render(**values)


def run_tank(folder, points, digits=15):
    folder.mkdir()
    (folder / "tank.sp").write_text(tank_deck(points, digits))
    result = run_ngspice("tank.sp", folder)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return read_waveforms(folder / "tank.dat", ["v(tank)"])


def analytic_dbm():
    duty = (PULSE["width"] + PULSE["edge"]) / PULSE["period"]
    third = 2 * PULSE["peak"] * duty * abs(np.sinc(3 * duty) * np.sinc(3 * PULSE["edge"] / PULSE["period"]))
    return dbm(TANK_RESISTANCE * third)


def test_tank_harmonic_against_time_step(tmp_path):
    expected = analytic_dbm()
    assert expected == pytest.approx(-3.5314, abs=1e-4)
    read = {}
    for points in (32, 128, 256):
        print(f"Q 8 tank at {points} points an input period, {STOP * 1e9:g} ns")
        time, values = run_tank(tmp_path / f"points_{points}", points)
        signal = values["v(tank)"]
        samples = window(time, signal, INPUT, PERIODS)
        read[points] = dbm(abs(phasors(samples, PERIODS, [3])[0]))
        settle = check_settled(settle_db(time, signal, INPUT, PERIODS, time[-len(samples)]))
        print(f"24 GHz at {read[points]:.4f} dBm, {read[points] - expected:+.4f} dB from the hand "
              f"calculation, settle {settle:+.2e} dB")
    coarse, fine = read[32] - read[256], read[128] - read[256]
    print(f"32 points read {coarse:+.4f} dB and 128 points {fine:+.4f} dB from 256 points")
    assert abs(fine) < 0.05
    assert abs(coarse) > abs(fine)
    assert read[128] == pytest.approx(expected, abs=0.05)


def test_tank_record_at_default_precision_is_refused(tmp_path):
    print("wrdata at its default 9 digits puts the 128-point grid out of uniformity")
    time, values = run_tank(tmp_path / "default_digits", 128, digits=None)
    with pytest.raises(SpectrumError, match="not uniform"):
        window(time, values["v(tank)"], INPUT, PERIODS)
