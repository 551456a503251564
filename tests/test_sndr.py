import math

import numpy as np
import pytest

from legrim import sndr

LENGTH = 8192
TONE_BIN = 101
AMPLITUDE = 0.5
BAND = 0.25


def record(sigma, amplitude=AMPLITUDE, seed=7):
    n = np.arange(LENGTH)
    noise = np.random.default_rng(seed).normal(0.0, sigma, LENGTH)
    return amplitude * np.sin(2 * np.pi * TONE_BIN * n / LENGTH + 0.3) + noise


def expected_db(sigma, amplitude=AMPLITUDE, low_bins=2, halfwidth=1):
    edge = int(math.floor(BAND * LENGTH))
    noise_bins = edge - low_bins + 1 - (2 * halfwidth + 1)
    in_band = sigma ** 2 * noise_bins / (LENGTH / 2)
    return 10 * math.log10((amplitude ** 2 / 2) / in_band)


@pytest.mark.parametrize("sigma", [1e-3, 3e-2])
@pytest.mark.parametrize("window", ["hann", "rect"])
def test_sine_with_known_noise(sigma, window):
    value, _, _ = sndr.sndr(record(sigma), 1.0, BAND, TONE_BIN, window_name=window)
    assert value == pytest.approx(expected_db(sigma), abs=0.5)


def test_doubled_amplitude_and_band_are_seen():
    base, _, _ = sndr.sndr(record(1e-2), 1.0, BAND, TONE_BIN)
    doubled, _, _ = sndr.sndr(record(1e-2, amplitude=2 * AMPLITUDE), 1.0, BAND, TONE_BIN)
    narrow, _, _ = sndr.sndr(record(1e-2), 1.0, BAND / 2, TONE_BIN)
    assert doubled - base == pytest.approx(20 * math.log10(2), abs=0.3)
    assert narrow - base == pytest.approx(10 * math.log10(2), abs=0.5)


def test_ideal_loop_at_minus_6_dbfs():
    n = np.arange(64 + 4096)
    bits = sndr.ideal_loop(0.5 * np.sin(2 * np.pi * 3 * n / 4096))[64:]
    value, _, _ = sndr.sndr(bits, 2.56e6, 10e3, 3)
    assert 83 < value < 88


def test_clipped_record_fails():
    clipped = np.clip(record(1e-3), -0.4, 0.4)
    with pytest.raises(sndr.RecordError):
        sndr.sndr(clipped, 1.0, BAND, TONE_BIN)


@pytest.mark.parametrize("bad", [[], [1.0] * 10, [0.0, 1.0] * 100, ["x"] * 100,
                                 [float("nan")] * 100, np.ones((10, 10))])
def test_empty_or_garbled_record_fails(bad):
    with pytest.raises(sndr.RecordError):
        sndr.sndr(bad, 1.0, BAND, 5)


def test_tone_outside_band_fails():
    with pytest.raises(sndr.RecordError):
        sndr.sndr(record(1e-3), 1.0, 0.01, TONE_BIN)


def dithered_bitstream(amplitude, dither, length=2 ** 18, tone_bin=1001, seed=3):
    # sign(x + u) with u uniform on +-dither has mean x / dither, and its error is white with power
    # 1 - (x / dither)^2, so the expected SNDR follows from the amplitude alone
    n = np.arange(length)
    generator = np.random.default_rng(seed)
    x = amplitude * np.sin(2 * np.pi * tone_bin * n / length + 0.3) + generator.normal(0.0, 0.05, length)
    return np.where(x + generator.uniform(-dither, dither, length) >= 0, 1.0, -1.0)


@pytest.mark.parametrize("dither", [1.0, 2.0])
@pytest.mark.parametrize("window", ["hann", "rect"])
def test_bitstream_with_known_noise(dither, window):
    length, band = 2 ** 18, 1 / 64
    signal = (AMPLITUDE / dither) ** 2 / 2
    noise_bins = int(band * length) - 2 + 1 - 3
    expected = 10 * math.log10(signal / ((1 - signal) * noise_bins / (length / 2)))
    value, tone, _ = sndr.sndr(dithered_bitstream(AMPLITUDE, dither), 1.0, band, 1001, window_name=window)
    assert value == pytest.approx(expected, abs=0.5)
    assert 10 * math.log10(tone) == pytest.approx(10 * math.log10(signal / 0.5), abs=0.3)


@pytest.mark.parametrize("window", ["hann", "rect"])
def test_window_gains_on_the_right_terms(window):
    # a coherent gain on the wrong term moves the tone by 6 dB, a noise bandwidth on the wrong term
    # moves the floor by 1.8 dB
    sigma = 1e-2
    _, tone, _ = sndr.sndr(record(sigma), 1.0, BAND, TONE_BIN, window_name=window)
    floor = sndr.noise_floor_dbfs(record(sigma), 1.0, BAND, TONE_BIN, window_name=window)
    assert 10 * math.log10(tone) == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.05)
    assert floor == pytest.approx(10 * math.log10(4 * sigma ** 2 / LENGTH), abs=0.2)


def test_noise_floor_compares_two_spectra():
    low = sndr.noise_floor_dbfs(record(1e-3), 1.0, BAND, TONE_BIN)
    high = sndr.noise_floor_dbfs(record(2e-3), 1.0, BAND, TONE_BIN)
    idle = sndr.noise_floor_dbfs(record(1e-3, amplitude=0.0), 1.0, BAND)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.2)
    assert idle == pytest.approx(low, abs=0.2)


def test_ideal_loop_floor_rises_with_the_band():
    n = np.arange(64 + 4096)
    bits = sndr.ideal_loop(0.5 * np.sin(2 * np.pi * 3 * n / 4096))[64:]
    narrow = sndr.noise_floor_dbfs(bits, 2.56e6, 10e3, 3)
    wide = sndr.noise_floor_dbfs(bits, 2.56e6, 40e3, 3)
    # second-order shaping puts 40 dB a decade on the floor, so a band 4 times as wide averages far more
    assert wide - narrow > 10


def test_band_beyond_nyquist_fails():
    with pytest.raises(sndr.RecordError, match="Nyquist"):
        sndr.sndr(record(1e-3), 1.0, 0.6, TONE_BIN)


def test_band_without_bins_fails():
    with pytest.raises(sndr.RecordError, match="no bin"):
        sndr.noise_floor_dbfs(record(1e-3), 1.0, 1 / LENGTH, None)


def test_doubled_bitstream_fails():
    bits = 2 * sndr.ideal_loop(np.zeros(256))
    with pytest.raises(sndr.RecordError, match=r"\+1/-1"):
        sndr.sndr(bits, 2.56e6, 10e3, 1, low_bins=0)


def test_errors_say_what_is_wrong():
    with pytest.raises(sndr.RecordError, match="clipped"):
        sndr.sndr(np.clip(record(1e-3), -0.4, 0.4), 1.0, BAND, TONE_BIN)
    with pytest.raises(sndr.RecordError, match="0 samples"):
        sndr.sndr([], 1.0, BAND, 5)
    with pytest.raises(sndr.RecordError, match="not numeric"):
        sndr.sndr(["x"] * 100, 1.0, BAND, 5)
    with pytest.raises(sndr.RecordError, match="not finite"):
        sndr.sndr([float("nan")] * 100, 1.0, BAND, 5)


def test_record_file(tmp_path):
    path = tmp_path / "record.txt"
    bits = sndr.ideal_loop(0.5 * np.sin(2 * np.pi * 3 * np.arange(4096) / 4096))
    np.savetxt(path, bits, fmt="%d", header="ideal loop")
    assert np.array_equal(sndr.read_record(path), bits)


@pytest.mark.parametrize("text, message", [("", "0 samples"), ("1\n-1\nx\n" * 40, "one number a line"),
                                           ("1 -1\n" * 100, "columns"), ("1\n0\n" * 100, r"\+1/-1")])
def test_garbled_record_file_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(sndr.RecordError, match=message):
        sndr.read_record(path)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(sndr.RecordError, match="cannot read"):
        sndr.read_record(tmp_path / "absent.txt")
