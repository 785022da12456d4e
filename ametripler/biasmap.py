# Class-C bias map

# The sensor's Verilog must give the same code as this model for every temperature code and
# process bin. Until the sensor is characterised, both inputs come from its design equations.

# temperature code: 64 codes with end taps just beyond the operating range
TEMPERATURE_LOW_C = -42.0
TEMPERATURE_HIGH_C = 128.0
TEMPERATURE_CODES = 64

# process bins of the latched ring-oscillator code
PROCESS_BINS = {"ss": 0, "tt": 1, "sf": 1, "fs": 1, "ff": 2}
BIN_NAMES = ("slow", "typical", "fast")

# bias code = offset of the bin + (temperature code * slope) / 64, held to 0..31
BIAS_CODES = 32
OFFSET = (8, 8, 7)
SLOPE = 18


class BiasMapError(ValueError):
    pass


def temperature_code(celsius):
    """Code of an ideal delta-VBE tracking converter whose taps span the two end temperatures."""
    try:
        celsius = float(celsius)
    except (TypeError, ValueError) as error:
        raise BiasMapError(f"temperature must be a number, got {celsius!r}") from error
    if not -273.15 < celsius < 1000.0:
        raise BiasMapError(f"temperature {celsius} C is not a physical die temperature")
    fraction = (celsius - TEMPERATURE_LOW_C) / (TEMPERATURE_HIGH_C - TEMPERATURE_LOW_C)
    return min(max(int(fraction * TEMPERATURE_CODES // 1), 0), TEMPERATURE_CODES - 1)


def process_bin(process):
    if process not in PROCESS_BINS:
        raise BiasMapError(f"process corner {process!r} is not one of {', '.join(PROCESS_BINS)}")
    return PROCESS_BINS[process]


def bias_code(temperature, process):
    """Bias code for a temperature code (0..63) and a process bin (0..2)."""
    if isinstance(temperature, bool) or not isinstance(temperature, int) \
            or not 0 <= temperature < TEMPERATURE_CODES:
        raise BiasMapError(f"temperature code must be an integer 0..{TEMPERATURE_CODES - 1}, got {temperature!r}")
    if isinstance(process, bool) or not isinstance(process, int) or not 0 <= process < len(OFFSET):
        raise BiasMapError(f"process bin must be an integer 0..{len(OFFSET) - 1}, got {process!r}")
    code = OFFSET[process] + (temperature * SLOPE) // TEMPERATURE_CODES
    return min(max(code, 0), BIAS_CODES - 1)


def corner_code(celsius, process):
    return bias_code(temperature_code(celsius), process_bin(process))


def nominal_code():
    return corner_code(27.0, "tt")


def bits(code):
    """bias_code[4:0] as a list, most significant bit first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < BIAS_CODES:
        raise BiasMapError(f"bias code must be an integer 0..{BIAS_CODES - 1}, got {code!r}")
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def main():
    print("temperature  " + "  ".join(f"{name:>7}" for name in BIN_NAMES))
    for celsius in (-40, -20, 0, 27, 50, 75, 100, 125):
        codes = [bias_code(temperature_code(celsius), index) for index in range(len(BIN_NAMES))]
        print(f"{celsius:>8} C   " + "  ".join(f"{code:>7}" for code in codes))


if __name__ == "__main__":
    main()
