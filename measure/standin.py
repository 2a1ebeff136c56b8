"""The single loop's top cell against iglisma with stage 2 on transistors and MODE low.

Run by signoff as a command bench, `python3 -m measure.standin`, in the project's root. It
runs the same single-loop record on iglisma_single and on iglisma, and compares DOUT and the
steps of x1 and x2 cycle by cycle.
"""

import sys
from pathlib import Path

import numpy as np

from . import blocks
from .post import BEFORE_EDGE, BenchError, clock_edges, decisions
from .waveform import WaveformError, read_wrdata, sample

NAMES = ["clk", "clko", "dout", "x1p", "x1n", "x2p", "x2n"]
SKIP, CYCLES = 10, 40

RECORD = """Iglisma single-loop record, {view}
{top}
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/bench/lib/modulator.spice
{dut}

* 0.6 V peak differential at 250 kHz, as in the power testbench
vinp inp_src in_cm sin(0 0.3 250k {{tclk}})
vinn inn_src in_cm sin(0 -0.3 250k {{tclk}})

.save v(clk) v(clko) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 0.2n {{tclk+{cycles}*period}} 0 1n uic

.control
run
wrdata record.txt v(clk) v(clko) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
"""
VIEWS = {
    "transistors": (".include $ROOT/ip/iglisma.spice\n.include $ROOT/ip/int3.spice\n"
                    ".include $ROOT/ip/int4.spice\n.include $ROOT/ip/stage2.spice",
                    "xdut vdd vss vddd inp inn refp refn cm iref clk dout clko mode dout2 iglisma\n"
                    "cload_dout2 dout2 vss 5f\nvmode mode 0 0"),
    "single": (".include $ROOT/ip/iglisma_single.spice",
               "xdut vdd vss vddd inp inn refp refn cm iref clk dout clko iglisma_single"),
}


def record(env, stage):
    """DOUT at each decision and x1, x2 at the end of each phase 2, after the start-up."""
    deck = Path(env["SIGNOFF_DIR"]) / f"record_{stage}.spice"
    top, dut = VIEWS[stage]
    deck.write_text(RECORD.format(view=stage, top=top, dut=dut, cycles=SKIP + CYCLES + 1))
    blocks.simulate(deck, f"record_{stage}", [], env, minutes=30)
    time, wave = read_wrdata(Path(env["SIGNOFF_DIR"]) / f"record_{stage}" / "record.txt", NAMES)
    rising, _ = clock_edges(time, wave["clk"])
    if rising.size < SKIP + CYCLES + 1:
        raise BenchError(f"standin: {rising.size} clock cycles on {stage}, "
                         f"{SKIP + CYCLES + 1} needed")
    ends = rising[SKIP + 1:SKIP + CYCLES + 1] - BEFORE_EDGE
    _, bits = decisions(time, wave["clko"], wave["dout"])
    return (bits[SKIP:SKIP + CYCLES], sample(time, wave["x1p"] - wave["x1n"], ends),
            sample(time, wave["x2p"] - wave["x2n"], ends))


def records():
    try:
        env = blocks.environment()
        full = record(env, "transistors")
        single = record(env, "single")
    except (blocks.BlockError, BenchError, WaveformError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    if full[0].size != CYCLES or single[0].size != CYCLES:
        print(f"standin: {full[0].size} and {single[0].size} decisions, {CYCLES} needed",
              file=sys.stderr)
        return 1

    # Identical bits leave a start-up difference in x1 and x2 standing, because both
    # integrate, so the steps of each cycle are compared rather than the levels.
    print(f"note: {CYCLES} cycles after {SKIP} at -3 dBFS, on iglisma with MODE low and on "
          "iglisma_single")
    print(f"note: levels differ by up to {1e3 * np.max(np.abs(full[1] - single[1])):.3f} mV "
          f"in x1 and {1e3 * np.max(np.abs(full[2] - single[2])):.3f} mV in x2")
    print(f"bit_differences = {int(np.sum(full[0] != single[0]))}")
    print(f"x1_step_difference_mv = "
          f"{1e3 * np.max(np.abs(np.diff(full[1]) - np.diff(single[1]))):.4f}")
    print(f"x2_step_difference_mv = "
          f"{1e3 * np.max(np.abs(np.diff(full[2]) - np.diff(single[2]))):.4f}")
    return 0


def main():
    return records()


if __name__ == "__main__":
    sys.exit(main())
