"""Spectrum of the transistor loop's bitstream against the ideal loop, on the same estimator."""

import os
import sys

import numpy as np

from legrim import bitstream, sndr

SAMPLE_RATE = 2.56e6
BAND_HZ = 10e3


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = float(os.environ["SIGNOFF_VDD"])
        settle = int(os.environ.get("SIGNOFF_SETTLE", "64"))
        length = int(os.environ.get("SIGNOFF_RECORD", "4096"))
        tone_bin = int(os.environ.get("SIGNOFF_TONE_BIN", "3"))
        amplitude = float(os.environ.get("SIGNOFF_AMPLITUDE", "0.5"))
        time, (clock, dout, reset) = bitstream.read_wrdata(os.path.join(folder, "bitstream.txt"), 3)
        release = bitstream.release_time(time, reset, vdd / 2)
        bits, _ = bitstream.sample_bits(time, clock, dout, vdd / 2, after=release)
        if len(bits) < settle + length:
            raise bitstream.BitstreamError(f"{len(bits)} samples after the release, {settle + length} needed")
        record = 2.0 * np.asarray(bits[settle:settle + length]) - 1.0
        measured, _, noise = sndr.sndr(record, SAMPLE_RATE, BAND_HZ, tone_bin)
        cycles = np.arange(settle + length)
        x = amplitude * np.sin(2 * np.pi * tone_bin * cycles / length)
        ideal_record = sndr.ideal_loop(x)[settle:]
        ideal, _, ideal_noise = sndr.sndr(ideal_record, SAMPLE_RATE, BAND_HZ, tone_bin)
    except (KeyError, ValueError, bitstream.BitstreamError, sndr.RecordError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(folder, "spectrum_record.txt"), record, fmt="%d")
    print(f"cycles_simulated = {len(bitstream.falling_edges(time, clock, vdd / 2))}")
    print(f"sndr_db = {measured:.2f}")
    print(f"ideal_sndr_db = {ideal:.2f}")
    print(f"floor_above_ideal_db = {10 * np.log10(noise / ideal_noise):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
