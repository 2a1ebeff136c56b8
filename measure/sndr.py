"""SNDR of a bitstream in the 250 kHz band."""

import numpy as np
from scipy.signal.windows import blackmanharris

from .sinc import as_bits

RECORD = 65536
SETTLE = 4096
OSR = 40
BAND_EDGE = RECORD // (2 * OSR)
FIRST_NOISE_BIN = 4
SIGNAL_HALF_WIDTH = 4
TONE_BINS = tuple(range(161, 176, 2))
AMPLITUDES_DBFS = tuple(-6.0 + 0.5 * step for step in range(13))


class SndrError(ValueError):
    """A record or a set of values that an SNDR cannot be taken from."""


def sndr_db(samples, bin, length=RECORD):
    """SNDR of one record of length samples holding a coherent tone at the given bin.

    The signal is the nine bins around the tone. The noise is every bin from FIRST_NOISE_BIN
    to the band edge less those nine, so DC and an offset, which sit in the window's main lobe
    at bins 0 to 3, are not counted. Only the transistor spectrum record is shorter than RECORD.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (length,):
        raise SndrError(f"record of shape {samples.shape}, {length} samples needed")
    band_edge = length // (2 * OSR)
    if not FIRST_NOISE_BIN + SIGNAL_HALF_WIDTH <= bin <= band_edge - SIGNAL_HALF_WIDTH:
        raise SndrError(f"tone bin {bin} leaves no band around it")

    # window with the periodic 4-term Blackman-Harris, which is exact for a coherent record
    spectrum = np.abs(np.fft.rfft(samples * blackmanharris(length, sym=False))) ** 2

    # sum the signal and noise bins
    signal_bins = np.arange(bin - SIGNAL_HALF_WIDTH, bin + SIGNAL_HALF_WIDTH + 1)
    noise_bins = np.setdiff1d(np.arange(FIRST_NOISE_BIN, band_edge + 1), signal_bins)
    signal = spectrum[signal_bins].sum()
    noise = spectrum[noise_bins].sum()
    if noise <= 0.0:
        raise SndrError("no noise in band: the record is not a modulator's output")
    return 10.0 * np.log10(signal / noise)


def bits_sndr_db(bits, bin, settle=SETTLE):
    """SNDR of a bitstream: RECORD bits after the settling bits, 1 taken as +1 and 0 as -1."""
    bits = as_bits(bits, least=settle + RECORD)
    return sndr_db(2.0 * bits[settle:settle + RECORD] - 1.0, bin)


def peak(amplitudes, values):
    """Highest value and the amplitude it was measured at."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(amplitudes):
        raise SndrError(f"{values.size} values for {len(amplitudes)} amplitudes")
    if not np.all(np.isfinite(values)):
        raise SndrError("a value in the sweep is not a number")
    best = int(np.argmax(values))
    return float(values[best]), float(amplitudes[best])


def worst(named_values):
    """Name and value of the lowest of a dict of figures."""
    if not named_values:
        raise SndrError("no cases to take the worst of")
    if not all(np.isfinite(value) for value in named_values.values()):
        raise SndrError("a case's figure is not a number")
    name = min(named_values, key=named_values.get)
    return name, float(named_values[name])
