"""The first integrator's coefficients, fitted to x1 of a whole-modulator record.

Each cycle's change of x1, from the end of one phase 2 to the end of the next, is fitted as

    dx1[n] = a_in u[n] - a_dac Vref v[n] + kick v[n-1] + offset + leak x1[n]

by least squares over the cycles away from input steps. v[n] and v[n-1] have the same mean, so
the DC gain is a_in Vref / (a_dac Vref - kick), and the residual shows the simulator's noise on
the record.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .post import BEFORE_EDGE, SWING_NAMES, BenchError, clock_edges, decisions
from .waveform import WaveformError, read_wrdata, sample

VREF = 0.85


@dataclass
class Fit:
    a_in: float
    a_dac: float
    kick_mv: float
    offset_mv: float
    leak: float
    residual_mv: float
    cycles: int

    def gain_error_pct(self, vref=VREF):
        return 100.0 * (self.a_in * vref / (self.a_dac * vref - 1e-3 * self.kick_mv) - 1.0)


def cycles(time, wave):
    """x1 at the end of each phase 2, and the input and v of the cycle that follows."""
    rising, falling = clock_edges(time, wave["clk"])
    count = min(rising.size - 1, falling.size)
    if count < 10:
        raise BenchError(f"{count} whole clock cycles in the record, 10 needed")
    ends = rising[:count + 1] - BEFORE_EDGE
    x1 = sample(time, wave["x1p"] - wave["x1n"], ends)
    inputs = sample(time, wave["inp"] - wave["inn"], falling[:count] - BEFORE_EDGE)
    instants, bits = decisions(time, wave["clko"], wave["dout"])
    signs = np.zeros(count)
    for index, (start, stop) in enumerate(zip(ends[:-1], ends[1:])):
        inside = np.nonzero((instants > start) & (instants < stop))[0]
        if inside.size != 1:
            raise BenchError(f"{inside.size} CLKO falling edges in the cycle from "
                             f"{start * 1e9:.1f} ns")
        signs[index] = 2 * bits[inside[0]] - 1
    return x1, inputs, signs


def fit(x1, inputs, signs, skip=20, vref=VREF):
    """Fit the difference equation above to x1, leaving out skip cycles and input steps."""
    steps = np.diff(x1)
    previous = np.concatenate(([0.0], signs[:-1]))
    held = np.abs(np.diff(np.concatenate(([inputs[0]], inputs)))) < 1e-3
    held[:skip + 2] = False
    if held.sum() < 20:
        raise BenchError(f"only {held.sum()} cycles to fit, 20 needed")
    design = np.column_stack([inputs, signs, previous, np.ones_like(inputs), x1[:-1]])[held]
    solution, *_ = np.linalg.lstsq(design, steps[held], rcond=None)
    residual = steps[held] - design @ solution
    a_in, dac, kick, offset, leak = solution

    # take x1's sign from the fit, so the result holds whichever way the outputs are wired
    sign = np.sign(a_in)
    if sign == 0:
        raise BenchError("x1 does not follow the input")
    return Fit(sign * a_in, -sign * dac / vref, 1e3 * sign * kick, 1e3 * sign * offset, leak,
               1e3 * residual.std(), int(held.sum()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.coefficients")
    parser.add_argument("records", nargs="+", help="wrdata files with the swing bench's vectors")
    parser.add_argument("--skip", type=int, default=20, help="start-up cycles left out")
    args = parser.parse_args(argv)
    for record in args.records:
        print(f"fitting {record}", file=sys.stderr)
        try:
            time, wave = read_wrdata(Path(record), SWING_NAMES)
            result = fit(*cycles(time, wave), skip=args.skip)
        except (WaveformError, BenchError) as error:
            print(f"coefficients: {error}", file=sys.stderr)
            return 1
        print(f"{record}: a_in {result.a_in:.6f}, a_dac {result.a_dac:.6f}, "
              f"gain error {result.gain_error_pct():+.4f} %, kick {result.kick_mv:+.4f} mV, "
              f"offset {result.offset_mv:+.4f} mV, leak {result.leak:+.2e}, "
              f"residual {result.residual_mv:.4f} mV over {result.cycles} cycles", file=sys.stderr)
        if len(args.records) == 1:
            print(f"a_in = {result.a_in:.6g}")
            print(f"a_dac = {result.a_dac:.6g}")
            print(f"kick_mv = {result.kick_mv:.6g}")
            print(f"gain_error_pct = {result.gain_error_pct():.6g}")
            print(f"residual_mv = {result.residual_mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
