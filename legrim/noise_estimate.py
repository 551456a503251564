"""In-band input noise estimate of the first integrator from .noise plus kT/C."""

import argparse
import math
import os
import re
import sys

import numpy as np

from legrim import loopgain

BOLTZMANN = 1.380649e-23
OSR = 128
BAND_LOW_HZ = 20.0
BAND_HZ = 10e3
# the spectrum has fallen off when its top decade holds less than this share of the sampled power
TOP_DECADE_SHARE = 0.02
PARTS = ("noise_cs1_f", "noise_top_f")
SPECTRUM = "noise_phase2.txt"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class NoiseDataError(ValueError):
    pass


def read_parts(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and match.group(1) in PARTS:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise NoiseDataError(f"{path}: {match.group(1)} is not a number")
    missing = [name for name in PARTS if name not in found]
    if missing:
        raise NoiseDataError(f"{path}: missing {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise NoiseDataError(f"{path}: {name} = {value} is not a positive number")
    if found["noise_top_f"] < found["noise_cs1_f"]:
        raise NoiseDataError(f"{path}: the top-plate node holds less than cs1")
    return found


def read_spectrum(path):
    """Frequency (Hz) and noise density (V/rtHz) of a wrdata file of onoise_spectrum."""
    data = loopgain.read_rows(path, 2, NoiseDataError)
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(frequency <= 0) or np.any(density < 0):
        raise NoiseDataError(f"{path}: a frequency or density is not a finite positive number")
    return frequency, density


def band_power(frequency, density, low, high):
    """Integral of density squared from low to high, trapezoidal in log frequency."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseDataError(f"band {low:g} to {high:g} Hz is outside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")
    log_frequency = np.log(frequency)
    # power per unit of log frequency, interpolated in log-log at the band edges
    log_power = np.log(np.maximum(density, 1e-300) ** 2 * frequency)
    edges = np.log([low, high])
    inside = (log_frequency > edges[0]) & (log_frequency < edges[1])
    x = np.concatenate([[edges[0]], log_frequency[inside], [edges[1]]])
    y = np.exp(np.interp(x, log_frequency, log_power))
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def estimate(cs1, top, frequency, density, temp_c, osr=OSR):
    """Parts of the estimate in V rms, and their root-sum-square.

    density is the phase-2 charge of the top-plate nodes over cs1, differential, in V/rtHz.
    """
    kelvin = temp_c + 273.15
    top_frequency = frequency[-1]
    if frequency[0] > BAND_LOW_HZ or top_frequency < 100 * BAND_HZ:
        raise NoiseDataError(f"the spectrum's {frequency[0]:g} to {top_frequency:g} Hz does not hold the band and above")
    # below the band edge the charge follows the ota like offset, above it each sample is independent
    inband = math.sqrt(band_power(frequency, density, BAND_LOW_HZ, BAND_HZ))
    sampled = band_power(frequency, density, BAND_HZ, top_frequency)
    top_decade = band_power(frequency, density, top_frequency / 10, top_frequency)
    if top_decade > TOP_DECADE_SHARE * sampled:
        raise NoiseDataError(f"the spectrum has not fallen off: its top decade holds {100 * top_decade / sampled:.1f}% "
                             f"of the sampled power")
    sample_phase2 = math.sqrt(sampled)
    # the phase-1 charge of the whole node on each side, kT times its capacitance
    sample_phase1 = math.sqrt(2 * BOLTZMANN * kelvin * top) / cs1
    phase2 = sample_phase2 / math.sqrt(osr)
    phase1 = sample_phase1 / math.sqrt(osr)
    total = math.sqrt(inband ** 2 + phase2 ** 2 + phase1 ** 2)
    return {"inband": inband, "phase2": phase2, "phase1": phase1, "sample_phase2": sample_phase2,
            "sample_phase1": sample_phase1, "gain": top / cs1, "total": total}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default="run.log", help="deck log with the capacitances")
    parser.add_argument("--spectrum", default=SPECTRUM, help="wrdata file of the phase-2 charge spectrum")
    arguments = parser.parse_args(argv)
    directory = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("noise_estimate: SIGNOFF_TEMP is not set to a number", file=sys.stderr)
        return 1
    try:
        loopgain.check_operating_point(os.path.join(directory, arguments.log))
        parts = read_parts(os.path.join(directory, arguments.log))
        frequency, density = read_spectrum(os.path.join(directory, arguments.spectrum))
        result = estimate(parts["noise_cs1_f"], parts["noise_top_f"], frequency, density, temp_c)
    except (OSError, NoiseDataError, loopgain.LoopDataError) as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1
    print(f"estimate: input_noise_uv is an estimate from .noise of the phase-2 network plus kT/C of phase 1 at {temp_c:g} C")
    print(f"noise_inband_uv = {result['inband'] * 1e6:.4f}")
    print(f"noise_phase2_uv = {result['phase2'] * 1e6:.4f}")
    print(f"noise_ktc_phase1_uv = {result['phase1'] * 1e6:.4f}")
    print(f"noise_sample_phase2_uv = {result['sample_phase2'] * 1e6:.4f}")
    print(f"noise_referral_gain = {result['gain']:.4f}")
    print(f"noise_top_parasitic_ff = {(parts['noise_top_f'] - parts['noise_cs1_f']) * 1e15:.2f}")
    print(f"input_noise_uv = {result['total'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
