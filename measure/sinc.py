"""Sinc2 decoding of a 1-bit delta-sigma bitstream."""

import numpy as np


class BitstreamError(ValueError):
    """A bitstream that is empty, too short or holds other values than 0 and 1."""


def as_bits(bits, least=1):
    """Check a sequence of 0/1 decisions and return it as an int array."""
    array = np.asarray(bits)
    if array.ndim != 1:
        raise BitstreamError(f"bitstream must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise BitstreamError("empty bitstream")
    if array.size < least:
        raise BitstreamError(f"truncated bitstream: {array.size} bits, at least {least} needed")
    if not np.all((array == 0) | (array == 1)):
        bad = array[(array != 0) & (array != 1)][0]
        raise BitstreamError(f"garbled bitstream: value {bad!r} is neither 0 nor 1")
    return array.astype(int)


def parse_bits(text):
    """Bits from text of 0 and 1 characters; white space is ignored."""
    digits = "".join(text.split())
    if not digits:
        raise BitstreamError("empty bitstream")
    if set(digits) - {"0", "1"}:
        bad = sorted(set(digits) - {"0", "1"})[0]
        raise BitstreamError(f"garbled bitstream: character {bad!r} is neither 0 nor 1")
    return np.array([int(digit) for digit in digits])


def sinc2_weights(length):
    """Triangular weights of a sinc2 filter of decimation length (2 length - 1 taps)."""
    if length < 1:
        raise ValueError("sinc2 length must be at least 1")
    box = np.ones(length)
    return np.convolve(box, box)


def decode_dc(bits, vref, length=None):
    """Sinc2-decoded DC level of a bitstream, in volts.

    A bit of 1 stands for +vref and 0 for -vref. With length None the
    triangle spans the whole record, which suppresses a second-order loop's
    quantization noise best for a DC input.
    """
    bits = as_bits(bits, least=3)
    if length is None:
        length = (bits.size + 1) // 2
    if 2 * length - 1 > bits.size:
        raise BitstreamError(
            f"truncated bitstream: {bits.size} bits, sinc2 of length {length} needs {2 * length - 1}")
    weights = sinc2_weights(length)
    levels = vref * (2 * bits[:weights.size] - 1)
    return float(np.dot(weights, levels) / weights.sum())


def sliding_sinc2(bits, vref, length):
    """Sinc2 output at every position where the whole triangle fits.

    Output k is centred on bit k + length - 1.
    """
    weights = sinc2_weights(length)
    bits = as_bits(bits, least=weights.size)
    levels = vref * (2 * bits - 1)
    return np.convolve(levels, weights / weights.sum(), mode="valid")
