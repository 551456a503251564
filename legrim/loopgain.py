"""Phase margin, unity-gain frequency and DC gain of the OTA loops from wrdata files."""

import argparse
import math
import os
import sys

import numpy as np

from legrim import headroom

BETA_FREQUENCY = 1e5


class LoopDataError(ValueError):
    pass


def read_rows(path, columns, error=LoopDataError):
    """The number rows of a wrdata file, three or more, its first column increasing."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise error(f"{path}:{number}: not a number row")
            if len(values) != columns:
                raise error(f"{path}:{number}: expected {columns} columns, got {len(values)}")
            rows.append(values)
    if len(rows) < 3:
        raise error(f"{path}: fewer than 3 frequency points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: frequency is not increasing")
    return data


def read_wrdata(path):
    """Frequency and the complex vsum, vgate and vout of one wrdata file."""
    data = read_rows(path, 9)
    frequency = data[:, 0]
    if not (np.allclose(frequency, data[:, 3]) and np.allclose(frequency, data[:, 6])):
        raise LoopDataError(f"{path}: frequency columns disagree")
    vsum = data[:, 1] + 1j * data[:, 2]
    vgate = data[:, 4] + 1j * data[:, 5]
    vout = data[:, 7] + 1j * data[:, 8]
    if np.any(vgate == 0):
        raise LoopDataError(f"{path}: gate voltage is zero")
    return frequency, vsum, vgate, vout


def check_operating_point(path):
    """Fail where ngspice replaced a failed operating point by a transient one."""
    with open(path, errors="replace") as log:
        text = log.read()
    if "transient op" in text.lower():
        raise LoopDataError(f"{path}: the operating point fell back to a transient one")


def unity_crossing(frequency, gain):
    """First frequency where |gain| falls through 1, interpolated in log-log."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise LoopDataError("loop gain is not finite")
    if magnitude[0] <= 1:
        raise LoopDataError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopDataError("loop gain never falls to 1")
    k = below[0]
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    return 10 ** (x0 + share * (x1 - x0)), k, share


def figures(frequency, vsum, vgate, vout):
    """Phase margin (deg), unity-gain frequency (Hz), DC gain (dB) and beta."""
    # the loop is broken at the gates, so T = -v(sum)/v(gate) and the ota gain is v(out)/v(gate)
    loop = -vsum / vgate
    crossing, k, share = unity_crossing(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise LoopDataError(f"loop phase is {phase[0]:.0f} deg at the lowest frequency, not a negative feedback loop")
    phase_at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # a loop that has turned towards lead, as with a right-half-plane pole, reads as the lag it equals
    phase_at_crossing -= 360 * math.ceil(phase_at_crossing / 360)
    margin = 180 + phase_at_crossing
    gain_db = 20 * math.log10(abs(vout[0] / vgate[0]))
    index = int(np.argmin(np.abs(frequency - BETA_FREQUENCY)))
    beta = abs(vsum[index] / vout[index])
    return {"phase_margin_deg": margin, "ugf_hz": crossing, "dc_gain_db": gain_db, "beta": beta}


def report(files, networks, directory):
    results = {}
    for name, filename in zip(networks, files):
        path = filename if os.path.isabs(filename) else os.path.join(directory, filename)
        results[name] = figures(*read_wrdata(path))
    lines = []
    for name, values in results.items():
        lines.append(f"phase_margin_{name}_deg = {values['phase_margin_deg']:.3f}")
        lines.append(f"dc_gain_{name}_db = {values['dc_gain_db']:.3f}")
        lines.append(f"ugf_{name}_mhz = {values['ugf_hz'] / 1e6:.4f}")
        lines.append(f"beta_{name} = {values['beta']:.4f}")
    lines.append(f"phase_margin_deg = {min(v['phase_margin_deg'] for v in results.values()):.3f}")
    lines.append(f"dc_gain_db = {min(v['dc_gain_db'] for v in results.values()):.3f}")
    return results, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", help="wrdata files, one a network")
    parser.add_argument("--names", nargs="+", help="network names, default from the file names")
    parser.add_argument("--loop", help="network whose unity-gain frequency is printed as loop_ugf_mhz")
    parser.add_argument("--log", default="run.log", help="deck log, read for an operating-point fallback")
    parser.add_argument("--headroom", help="INTEGRATOR:INSTANCE whose OTA stack headroom is printed from the log")
    arguments = parser.parse_args(argv)
    names = arguments.names or [os.path.splitext(os.path.basename(f))[0].split("_")[-1] for f in arguments.files]
    if len(names) != len(arguments.files) or len(set(names)) != len(names):
        parser.error("one distinct name a file is needed")
    directory = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        check_operating_point(os.path.join(directory, arguments.log))
        results, lines = report(arguments.files, names, directory)
    except (OSError, LoopDataError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    if arguments.headroom:
        try:
            integrator, instance = arguments.headroom.split(":")
            # the deck as run, and the cells that signoff put beside it
            netlist = ""
            for name in ("run.sp", "cells.spice"):
                path = os.path.join(directory, name)
                if os.path.exists(path):
                    with open(path, errors="replace") as handle:
                        netlist += handle.read() + "\n"
            with open(os.path.join(directory, arguments.log), errors="replace") as log:
                margins = headroom.headroom(log.read(), netlist, integrator, instance)
        except (OSError, ValueError, headroom.HeadroomError) as error:
            print(f"loopgain: headroom: {error}", file=sys.stderr)
            return 1
        for role, value in margins.items():
            lines.append(f"headroom_{role}_v = {value:.4f}")
        lines.append(f"headroom_min_v = {min(margins.values()):.4f}")
    if arguments.loop:
        if arguments.loop not in results:
            print(f"loopgain: no network {arguments.loop}", file=sys.stderr)
            return 1
        lines.append(f"loop_ugf_mhz = {results[arguments.loop]['ugf_hz'] / 1e6:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
