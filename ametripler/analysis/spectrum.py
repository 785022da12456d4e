# Coherent spectrum figures
import cmath
import math
import numbers

import numpy as np

TOLERANCE = 1e-6
SETTLE_LIMIT_DB = 0.01


class SpectrumError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SpectrumError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise SpectrumError(f"{name} must be positive, got {value!r}")
    return value


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or value != int(value) or value < 1:
        raise SpectrumError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)


def _record(values, name):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.ndim != 1:
        raise SpectrumError(f"{name} must be a one-dimensional array of real numbers")
    if array.size < 2:
        raise SpectrumError(f"{name} holds {array.size} samples, fewer than two")
    if not np.all(np.isfinite(array)):
        raise SpectrumError(f"{name} holds a value that is not finite")
    return array.astype(float)


def _pair(first, second, names):
    first, second = _record(first, names[0]), _record(second, names[1])
    if len(first) != len(second):
        raise SpectrumError(f"{names[0]} holds {len(first)} samples but {names[1]} {len(second)}")
    return first, second


def _step(time):
    steps = np.diff(time)
    step = steps[0]
    if step <= 0:
        raise SpectrumError("time must increase")
    worst = np.max(np.abs(steps - step))
    if worst > TOLERANCE * step:
        raise SpectrumError(f"time grid is not uniform: a step differs from the first ({step:.9g} s) "
                            f"by {worst / step:.2e} of it")
    return step


def _span(time, frequency, periods, end):
    """First and last index of the window, both included."""
    step = _step(time)
    frequency = _positive(frequency, "frequency")
    periods = _whole(periods, "periods")
    exact = periods / (frequency * step)
    count = round(exact)
    if count < 2 or abs(exact - count) > TOLERANCE * exact:
        raise SpectrumError(f"{periods} periods of {frequency:g} Hz span {exact:.9g} steps of {step:.9g} s, "
                            "not an integer number of periods on this grid")

    # find the end sample
    if end is None:
        last = len(time) - 1
    else:
        end = _number(end, "end")
        last = int(np.argmin(np.abs(time - end)))
        if abs(time[last] - end) > TOLERANCE * step:
            raise SpectrumError(f"no sample at {end:.9g} s")

    first = last - count + 1
    if first < 0:
        raise SpectrumError(f"a window of {count} samples ending at {time[last]:.9g} s starts before "
                            f"the record ({time[0]:.9g} s)")
    return first, last


def _harmonic(samples, periods, harmonic, name):
    (phasor,) = phasors(samples, periods, [harmonic])
    if phasor == 0:
        raise SpectrumError(f"harmonic {harmonic} of {name} is zero")
    return phasor


def _ratio_db(value, reference):
    return 20 * math.log10(value / reference) if value > 0 else -math.inf


def bins(frequency, duration):
    """Whole cycles of frequency in duration."""
    cycles = _positive(frequency, "frequency") * _positive(duration, "duration")
    count = round(cycles)
    if count < 1 or abs(cycles - count) > TOLERANCE * cycles:
        raise SpectrumError(f"{duration:g} s holds {cycles:.9g} cycles of {frequency:g} Hz, "
                            "not a whole number")
    return count


def window(time, signal, frequency, periods, end=None):
    """Samples of exactly periods periods of frequency, ending at the sample at end."""
    time, signal = _pair(time, signal, ("time", "signal"))
    first, last = _span(time, frequency, periods, end)
    return signal[first:last + 1].copy()


def phasors(samples, periods, harmonics):
    """Peak-amplitude phasor of each harmonic, cosine phase at the first sample."""
    samples = _record(samples, "samples")
    periods = _whole(periods, "periods")
    harmonics = [_whole(harmonic, "harmonic") for harmonic in harmonics]
    if not harmonics:
        raise SpectrumError("no harmonic asked for")

    size = len(samples)
    for harmonic in harmonics:
        if 2 * harmonic * periods >= size:
            raise SpectrumError(f"harmonic {harmonic} (bin {harmonic * periods}) is at or above Nyquist "
                                f"for {size} samples")

    spectrum = np.fft.rfft(samples)
    return 2 * spectrum[[harmonic * periods for harmonic in harmonics]] / size


def goertzel(samples, bin):
    """Peak-amplitude phasor at one bin by the Goertzel recursion, scaled as phasors()."""
    samples = _record(samples, "samples")
    bin = _whole(bin, "bin")
    size = len(samples)
    if 2 * bin >= size:
        raise SpectrumError(f"bin {bin} is at or above Nyquist for {size} samples")

    # run the recursion
    angle = 2 * math.pi * bin / size
    coefficient = 2 * math.cos(angle)
    latest = earlier = 0.0
    for value in samples.tolist():
        latest, earlier = value + coefficient * latest - earlier, latest

    # close on the bin
    total = cmath.exp(1j * angle) * latest - earlier
    return 2 * total / size


def dbm(amplitude, resistance=50.0):
    """Power of a sine of peak amplitude in resistance, in dBm."""
    amplitude = _positive(amplitude, "amplitude")
    resistance = _positive(resistance, "resistance")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def harmonic_figures(samples, periods, available_dbm, order=3, count=4, resistance=50.0):
    """Output power, conversion gain and harmonic rejection of a multiplier output."""
    samples = _record(samples, "samples")
    periods = _whole(periods, "periods")
    available = _number(available_dbm, "available_dbm")
    order = _whole(order, "order")
    count = _whole(count, "count")
    if order > count:
        raise SpectrumError(f"order {order} lies above the {count} harmonics read")

    # read every harmonic twice
    harmonics = range(1, count + 1)
    read = phasors(samples, periods, harmonics)
    power = {n: dbm(abs(phasor), resistance) for n, phasor in zip(harmonics, read)}
    recursion = {n: dbm(abs(goertzel(samples, n * periods)), resistance) for n in harmonics}

    figures = {"output_dbm": power[order], "conv_gain_db": power[order] - available}
    for n in harmonics:
        if n != order:
            figures[f"hrr{n}_dbc"] = power[order] - power[n]
    figures["harmonic_dbm"] = power
    figures["goertzel_diff_db"] = max(abs(recursion[n] - power[n]) for n in harmonics)
    return figures


def settle_db(time, signal, frequency, periods, end, harmonic=3):
    """Change of a harmonic from the block before end to the block ending at end, in dB."""
    time, signal = _pair(time, signal, ("time", "signal"))
    if end is None:
        raise SpectrumError("end must be given")
    first, last = _span(time, frequency, periods, end)
    size = last - first + 1
    if first < size:
        raise SpectrumError(f"no room for an early block of {size} samples before {time[first]:.9g} s")

    late = _harmonic(signal[first:last + 1], periods, harmonic, "the late block")
    early = _harmonic(signal[first - size:first], periods, harmonic, "the early block")
    return 20 * math.log10(abs(late) / abs(early))


def check_settled(value):
    """Refuse a settle_db figure above SETTLE_LIMIT_DB."""
    value = _number(value, "settle_db")
    if abs(value) > SETTLE_LIMIT_DB:
        raise SpectrumError(f"harmonic still moves {value:+.4f} dB between blocks, "
                            f"limit {SETTLE_LIMIT_DB} dB")
    return value


def balance(samples_a, samples_b, periods, harmonic=1):
    """Amplitude ratio in dB and phase error from antiphase in degrees of two nodes."""
    samples_a, samples_b = _pair(samples_a, samples_b, ("samples_a", "samples_b"))
    phasor_a = _harmonic(samples_a, periods, harmonic, "samples_a")
    phasor_b = _harmonic(samples_b, periods, harmonic, "samples_b")
    amplitude = 20 * math.log10(abs(phasor_a) / abs(phasor_b))
    error = math.degrees(cmath.phase(phasor_a) - cmath.phase(phasor_b)) - 180
    return amplitude, 180 - (180 - error) % 360


def return_loss_db(voltage, current, periods, reference=50.0, harmonic=1):
    """Large-signal return loss of a port from its voltage and the current into it."""
    voltage, current = _pair(voltage, current, ("voltage", "current"))
    reference = _positive(reference, "reference")
    (phasor_v,) = phasors(voltage, periods, [harmonic])
    phasor_i = _harmonic(current, periods, harmonic, "the port current")

    impedance = phasor_v / phasor_i
    if impedance + reference == 0:
        raise SpectrumError(f"port impedance {impedance:.6g} ohm gives no finite reflection")
    gamma = (impedance - reference) / (impedance + reference)
    if gamma == 0:
        return math.inf
    return -20 * math.log10(abs(gamma))


def _sideband_bins(size, carrier_bin, offset_bin):
    carrier = _whole(carrier_bin, "carrier_bin")
    offset = _whole(offset_bin, "offset_bin")
    lower, upper = carrier - offset, carrier + offset
    if lower < 1 or 2 * upper >= size:
        raise SpectrumError(f"sidebands {lower} and {upper} lie outside bins 1 to {(size - 1) // 2} "
                            f"of {size} samples")
    return carrier, lower, upper


def _carrier(spectrum, carrier):
    reference = abs(spectrum[carrier])
    if reference == 0:
        raise SpectrumError(f"carrier bin {carrier} of the tone-off record is zero")
    return reference


def floor(off, carrier_bin, offset_bin):
    """Larger sideband of the tone-off record beside the carrier, in dBc."""
    off = _record(off, "off")
    carrier, lower, upper = _sideband_bins(len(off), carrier_bin, offset_bin)
    spectrum_off = np.fft.rfft(off)
    reference = _carrier(spectrum_off, carrier)
    return _ratio_db(max(abs(spectrum_off[k]) for k in (lower, upper)), reference)


def sidebands(on, off, carrier_bin, offset_bin):
    """Worst supply spur and tone-off floor beside the carrier, in dBc."""
    on, off = _pair(on, off, ("on", "off"))
    carrier, lower, upper = _sideband_bins(len(on), carrier_bin, offset_bin)
    spectrum_on = np.fft.rfft(on)
    spectrum_off = np.fft.rfft(off)
    reference = _carrier(spectrum_off, carrier)

    # refuse a spur that cannot be told from a copied record
    spur = max(abs(spectrum_on[k] - spectrum_off[k]) for k in (lower, upper))
    if spur == 0:
        raise SpectrumError("tone-on and tone-off records are identical at both sidebands")
    return _ratio_db(spur, reference), floor(off, carrier, offset_bin)
