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
