# Bias map reference model
import pytest

from ametripler import biasmap


def test_temperature_code_by_hand():
    # 64 codes over -42 to 128 C, 2.656 C a code
    cases = {-42.0: 0, -40.0: 0, -39.3: 1, 27.0: 25, 125.0: 62, 127.9: 63, 128.0: 63, 200.0: 63, -100.0: 0}
    for celsius, code in cases.items():
        print(f"{celsius} C -> {biasmap.temperature_code(celsius)}, {code} by hand")
        assert biasmap.temperature_code(celsius) == code


def test_temperature_code_resolution_within_the_sensor_target():
    step = (biasmap.TEMPERATURE_HIGH_C - biasmap.TEMPERATURE_LOW_C) / biasmap.TEMPERATURE_CODES
    print(f"{step:.3f} C a code")
    assert step <= 2.8


@pytest.mark.parametrize("value", ["warm", None, float("nan"), -300.0])
def test_temperature_code_refuses_garbage(value):
    with pytest.raises(biasmap.BiasMapError):
        biasmap.temperature_code(value)


def test_process_bins():
    assert [biasmap.process_bin(name) for name in ("ss", "tt", "ff", "sf", "fs")] == [0, 1, 2, 1, 1]
    with pytest.raises(biasmap.BiasMapError):
        biasmap.process_bin("nokit")


@pytest.mark.parametrize("process", range(3))
def test_bias_code_never_falls_with_temperature(process):
    codes = [biasmap.bias_code(code, process) for code in range(biasmap.TEMPERATURE_CODES)]
    print(codes)
    assert all(later >= earlier for earlier, later in zip(codes, codes[1:]))
    assert codes[-1] > codes[0]
    assert all(0 <= code < biasmap.BIAS_CODES for code in codes)


@pytest.mark.parametrize("temperature, process", [(-1, 1), (64, 1), (1.0, 1), (True, 1), (3, 3), (3, -1), (3, "tt")])
def test_bias_code_refuses_codes_out_of_range(temperature, process):
    with pytest.raises(biasmap.BiasMapError):
        biasmap.bias_code(temperature, process)


def test_bits_most_significant_first():
    assert biasmap.bits(0) == [0, 0, 0, 0, 0]
    assert biasmap.bits(1) == [0, 0, 0, 0, 1]
    assert biasmap.bits(22) == [1, 0, 1, 1, 0]
    assert biasmap.bits(31) == [1, 1, 1, 1, 1]
    for code in (-1, 32, 2.0, True):
        with pytest.raises(biasmap.BiasMapError):
            biasmap.bits(code)
