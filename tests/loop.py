"""Ideal second-order loop for test streams with known answers."""

import numpy as np

VREF = 0.85


def ideal_bits(inputs, a1=1 / 3, c2=0.4, a2=0.4 / 1.5, vref=VREF):
    """Bits of the ideal difference-equation loop driven by inputs (volts)."""
    x1 = x2 = 0.0
    bits = np.empty(len(inputs), dtype=int)
    for n, u in enumerate(inputs):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = 1 if v > 0 else 0
        x1, x2 = x1 + a1 * (u - v * vref), x2 + c2 * x1 - a2 * v * vref
    return bits
