"""Datasheet plots from the whole-modulator benches' records."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .post import FULL_SCALE, SWING_NAMES, VREF, clock_edges, decisions, window
from .sinc import sinc2_weights, sliding_sinc2
from .waveform import read_wrdata, sample

SINE_LENGTH = 16
# a close view of 12 clock cycles from cycle 200, well after start-up
CLOSE_START, CLOSE_CYCLES = 200, 12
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


def close_cycles(run, out, first=CLOSE_START):
    """x1, x2 and DOUT of the swing bench over a few clock cycles from cycle first."""
    time, wave = read_wrdata(run / "swing.txt", SWING_NAMES)
    rising, _ = clock_edges(time, wave["clk"])
    edges = window(rising, first, CLOSE_CYCLES + 1, "clock cycles")
    start, stop = edges[0], edges[-1]
    shown = (time >= start) & (time <= stop)
    t = (time[shown] - start) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, (wave["x1p"] - wave["x1n"])[shown], label="x1", linewidth=0.8)
    top.plot(t, (wave["x2p"] - wave["x2n"])[shown], label="x2", linewidth=0.8)
    top.set_ylabel("integrator output (V)")
    top.legend(loc="upper right", fontsize="small")
    bottom.plot(t, wave["dout"][shown], label="DOUT", linewidth=0.8, color="0.2")
    bottom.plot(t, wave["clko"][shown], label="CLKO", linewidth=0.6, color="0.6")
    bottom.set_ylabel("VDDD side (V)")
    bottom.set_xlabel(f"time from clock cycle {first} (ns)")
    bottom.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    return save(figure, out / "swing_cycles.png")


def ramp_error(run, out, skip=20):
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


def model_sndr(params_path, out):
    """Model SNDR over amplitude: scaled coefficients in the three mismatch cases, and unity."""
    from . import model, sndr

    params = model.load_params(params_path)
    cases = {"nominal": model.scaled(params, 1.0), "every coefficient +3%": model.scaled(params, 1.03),
             "every coefficient -3%": model.scaled(params, 0.97), "unity coefficients": model.UNITY}
    print(f"sweeping the model at the parameters of {params_path}: 4 cases, 13 amplitudes, 8 tones")
    sweeps = model.sndr_sweeps(params, cases)

    figure, axis = plt.subplots(figsize=(7, 3.5))
    for name, sweep in sweeps.items():
        axis.plot(sweep.amplitudes_dbfs, sweep.means_db, marker="o", markersize=3,
                  label=f"{name}, peak {sweep.peak_db:.2f} dB")
    axis.axhline(60, color="0.6", linewidth=0.6, linestyle="--")
    axis.set_xlabel("input (dBFS)")
    axis.set_ylabel("SNDR, 250 kHz band (dB)")
    axis.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    return save(figure, out / "model_sndr.png")


def model_spectrum(params_path, out, amplitude_dbfs=-4.0, bin=163):
    """Spectrum of the model's DOUT at one tone, Blackman-Harris window."""
    from scipy.signal.windows import blackmanharris

    from . import model, sndr

    params = model.load_params(params_path)
    bits = model.stream(params, sndr.RECORD, amplitude_dbfs, bin)
    samples = 2.0 * bits - 1.0
    window = blackmanharris(sndr.RECORD, sym=False)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    spectrum /= spectrum[bin - 4:bin + 5].sum()
    frequency = np.arange(spectrum.size) * 20e6 / sndr.RECORD
    level = 10 * np.log10(spectrum + 1e-30) + 10 * np.log10(10 ** (amplitude_dbfs / 10))

    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.semilogx(frequency[1:], level[1:], linewidth=0.5)
    axis.axvline(250e3, color="0.6", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"model, {amplitude_dbfs:g} dBFS at {bin * 20e6 / sndr.RECORD / 1e3:.1f} kHz, "
                   f"SNDR {sndr.sndr_db(samples, bin):.1f} dB", fontsize="medium")
    figure.tight_layout()
    return save(figure, out / "model_spectrum.png")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plot")
    parser.add_argument("kind", choices=["sine", "ramp", "model"])
    parser.add_argument("run", help="run folder of the swing, ramp or model bench")
    parser.add_argument("--out", default="build/run", help="folder for the plot")
    parser.add_argument("--close-from", type=int, default=CLOSE_START,
                        help="sine: first clock cycle of the close view")
    options = parser.parse_args(argv)

    run, out = Path(options.run), Path(options.out)
    print(f"plotting the {options.kind} record in {run}")
    if options.kind == "sine":
        converted_sine(run, out)
        close_cycles(run, out, options.close_from)
    elif options.kind == "ramp":
        ramp_error(run, out)
    else:
        model_sndr(run / "params.json", out)
        model_spectrum(run / "params.json", out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
