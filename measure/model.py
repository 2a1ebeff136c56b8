"""Runs of the SystemVerilog loop model in Verilator or Icarus, and the model bench's figures."""

import argparse
import atexit
import json
import math
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sndr
from .sinc import BitstreamError, decode_dc

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "iglisma.sv", ROOT / "model" / "tb_iglisma.sv")

KEYS = ("a1", "c2", "a2", "vref", "gain1_db", "gain2_db", "pole1_mhz", "pole2_mhz",
        "slew1_v_per_us", "slew2_v_per_us", "rc1_mhz", "rc2_mhz", "offset1_mv",
        "kick1_mv", "limit1_v", "limit2_v", "temp_c", "ota1_noise_nv", "ota1_flicker_uv", "seed")

# None stands for an ideal figure: infinite gain, pole, slew rate, switch conductance and
# output range, and no kT/C or OTA noise
IDEAL_KEYS = ("gain1_db", "gain2_db", "pole1_mhz", "pole2_mhz", "slew1_v_per_us",
              "slew2_v_per_us", "rc1_mhz", "rc2_mhz", "limit1_v", "limit2_v", "temp_c",
              "ota1_noise_nv", "ota1_flicker_uv")

IDEAL = {
    "a1": 1 / 3, "c2": 0.4, "a2": 0.4 / 1.5, "vref": 0.85,
    "gain1_db": None, "gain2_db": None, "pole1_mhz": None, "pole2_mhz": None,
    "slew1_v_per_us": None, "slew2_v_per_us": None, "rc1_mhz": None, "rc2_mhz": None,
    "offset1_mv": 0.0, "kick1_mv": 0.0, "limit1_v": None, "limit2_v": None, "temp_c": None,
    "ota1_noise_nv": None, "ota1_flicker_uv": None, "seed": 1,
}

UNITY = (1.0, 1.0, 2.0)

# The simulator that runs the model: Verilator compiles it to a program that runs about 15
# times faster than Icarus, with the same bits (tests/test_model.py runs both).
ENGINE = "verilator"
MISMATCH = 0.03
SWING_VOLTS = 0.6
SWING_BIN, SWING_LENGTH = 1, 80
LONG_RUN = 65536
DC_LEVEL = 0.5
DC_SETTLE, DC_RECORD = 256, 8192
VERTEX_AMPLITUDES_DBFS = (-5.0, -4.5, -4.0, -3.5)

# the model takes an ideal figure as a stand-in that its arithmetic treats as infinite, or
# for noise as absent
STAND_IN = {"gain1_db": 400.0, "gain2_db": 400.0, "temp_c": -273.15, "ota1_noise_nv": 0.0,
            "ota1_flicker_uv": 0.0}
LARGE = 1.0e30


class ModelError(RuntimeError):
    """A model run that could not be set up, did not finish or wrote what cannot be read."""


@dataclass
class Tone:
    """A sine of amplitude volts at bin cycles per length samples, on a DC level."""
    amplitude: float
    bin: float
    length: int = sndr.RECORD
    dc: float = 0.0


@dataclass
class Run:
    """What one run recorded: DOUT bits, x1 and x2 at the end of each phase 2, and counts.

    A cascade run also holds DOUT2's bits and the peaks of x3 and x4 over the record.
    """
    bits: np.ndarray
    x1: np.ndarray | None
    x2: np.ndarray | None
    peak_x1: float | None
    peak_x2: float | None
    clipped: int | None
    bits2: np.ndarray | None = None
    peak_x3: float | None = None
    peak_x4: float | None = None


@dataclass
class SecondStage:
    """The cascade's second stage: int3's branch ratios on Ci3 (x2, v1 Vref, v2 Vref), int4's
    on Ci4 (x3, v2 Vref), the OTAs' gains, the output limits, the second comparator's offset
    and hysteresis, and both OTAs' loop crossovers, slew rates and switch time constants, each
    None for ideal."""
    x2_ratio: float = 0.1875
    v1_ratio: float = 0.025
    v2_ratio: float = 0.2
    c4: float = 0.6
    a4: float = 0.24
    gain3_db: float | None = None
    gain4_db: float | None = None
    limit3_v: float | None = None
    limit4_v: float | None = None
    offset_mv: float = 0.0
    hysteresis_mv: float = 0.0
    weight: float = 8.0
    pole3_mhz: float | None = None
    pole4_mhz: float | None = None
    slew3_v_per_us: float | None = None
    slew4_v_per_us: float | None = None
    rc3_mhz: float | None = None
    rc4_mhz: float | None = None

    def fields(self):
        settling = (self.pole3_mhz, self.pole4_mhz, self.slew3_v_per_us, self.slew4_v_per_us,
                    self.rc3_mhz, self.rc4_mhz)
        for value in settling:
            if value is not None and not (math.isfinite(value) and value > 0):
                raise ModelError(f"second stage settling figure {value!r} is not a positive number")
        numbers = (self.x2_ratio, self.v1_ratio, self.v2_ratio, self.c4, self.a4,
                   STAND_IN["gain1_db"] if self.gain3_db is None else self.gain3_db,
                   STAND_IN["gain1_db"] if self.gain4_db is None else self.gain4_db,
                   LARGE if self.limit3_v is None else self.limit3_v,
                   LARGE if self.limit4_v is None else self.limit4_v,
                   self.offset_mv, self.hysteresis_mv,
                   *(LARGE if value is None else value for value in settling))
        return "1 " + " ".join(repr(float(number)) for number in numbers)


# the plan's starting set: g = 1/8, a3 = 0.2, c4 = 0.6, a4 = 2 a3 c4
PLAN_STAGE = SecondStage()
NO_STAGE_FIELDS = "0" + " 0.0" * 17


@dataclass
class Job:
    coefficients: tuple
    tone: Tone | None = None
    inputs: np.ndarray | None = None
    dout: np.ndarray | None = None
    settle: int = 0
    record: int = 0
    watch: int = 0
    x1_start: float = 0.0
    x2_start: float = 0.0
    stage: SecondStage | None = None


@dataclass
class Sweep:
    """SNDR over amplitude: a row of tone values for each amplitude, their means and peak."""
    amplitudes_dbfs: tuple
    bins: tuple
    values_db: np.ndarray
    means_db: np.ndarray
    peak_db: float
    peak_dbfs: float


def check_params(params):
    """The parameters with every key present and every value a number or an allowed None."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a dict")
    missing = [key for key in KEYS if key not in params]
    unknown = [key for key in params if key not in KEYS]
    if missing:
        raise ModelError(f"parameters miss {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameters {', '.join(unknown)}")
    for key in KEYS:
        value = params[key]
        if value is None and key in IDEAL_KEYS:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {key} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} = {value!r} is not a finite number")
    for key in KEYS:
        signed = ("offset1_mv", "kick1_mv", "temp_c", "seed", "ota1_noise_nv", "ota1_flicker_uv")
        if key in signed or params[key] is None:
            continue
        if params[key] <= 0:
            raise ModelError(f"parameter {key} = {params[key]} must be positive")
    for key in ("ota1_noise_nv", "ota1_flicker_uv"):
        if params[key] is not None and params[key] < 0:
            raise ModelError(f"parameter {key} = {params[key]} is negative")
    if params["temp_c"] is not None and params["temp_c"] <= -273.15:
        raise ModelError(f"parameter temp_c = {params['temp_c']} is not above absolute zero")
    if int(params["seed"]) != params["seed"] or not 0 <= params["seed"] < 2 ** 31:
        raise ModelError(f"seed {params['seed']} is not an integer from 0 to 2**31 - 1")
    if params["ota1_noise_nv"] is not None and params["pole1_mhz"] is None:
        raise ModelError("OTA1 noise needs a finite pole1_mhz for its bandwidth")
    return dict(params)


def load_params(path):
    try:
        return check_params(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from error


def scaled(params, factor):
    """The capacitor ratios a1, c2 and a2 of the parameters, each times factor."""
    return tuple(factor * params[key] for key in ("a1", "c2", "a2"))


def plusargs(params, noise):
    """Plusargs of the model, ideal figures given as their stand-ins."""
    args = []
    for key in KEYS:
        if key in ("a1", "c2", "a2", "seed"):
            continue
        value = params[key]
        if value is None:
            value = STAND_IN.get(key, LARGE)
        args.append(f"+{key}={float(value)!r}")
    noisy = noise and any(params[key] is not None
                          for key in ("temp_c", "ota1_noise_nv", "ota1_flicker_uv"))
    args += [f"+seed={int(params['seed'])}", f"+noise={int(noisy)}"]
    return args


# programs compiled by this process, one for each simulator, removed when it ends
_PROGRAMS = {}


def model_program(engine=None):
    """The command that runs the model, compiled once for each simulator and process."""
    engine = engine or ENGINE
    if engine not in _PROGRAMS:
        folder = tempfile.mkdtemp(prefix="iglisma-model-")
        atexit.register(shutil.rmtree, folder, ignore_errors=True)
        _PROGRAMS[engine] = compile_model(folder, engine)
    return _PROGRAMS[engine]


def compile_model(work, engine=None):
    """Compile the model and its testbench into work; the command that runs it."""
    engine = engine or ENGINE
    if engine not in ("icarus", "verilator"):
        raise ModelError(f"no simulator {engine}: icarus or verilator")
    if engine == "verilator":
        if shutil.which("verilator") is None:
            raise ModelError("verilator not found on PATH")
        build = Path(work) / "verilated"
        command = ["verilator", "--binary", "-O2", "-j", "1", "-Wno-fatal", "--top-module",
                   "tb_iglisma", "--Mdir", str(build), "-o", "iglisma", *map(str, SOURCES)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"verilator failed:\n{(result.stdout + result.stderr)[-3000:]}")
        return [str(build / "iglisma")]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found on PATH")
    program = Path(work) / "iglisma.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return ["vvp", "-n", str(program)]


def write_column(path, values, form):
    path.write_text("".join(form.format(value) for value in values))


def run_jobs(params, jobs, noise=True, work=None):
    """Run jobs in one run of the model program; a Run for each, in order."""
    params = check_params(params)
    if not jobs:
        raise ModelError("no jobs to run")
    with tempfile.TemporaryDirectory(prefix="model-", dir=work) as scratch:
        scratch = Path(scratch)
        program = model_program()

        # write the job list, a record rounded up to whole 32-bit words
        lines, records = [], []
        for index, job in enumerate(jobs):
            if job.record < 1 or job.settle < 0:
                raise ModelError(f"job {index} records {job.record} cycles after {job.settle}")
            record = -(-job.record // 32) * 32
            records.append(record)
            cycles = job.settle + record
            inputs_path = dout_path = "-"
            watch = job.watch if record == job.record else 2
            if job.inputs is not None:
                inputs = np.asarray(job.inputs, dtype=float)
                if inputs.size != job.settle + job.record:
                    raise ModelError(f"job {index} has {inputs.size} inputs for "
                                     f"{job.settle + job.record} cycles")
                inputs_path = f"{index}.inputs"
                write_column(scratch / inputs_path, np.resize(inputs, cycles), "{:.12e}\n")
            if job.dout is not None:
                dout = np.asarray(job.dout)
                if dout.size != job.settle + job.record or not np.all((dout == 0) | (dout == 1)):
                    raise ModelError(
                        f"job {index} needs {job.settle + job.record} DOUT bits of 0 or 1")
                dout_path = f"{index}.dout"
                write_column(scratch / dout_path, np.resize(dout.astype(int), cycles), "{:d}\n")
            tone = job.tone or Tone(0.0, 0.0, 1)
            numbers = (*job.coefficients, tone.dc, tone.amplitude, tone.bin)
            states = (job.x1_start, job.x2_start)
            lines.append(
                f"{int(job.dout is not None)} {int(job.inputs is not None)} {watch} "
                + " ".join(repr(float(number)) for number in numbers)
                + f" {int(tone.length)} {job.settle} {record} "
                + " ".join(repr(float(number)) for number in states)
                + f" {inputs_path} {dout_path} "
                + (job.stage.fields() if job.stage is not None else NO_STAGE_FIELDS) + "\n")
        (scratch / "jobs.txt").write_text("".join(lines))

        # run, the testbench finding its files in scratch
        command = [*program, f"+dir={scratch}", *plusargs(params, noise)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"the model failed with exit {result.returncode}:\n"
                             f"{(result.stdout + result.stderr)[-2000:]}")
        return read_runs(scratch, jobs, records)


def read_runs(scratch, jobs, records):
    """Runs from the testbench's summary, bit words and states, cut to the asked records."""
    summary_path = scratch / "summary.txt"
    summary = summary_path.read_text().split("\n") if summary_path.exists() else []
    if f"done {len(jobs)}" not in summary:
        raise ModelError(f"the model stopped before the end of its {len(jobs)} jobs")
    runs = []
    shifts = np.arange(31, -1, -1, dtype=np.uint64)
    for index, (job, record) in enumerate(zip(jobs, records)):
        try:
            number, length, peak_x1, peak_x2, clipped, peak_x3, peak_x4 = summary[index].split()
            if int(number) != index or int(length) != record:
                raise ValueError("another job")
            peak_x1, peak_x2, clipped = float(peak_x1), float(peak_x2), int(float(clipped))
            peak_x3, peak_x4 = float(peak_x3), float(peak_x4)
        except ValueError as error:
            raise ModelError(f"summary line {index + 1} reads {summary[index]!r}") from error

        # unpack 32 bits a line, first bit highest
        try:
            words = np.array((scratch / f"{index}.bits").read_text().split(), dtype=np.uint64)
        except (OSError, ValueError) as error:
            raise ModelError(f"job {index} wrote no readable bits: {error}") from error
        if words.size != record // 32:
            raise ModelError(
                f"job {index} wrote {words.size} words of bits, {record // 32} expected")
        bits = ((words[:, None] >> shifts) & np.uint64(1)).astype(int).ravel()[:job.record]
        bits2 = None
        if job.stage is not None:
            try:
                words2 = np.array((scratch / f"{index}.bits2").read_text().split(), dtype=np.uint64)
            except (OSError, ValueError) as error:
                raise ModelError(f"job {index} wrote no readable DOUT2 bits: {error}") from error
            if words2.size != record // 32:
                raise ModelError(f"job {index} wrote {words2.size} words of DOUT2 bits, "
                                 f"{record // 32} expected")
            bits2 = ((words2[:, None] >> shifts) & np.uint64(1)).astype(int).ravel()[:job.record]

        # take the states, cut to the record, and the peaks and clipped cycles of the record
        x1 = x2 = None
        if record != job.record:
            clipped = None
        states_path = scratch / f"{index}.states"
        if states_path.exists():
            try:
                states = np.loadtxt(states_path, ndmin=2)
            except ValueError as error:
                raise ModelError(f"job {index} wrote unreadable states: {error}") from error
            if states.shape != (record, 2):
                raise ModelError(f"job {index} wrote states of shape {states.shape}")
            x1, x2 = states[:job.record, 0], states[:job.record, 1]
            peak_x1, peak_x2 = float(np.abs(x1).max()), float(np.abs(x2).max())
        if not job.watch:
            peak_x1 = peak_x2 = None
        if job.watch < 2:
            x1 = x2 = None
        if job.stage is None:
            peak_x3 = peak_x4 = None
        runs.append(Run(bits, x1, x2, peak_x1, peak_x2, clipped, bits2, peak_x3, peak_x4))
    return runs


def bits(params, inputs=None, tone=None, settle=0, record=None, noise=True, states=True,
         coefficients=None, x1_start=0.0, x2_start=0.0, work=None):
    """One closed-loop run on input samples (volts, one a cycle) or a Tone.

    With inputs, the first settle samples are run without recording. With a tone, record
    cycles are recorded after settle. The Run holds the bits and, with states, x1 and x2.
    """
    if (inputs is None) == (tone is None):
        raise ModelError("give either inputs or a tone")
    if inputs is not None:
        record = len(inputs) - settle
    if record is None or record < 1:
        raise ModelError("nothing to record: give record cycles after the settling ones")
    job = Job(coefficients or scaled(params, 1.0), tone=tone, inputs=inputs, settle=settle,
              record=record, watch=2 if states else 1, x1_start=x1_start, x2_start=x2_start)
    return run_jobs(params, [job], noise=noise, work=work)[0]


def combine(bits1, bits2, weight):
    """The cascade's output y[n] = v1[n-2] + weight (v2[n] - 2 v2[n-1] + v2[n-2]), v as +-1.

    The first two samples, which need bits from before the record, are left out.
    """
    v1 = 2.0 * np.asarray(bits1, dtype=float) - 1.0
    v2 = 2.0 * np.asarray(bits2, dtype=float) - 1.0
    if v1.shape != v2.shape or v1.size < 3:
        raise ModelError("the two bitstreams must be of one length, at least 3")
    return v1[:-2] + weight * (v2[2:] - 2.0 * v2[1:-1] + v2[:-2])


# cycles before the cascade's record, one more record than the single loop's for the combiner
CASCADE_EXTRA = 2


def cascade_jobs(coefficients, stage, amplitudes_dbfs, bins, vref, length=sndr.RECORD):
    return [Job(coefficients, tone=Tone(vref * 10.0 ** (level / 20.0), bin, length),
                settle=sndr.SETTLE, record=length + CASCADE_EXTRA, watch=1, stage=stage)
            for level in amplitudes_dbfs for bin in bins]


def cascade_sweeps(params, cases, stage=PLAN_STAGE, amplitudes_dbfs=None, bins=(163,),
                   noise=True, work=None):
    """Peak SNDR of the combined cascade output over amplitude for each case of stage 1's
    capacitor ratios, the mean over the tones at each amplitude, with the peaks of x3 and x4
    over every run of the case."""
    if amplitudes_dbfs is None:
        amplitudes_dbfs = tuple(-12.0 + step for step in range(12))
    jobs = []
    for coefficients in cases.values():
        jobs += cascade_jobs(coefficients, stage, amplitudes_dbfs, bins, params["vref"])
    runs = run_jobs(params, jobs, noise=noise, work=work)
    size = len(amplitudes_dbfs) * len(bins)
    results = {}
    for index, name in enumerate(cases):
        chunk = runs[index * size:(index + 1) * size]
        # y[n] takes v1[n-2], so the record of y starts two cycles in and holds whole tones
        values = np.array([sndr.sndr_db(combine(run.bits, run.bits2, stage.weight), bin)
                           for run, bin in zip(chunk, [b for _ in amplitudes_dbfs for b in bins])])
        means = values.reshape(len(amplitudes_dbfs), len(bins)).mean(axis=1)
        peak_db, peak_dbfs = sndr.peak(amplitudes_dbfs, means)
        results[name] = {
            "values_db": means, "peak_db": peak_db, "peak_dbfs": peak_dbfs,
            "peak_x3": max(run.peak_x3 for run in chunk),
            "peak_x4": max(run.peak_x4 for run in chunk),
        }
    return results


def tone_jobs(coefficients, amplitudes_dbfs, bins, vref):
    return [Job(coefficients, tone=Tone(vref * 10.0 ** (level / 20.0), bin),
                settle=sndr.SETTLE, record=sndr.RECORD)
            for level in amplitudes_dbfs for bin in bins]


def sweep_of(runs, amplitudes_dbfs, bins):
    """Sweep from runs ordered by amplitude, then tone."""
    values = np.array([sndr.bits_sndr_db(run.bits, bin, settle=0)
                       for run, bin in zip(runs, [b for _ in amplitudes_dbfs for b in bins])])
    values = values.reshape(len(amplitudes_dbfs), len(bins))
    means = values.mean(axis=1)
    peak_db, peak_dbfs = sndr.peak(amplitudes_dbfs, means)
    return Sweep(tuple(amplitudes_dbfs), tuple(bins), values, means, peak_db, peak_dbfs)


def sndr_sweeps(params, cases, amplitudes_dbfs=sndr.AMPLITUDES_DBFS, bins=sndr.TONE_BINS,
                noise=True, work=None):
    """A Sweep for each named case of capacitor ratios, all in one run of the model."""
    jobs = []
    for coefficients in cases.values():
        jobs += tone_jobs(coefficients, amplitudes_dbfs, bins, params["vref"])
    runs = run_jobs(params, jobs, noise=noise, work=work)
    size = len(amplitudes_dbfs) * len(bins)
    return {name: sweep_of(runs[index * size:(index + 1) * size], amplitudes_dbfs, bins)
            for index, name in enumerate(cases)}


def sndr_sweep(params, amplitudes_dbfs=sndr.AMPLITUDES_DBFS, bins=sndr.TONE_BINS, noise=True,
               work=None):
    """SNDR over amplitude for the parameters' own capacitor ratios."""
    cases = {"nominal": scaled(params, 1.0)}
    return sndr_sweeps(params, cases, amplitudes_dbfs, bins, noise, work)["nominal"]


def swing_job(coefficients):
    return Job(coefficients, tone=Tone(SWING_VOLTS, SWING_BIN, SWING_LENGTH),
               settle=sndr.SETTLE, record=LONG_RUN, watch=1)


def long_run_peaks(params, coefficients=None, noise=True, work=None):
    """Peak abs(x1) and abs(x2) at 0.6 V and 250 kHz, over a long run after settling."""
    run = run_jobs(params, [swing_job(coefficients or scaled(params, 1.0))], noise, work)[0]
    return run.peak_x1, run.peak_x2


def replay(params, inputs, dout_bits, x1_start, x2_start, work=None):
    """x1 at the end of each phase 2, the integrators driven open loop by recorded DOUT."""
    inputs = np.asarray(inputs, dtype=float)
    job = Job(scaled(params, 1.0), inputs=inputs, dout=np.asarray(dout_bits), settle=0,
              record=inputs.size, watch=2, x1_start=x1_start, x2_start=x2_start)
    return run_jobs(params, [job], noise=False, work=work)[0].x1


def transfer_fractions(params, steps=(0.25, 0.85, 1.45, 1.7), work=None):
    """OTA1's transferred fraction of each bottom-plate step, as the int1 testbench takes it.

    Four cycles of zero input against v = + - + - come first. Each step is then applied with
    either sign, the leading sign alternating from step to step, and the fraction is the
    difference of the two changes of x1 over the nominal 2 step / 3.
    """
    vref = params["vref"]
    inputs, dout = [0.0] * 4, [1, 0, 1, 0]
    for index, step in enumerate(steps):
        if step <= 0 or step > 2 * vref:
            raise ModelError(f"step {step} V is outside 0 to 2 Vref")
        for sign in ((1, -1) if index % 2 == 0 else (-1, 1)):
            level = -sign
            inputs.append(sign * step + level * vref)
            dout.append(int(level > 0))
    x1 = replay(params, inputs, dout, 0.0, 0.0, work=work)
    change = np.diff(np.concatenate(([0.0], x1)))
    fractions = []
    for index, step in enumerate(steps):
        first, second = change[4 + 2 * index], change[5 + 2 * index]
        rise, fall = (first, second) if index % 2 == 0 else (second, first)
        fractions.append((rise - fall) / (2 * step / 3))
    return fractions


def gain_error_jobs(coefficients):
    return [Job(coefficients, tone=Tone(0.0, 0.0, 1, dc=level), settle=DC_SETTLE,
                record=DC_RECORD) for level in (DC_LEVEL, -DC_LEVEL)]


def gain_error_pct(runs, vref):
    """Sinc2-decoded difference of the +0.5 V and -0.5 V runs against 1.0 V, in percent."""
    difference = decode_dc(runs[0].bits, vref) - decode_dc(runs[1].bits, vref)
    return 100.0 * (difference - 2 * DC_LEVEL) / (2 * DC_LEVEL)


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    if not values:
        raise ModelError("no values to pick from")
    return max(values, key=abs)


def vertex_name(signs):
    return "sndr_vertex_" + "".join("p" if sign > 0 else "m" for sign in signs)


def figures(params, work=None, report=print, amplitudes_dbfs=sndr.AMPLITUDES_DBFS,
            bins=sndr.TONE_BINS, vertex_amplitudes_dbfs=VERTEX_AMPLITUDES_DBFS):
    """Every figure of the model bench, printed by report as name = number as it is known."""
    params = check_params(params)
    if -3.0 not in amplitudes_dbfs:
        raise ModelError("the sweep must hold -3 dBFS for the unity comparison")
    vref = params["vref"]
    nominal = scaled(params, 1.0)
    cases = {"nominal": nominal, "high": scaled(params, 1 + MISMATCH),
             "low": scaled(params, 1 - MISMATCH)}
    vertices = {}
    for signs in [(a, b, c) for a in (1, -1) for b in (1, -1) for c in (1, -1)]:
        vertices[vertex_name(signs)] = tuple(
            ratio * (1 + sign * MISMATCH) for ratio, sign in zip(nominal, signs))
    results = {}
    ideal = dict(IDEAL, a1=params["a1"], c2=params["c2"], a2=params["a2"], vref=vref)

    # print the parameters used
    for key in KEYS:
        value = params[key]
        report(f"parameter {key}: {'none' if value is None else value}")

    # sweep the three mismatch cases, then the ideal loop with the same ratios
    sweeps = sndr_sweeps(params, cases, amplitudes_dbfs, bins, work=work)
    for name, sweep in sweeps.items():
        report(f"sndr_{name}_db = {sweep.peak_db:.3f}")
        report(f"sndr_{name}_peak_dbfs = {sweep.peak_dbfs:.1f}")
    results["sndr_db"] = sndr.worst({name: sweep.peak_db for name, sweep in sweeps.items()})[1]
    report(f"sndr_db = {results['sndr_db']:.3f}")

    ideal_sweeps = sndr_sweeps(ideal, cases, amplitudes_dbfs, bins, noise=False, work=work)
    results["sndr_ideal_db"] = sndr.worst(
        {name: sweep.peak_db for name, sweep in ideal_sweeps.items()})[1]
    report("note: sndr_ideal_db is the ideal loop with these a1, c2 and a2, each case as above")
    report(f"sndr_ideal_db = {results['sndr_ideal_db']:.3f}")

    # run the gain error, unity coefficient and long-run cases in one process
    jobs = []
    for coefficients in cases.values():
        jobs += gain_error_jobs(coefficients)
    unity_tones = tone_jobs(UNITY, (-3.0,), bins, vref)
    jobs += unity_tones + [swing_job(UNITY), swing_job(nominal)]
    runs = run_jobs(params, jobs, work=work)
    errors = [gain_error_pct(runs[2 * index:2 * index + 2], vref) for index in range(len(cases))]
    results["gain_error_pct"] = largest_magnitude(errors)
    report(f"gain_error_pct = {results['gain_error_pct']:.4f}")

    unity_runs = runs[2 * len(cases):2 * len(cases) + len(unity_tones)]
    unity_db = np.mean([sndr.bits_sndr_db(run.bits, bin, settle=0)
                        for run, bin in zip(unity_runs, bins)])
    scaled_db = sweeps["nominal"].means_db[sweeps["nominal"].amplitudes_dbfs.index(-3.0)]
    results["unity_sndr_drop_db"] = float(scaled_db - unity_db)
    report(f"unity_sndr_db = {unity_db:.3f}")
    report(f"unity_sndr_drop_db = {results['unity_sndr_drop_db']:.3f}")
    report("note: unity_clip_count counts cycles at 0.6 V and 250 kHz, 65536 after 4096")
    results["unity_clip_count"] = runs[-2].clipped
    report(f"unity_clip_count = {results['unity_clip_count']}")
    results["int1_peak_v"], results["int2_peak_v"] = runs[-1].peak_x1, runs[-1].peak_x2
    report(f"int1_peak_v = {results['int1_peak_v']:.4f}")
    report(f"int2_peak_v = {results['int2_peak_v']:.4f}")

    # sweep the eight vertices, at fewer amplitudes
    levels = ", ".join(f"{level:g}" for level in vertex_amplitudes_dbfs)
    report(f"note: the vertices are swept at {levels} dBFS only, to keep the run short")
    vertex_sweeps = sndr_sweeps(params, vertices, vertex_amplitudes_dbfs, bins, work=work)
    for name, sweep in vertex_sweeps.items():
        results[name] = sweep.peak_db
        report(f"{name} = {sweep.peak_db:.3f}")
    results["sndr_vertex_worst_db"] = sndr.worst(
        {name: sweep.peak_db for name, sweep in vertex_sweeps.items()})[1]
    report(f"sndr_vertex_worst_db = {results['sndr_vertex_worst_db']:.3f}")
    return results


def stream(params, cycles, amplitude_dbfs, bin, work=None):
    """Bits of the loop on a sine at bin of 65536, after the settling cycles, noise on."""
    tone = Tone(params["vref"] * 10.0 ** (amplitude_dbfs / 20.0), bin)
    return bits(params, tone=tone, settle=sndr.SETTLE, record=cycles, states=False,
                work=work).bits


def main(argv=None):
    global ENGINE
    parser = argparse.ArgumentParser(description="Iglisma loop model in Verilator or Icarus")
    parser.add_argument("--engine", choices=("verilator", "icarus"), default=ENGINE,
                        help="the simulator that runs the model (default %(default)s)")
    commands = parser.add_subparsers(dest="command", required=True)
    figures_parser = commands.add_parser("figures", help="the model bench's figures")
    figures_parser.add_argument("--params", required=True, help="JSON of the parameters")
    figures_parser.add_argument("--work", required=True, help="folder for the runs")
    stream_parser = commands.add_parser("stream", help="a bitstream, one bit a line")
    stream_parser.add_argument("--params", required=True, help="JSON of the parameters")
    stream_parser.add_argument("--cycles", required=True, type=int, help="bits to write")
    stream_parser.add_argument("--amplitude-dbfs", required=True, type=float)
    stream_parser.add_argument("--bin", required=True, type=float, help="tone bin of 65536")
    stream_parser.add_argument("--out", required=True, help="file to write")
    commands.add_parser("cascade-ideal", help="peak SNDR of the ideal cascade, clipped at 1 V")
    ideal_parser = commands.add_parser("ideal", help="peak SNDR of the ideal loop at given ratios")
    ideal_parser.add_argument("--a1", required=True, type=float)
    ideal_parser.add_argument("--c2", required=True, type=float)
    ideal_parser.add_argument("--a2", required=True, type=float)
    args = parser.parse_args(argv)
    ENGINE = args.engine

    started = time.monotonic()
    try:
        if args.command == "cascade-ideal":
            params = dict(IDEAL, limit1_v=1.0, limit2_v=1.0)
            stage = SecondStage(limit3_v=1.0, limit4_v=1.0)
            cases = {"nominal": scaled(params, 1.0), "high": scaled(params, 1 + MISMATCH),
                     "low": scaled(params, 1 - MISMATCH)}
            print(f"ideal cascade, g = 1/{stage.weight:g}, a3 {stage.v2_ratio:g}, c4 {stage.c4:g}, "
                  f"a4 {stage.a4:g}, every integrator clipped at 1 V, noise off, one tone at bin 163")
            for name, result in cascade_sweeps(params, cases, stage, noise=False).items():
                print(f"cascade_{name}_db = {result['peak_db']:.2f}")
                print(f"cascade_{name}_peak_dbfs = {result['peak_dbfs']:g}")
            return 0
        if args.command == "ideal":
            params = dict(IDEAL, a1=args.a1, c2=args.c2, a2=args.a2)
            nominal = scaled(params, 1.0)
            cases = {"nominal": nominal, "high": scaled(params, 1 + MISMATCH),
                     "low": scaled(params, 1 - MISMATCH)}
            print(f"ideal loop at a1 {args.a1:.6g}, c2 {args.c2:.6g}, a2 {args.a2:.6g}, noise off")
            sweeps = sndr_sweeps(params, cases, noise=False)
            for name, sweep in sweeps.items():
                print(f"sndr_{name}_db = {sweep.peak_db:.3f}")
                print(f"sndr_{name}_peak_dbfs = {sweep.peak_dbfs:g}")
            print(f"sndr_db = {sndr.worst({name: sweep.peak_db for name, sweep in sweeps.items()})[1]:.3f}")
            return 0
        params = load_params(args.params)
        if args.command == "figures":
            work = Path(args.work)
            work.mkdir(parents=True, exist_ok=True)
            figures(params, work=work, report=lambda line: print(line, flush=True))
            print(f"model_seconds = {time.monotonic() - started:.1f}")
        else:
            if args.cycles < 1:
                raise ModelError(f"--cycles {args.cycles}: at least one bit is needed")
            stream_bits = stream(params, args.cycles, args.amplitude_dbfs, args.bin)
            Path(args.out).write_text("".join(f"{bit}\n" for bit in stream_bits))
            print(f"{stream_bits.size} bits written to {args.out}")
    except (ModelError, BitstreamError, sndr.SndrError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
