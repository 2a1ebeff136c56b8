import numpy as np
import pytest

from measure.coefficients import fit, main
from measure.post import BenchError


def loop(a_in, a_dac, kick, levels, cycles=120, vref=0.85, sign=1.0):
    """x1, inputs and v of a second-order loop whose first integrator has the given terms."""
    x1, x2, v_last = [0.0], 0.0, 0.0
    inputs, signs = [], []
    for level in levels:
        for _ in range(cycles):
            v = 1.0 if x2 >= 0 else -1.0
            step = a_in * level - a_dac * vref * v + 1e-3 * kick * v_last
            x2 += 0.4 * x1[-1] - 0.4 / 1.5 * vref * v
            x1.append(x1[-1] + step)
            inputs.append(level)
            signs.append(v)
            v_last = v
    return sign * np.array(x1), np.array(inputs), np.array(signs)


@pytest.mark.parametrize("kick", [1.4, -0.7])
def test_fit_recovers_the_terms(kick):
    result = fit(*loop(0.332, 0.331, kick, (0.5, -0.5, 0.25)))
    assert result.a_in == pytest.approx(0.332, abs=1e-6)
    assert result.a_dac == pytest.approx(0.331, abs=1e-6)
    assert result.kick_mv == pytest.approx(kick, abs=1e-4)
    expected = 100 * (0.332 * 0.85 / (0.331 * 0.85 - 1e-3 * kick) - 1)
    assert result.gain_error_pct() == pytest.approx(expected, abs=1e-3)


def test_fit_holds_for_either_wiring_of_x1():
    plain = fit(*loop(0.332, 0.331, 1.4, (0.5, -0.5)))
    swapped = fit(*loop(0.332, 0.331, 1.4, (0.5, -0.5), sign=-1.0))
    assert swapped.a_in == pytest.approx(plain.a_in)
    assert swapped.kick_mv == pytest.approx(plain.kick_mv)


def test_short_record_fails():
    x1, inputs, signs = loop(0.332, 0.331, 1.4, (0.5,), cycles=30)
    with pytest.raises(BenchError):
        fit(x1, inputs, signs)


def test_missing_record_fails(tmp_path):
    assert main([str(tmp_path / "none.txt")]) == 1
