"""Stage 2's MODE-low stand-in against the transistor stage 2.

`python3 -m measure.standin ports` runs after bench/stage2_ports.spice and compares the port
capacitance it printed with ip/stage2_off.spice. `python3 -m measure.standin records`, a
command bench, runs the same single-loop record on the whole top cell with each and compares
DOUT and the steps of x1 and x2 cycle by cycle.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks
from .post import BEFORE_EDGE, BenchError, clock_edges, decisions
from .waveform import WaveformError, read_wrdata, sample

PORTS = ("x2p", "p1", "p1d", "p2", "p2d", "r1", "r1b", "r0", "r0b", "vbp", "vbpc", "vbn",
         "vbnc", "vcm")
# measured and printed, but left out of the stand-in (ip/stage2_off.spice says why)
LEFT_OUT = ("vrefp", "vrefn")
STANDIN = blocks.ROOT / "ip/stage2_off.spice"
CAPACITOR = re.compile(r"^c(\S+)\s+\S+\s+VSS\s+([0-9.]+)([fp])\s*$", re.IGNORECASE)
NAMES = ["clk", "clko", "dout", "x1p", "x1n", "x2p", "x2n"]
SKIP, CYCLES = 10, 40

RECORD = """Iglisma single-loop record, stage 2 {stage_name}
.include $ROOT/ip/iglisma.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
{stage}
.include $ROOT/bench/lib/modulator.spice

* single-loop mode
vmode mode_src 0 0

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
STAGES = {
    "transistors": ".include $ROOT/ip/int3.spice\n.include $ROOT/ip/int4.spice\n"
                   ".include $ROOT/ip/stage2.spice",
    "standin": ".include $ROOT/ip/stage2_off.spice",
}


def standin_caps():
    caps = {}
    for line in STANDIN.read_text().splitlines():
        match = CAPACITOR.match(line)
        if match:
            scale = 1.0 if match.group(3).lower() == "f" else 1e3
            caps[match.group(1).lower()] = float(match.group(2)) * scale
    return caps


def port_error(directory):
    """Largest difference between a port's measured capacitance and the stand-in's, in %."""
    measured = blocks.figures_of((Path(directory) / "run.log").read_text())
    caps = standin_caps()
    worst = 0.0
    for port in PORTS:
        names = [f"{port}_cap{level}_ff" for level in (0, 1)]
        missing = [name for name in names if name not in measured]
        if missing:
            raise BenchError(f"standin: {', '.join(missing)} not in the port testbench's log")
        if port not in caps:
            raise BenchError(f"standin: ip/stage2_off.spice has no capacitor c{port}")
        mean = (measured[names[0]] + measured[names[1]]) / 2
        worst = max(worst, 100.0 * abs(caps[port] - mean) / mean)
        print(f"standin: {port} {mean:.2f} fF on transistors, {caps[port]:g} fF in the stand-in",
              file=sys.stderr, flush=True)
    for port in LEFT_OUT:
        levels = [measured.get(f"{port}_cap{level}_ff") for level in (0, 1)]
        if None in levels:
            raise BenchError(f"standin: {port}'s capacitance not in the port testbench's log")
        print(f"standin: {port} {sum(levels) / 2:.2f} fF on transistors, left out of the stand-in",
              file=sys.stderr, flush=True)
    return worst


def record(env, stage):
    """DOUT at each decision and x1, x2 at the end of each phase 2, after the start-up."""
    deck = Path(env["SIGNOFF_DIR"]) / f"record_{stage}.spice"
    deck.write_text(RECORD.format(stage_name=stage, stage=STAGES[stage],
                                  cycles=SKIP + CYCLES + 1))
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


def ports():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("standin: no run folder, SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        print(f"port_error_pct = {port_error(directory):.2f}")
    except (OSError, BenchError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    return 0


def records():
    try:
        env = blocks.environment()
        full = record(env, "transistors")
        standin = record(env, "standin")
    except (blocks.BlockError, BenchError, WaveformError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    if full[0].size != CYCLES or standin[0].size != CYCLES:
        print(f"standin: {full[0].size} and {standin[0].size} decisions, {CYCLES} needed",
              file=sys.stderr)
        return 1

    # Identical bits leave a start-up difference in x1 and x2 standing, because both
    # integrate, so the steps of each cycle are compared rather than the levels.
    print(f"note: {CYCLES} cycles after {SKIP} at -3 dBFS, stage 2 on transistors and by its "
          "stand-in")
    print(f"note: levels differ by up to {1e3 * np.max(np.abs(full[1] - standin[1])):.3f} mV "
          f"in x1 and {1e3 * np.max(np.abs(full[2] - standin[2])):.3f} mV in x2")
    print(f"bit_differences = {int(np.sum(full[0] != standin[0]))}")
    print(f"x1_step_difference_mv = "
          f"{1e3 * np.max(np.abs(np.diff(full[1]) - np.diff(standin[1]))):.4f}")
    print(f"x2_step_difference_mv = "
          f"{1e3 * np.max(np.abs(np.diff(full[2]) - np.diff(standin[2]))):.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.standin")
    parser.add_argument("part", choices=["ports", "records"])
    options = parser.parse_args(argv)
    return ports() if options.part == "ports" else records()


if __name__ == "__main__":
    sys.exit(main())
