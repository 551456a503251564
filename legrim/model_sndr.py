"""SNDR of the model fitted at the run's corner, -6 dBFS tone near 1 kHz over 2^16 cycles."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from legrim import cpu, model, sndr

SAMPLE_RATE = 2.56e6
BAND_HZ = 10e3
AMPLITUDE = 0.5
RECORD = 2 ** 16
# the coherent bin nearest 1 kHz that is prime to the record
TONE_BIN = 25
SETTLE = 1024
SEED = 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = model.fit_from_environment(folder / "fit")
        print("\n".join(model.report(result)), flush=True)
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        bits, cycles = model.run(result.parameters, folder, RECORD, settle=SETTLE, amplitude=AMPLITUDE,
                                 tone_bin=TONE_BIN, seed=SEED, name="tone")
        record = 2.0 * bits[SETTLE:] - 1.0
        measured, _, noise = sndr.sndr(record, SAMPLE_RATE, BAND_HZ, TONE_BIN)
        tone = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * np.arange(SETTLE + RECORD) / RECORD)
        ideal, _, ideal_noise = sndr.sndr(sndr.ideal_loop(tone)[SETTLE:], SAMPLE_RATE, BAND_HZ, TONE_BIN)
    except (model.ModelError, sndr.RecordError, OSError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "tone_record.txt", record, fmt="%d")
    print(f"model: sndr_db is the model's, at parameters fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')}")
    print(f"sndr_db = {measured:.2f}")
    print(f"ideal_sndr_db = {ideal:.2f}")
    print(f"floor_above_ideal_db = {10 * np.log10(noise / ideal_noise):.2f}")
    print(f"tone_hz = {TONE_BIN * SAMPLE_RATE / RECORD:.2f}")
    print(f"cycles_simulated = {cycles}")
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.2f}")
    print(f"cpu_seconds = {cpu.own_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
