"""SNDR of a record by FFT: windowed spectrum, signal bins against the in-band noise and distortion."""

import math
import warnings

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
    """Power per bin in full-scale units: the bins of a full-scale sine add up to 1 (0 dBFS).

    The scale divides by the window's power, so white noise reads the same floor under every window.
    """
    values = checked_record(record)
    weights = window(window_name, values.size)
    scale = values.size * float(np.sum(weights ** 2)) / 4
    return np.abs(np.fft.rfft(values * weights)) ** 2 / scale


def band_bins(length, sample_rate, band_hz, tone_bin=None, low_bins=2, tone_halfwidth=1):
    """Tone bins and in-band noise bins of a record of this length."""
    if not (sample_rate > 0 and band_hz > 0):
        raise RecordError(f"sample rate {sample_rate} and band {band_hz} must be positive")
    if low_bins < 0 or tone_halfwidth < 0:
        raise RecordError("low_bins and tone_halfwidth must not be negative")
    edge = int(math.floor(band_hz * length / sample_rate))
    if edge > length // 2:
        raise RecordError(f"band edge {band_hz:g} Hz is beyond the Nyquist frequency {sample_rate / 2:g} Hz")
    if edge <= low_bins:
        raise RecordError(f"the band holds no bin above bin {low_bins}: the record is too short or the band too narrow")
    band = np.arange(low_bins, edge + 1)
    if tone_bin is None:
        return np.arange(0), band
    if tone_bin != int(tone_bin):
        raise RecordError(f"tone bin {tone_bin} is not a whole bin")
    if not low_bins <= tone_bin - tone_halfwidth or tone_bin + tone_halfwidth > edge:
        raise RecordError(f"tone bin {tone_bin} is not inside the band (bins {low_bins} to {edge})")
    tone = np.arange(int(tone_bin) - tone_halfwidth, int(tone_bin) + tone_halfwidth + 1)
    return tone, band[(band < tone[0]) | (band > tone[-1])]


def sndr(record, sample_rate, band_hz, tone_bin, window_name="hann", low_bins=2, tone_halfwidth=1):
    """SNDR in dB, signal power and in-band noise-and-distortion power, both in full-scale units.

    Bins from low_bins up to the band edge are in band; the tone takes tone_bin +- tone_halfwidth.
    """
    power = spectrum(record, window_name)
    tone, noise_bins = band_bins(len(record), sample_rate, band_hz, tone_bin, low_bins, tone_halfwidth)
    signal = float(np.sum(power[tone]))
    noise = float(np.sum(power[noise_bins]))
    if signal <= 0 or noise <= 0:
        raise RecordError("signal or noise power is zero")
    return 10 * math.log10(signal / noise), signal, noise


def noise_floor_dbfs(record, sample_rate, band_hz, tone_bin=None, window_name="hann", low_bins=2, tone_halfwidth=1):
    """Mean in-band noise and distortion per bin in dBFS, tone bins left out.

    The floor of white noise falls 3 dB for each doubling of the record, so compare records of one length.
    """
    power = spectrum(record, window_name)
    _, noise_bins = band_bins(len(record), sample_rate, band_hz, tone_bin, low_bins, tone_halfwidth)
    floor = float(np.mean(power[noise_bins]))
    if floor <= 0:
        raise RecordError("in-band noise power is zero")
    return 10 * math.log10(floor)


def read_record(path):
    """A record file: one sample a line, blank lines and lines from # on ignored."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            values = np.loadtxt(path, dtype=float, comments="#", ndmin=1)
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error}") from error
    except ValueError as error:
        raise RecordError(f"{path}: not a record of one number a line: {error}") from error
    if values.ndim != 1:
        raise RecordError(f"{path}: {values.shape[1]} columns, a record has one")
    try:
        return checked_record(values)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from error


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
