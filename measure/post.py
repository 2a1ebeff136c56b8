"""Figures of the whole-modulator benches, read from their waveform files.

Run by signoff after a deck, as `python3 -m measure.post BENCH [options]`, in
the project's root with SIGNOFF_DIR naming the run folder. Prints figures as
"name = value" and exits non-zero on anything it cannot read.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .gain import gain_error_pct
from .model import PLAN_STAGE, combine
from .ramp import ramp_inl_pct
from .sinc import BitstreamError, decode_dc, sinc2_weights, sliding_sinc2
from .waveform import WaveformError, crossings, read_wrdata, sample

VREF = 0.85
FULL_SCALE = 0.85
APPLIED_DIFFERENCE = 1.0
BEFORE_EDGE = 0.5e-9
SWING_NAMES = ["clk", "clko", "dout", "inp", "inn", "x1p", "x1n", "x2p", "x2n"]
OVERLOAD_NAMES = ["clko", "dout", "inp", "inn", "x1p", "x1n", "x2p", "x2n"]
CASCADE_NAMES = ["clk", "clko", "dout", "dout2", "inp", "inn", "mode", "x3p", "x3n", "x4p",
                 "x4n", "bias3", "bias4", "bias_cmp2"]
# the harness's clock: first rising edge and period
FIRST_EDGE, PERIOD = 1.0e-6, 50.0e-9
# the cascade record's input level, -3 dBFS
CASCADE_LEVEL = 0.6


class BenchError(RuntimeError):
    """A bench record that does not hold what its figure needs."""


def clock_edges(time, clk):
    """Rising and falling 50% crossings of the clock."""
    level = 0.5 * np.max(clk)
    return crossings(time, clk, level, +1), crossings(time, clk, level, -1)


def decisions(time, clko, dout):
    """DOUT as the decimator sees it: sampled on each falling edge of CLKO."""
    level = 0.5 * np.max(clko)
    instants = crossings(time, clko, level, -1)
    if instants.size == 0:
        raise BenchError("CLKO never falls: no decisions to read")
    values = sample(time, dout, instants)
    unclear = np.abs(values - level) < 0.5 * level
    if np.any(unclear):
        first = instants[np.argmax(unclear)]
        raise BenchError(f"DOUT is between levels ({values[np.argmax(unclear)]:.3f} V) "
                         f"at the CLKO edge at {first * 1e9:.1f} ns")
    return instants, (values > level).astype(int)


def window(values, skip, count, what):
    """count values after the first skip, or an error if the record is short."""
    if values.size < skip + count:
        raise BenchError(f"{what}: {values.size} in the record, {skip + count} needed")
    return values[skip:skip + count]


def swing(directory, skip, cycles):
    names = SWING_NAMES
    time, wave = read_wrdata(directory / "swing.txt", names)
    rising, falling = clock_edges(time, wave["clk"])
    ends = np.concatenate([window(rising, skip + 1, cycles, "clock cycles") - BEFORE_EDGE,
                           window(falling, skip, cycles, "clock cycles") - BEFORE_EDGE])
    x1 = sample(time, wave["x1p"] - wave["x1n"], ends)
    x2 = sample(time, wave["x2p"] - wave["x2n"], ends)
    span = (time >= ends.min()) & (time <= ends.max())
    _, bits = decisions(time, wave["clko"], wave["dout"])
    delay, setup = dout_timing(time, wave, rising[skip:skip + cycles + 1])
    return {
        "int1_peak_v": np.max(np.abs(x1)),
        "int2_peak_v": np.max(np.abs(x2)),
        "int1_peak_any_instant_v": np.max(np.abs(wave["x1p"][span] - wave["x1n"][span])),
        "int2_peak_any_instant_v": np.max(np.abs(wave["x2p"][span] - wave["x2n"][span])),
        "ones_fraction": np.mean(window(bits, skip, cycles, "decisions")),
        "dout_delay_ns": 1e9 * delay,
        "dout_setup_ns": 1e9 * setup,
        "cycles": cycles,
    }


def dout_timing(time, wave, rising):
    """Latest DOUT change after CLK rises, and the least time from it to CLKO falling."""
    level = 0.5 * np.max(wave["clko"])
    changes = np.sort(np.concatenate([crossings(time, wave["dout"], level, +1),
                                      crossings(time, wave["dout"], level, -1)]))
    falls = crossings(time, wave["clko"], level, -1)
    changes = changes[(changes > rising[0]) & (changes < rising[-1])]
    if changes.size == 0:
        raise BenchError("DOUT never changes in the measured cycles")
    edge = rising[np.searchsorted(rising, changes) - 1]
    after = falls[np.searchsorted(falls, changes)]
    return float(np.max(changes - edge)), float(np.min(after - changes))


def split_by_input(time, wave, skip, guard):
    """Decisions at the positive and at the negative input, away from the step."""
    instants, bits = decisions(time, wave["clko"], wave["dout"])
    inputs = sample(time, wave["inp"] - wave["inn"], instants)
    usable = np.zeros(bits.size, dtype=bool)
    usable[skip:] = True
    sign = np.sign(inputs)
    for index in np.nonzero(np.diff(sign) != 0)[0]:
        usable[max(index - 2, 0):index + 1 + guard] = False
    positive = bits[usable & (sign > 0)]
    negative = bits[usable & (sign < 0)]
    for name, part in (("positive", positive), ("negative", negative)):
        if part.size < 100:
            raise BenchError(f"only {part.size} decisions at the {name} input, 100 needed")
    return positive, negative, inputs


def dcgain(directory, skip, guard, applied=APPLIED_DIFFERENCE):
    names = ["clko", "dout", "inp", "inn"]
    time, wave = read_wrdata(directory / "dcgain.txt", names)
    positive, negative, inputs = split_by_input(time, wave, skip, guard)
    high, low = np.max(inputs), np.min(inputs)

    # judge against the applied difference; the pins sit behind the source resistors
    return {
        "gain_error_pct": gain_error_pct(positive, negative, VREF, applied),
        "gain_error_at_pins_pct": gain_error_pct(positive, negative, VREF, high - low),
        "decoded_positive_v": decode_dc(positive, VREF),
        "decoded_negative_v": decode_dc(negative, VREF),
        "input_positive_v": high,
        "input_negative_v": low,
        "input_difference_v": high - low,
        "decisions_each": min(positive.size, negative.size),
    }


def ramp(directory, skip, length, span):
    names = ["clko", "dout", "inp", "inn"]
    time, wave = read_wrdata(directory / "ramp.txt", names)
    instants, bits = decisions(time, wave["clko"], wave["dout"])
    inputs = sample(time, wave["inp"] - wave["inn"], instants)
    bits, inputs = bits[skip:], inputs[skip:]
    if bits.size < 4 * length:
        raise BenchError(f"{bits.size} decisions on the ramp, {4 * length} needed")
    inl, slope, lowest, highest = ramp_inl_pct(bits, inputs, VREF, length, FULL_SCALE, span)
    if lowest > -0.98 * span or highest < 0.98 * span:
        raise BenchError(f"decoded ramp covers {lowest:.3f} to {highest:.3f} V, not +-{span} V")
    return {"inl_pct_fs": inl, "fit_gain": slope, "decisions": bits.size,
            "judged_from_v": lowest, "judged_to_v": highest}


def overload(directory, skip, level, hold, length=40, average=1, tolerance=0.01):
    """Cycles until the decoded output is back at level after an overload.

    The decoded value at decision n is the mean of the average sinc2 outputs of
    length that end at n, each over the 2 length - 1 decisions up to it, as a
    decimator would read them then. The output is back at the first decision
    after the step from which every decoded value to the end of the record lies
    within tolerance times |level| of level. The count includes the filters'
    own delay of about 2 length + average cycles.
    """
    if average < 1:
        raise BenchError(f"cannot average {average} decoded values")
    time, wave = read_wrdata(directory / "overload.txt", OVERLOAD_NAMES)
    instants, bits = decisions(time, wave["clko"], wave["dout"])
    inputs = sample(time, wave["inp"] - wave["inn"], instants)

    # overload and the step back, from the input at each decision
    beyond = np.nonzero(inputs[skip:] > FULL_SCALE)[0]
    if beyond.size == 0:
        raise BenchError(f"the input never goes beyond full scale ({FULL_SCALE} V) "
                         f"after {skip} start-up cycles")
    start = skip + beyond[0]
    below = np.nonzero(inputs[start:] < 0)[0]
    if below.size == 0:
        raise BenchError("the input never steps back below zero after the overload")
    step = start + below[0]
    if np.any(inputs[step:] >= 0):
        raise BenchError("the input leaves the negative level after the step")

    # causal sliding sinc2 and its running mean, judged from the step on
    decoded = np.convolve(sliding_sinc2(bits, VREF, length), np.ones(average) / average, "valid")
    ends = np.arange(decoded.size) + 2 * length - 2 + average - 1
    decoded, ends = decoded[ends >= step], ends[ends >= step]
    if decoded.size == 0:
        raise BenchError("no whole sinc2 window after the step")
    outside = np.abs(decoded - level) > tolerance * abs(level)
    if outside[-1]:
        raise BenchError(f"no recovery: the decoded output is {decoded[-1]:.4f} V at the end of "
                         f"the record, {ends[-1] - step} cycles after the step, "
                         f"not within {tolerance * abs(level) * 1e3:.1f} mV of {level} V")
    back = ends[np.nonzero(outside)[0][-1] + 1] if np.any(outside) else step
    if ends[-1] - back + 1 < hold:
        raise BenchError(f"back {back - step} cycles after the step, but only {ends[-1] - back + 1} "
                         f"cycles follow in the record, {hold} needed")

    # integrator peaks from the cycle before the overload to the recovery
    span = (time >= instants[max(start - 1, 0)]) & (time <= instants[back])
    return {
        "recovery_cycles": back - step,
        "int1_peak_v": np.max(np.abs(wave["x1p"][span] - wave["x1n"][span])),
        "int2_peak_v": np.max(np.abs(wave["x2p"][span] - wave["x2n"][span])),
        "end_error_mv": 1e3 * np.max(np.abs(decoded[-hold:] - level)),
        "overload_input_v": np.max(inputs[start:step]),
        "cycles_after_step": ends[-1] - step + 1,
    }


def spectrum(directory, skip, length=4096, bin=11):
    """SNDR of the transistors' own bitstream: the last length decisions after skip."""
    from .sndr import SndrError, sndr_db

    time, wave = read_wrdata(directory / "spectrum.txt", ["clko", "dout", "inp", "inn"])
    _, bits = decisions(time, wave["clko"], wave["dout"])
    record = window(bits, skip, length, "decisions")
    try:
        value = sndr_db(2.0 * record - 1.0, bin, length)
    except SndrError as error:
        raise BenchError(f"spectrum: {error}") from None
    return {"sndr_db": value, "ones_fraction": np.mean(record), "decisions": bits.size}


def decode_mean(values, length):
    """Mean of every sinc2 output of length that fits in the values."""
    weights = sinc2_weights(length)
    if values.size < weights.size:
        raise BenchError(f"{values.size} values, a sinc2 of length {length} needs {weights.size}")
    return float(np.mean(np.convolve(values, weights / weights.sum(), mode="valid")))


def settled_after(instants, values, tolerance):
    """First instant from which every value lies within tolerance of the record's last tenth."""
    final = np.mean(values[-max(values.size // 10, 1):])
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return instants[0]
    if outside[-1] + 1 >= instants.size:
        raise BenchError("a stage-2 level never settles within the record")
    return instants[outside[-1] + 1]


def cascade(directory, skip, step, guard, length, applied=2 * CASCADE_LEVEL):
    """Gain error, x3 and x4, DOUT2 and stage 2's wake-up in the cascade record.

    The input is +CASCADE_LEVEL from the start to cycle step and -CASCADE_LEVEL after it. Each
    level is decoded as the mean of every sinc2 of length that fits in its decisions, from
    cycle skip, and from guard cycles after the step. The wake-up runs from MODE's mid-rail
    crossing to the end of the phase 2 from which stage 2's bias lines stay within 1 % and
    x3's and x4's common mode within 10 mV of their values over the record's last tenth.
    """
    time, wave = read_wrdata(directory / "cascade.txt", CASCADE_NAMES)
    instants, bits1 = decisions(time, wave["clko"], wave["dout"])
    _, bits2 = decisions(time, wave["clko"], wave["dout2"])
    cycles = np.floor((instants - FIRST_EDGE) / PERIOD).astype(int)[2:]
    y, single = combine(bits1, bits2, PLAN_STAGE.weight), 2 * bits1[2:] - 1

    # gain error of y and of v1 alone, sinc2-decoded over each level
    def level(values, first, last):
        chosen = values[(cycles >= first) & (cycles < last)]
        return VREF * decode_mean(chosen.astype(float), length)

    end = cycles[-1] + 1
    positive, negative = (skip, step), (step + guard, end)
    figures = {
        "gain_error_pct":
            100.0 * (level(y, *positive) - level(y, *negative) - applied) / applied,
        "single_gain_error_pct":
            100.0 * (level(single, *positive) - level(single, *negative) - applied) / applied,
        "decoded_positive_v": level(y, *positive),
        "decoded_negative_v": level(y, *negative),
    }

    # x3, x4 and DOUT2 from cycle skip on, at both levels
    inside = time >= FIRST_EDGE + skip * PERIOD
    figures["x3_peak_v"] = float(np.max(np.abs(wave["x3p"] - wave["x3n"])[inside]))
    figures["x4_peak_v"] = float(np.max(np.abs(wave["x4p"] - wave["x4n"])[inside]))
    converting = bits2[2:][cycles >= skip]
    figures["dout2_toggles"] = int(np.sum(np.diff(converting) != 0))
    figures["dout2_ones"] = float(np.mean(converting))

    # wake-up from MODE rising, on the levels at the end of each phase 2
    rising = crossings(time, wave["mode"], 0.5 * np.max(wave["mode"]), 1)
    if rising.size != 1:
        raise BenchError(f"MODE rises {rising.size} times in the record, once expected")
    clock, _ = clock_edges(time, wave["clk"])
    ends = clock[clock > rising[0]] - BEFORE_EDGE
    awake = []
    for name in ("bias3", "bias4", "bias_cmp2"):
        levels = sample(time, wave[name], ends)
        awake.append(settled_after(ends, levels, 0.01 * abs(np.mean(levels[-10:]))))
    for plus, minus in (("x3p", "x3n"), ("x4p", "x4n")):
        common = 0.5 * (sample(time, wave[plus], ends) + sample(time, wave[minus], ends))
        awake.append(settled_after(ends, common, 0.01))
    figures["wakeup_ns"] = 1e9 * (max(awake) - rising[0])
    figures["wakeup_cycles"] = int(np.ceil((max(awake) - rising[0]) / PERIOD))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.post")
    parser.add_argument("bench", choices=["swing", "dcgain", "ramp", "overload", "spectrum",
                                          "cascade"])
    parser.add_argument("--skip", type=int, required=True, help="start-up cycles left out")
    parser.add_argument("--cycles", type=int, default=320, help="swing: cycles measured")
    parser.add_argument("--guard", type=int, default=20,
                        help="dcgain and cascade: cycles left out after the step")
    parser.add_argument("--step", type=int, default=90, help="cascade: cycle of the input step")
    parser.add_argument("--length", type=int, default=40,
                        help="ramp, overload and cascade: sinc2 length")
    parser.add_argument("--span", type=float, default=0.6, help="ramp: judged input range, +-V")
    parser.add_argument("--level", type=float, default=-0.5, help="overload: applied input after the step, V")
    parser.add_argument("--hold", type=int, default=40, help="overload: cycles shown back before the end")
    parser.add_argument("--average", type=int, default=1, help="overload: decoded values averaged")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    options = parser.parse_args(argv)
    if not options.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    directory = Path(options.dir)

    print(f"reading the {options.bench} record in {directory}", file=sys.stderr)
    try:
        if options.bench == "swing":
            figures = swing(directory, options.skip, options.cycles)
        elif options.bench == "dcgain":
            figures = dcgain(directory, options.skip, options.guard)
        elif options.bench == "ramp":
            figures = ramp(directory, options.skip, options.length, options.span)
        elif options.bench == "cascade":
            figures = cascade(directory, options.skip, options.step, options.guard,
                              options.length)
        elif options.bench == "spectrum":
            figures = spectrum(directory, options.skip)
        else:
            figures = overload(directory, options.skip, options.level, options.hold,
                               options.length, options.average)
    except (WaveformError, BitstreamError, BenchError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
