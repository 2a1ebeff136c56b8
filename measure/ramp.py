"""Transfer linearity from a slow input ramp."""

import numpy as np

from .sinc import sliding_sinc2


def ramp_inl_pct(bits, inputs, vref, length, full_scale, span=None):
    """Worst deviation of the decoded ramp from its best-fit line.

    inputs holds the input sampled on the same instants as bits. Each decoded
    value is paired with the input at its triangle's centre, and the fit takes
    up any delay and offset. With span given, only values whose centre input
    lies within +-span are fitted and judged. Returns (inl in percent of
    full_scale, gain of the fit, lowest and highest centre input judged).
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.shape != np.shape(bits):
        raise ValueError(f"{np.size(bits)} bits but {inputs.size} input samples")
    decoded = sliding_sinc2(bits, vref, length)
    centre = inputs[length - 1:length - 1 + decoded.size]
    if span is not None:
        inside = np.abs(centre) <= span
        if np.count_nonzero(inside) < 10:
            raise ValueError(f"only {np.count_nonzero(inside)} decoded values within +-{span} V")
        decoded, centre = decoded[inside], centre[inside]
    slope, intercept = np.polyfit(centre, decoded, 1)
    deviation = decoded - (slope * centre + intercept)
    inl = 100.0 * float(np.max(np.abs(deviation))) / full_scale
    return inl, float(slope), float(centre.min()), float(centre.max())
