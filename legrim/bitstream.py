"""Bitstream mean of a modulator transient, sampled as the host samples dout."""

import os
import sys

import numpy as np

from legrim import cpu, model

SETTLE_CYCLES = 32
MEASURED_CYCLES = 256
VECTORS = ("clk", "dout", "rst", "strobe", "o1p", "o1m", "o2p", "o2m")

# 10 mV is no wider than the latch's largest kick on o2 within 1 ns of the strobe at any corner (10 to
# 11 mV at slow_cold, up to 34 mV at fast_hot, x = 0.5), so smaller decisions are left to the comparator benches
DEADBAND_V = 0.01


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
    if np.any(data[:, 0::2] != time[:, None]):
        raise BitstreamError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise BitstreamError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def falling_edges(time, signal, threshold):
    """Times at which a signal falls through the threshold, by linear interpolation."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, signal, threshold):
    return falling_edges(time, -signal, -threshold)


def release_time(time, reset, threshold, least_high=0.0):
    """Time of the first fall of the reset input after it was held for `least_high`.

    The window is counted from it. A reset that follows the supply up can cross the threshold
    more than once within a nanosecond on the ramp, and such a glitch is no release.
    """
    if not np.any(reset > threshold):
        raise BitstreamError("reset is never asserted, so the window has no start")
    falls = falling_edges(time, reset, threshold)
    rises = rising_edges(time, reset, threshold)
    for fall in falls:
        before = rises[rises < fall]
        start = before[-1] if before.size else time[0]
        if fall - start >= least_high:
            return fall
    raise BitstreamError("reset is never released")


def clock_period(time, clock, threshold):
    edges = falling_edges(time, clock, threshold)
    if edges.size < 2:
        raise BitstreamError("fewer than two clock edges")
    return float(np.median(np.diff(edges)))


def sample_bits(time, clock, dout, threshold, after=None):
    """dout at each falling clock edge after `after`: 1 for a positive decision."""
    edges = falling_edges(time, clock, threshold)
    if after is not None:
        edges = edges[edges > after]
    return (np.interp(edges, time, dout) > threshold).astype(int), edges


def bitstream_mean(bits, settle=SETTLE_CYCLES, measured=MEASURED_CYCLES):
    """Mean of the +1/-1 bitstream over the measured cycles after the settling ones."""
    if len(bits) < settle + measured:
        raise BitstreamError(f"{len(bits)} cycles after the reset release, {settle + measured} needed")
    window = np.asarray(bits[settle:settle + measured])
    return float(np.mean(2 * window - 1))


def read_record(path):
    time, vectors = read_wrdata(path, len(VECTORS))
    return time, dict(zip(VECTORS, vectors))


def measure(path, xin, vdd):
    """Mean, its error, the host samples after the release and the reset samples in the window."""
    time, record = read_record(path)
    clock, dout, reset = record["clk"], record["dout"], record["rst"]
    threshold = vdd / 2
    release = release_time(time, reset, threshold, clock_period(time, clock, threshold))
    bits, edges = sample_bits(time, clock, dout, threshold, after=release)
    mean = bitstream_mean(bits)
    window = edges[SETTLE_CYCLES:SETTLE_CYCLES + MEASURED_CYCLES]
    resets = int(np.count_nonzero(np.interp(window, time, reset) > threshold))
    return mean, abs(mean - xin), len(falling_edges(time, clock, threshold)), resets


def check_decisions(path, vdd, deadband=DEADBAND_V, settle=SETTLE_CYCLES, measured=MEASURED_CYCLES):
    """Window cycles whose held decision disagrees with the sign of o2 at the strobe's rise.

    Returns the count above the deadband, the largest such input and the range of each integrator's
    differential output at the strobe's rises in the window (the states that the ideal loop holds), in V.
    """
    time, record = read_record(path)
    threshold = vdd / 2
    release = release_time(time, record["rst"], threshold, clock_period(time, record["clk"], threshold))
    bits, edges = sample_bits(time, record["clk"], record["dout"], threshold, after=release)
    if len(edges) < settle + measured:
        raise BitstreamError(f"{len(edges)} cycles after the reset release, {settle + measured} needed")
    bits = bits[settle:settle + measured]
    edges = edges[settle:settle + measured]

    # the decision sampled at each falling clock edge is the one made at the strobe rise before it
    half_period = np.median(np.diff(falling_edges(time, record["clk"], threshold))) / 2
    rises = rising_edges(time, record["strobe"], threshold)
    index = np.searchsorted(rises, edges) - 1
    if np.any(index < 0):
        raise BitstreamError("a window cycle has no strobe before its sample")
    strobes = rises[index]
    if np.any(edges - strobes >= half_period):
        raise BitstreamError("a window cycle has no strobe in its own phase 1")

    held = {name: np.interp(strobes, time, record[name + "p"] - record[name + "m"]) for name in ("o1", "o2")}
    inputs = held["o2"]
    wrong = (np.where(inputs > 0, 1, 0) != bits) & (np.abs(inputs) > deadband)
    largest = float(np.max(np.abs(inputs[wrong]))) if np.any(wrong) else 0.0
    ranges = {name: (float(np.min(values)), float(np.max(values))) for name, values in held.items()}
    return int(np.count_nonzero(wrong)), largest, ranges


def model_mean(folder, path, xin, vdd):
    """Fit the model at the run's corner and run it with the transistor run's reset and window.

    Returns its bitstream mean, the fit and the range of each state at the strobe in the window (V).
    """
    time, record = read_record(path)
    release = release_time(time, record["rst"], vdd / 2, clock_period(time, record["clk"], vdd / 2))
    fit = model.fit_from_environment(os.path.join(folder, "model"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    bits, _, states = model.run(fit.parameters, os.path.join(folder, "model"), MEASURED_CYCLES, settle=SETTLE_CYCLES,
                                x=xin, release=release, seed=seed, name="bitstream", with_states=True)
    window = states[SETTLE_CYCLES:SETTLE_CYCLES + MEASURED_CYCLES]
    ranges = {name: (float(np.min(window[:, k])), float(np.max(window[:, k]))) for k, name in enumerate(("o1", "o2"))}
    return bitstream_mean(bits), fit, ranges


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        xin = float(os.environ["SIGNOFF_XIN"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        path = os.path.join(folder, "bitstream.txt")
        mean, error, cycles, resets = measure(path, xin, vdd)
        wrong, largest, ranges = check_decisions(path, vdd)
    except (KeyError, ValueError, BitstreamError) as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    print(f"cycles_simulated = {cycles}")
    print(f"reset_cycles_in_window = {resets}")
    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error = {error:.6f}")
    print(f"wrong_decisions = {wrong}")
    print(f"largest_wrong_input_v = {largest:.4f}")
    for name, (low, high) in ranges.items():
        print(f"{name}_min_v = {low:.4f}")
        print(f"{name}_max_v = {high:.4f}")
    sys.stdout.flush()

    # a model that cannot be fitted leaves model_difference unprinted, so only its own row fails
    try:
        modelled, fit, model_ranges = model_mean(folder, path, xin, vdd)
    except (model.ModelError, BitstreamError, OSError, ValueError) as error:
        print(f"bitstream: no model comparison: {error}", file=sys.stderr)
    else:
        print("\n".join(model.report(fit)))
        print(f"model_bitstream_mean = {modelled:.6f}")
        print(f"model_difference = {abs(modelled - mean):.6f}")
        for name, (low, high) in model_ranges.items():
            print(f"model_{name}_min_v = {low:.4f}")
            print(f"model_{name}_max_v = {high:.4f}")

    # the model's fits are simulations of their own, so the post's time counts
    print(f"post_cpu_seconds = {cpu.own_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
