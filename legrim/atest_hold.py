"""atest read window: how long a frozen first integrator holds its differential output."""

import os
import sys

import numpy as np

from legrim import bitstream

# a read may move by a twentieth of one trim step's drift (0.5 mV x a1 x 32 cycles)
READ_ERROR = 0.5e-3 * 0.4 * 32 / 20
SETTLE = 1e-6


def read_window(time, atestp, atestn, enable, threshold):
    """Freeze length, the leak at 10 us and at the end, and the time until a read moves by READ_ERROR."""
    # en is low under the supply ramp too, so the freeze is the first fall of en
    falls = bitstream.falling_edges(time, enable, threshold)
    if falls.size == 0:
        raise bitstream.BitstreamError("en never falls, so there is no freeze")
    start = falls[0]
    rises = bitstream.falling_edges(time, -enable, -threshold)
    rises = rises[rises > start]
    if rises.size == 0:
        raise bitstream.BitstreamError("the freeze does not end inside the run")
    end = rises[0]
    if end - start < 50e-6:
        raise bitstream.BitstreamError(f"freeze of {1e6 * (end - start):.3g} us, 50 us or more needed")
    difference = atestp - atestn
    reference = np.interp(start + SETTLE, time, difference)
    inside = (time >= start + SETTLE) & (time <= end)
    leak = np.abs(difference[inside] - reference)
    over = np.nonzero(leak > READ_ERROR)[0]
    window = time[inside][over[0]] - start if over.size else end - start
    at_10us = abs(np.interp(start + 10e-6, time, difference) - reference)
    at_end = abs(np.interp(end, time, difference) - reference)
    return end - start, at_10us, at_end, window, over.size == 0


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, (atestp, atestn, enable) = bitstream.read_wrdata(os.path.join(folder, "atest.txt"), 3)
        hold, at_10us, at_end, window, whole = read_window(time, atestp, atestn, enable, vdd / 2)
    except (KeyError, ValueError, bitstream.BitstreamError) as error:
        print(f"atest_hold: {error}", file=sys.stderr)
        return 1
    print(f"cycles_simulated = {round(time[-1] / 390.625e-9)}")
    print(f"hold_us = {1e6 * hold:.4g}")
    print(f"leak_10us_mv = {1e3 * at_10us:.4g}")
    print(f"leak_end_mv = {1e3 * at_end:.4g}")
    print(f"read_error_mv = {1e3 * READ_ERROR:.4g}")
    print(f"read_window_us = {1e6 * window:.4g}")
    print(f"window_is_whole_hold = {int(whole)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
