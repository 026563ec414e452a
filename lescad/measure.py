"""Converter measurements"""

import math

import numpy as np

BITS = 10
FULL_SCALE_UA = 20.0
LSB_UA = FULL_SCALE_UA / 2**BITS


class MeasurementError(ValueError):
    pass


def _code(value, bits=BITS):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"a code must be an integer, not {value!r}")
    if not 0 <= value < 2**bits:
        raise MeasurementError(f"code {value} is outside 0 to {2**bits - 1}")
    return int(value)


def input_current_ua(code_in, bits=BITS):
    """Input that sits half an LSB above the lower edge of code_in."""
    return (_code(code_in, bits) + 0.5) * FULL_SCALE_UA / 2**bits


def ideal_code(iin_ua, bits=BITS):
    """Code of an ideal converter for a sensor current, over-range reading full scale."""
    if isinstance(iin_ua, bool) or not isinstance(iin_ua, (int, float, np.integer, np.floating)):
        raise MeasurementError(f"an input current must be a number, not {iin_ua!r}")
    if not math.isfinite(iin_ua) or iin_ua < 0:
        raise MeasurementError(f"input current {iin_ua} uA is not a finite current into the pin")
    return min(math.floor(iin_ua * 2**bits / FULL_SCALE_UA), 2**bits - 1)


def code_error(code_out, code_in, bits=BITS):
    """Absolute code error in LSB."""
    return abs(_code(code_out, bits) - _code(code_in, bits))


def worst_code_error(pairs, bits=BITS):
    """Largest absolute error over (code_out, code_in) pairs, with the pair that gave it."""
    pairs = list(pairs)
    if not pairs:
        raise MeasurementError("no codes to judge")
    errors = [(code_error(out, code_in, bits), (out, code_in)) for out, code_in in pairs]
    return max(errors, key=lambda item: item[0])


def bits_to_code(bits):
    """Code from its bits, most significant first."""
    bits = list(bits)
    if len(bits) != BITS:
        raise MeasurementError(f"expected {BITS} bits, got {len(bits)}")
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasurementError(f"bit {bit!r} is neither 0 nor 1")
        value = 2 * value + bit
    return value


def linearity(transitions, bits=BITS):
    """DNL and INL in LSB from the input levels where each code starts.

    transitions[k] is the input at which the output steps from code k to
    k + 1, for k = 0 .. 2**bits - 2. The endpoints fix the gain and offset.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.ndim != 1 or len(levels) != 2**bits - 1:
        raise MeasurementError(f"expected {2**bits - 1} transition levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("transition levels must be finite")
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasurementError("transition levels must rise from the first to the last")
    dnl = widths / lsb - 1.0
    ideal = levels[0] + lsb * np.arange(len(levels))
    inl = (levels - ideal) / lsb
    return dnl, inl


def ramp_transitions(codes, first_ua, last_ua, bits=BITS):
    """Transition levels from the codes of a linear ramp, one code a frame, by code density.

    The ramp must start below the first transition and end above the last, so that
    code 0 and the full-scale code both appear.
    """
    values = np.asarray(codes)
    if values.ndim != 1 or len(values) < 2**bits:
        raise MeasurementError(f"need a one-dimensional ramp record of at least {2**bits} codes")
    if not np.issubdtype(values.dtype, np.integer):
        raise MeasurementError("ramp codes must be integers")
    if values.min() < 0 or values.max() >= 2**bits:
        raise MeasurementError(f"ramp codes run from {values.min()} to {values.max()}, outside 0 to {2**bits - 1}")
    if not last_ua > first_ua:
        raise MeasurementError(f"the ramp must rise, not run from {first_ua} to {last_ua} uA")
    counts = np.bincount(values, minlength=2**bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasurementError("the ramp must reach below code 1 and into the full-scale code")
    below = np.cumsum(counts)[:-1]
    return first_ua + (last_ua - first_ua) * below / len(values)


def sndr_db(samples):
    """SNDR of a coherently sampled sine, rectangular window.

    The fundamental is the largest bin apart from DC; every other bin but DC
    counts as noise and distortion.
    """
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1 or len(data) < 16:
        raise MeasurementError("need a one-dimensional record of at least 16 samples")
    if not np.all(np.isfinite(data)):
        raise MeasurementError("samples must be finite")
    spectrum = np.abs(np.fft.rfft(data - np.mean(data))) ** 2
    spectrum[0] = 0.0
    if len(data) % 2 == 0:
        # the Nyquist bin is not doubled in a one-sided spectrum
        spectrum[-1] /= 2.0
    fundamental = int(np.argmax(spectrum))
    signal = spectrum[fundamental]
    if signal <= 0:
        raise MeasurementError("the record holds no signal")
    noise = np.sum(spectrum) - signal
    if noise <= 0:
        return math.inf
    return 10.0 * math.log10(signal / noise)


def coherent_sine(cycles, samples, amplitude_dbfs, bits=BITS, phase=0.0):
    """Codes of an ideal quantizer for a coherent sine about mid-scale."""
    if math.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles in {samples} samples do not hit every phase")
    full = 2**bits
    amplitude = full / 2 * 10 ** (amplitude_dbfs / 20)
    n = np.arange(samples)
    analog = full / 2 + amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)
    return np.clip(np.floor(analog), 0, full - 1).astype(int)
