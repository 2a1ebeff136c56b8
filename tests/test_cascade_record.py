import numpy as np
import pytest

from measure.model import combine
from measure.post import BenchError, decode_mean, settled_after

VREF = 0.85


def ideal_cascade(level, cycles, start):
    """DOUT and DOUT2 of the ideal 2-2 cascade at the plan's coefficients for a DC input."""
    x1, x2, x3, x4 = start, 0.0, 0.0, 0.0
    v1s, v2s = [], []
    for _ in range(cycles):
        v1, v2 = (1 if x2 >= 0 else -1), (1 if x4 >= 0 else -1)
        v1s.append(v1)
        v2s.append(v2)
        x3_next = x3 + 0.2 * (x2 / (8 * (1 / 3) * 0.4) - v1 / 8 - v2)
        x4_next = x4 + 0.6 * x3 - 0.24 * v2
        x2_next = x2 + 0.4 * x1 - 0.4 / 1.5 * v1
        x1_next = x1 + (level / VREF - v1) / 3
        x1, x2, x3, x4 = x1_next, x2_next, x3_next, x4_next
    return (np.array(v1s) + 1) // 2, (np.array(v2s) + 1) // 2


def test_combined_output_is_v1_delayed_for_a_steady_v2():
    bits = np.array([1, 0, 0, 1, 1, 0, 1])
    assert np.array_equal(combine(bits, np.ones(7, dtype=int), 8), 2 * bits[:-2] - 1)


@pytest.mark.parametrize("start", [-0.05, 0.0, 0.03])
def test_decoded_levels_of_the_ideal_cascade(start):
    """The record's decode, 70 decisions a level and sinc2 length 20, within 0.5 %."""
    decoded = []
    for level in (0.6, -0.6):
        bits1, bits2 = ideal_cascade(level, 92, start)
        y = combine(bits1, bits2, 8)[20:90]
        decoded.append(VREF * decode_mean(y, 20))
    error = 100 * (decoded[0] - decoded[1] - 1.2) / 1.2
    print(f"start {start:+} V: gain error {error:.3f} %")
    assert abs(error) < 0.5


def test_decode_refuses_a_short_level():
    with pytest.raises(BenchError):
        decode_mean(np.ones(30), 20)


def test_settling_instant():
    instants = np.arange(10.0)
    values = np.array([0.0, 0.5, 0.9, 0.99, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settled_after(instants, values, 0.02) == 3.0


def test_never_settling_fails():
    instants = np.arange(100.0)
    with pytest.raises(BenchError):
        settled_after(instants, np.resize([0.0, 1.0], 100), 0.01)
