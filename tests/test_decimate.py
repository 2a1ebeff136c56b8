import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loop import ideal_bits
from measure.decimate import FULL_SCALE, RATIO, decimate, read_stream, sinc3_weights, write_stream
from measure.sinc import BitstreamError

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 16


def direct_taps():
    # Count the ways three boxcar taps add up to each delay
    taps = np.zeros(3 * RATIO - 2, dtype=np.int64)
    for first, second, third in itertools.product(range(RATIO), repeat=3):
        taps[first + second + third] += 1
    return taps


def direct_words(bits):
    # Convolve the +-1 levels term by term, with -1 before bit 0
    taps = direct_taps()
    levels = [2 * int(bit) - 1 for bit in bits]
    words = []
    for end in range(RATIO - 1, len(bits), RATIO):
        words.append(sum(int(tap) * (levels[end - delay] if end >= delay else -1)
                         for delay, tap in enumerate(taps)))
    return words


def modular_words(bits):
    # Integrate and comb ones in 16-bit registers, as the RTL does
    mask = (1 << WIDTH) - 1
    integrals = [0, 0, 0]
    previous = [0, 0, 0]
    words = []
    for count, bit in enumerate(bits, start=1):
        integrals[0] = (integrals[0] + int(bit)) & mask
        integrals[1] = (integrals[1] + integrals[0]) & mask
        integrals[2] = (integrals[2] + integrals[1]) & mask
        if count % RATIO == 0:
            value = integrals[2]
            for stage in range(3):
                value, previous[stage] = (value - previous[stage]) & mask, value
            words.append(2 * value - FULL_SCALE)
    return words


def test_weights_sum_to_full_scale():
    weights = sinc3_weights()
    assert weights.size == 118
    assert weights.sum() == FULL_SCALE == 64000


def test_weights_match_a_direct_count():
    assert list(sinc3_weights()) == list(direct_taps())


def test_reference_matches_direct_convolution():
    bits = np.random.default_rng(7).integers(0, 2, 25 * RATIO)
    _, words = decimate(bits)
    assert list(words) == direct_words(bits)


def test_reference_matches_direct_convolution_of_a_loop_stream():
    bits = ideal_bits(0.6 * np.sin(2 * np.pi * np.arange(20 * RATIO) / 400))
    _, words = decimate(bits)
    assert list(words) == direct_words(bits)


def test_sixteen_bit_registers_wrap_harmlessly():
    bits = np.concatenate([np.ones(8 * RATIO, dtype=int),
                           np.random.default_rng(3).integers(0, 2, 30 * RATIO)])
    _, words = decimate(bits)
    assert list(words) == modular_words(bits)
    assert words.max() == FULL_SCALE


def test_constant_streams_give_full_scale():
    _, ones = decimate(np.ones(400, dtype=int))
    _, zeros = decimate(np.zeros(400, dtype=int))
    assert list(ones[2:]) == [64000] * 8
    assert list(zeros[2:]) == [-64000] * 8


def test_start_up_counts_zeros_before_bit_0():
    # The first word of ones holds the first 40 taps, which sum to 42 choose 3 = 11480
    _, words = decimate(np.ones(400, dtype=int))
    assert words[0] == 2 * 11480 - 64000


def test_alternating_stream_gives_zero():
    _, words = decimate(np.tile([1, 0], 200))
    assert list(words[2:]) == [0] * 8


def test_word_timing():
    cycles, words = decimate(np.ones(200, dtype=int))
    assert list(cycles) == [43, 83, 123, 163, 203]
    assert words.size == 5


def test_dc_level_of_the_ideal_loop():
    # 0.425 V is half of the 0.85 V reference
    _, words = decimate(ideal_bits(np.full(2000, 0.425)))
    assert np.mean(words[3:]) == pytest.approx(FULL_SCALE / 2, rel=2e-3)


def test_stream_file_round_trip(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text("0\n1\n\n1\n0\n")
    assert list(read_stream(path)) == [0, 1, 1, 0]


def test_empty_stream_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(BitstreamError, match="empty"):
        read_stream(path)
    with pytest.raises(BitstreamError, match="empty"):
        decimate([])


def test_truncated_stream_fails(tmp_path):
    with pytest.raises(BitstreamError, match="truncated"):
        decimate(np.ones(80, dtype=int))
    with pytest.raises(BitstreamError, match="truncated"):
        decimate(np.ones(130, dtype=int))
    path = tmp_path / "truncated.txt"
    path.write_text("1\n0\n" * 65)
    with pytest.raises(BitstreamError, match="truncated"):
        decimate(read_stream(path))


def test_garbled_stream_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0\n1\n2\n1\n")
    with pytest.raises(BitstreamError, match="garbled"):
        read_stream(path)
    path.write_text("0\n0110\n")
    with pytest.raises(BitstreamError, match="line 2"):
        read_stream(path)
    with pytest.raises(BitstreamError, match="garbled"):
        decimate(np.array([1, 0, 3] * 40))


def run_bench(tmp_path, rtl):
    # Run the decimator bench on an ideal-loop stream near -3 dBFS
    stream = tmp_path / "stream.txt"
    write_stream(stream, ideal_bits(0.6 * np.sin(2 * np.pi * 161 / 65536 * np.arange(4000))))
    result = subprocess.run([sys.executable, "-m", "measure.decimator", "bench",
                             "--work", str(tmp_path / "work"), "--stream", str(stream),
                             "--rtl", str(rtl)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", result.stdout,
                                                            re.MULTILINE)}


def test_decimator_bench_passes(tmp_path):
    figures = run_bench(tmp_path, ROOT / "rtl")
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_narrow_integrator_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "sinc3_narrow_integrators.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    figures = run_bench(tmp_path, tmp_path / "rtl")
    assert figures["failures"] > 0
