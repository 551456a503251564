"""SNDR of the model fitted at the run's corner against the tone's amplitude, on model_sndr's record."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from legrim import cpu, model, sndr
from legrim.model_sndr import BAND_HZ, RECORD, SAMPLE_RATE, SEED, SETTLE, TONE_BIN

AMPLITUDES_DBFS = (*range(-80, -5, 5), -6, -5, -3, -2, -1, 0)
TABLE = "sndr_curve.txt"


def name(level):
    return f"m{-level:g}" if level < 0 else f"{level:g}"


def peak(table):
    """Amplitude (dBFS) and SNDR (dB) of the curve's highest point."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise ValueError("a curve needs two or more rows of amplitude and SNDR")
    k = int(np.argmax(table[:, 1]))
    return float(table[k, 0]), float(table[k, 1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    try:
        result = model.fit_from_environment(folder / "fit")
        print("\n".join(model.report(result)), flush=True)
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        rows, cycles = [], 0
        for level in AMPLITUDES_DBFS:
            amplitude = 10 ** (level / 20)
            bits, run_cycles, states = model.run(result.parameters, folder, RECORD, settle=SETTLE, amplitude=amplitude,
                                                 tone_bin=TONE_BIN, seed=SEED, name=f"tone_{name(level)}",
                                                 with_states=True)
            measured, _, _ = sndr.sndr(2.0 * bits[SETTLE:] - 1.0, SAMPLE_RATE, BAND_HZ, TONE_BIN)
            tone = amplitude * np.sin(2 * np.pi * TONE_BIN * np.arange(SETTLE + RECORD) / RECORD)
            ideal, _, _ = sndr.sndr(sndr.ideal_loop(tone)[SETTLE:], SAMPLE_RATE, BAND_HZ, TONE_BIN)
            held = np.max(np.abs(states[SETTLE:]), axis=0)
            rows.append((level, measured))
            cycles += run_cycles
            print(f"sndr_{name(level)}dbfs_db = {measured:.2f}")
            print(f"ideal_sndr_{name(level)}dbfs_db = {ideal:.2f}")
            print(f"o1_peak_{name(level)}dbfs_v = {held[0]:.4f}")
            print(f"o2_peak_{name(level)}dbfs_v = {held[1]:.4f}", flush=True)
        top_level, top_sndr = peak(rows)
    except (model.ModelError, sndr.RecordError, OSError, ValueError) as error:
        print(f"sndr_curve: {error}", file=sys.stderr)
        return 1

    with open(folder / TABLE, "w") as handle:
        handle.write(f"# model SNDR (dB) against tone amplitude (dBFS), fitted at {corner}, written by legrim/sndr_curve.py\n")
        handle.write(f"# tone bin {TONE_BIN} of {RECORD} cycles after {SETTLE}, hann window, {BAND_HZ / 1e3:g} kHz band\n")
        for level, measured in rows:
            handle.write(f"{level:g} {measured:.2f}\n")
    print(f"model: the curve is the model's, at parameters fitted at {corner}; table in {folder / TABLE}")
    print(f"peak_sndr_db = {top_sndr:.2f}")
    print(f"peak_amplitude_dbfs = {top_level:g}")
    print(f"cycles_simulated = {cycles}")
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.2f}")
    print(f"cpu_seconds = {cpu.own_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
