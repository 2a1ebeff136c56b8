import numpy as np
import pytest

from loop import VREF, ideal_bits
from measure.gain import gain_error_pct
from measure.ramp import ramp_inl_pct
from measure.sinc import BitstreamError, decode_dc, parse_bits, sinc2_weights, sliding_sinc2
from measure.waveform import WaveformError, crossings, read_wrdata


def test_sinc2_weights_are_a_triangle():
    assert list(sinc2_weights(3)) == [1, 2, 3, 2, 1]


@pytest.mark.parametrize("level", [0.5, -0.5, 0.3, -0.7])
def test_decoded_dc_of_the_ideal_loop(level):
    bits = ideal_bits(np.full(400, level))
    assert decode_dc(bits, VREF) == pytest.approx(level, abs=2e-3)


def test_gain_of_a_known_stream_in_both_polarities():
    positive = ideal_bits(np.full(400, 0.5))
    negative = ideal_bits(np.full(400, -0.5))
    assert gain_error_pct(positive, negative, VREF, 1.0) == pytest.approx(0.0, abs=0.3)


def test_gain_of_a_half_scale_stream():
    # A loop whose reference is half of what the decoder assumes reads half the gain
    positive = ideal_bits(np.full(400, 0.25), vref=VREF / 2)
    negative = ideal_bits(np.full(400, -0.25), vref=VREF / 2)
    assert gain_error_pct(positive, negative, VREF, 0.5) == pytest.approx(100.0, abs=1.0)


def test_factor_of_two_is_caught():
    positive = ideal_bits(np.full(400, 0.5))
    negative = ideal_bits(np.full(400, -0.5))
    assert gain_error_pct(positive, negative, VREF / 2, 1.0) == pytest.approx(-50.0, abs=0.3)
    assert gain_error_pct(positive, negative, 2 * VREF, 1.0) == pytest.approx(100.0, abs=0.6)


def test_swapped_sign_is_caught():
    positive = ideal_bits(np.full(400, 0.5))
    negative = ideal_bits(np.full(400, -0.5))
    assert gain_error_pct(negative, positive, VREF, 1.0) == pytest.approx(-200.0, abs=0.6)


def test_inverted_bits_are_caught():
    positive = ideal_bits(np.full(400, 0.5))
    negative = ideal_bits(np.full(400, -0.5))
    assert gain_error_pct(1 - positive, 1 - negative, VREF, 1.0) == pytest.approx(-200.0, abs=0.6)


def test_empty_bitstream_fails():
    with pytest.raises(BitstreamError, match="empty"):
        decode_dc([], VREF)
    with pytest.raises(BitstreamError, match="empty"):
        parse_bits("  \n")


def test_truncated_bitstream_fails():
    with pytest.raises(BitstreamError, match="truncated"):
        decode_dc([1, 0], VREF)
    with pytest.raises(BitstreamError, match="truncated"):
        decode_dc(ideal_bits(np.zeros(50)), VREF, length=40)
    with pytest.raises(BitstreamError, match="truncated"):
        sliding_sinc2([1, 0, 1], VREF, 40)


def test_garbled_bitstream_fails():
    with pytest.raises(BitstreamError, match="garbled"):
        decode_dc([1, 0, 2, 1, 0], VREF)
    with pytest.raises(BitstreamError, match="garbled"):
        parse_bits("0110x01")
    assert list(parse_bits("01 10\n1")) == [0, 1, 1, 0, 1]


def test_ramp_of_the_ideal_loop_is_linear():
    inputs = np.linspace(-0.75, 0.75, 420)
    inl, slope, lowest, highest = ramp_inl_pct(ideal_bits(inputs), inputs, VREF, 40, VREF, 0.6)
    assert inl < 0.6
    assert slope == pytest.approx(1.0, abs=0.01)
    assert lowest == pytest.approx(-0.6, abs=0.02)
    assert highest == pytest.approx(0.6, abs=0.02)


def test_ramp_bend_is_seen():
    # A 10% kink above zero bends the line by about 1.8% FS at the ends
    inputs = np.linspace(-0.75, 0.75, 420)
    bent = np.where(inputs > 0, 1.1 * inputs, inputs)
    inl, _, _, _ = ramp_inl_pct(ideal_bits(bent), inputs, VREF, 40, VREF, 0.6)
    assert inl > 1.2


def test_ramp_gain_error_is_not_inl():
    inputs = np.linspace(-0.75, 0.75, 420)
    inl, slope, _, _ = ramp_inl_pct(ideal_bits(0.97 * inputs), inputs, VREF, 40, VREF, 0.6)
    assert inl < 0.6
    assert slope == pytest.approx(0.97, abs=0.01)


def test_ramp_outside_its_span_fails():
    inputs = np.linspace(0.7, 0.75, 200)
    with pytest.raises(ValueError, match="within"):
        ramp_inl_pct(ideal_bits(inputs), inputs, VREF, 40, VREF, 0.6)


def test_ramp_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        ramp_inl_pct(np.ones(100, dtype=int), np.zeros(99), VREF, 10, VREF)


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_reads_pairs(tmp_path):
    path = write(tmp_path / "w.txt", " 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, values = read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(values["b"]) == [2, 4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0 1 0 2\n 1e-9 3\n", "columns"),
    (" 0 1 0 2\n 1e-9 3 1e-9 x\n", "not a number"),
    (" 0 1 0 2\n 0 3 0 4\n", "does not increase"),
])
def test_wrdata_rejects_bad_files(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(write(tmp_path / "w.txt", text), ["a", "b"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot open"):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_crossings_find_both_edges():
    time = np.arange(10.0)
    values = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    assert list(crossings(time, values, 0.5, +1)) == [1.5, 5.5]
    assert list(crossings(time, values, 0.5, -1)) == [3.5, 7.5]


def clocked_record(bits, vddd=1.2, period=50e-9, points=20):
    """CLKO and DOUT waveforms that carry the given bits, DOUT set after CLKO rises."""
    time = np.arange(len(bits) * points) * period / points
    phase = (time % period) / period
    clko = np.where(phase < 0.5, vddd, 0.0)
    dout = vddd * np.repeat(np.asarray(bits, dtype=float), points)
    return time, clko, dout


def test_decisions_read_dout_on_falling_clko():
    from measure.post import decisions
    bits = [1, 0, 0, 1, 1, 0, 1]
    time, clko, dout = clocked_record(bits)
    _, read = decisions(time, clko, dout)
    assert list(read) == bits[:len(read)]
    assert len(read) >= len(bits) - 1


def test_decisions_fail_between_levels():
    from measure.post import BenchError, decisions
    time, clko, dout = clocked_record([1, 0, 1, 1])
    dout[30:] = 0.6
    with pytest.raises(BenchError, match="between levels"):
        decisions(time, clko, dout)


def test_split_keeps_polarities_apart():
    from measure.post import split_by_input
    levels = np.concatenate([np.full(300, 0.5), np.full(300, -0.5)])
    bits = ideal_bits(levels)
    time, clko, dout = clocked_record(bits)
    inputs = np.repeat(levels, 20)
    wave = {"clko": clko, "dout": dout, "inp": 1.5 + inputs / 2, "inn": 1.5 - inputs / 2}
    positive, negative, _ = split_by_input(time, wave, skip=40, guard=20)
    assert decode_dc(positive, VREF) == pytest.approx(0.5, abs=5e-3)
    assert decode_dc(negative, VREF) == pytest.approx(-0.5, abs=5e-3)


def test_split_needs_both_polarities():
    from measure.post import BenchError, split_by_input
    bits = ideal_bits(np.full(300, 0.5))
    time, clko, dout = clocked_record(bits)
    wave = {"clko": clko, "dout": dout, "inp": np.full(time.size, 1.75), "inn": np.full(time.size, 1.25)}
    with pytest.raises(BenchError, match="negative"):
        split_by_input(time, wave, skip=40, guard=20)


def write_record(path, bits, pin_levels, *differences):
    """A record in wrdata's layout: CLKO, DOUT, INP and INN, then each difference as a pair."""
    time, clko, dout = clocked_record(bits)
    columns = [clko, dout]
    for levels in (pin_levels,) + differences:
        values = np.repeat(levels, 20)
        columns += [1.5 + values / 2, 1.5 - values / 2]
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{instant:.6e} {column[index]:.6e}" for column in columns) + "\n")


def test_dcgain_is_judged_against_the_applied_volt(tmp_path):
    from measure.post import dcgain
    print("ideal loop at +-0.5 V, pins 2% low")
    applied = np.concatenate([np.full(300, 0.5), np.full(300, -0.5)])
    write_record(tmp_path / "dcgain.txt", ideal_bits(applied), 0.98 * applied)
    figures = dcgain(tmp_path, skip=40, guard=20)
    assert figures["input_difference_v"] == pytest.approx(0.98, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["gain_error_at_pins_pct"] == pytest.approx(2.0, abs=0.35)


def overload_levels(after):
    return np.concatenate([np.full(40, -0.5), np.full(40, 1.02), np.full(after, -0.5)])


def stuck_bits(held, after=250):
    """An ideal loop whose output sticks at 1 in the overload and at 0 for held cycles after it."""
    return np.concatenate([ideal_bits(np.full(40, -0.5)), np.ones(40, dtype=int),
                           np.zeros(held, dtype=int), ideal_bits(np.full(after - held, -0.5))])


def write_overload_record(path, bits, after=250):
    levels = overload_levels(after)
    x1 = np.zeros(levels.size)
    x2 = np.zeros(levels.size)

    # a start-up spike, then one peak each in the overload and in the recovery
    x1[5] = 2.5
    x1[70] = 1.4
    x2[90] = -1.1
    write_record(path, bits, levels, x1, x2)


@pytest.mark.parametrize("held", [0, 30, 100])
def test_overload_recovery_follows_the_held_output(tmp_path, held):
    # The decode is back once its 79-cycle window has all but a few of the held zeros behind it
    from measure.post import overload
    print(f"output held at 0 for {held} cycles after the step")
    write_overload_record(tmp_path / "overload.txt", stuck_bits(held))
    figures = overload(tmp_path, skip=20, level=-0.5, hold=40)
    assert held + 60 <= figures["recovery_cycles"] <= held + 79
    assert figures["end_error_mv"] <= 5.0
    assert figures["overload_input_v"] == pytest.approx(1.02, abs=1e-6)


def test_overload_peaks_cover_the_overload_and_the_recovery(tmp_path):
    from measure.post import overload
    write_overload_record(tmp_path / "overload.txt", stuck_bits(30))
    figures = overload(tmp_path, skip=20, level=-0.5, hold=40)
    assert figures["int1_peak_v"] == pytest.approx(1.4)
    assert figures["int2_peak_v"] == pytest.approx(1.1)


def test_overload_decode_averaged_over_a_period(tmp_path):
    # A loop reading 3.5 mV low puts single sinc2 values beyond 5 mV long after it has
    # recovered, but not their mean over 40
    from measure.post import overload
    print("ideal loop settling at -0.5035 V after a held output")
    bits = stuck_bits(30)
    bits[110:] = ideal_bits(np.full(bits.size - 110, -0.5035))
    write_overload_record(tmp_path / "overload.txt", bits)
    plain = overload(tmp_path, skip=20, level=-0.5, hold=40)
    figures = overload(tmp_path, skip=20, level=-0.5, hold=40, average=40)
    assert plain["recovery_cycles"] > 150
    assert 30 + 60 <= figures["recovery_cycles"] <= 30 + 79 + 40
    assert 2.0 < figures["end_error_mv"] < 5.0


def test_overload_without_recovery_fails(tmp_path):
    # The ideal loop has no output limits, so it winds up and is still away at the end
    from measure.post import BenchError, overload
    write_overload_record(tmp_path / "overload.txt", ideal_bits(overload_levels(250)))
    for average in (1, 40):
        with pytest.raises(BenchError, match="no recovery"):
            overload(tmp_path, skip=20, level=-0.5, hold=40, average=average)


def test_overload_recovery_too_late_to_hold_fails(tmp_path):
    from measure.post import BenchError, overload
    write_overload_record(tmp_path / "overload.txt", stuck_bits(150))
    with pytest.raises(BenchError, match="only .* cycles follow"):
        overload(tmp_path, skip=20, level=-0.5, hold=40)


def test_overload_needs_an_overload(tmp_path):
    from measure.post import BenchError, overload
    bits = ideal_bits(np.full(330, -0.5))
    write_record(tmp_path / "overload.txt", bits, np.full(330, -0.5), np.zeros(330), np.zeros(330))
    with pytest.raises(BenchError, match="beyond full scale"):
        overload(tmp_path, skip=20, level=-0.5, hold=40)


@pytest.mark.parametrize("text, message", [
    (None, "cannot open"),
    ("", "empty"),
    (" 0 1 0 2\n", "columns"),
    (" ".join(["0"] * 15 + ["x"]) + "\n", "not a number"),
])
def test_overload_post_fails_on_a_bad_record(tmp_path, capsys, text, message):
    from measure.post import main
    if text is not None:
        write(tmp_path / "overload.txt", text)
    assert main(["overload", "--skip", "20", "--dir", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
