import numpy as np
import pytest

from measure import model

# the ideal cascade clipped at +-1 V, as in the plan's table
IDEAL = dict(model.IDEAL, limit1_v=1.0, limit2_v=1.0)
STAGE = model.SecondStage(limit3_v=1.0, limit4_v=1.0)

# plan's peak SNDR of the bitstream, one tone at bin 163 of 65536
PLAN_DB = {"nominal": 95.0, "high": 83.0, "low": 86.0}

# one tone's estimate scatters by about 1.5 dB
SCATTER_DB = 3.0


@pytest.fixture(scope="module")
def ideal_cascade():
    cases = {"nominal": model.scaled(IDEAL, 1.0), "high": model.scaled(IDEAL, 1.03),
             "low": model.scaled(IDEAL, 0.97)}
    print("\nsweeping the ideal cascade: 3 cases, 12 amplitudes, one tone")
    results = model.cascade_sweeps(IDEAL, cases, STAGE, noise=False)
    for name, result in results.items():
        print(f"{name}: {result['peak_db']:.2f} dB at {result['peak_dbfs']} dBFS")
    return results


@pytest.mark.parametrize("case", ["nominal", "high", "low"])
def test_ideal_cascade_reproduces_the_plan(ideal_cascade, case):
    assert abs(ideal_cascade[case]["peak_db"] - PLAN_DB[case]) < SCATTER_DB


def test_cascade_beats_the_single_loop(ideal_cascade):
    assert ideal_cascade["high"]["peak_db"] > 75.0


def test_second_stage_stays_inside_one_volt_at_minus_3_dbfs():
    cases = {"high": model.scaled(IDEAL, 1.03), "low": model.scaled(IDEAL, 0.97)}
    results = model.cascade_sweeps(IDEAL, cases, STAGE, amplitudes_dbfs=(-3.0,), noise=False)
    for result in results.values():
        assert result["peak_x3"] < 1.0
        assert result["peak_x4"] < 1.0


def test_combiner_cancels_stage_one_noise():
    # with v2 constant the second-stage term is zero and y is v1 delayed by two
    bits1 = np.array([1, 0, 0, 1, 1, 0, 1])
    bits2 = np.ones(7, dtype=int)
    assert np.array_equal(model.combine(bits1, bits2, 8.0), 2.0 * bits1[:-2] - 1.0)


def test_combiner_weights_the_second_difference():
    bits1 = np.ones(4, dtype=int)
    bits2 = np.array([1, 0, 1, 1])
    # v2 = + - + +: second differences 1 + 2 + 1 = 4 and -1 - 2 + 1 = -2
    assert np.array_equal(model.combine(bits1, bits2, 8.0), [1.0 + 8.0 * 4.0, 1.0 - 8.0 * 2.0])


def test_combiner_refuses_unequal_streams():
    with pytest.raises(model.ModelError, match="one length"):
        model.combine([1, 0, 1], [1, 0], 8.0)


def test_a_wrong_x2_branch_breaks_the_cancellation():
    # int3's x2 branch at twice its ratio leaves stage 1's noise in y
    wrong = model.SecondStage(x2_ratio=2 * STAGE.x2_ratio, limit3_v=1.0, limit4_v=1.0)
    cases = {"nominal": model.scaled(IDEAL, 1.0)}
    good = model.cascade_sweeps(IDEAL, cases, STAGE, amplitudes_dbfs=(-4.0,), noise=False)
    bad = model.cascade_sweeps(IDEAL, cases, wrong, amplitudes_dbfs=(-4.0,), noise=False)
    assert bad["nominal"]["peak_db"] < good["nominal"]["peak_db"] - 15.0


def test_a_wrong_v1_branch_is_tolerated():
    # An error in the v1 branch adds v1 itself to stage 2's input. It returns in y as the input
    # high-passed by (1 - z^-1)^2 and stage 1's noise shaped to fourth order, so it costs little.
    wrong = model.SecondStage(v1_ratio=2 * STAGE.v1_ratio, limit3_v=1.0, limit4_v=1.0)
    cases = {"nominal": model.scaled(IDEAL, 1.0)}
    good = model.cascade_sweeps(IDEAL, cases, STAGE, amplitudes_dbfs=(-4.0,), noise=False)
    bad = model.cascade_sweeps(IDEAL, cases, wrong, amplitudes_dbfs=(-4.0,), noise=False)
    assert abs(bad["nominal"]["peak_db"] - good["nominal"]["peak_db"]) < 3.0


def test_single_loop_runs_ignore_the_second_stage():
    tone = model.Tone(0.5, 163)
    alone = model.bits(model.IDEAL, tone=tone, settle=64, record=2048)
    job = model.Job(model.scaled(model.IDEAL, 1.0), tone=tone, settle=64, record=2048, watch=2,
                    stage=STAGE)
    cascade = model.run_jobs(model.IDEAL, [job])[0]
    assert np.array_equal(alone.bits, cascade.bits)
    assert cascade.bits2 is not None and alone.bits2 is None


def test_simulators_agree_on_the_cascade(monkeypatch):
    params = dict(model.IDEAL, temp_c=27.0, ota1_noise_nv=11.0, gain1_db=70.0, gain2_db=65.0,
                  pole1_mhz=150.0, pole2_mhz=100.0, limit1_v=1.8, limit2_v=1.8)
    stage = model.SecondStage(gain3_db=50.0, gain4_db=50.0, limit3_v=1.0, limit4_v=1.0,
                              offset_mv=5.0, hysteresis_mv=5.0)
    runs = {}
    for engine in ("verilator", "icarus"):
        monkeypatch.setattr(model, "ENGINE", engine)
        job = model.Job(model.scaled(params, 1.0), tone=model.Tone(0.6, 163), settle=128,
                        record=2048, watch=1, stage=stage)
        runs[engine] = model.run_jobs(params, [job])[0]
    assert np.array_equal(runs["verilator"].bits2, runs["icarus"].bits2)
    assert runs["verilator"].peak_x3 == runs["icarus"].peak_x3


def stage_two_replay(x2_before, bits1, stage, vref):
    """DOUT2 of an ideal, noiseless second stage driven by stage 1's x2 and bits."""
    x3 = x4 = 0.0
    bits2 = []
    for x2, bit in zip(x2_before, bits1):
        v2 = 1 if x4 > 0.0 else 0
        dac1, dac2 = (2 * bit - 1) * vref, (2 * v2 - 1) * vref
        step3 = stage.x2_ratio * x2 - stage.v1_ratio * dac1 - stage.v2_ratio * dac2
        step4 = stage.c4 * x3 - stage.a4 * dac2
        x3, x4 = x3 + step3, x4 + step4
        bits2.append(v2)
    return np.array(bits2)


def cascade_run(params, stage, noise):
    job = model.Job(model.scaled(params, 1.0), tone=model.Tone(0.6, 163), record=2048, watch=2,
                    stage=stage)
    run = model.run_jobs(params, [job], noise=noise)[0]
    x2_before = np.concatenate(([0.0], run.x2[:-1]))
    return run, stage_two_replay(x2_before, run.bits, stage, params["vref"])


# int3's and int4's figures at tt from the int3 testbench
SETTLING = {"pole3_mhz": 81.4, "pole4_mhz": 62.3, "slew3_v_per_us": 50.0,
            "slew4_v_per_us": 34.1, "rc3_mhz": 495.0, "rc4_mhz": 392.0}


def test_stage_two_settling_and_noise_are_off_under_ideal_stand_ins():
    print("\nreplaying the ideal cascade's x2 and v1 through a stage 2 written out in Python")
    run, replayed = cascade_run(model.IDEAL, model.SecondStage(), noise=True)
    assert np.array_equal(run.bits2, replayed)


def test_stage_two_settling_changes_the_bits():
    stage = model.SecondStage(**SETTLING)
    run, replayed = cascade_run(model.IDEAL, stage, noise=False)
    ideal, _ = cascade_run(model.IDEAL, model.SecondStage(), noise=False)
    print(f"\n{np.count_nonzero(run.bits2 != replayed)} of {run.bits2.size} DOUT2 bits move "
          "with stage 2's settling")
    assert np.array_equal(run.bits, ideal.bits)
    assert not np.array_equal(run.bits2, replayed)


def test_stage_two_noise_changes_the_bits():
    # kT/C at 27 C; stage 1's own noise moves x2, which the replay takes from the run
    run, replayed = cascade_run(dict(model.IDEAL, temp_c=27.0), model.SecondStage(), noise=True)
    print(f"\n{np.count_nonzero(run.bits2 != replayed)} of {run.bits2.size} DOUT2 bits move "
          "with stage 2's kT/C")
    assert not np.array_equal(run.bits2, replayed)


@pytest.mark.parametrize("name", sorted(SETTLING))
def test_stage_two_settling_refuses_a_bad_figure(name):
    with pytest.raises(model.ModelError, match="not a positive number"):
        model.SecondStage(**{name: 0.0}).fields()
