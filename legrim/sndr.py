"""SNDR of a record by FFT: windowed spectrum, signal bins against the in-band noise and distortion."""

import math

import numpy as np


class RecordError(ValueError):
    pass


def window(name, length):
    if name == "hann":
        # periodic Hann, so a tone on a bin leaks into its two neighbours only
        return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    if name == "rect":
        return np.ones(length)
    raise RecordError(f"unknown window {name!r}")


def checked_record(record):
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"record is not numeric: {error}") from error
    if values.ndim != 1 or values.size < 64:
        raise RecordError(f"record has {values.size} samples, 64 or more are needed")
    if not np.all(np.isfinite(values)):
        raise RecordError("record holds values that are not finite")
    levels = np.unique(values)
    if levels.size <= 2:
        if not np.all(np.isin(levels, (-1.0, 1.0))):
            raise RecordError("a two-level record must be a +1/-1 bitstream")
        return values
    # a multi-level record that sits on its extremes for long stretches has been clipped
    peak = np.max(np.abs(values))
    flat = np.count_nonzero(np.abs(np.abs(values) - peak) <= 1e-9 * max(peak, 1e-30))
    if flat > 0.01 * values.size:
        raise RecordError(f"record is clipped: {flat} samples at its peak {peak:g}")
    return values


def spectrum(record, window_name="hann"):
    values = checked_record(record)
    weights = window(window_name, values.size)
    return np.abs(np.fft.rfft(values * weights)) ** 2


def sndr(record, sample_rate, band_hz, tone_bin, window_name="hann", low_bins=2, tone_halfwidth=1):
    """SNDR in dB, signal power and in-band noise-and-distortion power (same scale).

    Bins from low_bins up to the band edge are in band; the tone takes tone_bin +- tone_halfwidth.
    """
    power = spectrum(record, window_name)
    length = len(record)
    edge = int(math.floor(band_hz * length / sample_rate))
    if not low_bins <= tone_bin - tone_halfwidth or tone_bin + tone_halfwidth > edge:
        raise RecordError(f"tone bin {tone_bin} is not inside the band (bins {low_bins} to {edge})")
    if edge >= power.size:
        raise RecordError("band edge beyond the Nyquist frequency")
    tone = slice(tone_bin - tone_halfwidth, tone_bin + tone_halfwidth + 1)
    signal = float(np.sum(power[tone]))
    band = np.arange(low_bins, edge + 1)
    noise_bins = band[(band < tone.start) | (band >= tone.stop)]
    noise = float(np.sum(power[noise_bins]))
    if signal <= 0 or noise <= 0:
        raise RecordError("signal or noise power is zero")
    return 10 * math.log10(signal / noise), signal, noise


def ideal_loop(x, a1=0.4, a2=0.5):
    """Bitstream of the ideal second-order Boser-Wooley loop for inputs x in full-scale units."""
    first = second = 0.0
    bits = np.empty(len(x))
    for n, value in enumerate(x):
        decision = 1.0 if second >= 0 else -1.0
        bits[n] = decision
        second += a2 * (first - decision)
        first += a1 * (value - decision)
    return bits
