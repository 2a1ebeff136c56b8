"""Loop model benches: block testbenches at the corner, then the model.

Run by signoff as command benches, `python3 -m measure.modelbench model`, `transfer` or
`agreement`, in the project's root. Each run simulates its own block testbenches through
signoff's header and netlist, so no figure is carried from another bench or corner.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, ratios
from .model import ModelError
from .post import BEFORE_EDGE, BenchError, clock_edges, decisions, window
from .sndr import SndrError
from .waveform import WaveformError, read_wrdata, sample

STEPS = (0.25, 0.85, 1.45, 1.7)
TRANSFERS = ("transfer_025", "transfer_085", "transfer_145", "transfer_170")
AGREEMENT_NAMES = ["clk", "clko", "dout", "inp", "inn", "x1p", "x1n"]
# The window starts where the input crosses zero and x1 is near zero, so an error in a1 moves
# the peak by about its own size. From a start near a peak it moves it by up to twice that.
START_CYCLES = 40
WINDOW_CYCLES = 80


def loop_filter(env):
    """Parameters of the first integrator and both output ranges, from the netlist, the int1
    testbench and the range testbench at this corner; the rest keep the ideal model's values.
    """
    from . import model

    caps = ratios.from_netlist(env)
    int1 = blocks.simulate(blocks.ROOT / "bench/int1.spice", "int1",
                           ["gain_db", "pole_mhz", "slew_v_per_us", "rc_mhz", "kick_mv", *TRANSFERS],
                           env)
    span = blocks.simulate(blocks.ROOT / "bench/range.spice", "range",
                           ["limit1_v", "limit2_v", "ota1_noise_nv", "ota1_flicker_uv"], env)
    params = dict(model.IDEAL)
    params.update({
        "a1": caps["a1"], "c2": caps["c2"], "a2": caps["a2"],
        "gain1_db": int1["gain_db"], "pole1_mhz": int1["pole_mhz"],
        "slew1_v_per_us": int1["slew_v_per_us"], "rc1_mhz": int1["rc_mhz"],
        "kick1_mv": int1["kick_mv"],
        "limit1_v": span["limit1_v"], "limit2_v": span["limit2_v"],
        "ota1_noise_nv": span["ota1_noise_nv"], "ota1_flicker_uv": span["ota1_flicker_uv"],
        "temp_c": float(env["SIGNOFF_TEMP"]),
    })
    return params, int1


def print_parameters(params, corner):
    print(f"model: parameters at {corner}", flush=True)
    for key, value in params.items():
        print(f"model:   {key} {value}", flush=True)


def parameters(env, second=True):
    """Model parameters from the block testbenches at this corner.

    With second False, OTA2 keeps the ideal model's figures: the agreement replay never
    reads x2.
    """
    params, int1 = loop_filter(env)
    offset = blocks.simulate(blocks.ROOT / "bench/offset.spice", "offset", ["offset_mv"], env)
    params["offset1_mv"] = offset["offset_mv"]
    if second:
        int2 = blocks.simulate(blocks.ROOT / "bench/int2.spice", "int2",
                               ["gain_db", "pole_mhz", "slew_v_per_us", "rc_mhz", "c2", "a2"],
                               env)
        params.update({"gain2_db": int2["gain_db"], "pole2_mhz": int2["pole_mhz"],
                       "slew2_v_per_us": int2["slew_v_per_us"], "rc2_mhz": int2["rc_mhz"]})
        print(f"model: int2 testbench's settled c2 {int2['c2']:.5f} and a2 {int2['a2']:.5f}, "
              f"netlist's {params['c2']:.5f} and {params['a2']:.5f}", flush=True)
    print_parameters(params, env["SIGNOFF_CORNER"])
    return params, int1


def transfer_check(params, int1):
    """Largest difference between the model's and the int1 testbench's transfer fractions."""
    from . import model

    fractions = model.transfer_fractions(params, STEPS)
    errors = []
    for step, name, fraction in zip(STEPS, TRANSFERS, fractions):
        errors.append(abs(fraction - int1[name]))
        print(f"model: transfer of a {step} V step {fraction:.6f} on the model, "
              f"{int1[name]:.6f} on transistors", flush=True)
    return max(errors)


def run_model(params, work):
    """The model's figures at these parameters, printed as they come."""
    path = work / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    command = [sys.executable, "-m", "measure.model", "figures", "--params", str(path),
               "--work", str(work / "model")]
    result = subprocess.run(command, cwd=blocks.ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise blocks.BlockError(f"model: measure.model figures exited with {result.returncode}")


def model_bench():
    """The single loop's figures, then the cascade's, on the same block testbench runs."""
    env = blocks.environment()
    params, _ = parameters(env)
    run_model(params, Path(env["SIGNOFF_DIR"]))
    cascade_figures(env, params)


def transfer_bench():
    """The model's transfer fractions against the int1 testbench's at this corner.

    The int1 testbench takes each fraction as the difference of a rising and a falling step,
    in which OTA1's offset cancels, so the offset testbench is not run and the offset keeps
    the ideal model's zero. x2 is not read, so int2's figures stay ideal too.
    """
    env = blocks.environment()
    params, int1 = loop_filter(env)
    print_parameters(params, env["SIGNOFF_CORNER"])
    print(f"fraction_error = {transfer_check(params, int1):.6g}", flush=True)


def transistor_record(env):
    """x1 at the end of each phase 2, the sampled input and DOUT of the agreement record."""
    blocks.simulate(blocks.ROOT / "bench/agreement.spice", "agreement_tran", [], env, minutes=40)
    path = Path(env["SIGNOFF_DIR"]) / "agreement_tran" / "agreement.txt"
    time, wave = read_wrdata(path, AGREEMENT_NAMES)
    rising, falling = clock_edges(time, wave["clk"])

    # Phase 2 of cycle n ends at rising edge n + 1, phase 1 at falling edge n.
    count = WINDOW_CYCLES
    ends = window(rising, START_CYCLES, count + 1, "clock cycles") - BEFORE_EDGE
    sampled = window(falling, START_CYCLES, count, "clock cycles") - BEFORE_EDGE
    x1 = sample(time, wave["x1p"] - wave["x1n"], ends)
    inputs = sample(time, wave["inp"] - wave["inn"], sampled)
    instants, bits = decisions(time, wave["clko"], wave["dout"])

    # DOUT of cycle n is read at CLKO's falling edge inside it, between the two ends
    chosen = []
    for start, stop in zip(ends[:-1], ends[1:]):
        inside = np.nonzero((instants > start) & (instants < stop))[0]
        if inside.size != 1:
            raise BenchError(f"agreement: {inside.size} CLKO falling edges in the cycle "
                             f"from {start * 1e9:.1f} ns")
        chosen.append(bits[inside[0]])
    return x1, inputs, np.array(chosen)


def agreement_bench():
    from . import model

    env = blocks.environment()
    params, _ = parameters(env, second=False)
    x1, inputs, bits = transistor_record(env)

    # Take x1's sign from the record, so the replay holds whichever way the outputs are wired
    feedback = 2 * bits - 1
    steps = np.diff(x1)
    drive = inputs - feedback * params["vref"]
    orientation = np.sign(np.dot(steps, drive))
    if orientation == 0:
        raise BenchError("agreement: x1 does not follow the input and DOUT")
    print(f"agreement: x1 moves {'with' if orientation > 0 else 'against'} "
          f"u - v Vref on transistors", flush=True)
    measured = orientation * x1

    replayed = np.asarray(model.replay(params, inputs, bits, measured[0], 0.0))
    if replayed.size != bits.size:
        raise BenchError(f"agreement: replay gave {replayed.size} samples for {bits.size} cycles")
    peak_tran = np.max(np.abs(measured[1:]))
    peak_model = np.max(np.abs(replayed))
    error = 100 * (peak_model - peak_tran) / peak_tran
    print(f"agreement: x1 peak {peak_tran:.4f} V on transistors, {peak_model:.4f} V replayed, "
          f"worst sample difference {np.max(np.abs(replayed - measured[1:])) * 1e3:.2f} mV",
          flush=True)
    print(f"int1_peak_tran_v = {peak_tran:.6g}")
    print(f"int1_peak_model_v = {peak_model:.6g}")
    print(f"int1_peak_err_signed_pct = {error:.6g}")
    print(f"int1_peak_err_pct = {abs(error):.6g}")


def second_stage(env, limit_v):
    """The cascade's second stage from the int3 and comparator testbenches at this corner.

    int3's and int4's ratios are the settled steps of the int3 testbench, and their crossovers,
    slew rates and switch time constants come from the same run. Their output range is taken
    as OTA2's, whose topology both OTAs share.
    """
    from . import model

    stage = blocks.simulate(blocks.ROOT / "bench/int3.spice", "int3",
                            ["c3", "b3", "a3", "c4", "a4", "gain_db", "int4_gain_db",
                             "pole_mhz", "int4_pole_mhz", "slew_v_per_us", "int4_slew_v_per_us",
                             "rc_mhz", "int4_rc_mhz"], env)
    decision = blocks.simulate(blocks.ROOT / "bench/comparator.spice", "comparator",
                               ["up_mv", "down_mv"], env)
    return model.SecondStage(
        x2_ratio=stage["c3"], v1_ratio=stage["b3"], v2_ratio=stage["a3"], c4=stage["c4"],
        a4=stage["a4"], gain3_db=stage["gain_db"], gain4_db=stage["int4_gain_db"],
        limit3_v=limit_v, limit4_v=limit_v,
        offset_mv=(decision["up_mv"] + decision["down_mv"]) / 2,
        hysteresis_mv=decision["up_mv"] - decision["down_mv"],
        pole3_mhz=stage["pole_mhz"], pole4_mhz=stage["int4_pole_mhz"],
        slew3_v_per_us=stage["slew_v_per_us"], slew4_v_per_us=stage["int4_slew_v_per_us"],
        rc3_mhz=stage["rc_mhz"], rc4_mhz=stage["int4_rc_mhz"])


def cascade_figures(env, params):
    """Peak SNDR of the cascade's combined bitstream and the long-run peaks of x3 and x4."""
    from . import model, sndr

    stage = second_stage(env, params["limit2_v"])
    print(f"cascade: second stage {stage}", flush=True)
    cases = {"nominal": model.scaled(params, 1.0),
             "high": model.scaled(params, 1 + model.MISMATCH),
             "low": model.scaled(params, 1 - model.MISMATCH)}
    work = Path(env["SIGNOFF_DIR"])
    sweeps = model.cascade_sweeps(params, cases, stage, bins=sndr.TONE_BINS, work=work)
    for name, result in sweeps.items():
        print(f"cascade_sndr_{name}_db = {result['peak_db']:.3f}")
        print(f"cascade_sndr_{name}_peak_dbfs = {result['peak_dbfs']:g}")
    worst = sndr.worst({name: result["peak_db"] for name, result in sweeps.items()})[1]
    print(f"cascade_sndr_db = {worst:.3f}")

    # long runs at 0.6 V and 250 kHz, each case, with the comparator's offset and hysteresis
    jobs = [model.Job(coefficients, tone=model.Tone(model.SWING_VOLTS, model.SWING_BIN,
                                                    model.SWING_LENGTH),
                      settle=sndr.SETTLE, record=model.LONG_RUN, watch=1, stage=stage)
            for coefficients in cases.values()]
    runs = model.run_jobs(params, jobs, work=work)
    print("note: cascade_x3_peak_v and cascade_x4_peak_v are the largest over 65536 cycles at "
          "0.6 V and 250 kHz, nominal and +-3% ratios")
    print(f"cascade_x3_peak_v = {max(run.peak_x3 for run in runs):.4f}")
    print(f"cascade_x4_peak_v = {max(run.peak_x4 for run in runs):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.modelbench")
    benches = {"model": model_bench, "transfer": transfer_bench, "agreement": agreement_bench}
    parser.add_argument("bench", choices=sorted(benches))
    args = parser.parse_args(argv)
    try:
        benches[args.bench]()
    except (blocks.BlockError, ratios.RatioError, BenchError, WaveformError, ModelError,
            SndrError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
