"""Sinc3 decimator benches."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .decimate import RATIO, decimate, read_stream, write_stream, write_words
from .sinc import BitstreamError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
FLOW_CONFIG = RTL / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sinc3"
VARIANT = "base"
MODEL_KEYS = ("a1", "c2", "a2", "vref", "gain1_db", "gain2_db", "pole1_mhz", "pole2_mhz",
              "slew1_v_per_us", "slew2_v_per_us", "rc1_mhz", "rc2_mhz", "offset1_mv",
              "kick1_mv", "limit1_v", "limit2_v", "temp_c", "ota1_noise_nv", "ota1_flicker_uv",
              "seed")
IDEAL_DUMP = ("import json, sys\nfrom measure.model import IDEAL\n"
              "json.dump(IDEAL, sys.stdout, default=float)\n")
SLACK_LINE = re.compile(r"^(\S+) (setup|hold) (-?\d+(?:\.\d+)?)$")
MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)")


class DecimatorError(RuntimeError):
    """A decimator bench that could not reach its figures."""


def run(command, log, cwd, minutes, label=None):
    """Run a command with its output in log; raise on a missing tool, a failure or a time-out."""
    command = [str(part) for part in command]
    label = label or Path(command[0]).name
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except FileNotFoundError:
            raise DecimatorError(f"missing tool: {command[0]}") from None
        try:
            status = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            # End the whole group that was started here, so no flow step is left running
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise DecimatorError(f"{label} timed out after {minutes} minutes, "
                                 f"log in {log}") from None
    if status != 0:
        lines = Path(log).read_text(errors="replace").strip().splitlines()
        last = lines[-1] if lines else "no output"
        raise DecimatorError(f"{label} failed (exit {status}), log in {log}: {last}")
    return Path(log).read_text(errors="replace")


def figure(text, name, source):
    """The one integer printed as 'name = N' in text."""
    values = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise DecimatorError(f"{source}: {len(values)} lines '{name} = N', exactly one expected")
    return int(values[0])


# ---- testbenches ----

def model_stream(work, cycles, amplitude_dbfs, tone_bin):
    """Bits of the loop model with ideal parameters, from the model's own command line."""
    probe = subprocess.run([sys.executable, "-c", IDEAL_DUMP], cwd=ROOT, capture_output=True,
                           text=True)
    if probe.returncode != 0:
        reason = (probe.stderr.strip().splitlines() or ["no message"])[-1]
        raise DecimatorError(f"no model stream: measure.model's IDEAL cannot be read ({reason})")
    try:
        ideal = json.loads(probe.stdout)
    except json.JSONDecodeError as error:
        raise DecimatorError(f"no model stream: measure.model's IDEAL is not JSON "
                             f"({error})") from None
    missing = [key for key in MODEL_KEYS if key not in ideal]
    if missing:
        raise DecimatorError(f"no model stream: IDEAL lacks {', '.join(missing)}")

    params = work / "ideal.json"
    params.write_text(json.dumps(ideal, indent=1) + "\n")
    stream = work / "model_stream.txt"
    print(f"loop model: {cycles} bits at {amplitude_dbfs:g} dBFS, bin {tone_bin}")
    run([sys.executable, "-m", "measure.model", "stream", "--params", params,
         "--cycles", cycles, "--amplitude-dbfs", f"{amplitude_dbfs:g}", "--bin", tone_bin,
         "--out", stream], work / "model.log", ROOT, minutes=10, label="measure.model stream")
    bits = read_stream(stream)
    if bits.size != cycles:
        raise DecimatorError(f"{stream}: {bits.size} bits, {cycles} asked for")
    return bits


def full_scale_bits():
    """Ones, zeros and alternation for the words at both ends and at zero, then random bits."""
    random = np.random.default_rng(2).integers(0, 2, 24 * RATIO)
    return np.concatenate([np.ones(6 * RATIO, dtype=int), np.zeros(6 * RATIO, dtype=int),
                           np.tile([1, 0], 3 * RATIO), random])


def compile_bench(top, rtl, work):
    binary = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", binary, rtl / "sinc3.sv", rtl / f"{top}.sv"],
        work / f"{top}.compile.log", work, minutes=2)
    return binary


def check_stream(binary, bits, name, work):
    """Failures of the self-checking testbench on one stream."""
    bits_file, words_file = work / f"{name}_bits.txt", work / f"{name}_words.txt"
    write_stream(bits_file, bits)
    write_words(words_file, *decimate(bits))
    log = work / f"tb_sinc3.{name}.log"
    text = run(["vvp", "-n", binary, f"+bits={bits_file}", f"+words={words_file}"], log, work,
               minutes=5, label="tb_sinc3")
    words, failures = figure(text, "words", log), figure(text, "failures", log)
    print(f"{name} stream: {bits.size} bits, {words} words seen, {failures} failures")
    return failures


def bench(args):
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl).resolve()

    if args.stream:
        print(f"stream from {args.stream}")
        name, bits = "given", read_stream(args.stream)
    else:
        name, bits = "model", model_stream(work, args.cycles, args.amplitude_dbfs, args.bin)

    print(f"compiling {rtl / 'sinc3.sv'} with both testbenches")
    sinc3_bench = compile_bench("tb_sinc3", rtl, work)
    reset_bench = compile_bench("tb_reset", rtl, work)

    failures = check_stream(sinc3_bench, bits, name, work)
    failures += check_stream(sinc3_bench, full_scale_bits(), "full_scale", work)

    log = work / "tb_reset.log"
    text = run(["vvp", "-n", reset_bench, f"+bits={work / f'{name}_bits.txt'}",
                f"+words={work / f'{name}_words.txt'}"], log, work, minutes=5, label="tb_reset")
    unknown_outputs = figure(text, "unknown_outputs", log)
    reset_errors = figure(text, "reset_errors", log)
    print(f"reset test: {unknown_outputs} unknown output bits, "
          f"{reset_errors} wrong or missing words and reset values")

    # Count the reset test's wrong words with the rest, since no row of its own judges them
    print(f"failures = {failures + reset_errors}")
    print(f"unknown_outputs = {unknown_outputs}")


# ---- flow ----

def drc_markers(report, route_log):
    """Markers in the detailed router's report, which must agree with its last count."""
    if not report.is_file():
        raise DecimatorError(f"missing detailed-route DRC report {report}")
    text = report.read_text(errors="replace")
    markers = len(MARKER.findall(text))
    if markers == 0 and text.strip():
        raise DecimatorError(f"{report} holds no 'violation type:' line but is not empty")
    if not route_log.is_file():
        raise DecimatorError(f"missing detailed-route log {route_log}")
    counts = ROUTE_COUNT.findall(route_log.read_text(errors="replace"))
    if not counts:
        raise DecimatorError(f"{route_log}: no 'Number of violations' line")
    if int(counts[-1]) != markers:
        raise DecimatorError(f"{report} lists {markers} markers, {route_log} counts {counts[-1]}")
    return markers


def corner_slack(report, corners):
    """Worst setup and hold slack (ns) by corner, from the final report's own table."""
    if not report.is_file():
        raise DecimatorError(f"missing corner slack report {report}")
    slack = {}
    for line in report.read_text().splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise DecimatorError(f"{report}: unparsed line {line!r}")
        slack[match.group(1), match.group(2)] = float(match.group(3))
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise DecimatorError(f"{report}: no line for {', '.join(missing)}")
    return slack


def check_against_metrics(slack, metrics_file):
    """The corner table's worst must equal the flow's own worst over both corners."""
    if not metrics_file.is_file():
        raise DecimatorError(f"missing final metrics {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise DecimatorError(f"{metrics_file}: no {key}")
        worst = min(value for (_, name), value in slack.items() if name == check)
        if abs(worst - float(metrics[key])) > 1e-3:
            raise DecimatorError(f"worst {check} slack {worst:.4f} ns by corner, "
                                 f"{float(metrics[key]):.4f} ns in {metrics_file}")


def flow(args):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise DecimatorError(f"no OpenROAD-flow-scripts Makefile in {flow_home} (FLOW_HOME)")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise DecimatorError(f"missing tool: {tool}")
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Clear an earlier run in this folder, or make would take its results as up to date
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    print(f"OpenROAD flow for {PLATFORM} on {args.cores} cores, work in {work}")
    start = time.monotonic()
    run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={FLOW_CONFIG}",
         f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={args.cores}", "finish"],
        work / "flow.log", work, minutes=args.minutes, label="the OpenROAD flow")
    minutes = (time.monotonic() - start) / 60
    print(f"flow finished in {minutes:.1f} minutes")

    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    violations = drc_markers(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    slack = corner_slack(reports / "6_corner_slack.rpt", ("slow", "fast"))
    check_against_metrics(slack, logs / "6_report.json")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {slack['slow', 'setup']:.4f}")
    print(f"hold_slack_ns = {slack['fast', 'hold']:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast', 'setup']:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow', 'hold']:.4f}")
    print(f"flow_minutes = {minutes:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sinc3 decimator benches")
    commands = parser.add_subparsers(dest="command", required=True)

    simulation = commands.add_parser("bench", help="self-checking testbench and reset test")
    simulation.add_argument("--work", required=True, help="run folder")
    simulation.add_argument("--stream", help="bitstream file to use in place of the model's")
    simulation.add_argument("--cycles", type=int, default=8000)
    simulation.add_argument("--amplitude-dbfs", type=float, default=-3.0)
    simulation.add_argument("--bin", type=int, default=161)
    simulation.add_argument("--rtl", default=str(RTL), help="folder of sinc3.sv and testbenches")
    simulation.set_defaults(run=bench)

    layout = commands.add_parser("flow", help="the kit's OpenROAD flow")
    layout.add_argument("--work", required=True, help="WORK_HOME of the flow")
    layout.add_argument("--cores", type=int, choices=(1, 2), default=2)
    layout.add_argument("--minutes", type=float, default=20)
    layout.set_defaults(run=flow)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (DecimatorError, BitstreamError, OSError) as error:
        sys.exit(f"decimator {args.command}: {error}")


if __name__ == "__main__":
    main()
