import numpy as np
import pytest

from loop import VREF, ideal_bits
from measure.sinc import BitstreamError
from measure.sndr import (BAND_EDGE, FIRST_NOISE_BIN, RECORD, SETTLE, SIGNAL_HALF_WIDTH,
                          SndrError, bits_sndr_db, peak, sndr_db, worst)

BIN = 163
AMPLITUDE = 0.6


def noisy_sine(target_db, dc=0.0, seed=5):
    """A sine at BIN plus white noise whose in-band share sets the SNDR to target_db."""
    noise_bins = BAND_EDGE - FIRST_NOISE_BIN + 1 - (2 * SIGNAL_HALF_WIDTH + 1)
    sigma = np.sqrt(RECORD * AMPLITUDE ** 2 / (4 * noise_bins) / 10 ** (target_db / 10))
    samples = AMPLITUDE * np.sin(2 * np.pi * BIN * np.arange(RECORD) / RECORD)
    return samples + dc + np.random.default_rng(seed).normal(0.0, sigma, RECORD)


@pytest.mark.parametrize("target_db", [40.0, 60.0, 75.0])
def test_known_sndr_is_read(target_db):
    measured = sndr_db(noisy_sine(target_db), BIN)
    print(f"set {target_db} dB, read {measured:.2f} dB")
    assert measured == pytest.approx(target_db, abs=0.5)


def test_dc_is_not_noise():
    # 8 mV is the offset the model may carry, the design review's DR1 case
    clean = sndr_db(noisy_sine(60.0), BIN)
    offset = sndr_db(noisy_sine(60.0, dc=0.008), BIN)
    print(f"without DC {clean:.3f} dB, with 8 mV {offset:.3f} dB")
    assert offset == pytest.approx(clean, abs=0.1)


def test_ideal_loop_reads_near_sixty_db():
    n = np.arange(SETTLE + RECORD)
    bits = ideal_bits(0.85 * 10 ** (-4 / 20) * np.sin(2 * np.pi * BIN * n / RECORD), vref=VREF)
    measured = bits_sndr_db(bits, BIN)
    print(f"ideal loop at -4 dBFS, bin {BIN}: {measured:.2f} dB")
    assert 58.0 < measured < 63.0


def test_a_tone_away_from_its_bin_reads_low():
    n = np.arange(SETTLE + RECORD)
    bits = ideal_bits(0.6 * np.sin(2 * np.pi * BIN * n / RECORD))
    assert bits_sndr_db(bits, BIN + 20) < 0.0


def test_peak_takes_the_highest_in_either_order():
    amplitudes = (-5.0, -4.0)
    assert peak(amplitudes, [59.0, 61.0]) == (61.0, -4.0)
    assert peak(amplitudes, [61.0, 59.0]) == (61.0, -5.0)


def test_worst_takes_the_lowest_in_either_order():
    assert worst({"nominal": 60.4, "high": 59.9}) == ("high", 59.9)
    assert worst({"high": 59.9, "nominal": 60.4}) == ("high", 59.9)
    assert worst({"low": 60.8, "nominal": 60.4}) == ("nominal", 60.4)


def test_empty_picks_fail():
    with pytest.raises(SndrError):
        peak((), [])
    with pytest.raises(SndrError):
        worst({})
    with pytest.raises(SndrError):
        peak((-5.0, -4.0), [59.0, float("nan")])


def test_empty_stream_fails():
    with pytest.raises(BitstreamError, match="empty"):
        bits_sndr_db([], BIN)


def test_truncated_stream_fails():
    bits = ideal_bits(np.zeros(SETTLE + RECORD - 1))
    with pytest.raises(BitstreamError, match="truncated"):
        bits_sndr_db(bits, BIN)


def test_garbled_stream_fails():
    bits = ideal_bits(np.zeros(SETTLE + RECORD))
    bits[SETTLE + 10] = 2
    with pytest.raises(BitstreamError, match="garbled"):
        bits_sndr_db(bits, BIN)


def test_short_record_fails():
    with pytest.raises(SndrError, match="samples needed"):
        sndr_db(np.zeros(RECORD // 2), BIN)


def test_tone_outside_the_band_fails():
    with pytest.raises(SndrError, match="no band"):
        sndr_db(noisy_sine(60.0), BAND_EDGE)


def test_short_record_of_the_transistor_spectrum():
    # 4096 samples with the tone at bin 11, as the spectrum record holds them. Only 39 bins
    # carry noise, so one record scatters by about 1 dB and the mean of eight is judged.
    length, tone, target_db = 4096, 11, 50.0
    noise_bins = length // 80 - FIRST_NOISE_BIN + 1 - (2 * SIGNAL_HALF_WIDTH + 1)
    sigma = np.sqrt(length * AMPLITUDE ** 2 / (4 * noise_bins) / 10 ** (target_db / 10))
    sine = AMPLITUDE * np.sin(2 * np.pi * tone * np.arange(length) / length)
    readings = [sndr_db(sine + np.random.default_rng(seed).normal(0.0, sigma, length), tone, length)
                for seed in range(8)]
    print(f"4096 samples, set {target_db} dB, read {np.round(readings, 2)}")
    assert np.mean(readings) == pytest.approx(target_db, abs=0.5)
    with pytest.raises(SndrError):
        sndr_db(sine, tone)
