"""In-band input noise estimate of the first integrator from .noise plus kT/C."""

import argparse
import math
import os
import re
import sys

from legrim import loopgain

BOLTZMANN = 1.380649e-23
OSR = 128
BAND_HZ = 10e3
PARTS = ("noise_cs1_f", "noise_ota_inband_vrms", "noise_ota_white_vrthz", "noise_top_parasitic_f")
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
    return found


def estimate(cs1, inband_vrms, white_vrthz, top_parasitic, loop_ugf_hz, temp_c, osr=OSR):
    """Parts of the estimate in V rms, and their root-sum-square."""
    kelvin = temp_c + 273.15
    # in-band ota noise enters like offset through the top-plate divider, not with the continuous-time gain
    gain = (cs1 + top_parasitic) / cs1
    inband = gain * inband_vrms
    folded = math.sqrt(white_vrthz ** 2 * math.pi / 2 * loop_ugf_hz / osr)
    ktc = math.sqrt(4 * BOLTZMANN * kelvin / (cs1 * osr))
    total = math.sqrt(inband ** 2 + folded ** 2 + ktc ** 2)
    return {"inband": inband, "folded": folded, "ktc": ktc, "total": total, "gain": gain}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default="run.log", help="deck log with the noise parts")
    parser.add_argument("--loop", default="noise_loop.txt", help="wrdata file of the phase-2 loop")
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
        loop = loopgain.figures(*loopgain.read_wrdata(os.path.join(directory, arguments.loop)))
    except (OSError, NoiseDataError, loopgain.LoopDataError) as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1
    result = estimate(parts["noise_cs1_f"], parts["noise_ota_inband_vrms"], parts["noise_ota_white_vrthz"],
                      parts["noise_top_parasitic_f"], loop["ugf_hz"], temp_c)
    print(f"estimate: input_noise_uv is an estimate from .noise of the phase-2 network plus kT/C at {temp_c:g} C")
    print(f"noise_inband_uv = {result['inband'] * 1e6:.4f}")
    print(f"noise_folded_white_uv = {result['folded'] * 1e6:.4f}")
    print(f"noise_ktc_uv = {result['ktc'] * 1e6:.4f}")
    print(f"noise_referral_gain = {result['gain']:.4f}")
    print(f"noise_loop_ugf_mhz = {loop['ugf_hz'] / 1e6:.4f}")
    print(f"input_noise_uv = {result['total'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
