"""Datasheet plots from the whole-modulator benches' records."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .post import FULL_SCALE, SWING_NAMES, VREF, decisions
from .sinc import sinc2_weights, sliding_sinc2
from .waveform import read_wrdata, sample

SINE_LENGTH = 16
RAMP_LENGTH = 40
RAMP_SPAN = 0.6


def converted_sine(run, out):
    """Input, sinc2-decoded DOUT and both integrator outputs of the swing bench."""
    time, wave = read_wrdata(run / "swing.txt", SWING_NAMES)
    instants, bits = decisions(time, wave["clko"], wave["dout"])
    decoded = sliding_sinc2(bits, VREF, SINE_LENGTH)
    centre = instants[SINE_LENGTH - 1:SINE_LENGTH - 1 + decoded.size]

    # filter the sampled input by the same triangle, so both traces share its droop and delay
    sampled = sample(time, wave["inp"] - wave["inn"], instants)
    weights = sinc2_weights(SINE_LENGTH)
    expected = np.convolve(sampled, weights / weights.sum(), mode="valid")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time * 1e6, wave["inp"] - wave["inn"], label="input", linewidth=0.6, color="0.7")
    top.plot(centre * 1e6, expected, label=f"input, sinc2 of {SINE_LENGTH}")
    top.plot(centre * 1e6, decoded, label=f"DOUT, sinc2 of {SINE_LENGTH}")
    top.set_ylabel("differential (V)")
    top.legend(loc="upper right", fontsize="small")
    bottom.plot(time * 1e6, wave["x1p"] - wave["x1n"], label="x1", linewidth=0.5)
    bottom.plot(time * 1e6, wave["x2p"] - wave["x2n"], label="x2", linewidth=0.5)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("integrator output (V)")
    bottom.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    return save(figure, out / "converted_sine.png")


def ramp_error(run, out, skip=60):
    """Deviation of the sinc2-decoded ramp from its best-fit line."""
    time, wave = read_wrdata(run / "ramp.txt", ["clko", "dout", "inp", "inn"])
    instants, bits = decisions(time, wave["clko"], wave["dout"])
    inputs = sample(time, wave["inp"] - wave["inn"], instants)[skip:]
    decoded = sliding_sinc2(bits[skip:], VREF, RAMP_LENGTH)
    centre = inputs[RAMP_LENGTH - 1:RAMP_LENGTH - 1 + decoded.size]
    inside = np.abs(centre) <= RAMP_SPAN
    decoded, centre = decoded[inside], centre[inside]
    slope, intercept = np.polyfit(centre, decoded, 1)
    error = 100.0 * (decoded - slope * centre - intercept) / FULL_SCALE

    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(centre, error)
    axis.axhline(0, color="0.7", linewidth=0.6)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("deviation (% FS)")
    axis.set_title(f"ramp, sinc2 of {RAMP_LENGTH}, best-fit gain {slope:.4f}", fontsize="medium")
    figure.tight_layout()
    return save(figure, out / "ramp_error.png")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plot")
    parser.add_argument("kind", choices=["sine", "ramp"])
    parser.add_argument("run", help="run folder of the swing or ramp bench")
    parser.add_argument("--out", default="build/run", help="folder for the plot")
    options = parser.parse_args(argv)

    run, out = Path(options.run), Path(options.out)
    print(f"plotting the {options.kind} record in {run}")
    if options.kind == "sine":
        converted_sine(run, out)
    else:
        ramp_error(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
