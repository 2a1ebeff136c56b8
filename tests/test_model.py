import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loop import ideal_bits
from measure import model, sndr
from measure.modelbench import START_CYCLES, WINDOW_CYCLES

ROOT = Path(__file__).resolve().parents[1]

# the extracted int1 at tt, with int2's budgets and a typical offset
TYPICAL = {
    "a1": 0.9952 / 3, "c2": 0.4, "a2": 0.4 / 1.5, "vref": 0.85,
    "gain1_db": 76.56, "gain2_db": 55.0, "pole1_mhz": 166.7, "pole2_mhz": 110.0,
    "slew1_v_per_us": 200.6, "slew2_v_per_us": None, "rc1_mhz": 979.1, "rc2_mhz": None,
    "offset1_mv": 1.0, "kick1_mv": 0.7, "limit1_v": 1.3, "limit2_v": 1.3, "temp_c": 27.0,
    "ota1_noise_nv": 10.0, "ota1_flicker_uv": None, "seed": 1,
}

# int1 testbench on the extracted int1 at tt
INT1_TRANSFER = (0.99509, 0.995104, 0.995108, 0.995099)

# swing stimulus: the agreement bench's own window, and four signal periods after 100 cycles
WINDOWS = {"bench": (START_CYCLES, WINDOW_CYCLES), "long": (100, 320)}


@pytest.fixture(scope="module")
def ideal_sweeps():
    cases = {"nominal": model.scaled(model.IDEAL, 1.0), "high": model.scaled(model.IDEAL, 1.03),
             "low": model.scaled(model.IDEAL, 0.97)}
    print("\nsweeping the ideal model: 3 cases, 13 amplitudes, 8 tones")
    sweeps = model.sndr_sweeps(model.IDEAL, cases, noise=False)
    for name, sweep in sweeps.items():
        print(f"{name}: {sweep.peak_db:.2f} dB at {sweep.peak_dbfs} dBFS")
    return sweeps


def test_ideal_model_is_the_ideal_loop():
    n = np.arange(3000)
    inputs = 0.6 * np.sin(2 * np.pi * 163 * n / 65536)
    run = model.bits(model.IDEAL, inputs=inputs, noise=False)
    assert np.array_equal(run.bits, ideal_bits(inputs))


def test_ideal_nominal_sndr(ideal_sweeps):
    assert ideal_sweeps["nominal"].peak_db == pytest.approx(60.4, abs=0.3)


def test_ideal_sndr_with_coefficients_high(ideal_sweeps):
    assert ideal_sweeps["high"].peak_db == pytest.approx(59.9, abs=0.3)


def test_ideal_sndr_with_coefficients_low(ideal_sweeps):
    assert ideal_sweeps["low"].peak_db == pytest.approx(60.8, abs=0.3)


def test_ideal_single_tones_scatter(ideal_sweeps):
    sweep = ideal_sweeps["nominal"]
    tones = sweep.values_db[sweep.amplitudes_dbfs.index(-4.0)]
    print(f"single tones at -4 dBFS: {tones.min():.2f} to {tones.max():.2f} dB")
    assert tones.min() == pytest.approx(59.7, abs=0.3)
    assert tones.max() == pytest.approx(61.4, abs=0.3)


def test_ideal_long_run_peaks():
    peak_x1, peak_x2 = model.long_run_peaks(model.IDEAL)
    print(f"x1 {peak_x1:.3f} V, x2 {peak_x2:.3f} V")
    assert peak_x1 == pytest.approx(0.84, rel=0.05)
    assert peak_x2 == pytest.approx(0.60, rel=0.05)


@pytest.mark.xfail(strict=False, reason="listed miss: at exactly fs/80 the loop settles into a "
                   "periodic orbit, and x1 peaks at 0.854 V, not 0.95 V")
def test_ideal_long_run_x1_with_coefficients_high():
    peak_x1, _ = model.long_run_peaks(model.IDEAL, model.scaled(model.IDEAL, 1.03))
    print(f"x1 {peak_x1:.3f} V")
    assert peak_x1 == pytest.approx(0.95, rel=0.05)


@pytest.fixture(scope="module")
def unity_peaks():
    peaks = model.long_run_peaks(model.IDEAL, model.UNITY)
    print(f"\nunity coefficients unclipped: x1 {peaks[0]:.3f} V, x2 {peaks[1]:.3f} V")
    return peaks


def test_unity_coefficients_unclipped_x1(unity_peaks):
    assert unity_peaks[0] == pytest.approx(2.6, rel=0.05)


@pytest.mark.xfail(strict=False, reason="listed miss: at exactly fs/80 the unity loop's x2 "
                   "peaks at 4.53 V, not 4.8 V")
def test_unity_coefficients_unclipped_x2(unity_peaks):
    assert unity_peaks[1] == pytest.approx(4.8, rel=0.05)


def test_unity_coefficients_clipped_at_one_volt():
    clipped = dict(model.IDEAL, limit1_v=1.0, limit2_v=1.0)
    jobs = model.tone_jobs(model.UNITY, (-3.0,), sndr.TONE_BINS, clipped["vref"])
    jobs.append(model.swing_job(model.UNITY))
    runs = model.run_jobs(clipped, jobs, noise=False)
    mean = np.mean([sndr.bits_sndr_db(run.bits, bin, settle=0)
                    for run, bin in zip(runs, sndr.TONE_BINS)])
    print(f"{mean:.2f} dB, {runs[-1].clipped} cycles clipped at 0.6 V and 250 kHz")
    assert mean == pytest.approx(15.0, abs=1.5)
    assert runs[-1].clipped > 0


def test_transfer_fractions_match_the_int1_testbench():
    fractions = model.transfer_fractions(TYPICAL)
    print("model", np.round(fractions, 6), "int1", INT1_TRANSFER)
    assert np.allclose(fractions, INT1_TRANSFER, atol=1e-3)


def test_slow_slewing_transfers_less_of_larger_steps():
    # at the slew and pole rows the spread passes the 1e-3 budget of the worst corner
    fractions = model.transfer_fractions(dict(TYPICAL, slew1_v_per_us=102.0, pole1_mhz=80.0))
    print("102 V/us, 80 MHz:", np.round(fractions, 5))
    assert np.all(np.diff(fractions) < 0)
    assert fractions[0] - fractions[-1] > 1e-3


@pytest.mark.xfail(strict=False, reason="listed miss: kT/C noise reorders the loop's chaotic "
                   "quantization noise, and the eight-tone mean at -4 dBFS spreads 0.45 dB "
                   "over seeds 1 to 4")
def test_sndr_spread_over_seeds():
    # an ideal loop's only noise that a seed sets is kT/C, here at 27 C
    means = []
    for seed in (1, 2, 3, 4):
        noisy = dict(model.IDEAL, temp_c=27.0, seed=seed)
        means.append(model.sndr_sweep(noisy, amplitudes_dbfs=(-4.0,)).means_db[0])
        print(f"seed {seed}: {means[-1]:.3f} dB at -4 dBFS")
    assert max(means) - min(means) < 0.1


def test_same_seed_repeats_and_another_differs():
    tone = model.Tone(0.5, 163)
    first = model.bits(TYPICAL, tone=tone, record=2048, states=False).bits
    again = model.bits(TYPICAL, tone=tone, record=2048, states=False).bits
    other = model.bits(dict(TYPICAL, seed=2), tone=tone, record=2048, states=False).bits
    quiet = model.bits(TYPICAL, tone=tone, record=2048, states=False, noise=False).bits
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first, quiet)


def test_ota1_flicker_changes_the_bits():
    tone = model.Tone(0.5, 163)
    white = model.bits(TYPICAL, tone=tone, record=2048, states=False).bits
    flicker = model.bits(dict(TYPICAL, ota1_flicker_uv=8.2), tone=tone, record=2048,
                         states=False).bits
    assert not np.array_equal(white, flicker)


def test_ideal_gain_error_is_small():
    runs = model.run_jobs(model.IDEAL, model.gain_error_jobs(model.scaled(model.IDEAL, 1.0)),
                          noise=False)
    error = model.gain_error_pct(runs, model.IDEAL["vref"])
    print(f"{error:.4f} %")
    assert abs(error) < 0.05


@pytest.mark.parametrize("kick_mv", [1.4, -1.4])
def test_phase_1_kick_sets_the_gain_error(kick_mv):
    # a kick k against the DAC's step a1 Vref shrinks the reference by k / (a1 Vref)
    kicked = dict(model.IDEAL, kick1_mv=kick_mv)
    runs = model.run_jobs(kicked, model.gain_error_jobs(model.scaled(kicked, 1.0)), noise=False)
    error = model.gain_error_pct(runs, kicked["vref"])
    expected = 100 * kick_mv * 1e-3 / (kicked["a1"] * kicked["vref"])
    print(f"{error:.4f} % for {kick_mv} mV, {expected:.4f} % expected")
    assert error == pytest.approx(expected, abs=0.05)


def test_phase_1_kick_leaves_the_transfer_fractions():
    # each pair of opposite steps has the same v before it, as in the int1 testbench
    plain = model.transfer_fractions(dict(TYPICAL, kick1_mv=0.0))
    kicked = model.transfer_fractions(dict(TYPICAL, kick1_mv=1.4))
    assert np.allclose(plain, kicked, atol=1e-9)


def test_gain_error_takes_the_largest_magnitude_in_either_order():
    assert model.largest_magnitude([0.1, -0.3]) == -0.3
    assert model.largest_magnitude([-0.3, 0.1]) == -0.3
    assert model.largest_magnitude([0.4, -0.3]) == 0.4


def agreement_record(params, start, window):
    """A stand-in for the transistors: the model with noise, x1 and DOUT over the window."""
    n = np.arange(start + window)
    inputs = 0.6 * np.sin(2 * np.pi * n / 80)
    return inputs, model.bits(params, inputs=inputs, noise=True, states=True)


def peak_error_pct(inputs, record, params, start):
    x1 = model.replay(params, inputs[start:], record.bits[start:], record.x1[start - 1],
                      record.x2[start - 1])
    reference = np.abs(record.x1[start:]).max()
    return 100.0 * (np.abs(x1).max() - reference) / reference


@pytest.fixture(scope="module", params=["bench", "long"])
def agreement(request):
    start, window = WINDOWS[request.param]
    inputs, record = agreement_record(TYPICAL, start, window)
    baseline = peak_error_pct(inputs, record, TYPICAL, start)
    print(f"\nagreement of the model with itself over {window} cycles: {baseline:.3f} %")
    return request.param, inputs, record, baseline


def test_agreement_of_the_model_with_itself(agreement):
    assert abs(agreement[3]) < 1.0


@pytest.mark.parametrize("seed", [2, 3])
def test_agreement_moves_little_for_another_seed(agreement, seed):
    name, inputs, record, baseline = agreement
    start, window = WINDOWS[name]
    inputs, record = agreement_record(dict(TYPICAL, seed=seed), start, window)
    move = peak_error_pct(inputs, record, TYPICAL, start) - baseline
    print(f"seed {seed}: moves {move:.3f} %")
    assert abs(move) < 2.0


@pytest.mark.parametrize("offset_mv", [0.5, -0.5])
def test_agreement_moves_little_for_an_offset(agreement, offset_mv):
    name, inputs, record, baseline = agreement
    if name == "long" and offset_mv < 0:
        pytest.xfail("listed miss: over 320 cycles the open-loop replay integrates 0.5 mV "
                     "into about 53 mV of x1 and the figure moves 4.2 %")
    shifted = dict(TYPICAL, offset1_mv=TYPICAL["offset1_mv"] + offset_mv)
    move = peak_error_pct(inputs, record, shifted, WINDOWS[name][0]) - baseline
    print(f"{offset_mv:+} mV: moves {move:.3f} %")
    assert abs(move) < 2.0


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_agreement_catches_a_wrong_a1(agreement, factor):
    name, inputs, record, baseline = agreement
    move = peak_error_pct(inputs, record, dict(TYPICAL, a1=TYPICAL["a1"] * factor),
                          WINDOWS[name][0]) - baseline
    print(f"a1 times {factor}: moves {move:.3f} %")
    assert 5.0 < abs(move) < 15.0


def test_figures_print_every_name():
    lines = []
    model.figures(TYPICAL, report=lines.append, amplitudes_dbfs=(-4.0, -3.0), bins=(163, 171),
                  vertex_amplitudes_dbfs=(-4.0,))
    figures = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        if value and not line.startswith("note"):
            figures[name] = value
    names = ["sndr_db", "sndr_ideal_db", "gain_error_pct", "unity_clip_count",
             "unity_sndr_drop_db", "int1_peak_v", "int2_peak_v", "sndr_vertex_worst_db",
             "sndr_vertex_ppp", "sndr_vertex_mmm"]
    for name in names:
        float(figures[name])
    assert len([name for name in figures if name.startswith("sndr_vertex_")]) == 9
    assert "parameter slew2_v_per_us: none" in lines
    assert float(figures["sndr_db"]) <= float(figures["sndr_nominal_db"])


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.model", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_stream_writes_one_bit_a_line(tmp_path):
    params = tmp_path / "ideal.json"
    params.write_text(json.dumps(model.IDEAL))
    out = tmp_path / "stream.txt"
    result = run_cli("stream", "--params", str(params), "--cycles", "1000",
                     "--amplitude-dbfs", "-6", "--bin", "163", "--out", str(out))
    assert result.returncode == 0, result.stderr
    lines = out.read_text().split("\n")
    assert lines[-1] == "" and len(lines) == 1001
    assert set(lines[:-1]) == {"0", "1"}


def test_stream_is_the_ideal_loop_after_settling(tmp_path):
    params = tmp_path / "ideal.json"
    params.write_text(json.dumps(model.IDEAL))
    out = tmp_path / "stream.txt"
    run_cli("stream", "--params", str(params), "--cycles", "500", "--amplitude-dbfs", "-6",
            "--bin", "163", "--out", str(out))
    n = np.arange(sndr.SETTLE + 500)
    inputs = 0.85 * 10 ** (-6 / 20) * np.sin(2 * np.pi * 163 * n / 65536)
    expected = ideal_bits(inputs)[sndr.SETTLE:]
    assert np.array_equal([int(bit) for bit in out.read_text().split()], expected)


@pytest.mark.parametrize("change, message", [
    ({"seed": None}, "not a number"),
    ({"limit9_v": 1.0}, "unknown parameters limit9_v"),
    ({"a1": -0.3}, "must be positive"),
    ({"ota1_flicker_uv": -1.0}, "is negative"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    params = tmp_path / "bad.json"
    params.write_text(json.dumps(dict(model.IDEAL, **change)))
    result = run_cli("figures", "--params", str(params), "--work", str(tmp_path / "work"))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_parameter_fails(tmp_path):
    params = tmp_path / "bad.json"
    params.write_text(json.dumps({key: value for key, value in model.IDEAL.items()
                                  if key != "vref"}))
    result = run_cli("stream", "--params", str(params), "--cycles", "10",
                     "--amplitude-dbfs", "-6", "--bin", "163", "--out", str(tmp_path / "s"))
    assert result.returncode != 0
    assert "miss vref" in result.stderr


def test_unreadable_parameter_file_fails(tmp_path):
    params = tmp_path / "bad.json"
    params.write_text("{a1: 0.3")
    result = run_cli("figures", "--params", str(params), "--work", str(tmp_path / "work"))
    assert result.returncode != 0
    assert "cannot read parameters" in result.stderr


@pytest.mark.parametrize("engine, tool", [("verilator", "verilator"), ("icarus", "iverilog")])
def test_missing_simulator_fails(monkeypatch, engine, tool):
    monkeypatch.setenv("PATH", "/nonexistent")
    monkeypatch.setattr(model, "_PROGRAMS", {})
    monkeypatch.setattr(model, "ENGINE", engine)
    with pytest.raises(model.ModelError, match=f"{tool} not found"):
        model.bits(model.IDEAL, tone=model.Tone(0.5, 163), record=64)


def test_simulators_give_the_same_bits(monkeypatch):
    # the model's noise tables and arithmetic must not depend on the simulator
    params = dict(model.IDEAL, temp_c=27.0, ota1_noise_nv=11.0, gain1_db=70.0, gain2_db=65.0,
                  pole1_mhz=150.0, pole2_mhz=100.0, slew1_v_per_us=150.0, rc1_mhz=900.0,
                  offset1_mv=0.5, kick1_mv=0.7, limit1_v=1.8, limit2_v=1.8)
    runs = {}
    for engine in ("verilator", "icarus"):
        monkeypatch.setattr(model, "ENGINE", engine)
        runs[engine] = model.bits(params, tone=model.Tone(0.6, 163), settle=256, record=4096)
    assert np.array_equal(runs["verilator"].bits, runs["icarus"].bits)
    assert np.allclose(runs["verilator"].x1, runs["icarus"].x1, rtol=0, atol=1e-12)


def test_failed_simulation_fails(monkeypatch):
    # a testbench that stops on its first job must not give runs
    monkeypatch.setattr(model, "plusargs", lambda params, noise: ["+noise=0"])
    with pytest.raises(model.ModelError, match="the model failed"):
        model.bits(model.IDEAL, tone=model.Tone(0.5, 163), record=64)


def test_short_inputs_fail():
    with pytest.raises(model.ModelError, match="nothing to record"):
        model.bits(model.IDEAL, inputs=np.zeros(10), settle=10)
