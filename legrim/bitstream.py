"""Bitstream mean of a modulator transient, sampled as the host samples dout."""

import os
import sys

import numpy as np

SETTLE_CYCLES = 32
MEASURED_CYCLES = 256


class BitstreamError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into time and value arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BitstreamError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise BitstreamError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise BitstreamError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BitstreamError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def falling_edges(time, clock, threshold):
    """Times at which the clock falls through the threshold, by linear interpolation."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clock, dout, threshold):
    """dout at each falling clock edge: 1 for a positive decision."""
    edges = falling_edges(time, clock, threshold)
    return (np.interp(edges, time, dout) > threshold).astype(int)


def bitstream_mean(bits, settle=SETTLE_CYCLES, measured=MEASURED_CYCLES):
    """Mean of the +1/-1 bitstream over the measured cycles after the settling ones."""
    if len(bits) < settle + measured:
        raise BitstreamError(f"{len(bits)} cycles, {settle + measured} needed")
    window = np.asarray(bits[settle:settle + measured])
    return float(np.mean(2 * window - 1))


def measure(path, xin, vdd):
    time, (clock, dout) = read_wrdata(path, 2)
    bits = sample_bits(time, clock, dout, vdd / 2)
    mean = bitstream_mean(bits)
    return mean, abs(mean - xin), len(bits)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        xin = float(os.environ["SIGNOFF_XIN"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        mean, error, cycles = measure(os.path.join(folder, "bitstream.txt"), xin, vdd)
    except (KeyError, ValueError, BitstreamError) as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    print(f"cycles_simulated = {cycles}")
    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error = {error:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
