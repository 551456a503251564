"""Datasheet curves drawn from recorded runs: OTA1 loop gain, trim residuals, the model's spectrum and SNDR."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.lines import Line2D

from legrim import loopgain, sndr

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "legrim.limits.toml"

SAMPLE_RATE = 2.56e6
BAND_HZ = 10e3
NETWORKS = {"phase2": "-", "phase1": "--", "frozen": ":"}
NETWORK_NAMES = {"phase2": "phase 2", "phase1": "phase 1", "frozen": "frozen"}
RESIDUAL_STYLES = {(1.62, -40.0): ("v", "C0"), (1.98, -40.0): ("^", "C0"), (1.62, 85.0): ("v", "C1"),
                   (1.98, 85.0): ("^", "C1")}
SIZE_INCHES = (6.4, 4.0)
DPI = 100

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CurveError(ValueError):
    pass


def specification():
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"cannot read the limits in {LIMITS}: {error}") from error
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", [])}
    return corners, rows


def limit(rows, name, key):
    try:
        return float(rows[name][key])
    except (KeyError, TypeError, ValueError) as error:
        raise CurveError(f"the limits file has no {key} for row {name}") from error


def ordered(labels, corners):
    # specification corners first, in the limits file's order
    def key(label):
        corner = label[0]
        return (corners.index(corner) if corner in corners else len(corners), corner, label[1:])
    return sorted(labels, key=key)


def run_folders(folders, bench, marker, corners):
    """Run folders of one bench with their corner and sample.

    A folder is taken as it is when it holds the marker file, otherwise its bench folder or its
    spec/bench folder is read. Runs under a parameter sweep (tt_xcm_0.75) are left out there.
    """
    pattern = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
    runs = []
    if not folders:
        raise CurveError(f"no {bench} run folder given")
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise CurveError(f"no run folder {folder}")
        if (folder / marker).is_file():
            match = pattern.match(folder.name)
            sample = int(match["sample"]) if match["sample"] else 0
            runs.append((match["corner"], sample, folder))
            continue
        found = []
        for parent in (folder / bench, folder / "spec" / bench):
            if not parent.is_dir():
                continue
            for run in sorted(path for path in parent.iterdir() if path.is_dir()):
                match = pattern.match(run.name)
                if match["corner"] in corners:
                    found.append((match["corner"], int(match["sample"]) if match["sample"] else 0, run))
        if not found:
            raise CurveError(f"{folder} holds no {bench} run at a corner of the specification")
        runs += found
    keys = [(corner, sample) for corner, sample, _ in runs]
    for key in set(keys):
        if keys.count(key) > 1:
            raise CurveError(f"{bench} run {key[0]} sample {key[1]} is given more than once")
    return [(corner, sample, path) for corner, sample, path in ordered(runs, corners)]


def named_figures(path):
    """name = number lines of a bench's printout."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    figures = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE):
        if name in figures:
            raise CurveError(f"{path}: {name} is printed twice")
        figures[name] = float(value)
    return figures


def trim_sample(path):
    """Residuals at each supply and temperature (mV) and the trimmed offset of one trim run."""
    figures = named_figures(path)
    residuals = {}
    for name, value in figures.items():
        match = re.fullmatch(r"residual_(\d+p\d+)v_(m?\d+(?:p\d+)?)c_mv", name)
        if match:
            supply = float(match[1].replace("p", "."))
            temperature = float(match[2].replace("m", "-").replace("p", "."))
            residuals[(supply, temperature)] = value
    if not residuals:
        raise CurveError(f"{path}: no residual_*_mv figure, so the trim run did not finish")
    if "offset_trimmed_mv" not in figures:
        raise CurveError(f"{path}: no offset_trimmed_mv figure")
    trimmed = figures["offset_trimmed_mv"]
    values = list(residuals.values()) + [trimmed]
    if not all(math.isfinite(value) for value in values):
        raise CurveError(f"{path}: a residual is not finite")
    # the trimmed offset is the largest magnitude over every point, the trim point included
    worst = max(abs(value) for value in residuals.values())
    if trimmed < 0 or trimmed < worst * (1 - 1e-4) - 1e-6:
        raise CurveError(f"{path}: offset_trimmed_mv {trimmed:g} is below the largest residual {worst:g}")
    return residuals, trimmed


def finish(figure, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return out


def named(folders):
    return ", ".join(str(folder) for folder in folders)


def made_by(source):
    return f" Made by {source}." if source else ""


def loop_gains(path, networks):
    gains = {}
    for network in networks:
        try:
            data = loopgain.read_wrdata(path / f"ota1_{network}.txt")
            figures = loopgain.figures(*data)
        except OSError as error:
            raise CurveError(f"{path}: cannot read ota1_{network}.txt: {error}") from error
        except loopgain.LoopDataError as error:
            raise CurveError(f"{path}: {error}") from error
        frequency, vsum, vgate, _ = data
        gains[network] = (frequency, -vsum / vgate, figures["phase_margin_deg"])
    return gains


def plot_loop_gain(folders, out, source=None, networks=tuple(NETWORKS)):
    corners, _ = specification()
    runs = [(corner, sample, loop_gains(path, networks))
            for corner, sample, path in run_folders(folders, "ota1_ac", "ota1_phase2.txt", corners)]

    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    margins = []
    for index, (corner, sample, gains) in enumerate(runs):
        colour = colours[index % len(colours)]
        for network, (frequency, gain, _) in gains.items():
            style = NETWORKS[network]
            magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour, lw=1)
            phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=colour, lw=1)
        label = corner if not sample else f"{corner} sample {sample}"
        margins.append(f"{label} {', '.join(f'{margin:.1f}' for _, _, margin in gains.values())}")

    magnitude_axes.axhline(0, color="0.5", lw=0.6)
    phase_axes.axhline(-180, color="0.5", lw=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_yticks(np.arange(-360, 1, 90))
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="major", lw=0.4, color="0.85")
    corner_keys = [Line2D([], [], color=colours[i % len(colours)], lw=1,
                          label=corner if not sample else f"{corner} {sample}")
                   for i, (corner, sample, _) in enumerate(runs)]
    network_keys = [Line2D([], [], color="0.3", ls=NETWORKS[network], lw=1, label=NETWORK_NAMES[network])
                    for network in networks]
    magnitude_axes.legend(handles=corner_keys, fontsize=7, loc="lower left", frameon=False)
    phase_axes.legend(handles=network_keys, fontsize=7, loc="lower left", frameon=False)
    finish(figure, out)

    names = ", ".join(NETWORK_NAMES[network] for network in networks)
    caption = (f"Loop gain T = -v(sum)/v(gate) of OTA1 with the loop broken at its gates, in the {names} "
               f"networks of the first integrator, from the ota1_ac runs in {named(folders)}. "
               f"Phase margin in deg ({names}): {'; '.join(margins)}.{made_by(source)}")
    return caption


def plot_trim(folders, out, source=None):
    corners, rows = specification()
    runs = run_folders(folders, "trim", "command.log", corners)
    samples = [(corner, sample, *trim_sample(path / "command.log")) for corner, sample, path in runs]
    bound = limit(rows, "offset_trimmed", "max")
    stretch = limit(rows, "offset_trimmed_stretch", "max")

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    positions, groups = [], {}
    position = 0
    for index, (corner, sample, residuals, trimmed) in enumerate(samples):
        if index and corner != samples[index - 1][0]:
            position += 1
        position += 1
        positions.append(position)
        groups.setdefault(corner, []).append(position)
        for offset, (point, value) in enumerate(sorted(residuals.items())):
            marker, colour = RESIDUAL_STYLES.get(point, ("o", "C2"))
            axes.plot(position + 0.12 * (offset - (len(residuals) - 1) / 2), value, marker, color=colour, ms=4)
        axes.plot(position, trimmed, "_", color="k", ms=10, mew=1.5)
    for value, style in ((bound, "-"), (stretch, "--")):
        axes.axhline(value, color="C3", ls=style, lw=0.8)
        axes.axhline(-value, color="C3", ls=style, lw=0.8)
    axes.axhline(0, color="0.5", lw=0.5)
    axes.set_xticks(positions, [str(sample) if sample else "" for _, sample, _, _ in samples], fontsize=7)
    for corner, spots in groups.items():
        axes.annotate(corner, xy=(sum(spots) / len(spots), 0), xycoords=("data", "axes fraction"),
                      xytext=(0, -24), textcoords="offset points", ha="center", fontsize=8)
    axes.set_xlim(0, position + 1)
    axes.set_ylim(-1.3 * bound, 1.4 * bound)
    axes.set_ylabel("input offset after trim (mV)")
    axes.set_xlabel("sample at each corner", labelpad=16)
    points = sorted({point for _, _, residuals, _ in samples for point in residuals})
    keys = [Line2D([], [], ls="", marker=RESIDUAL_STYLES.get(point, ("o", "C2"))[0],
                   color=RESIDUAL_STYLES.get(point, ("o", "C2"))[1], ms=4,
                   label=f"{point[0]:g} V, {point[1]:g} C") for point in points]
    keys.append(Line2D([], [], ls="", marker="_", color="k", ms=10, mew=1.5, label="worst magnitude"))
    axes.legend(handles=keys, fontsize=7, ncol=len(keys), loc="upper center", frameon=False)
    finish(figure, out)

    worst = max(samples, key=lambda item: item[3])
    counts = {corner: len(spots) for corner, spots in groups.items()}
    corner_text = ", ".join(f"{count} at {corner}" for corner, count in counts.items())
    supplies = " and ".join(f"{value:g}" for value in sorted({point[0] for point in points}))
    temperatures = " and ".join(f"{value:g}" for value in sorted({point[1] for point in points}))
    caption = (f"Input offset of the first integrator after trim at 27 C and 1.8 V, read at {supplies} V "
               f"and {temperatures} C, for {len(samples)} trim runs ({corner_text}) in {named(folders)}. "
               f"The worst magnitude over these points and the trim point is {worst[3]:.3g} mV "
               f"({worst[0]}{f' sample {worst[1]}' if worst[1] else ''}) against the specification's "
               f"{bound:g} mV (solid) and the {stretch:g} mV stretch (dashed).{made_by(source)}")
    return caption


def strongest_bin(power, length, sample_rate, band_hz, low_bins=2):
    _, band = sndr.band_bins(length, sample_rate, band_hz, None, low_bins)
    return int(band[np.argmax(power[band])])


def plot_spectrum(record_path, out, source=None, sample_rate=SAMPLE_RATE, band_hz=BAND_HZ, tone_bin=None,
                  window_name="hann", tone_halfwidth=1):
    record = sndr.read_record(record_path)
    power = sndr.spectrum(record, window_name)
    length = len(record)
    if tone_bin is None:
        tone_bin = strongest_bin(power, length, sample_rate, band_hz)
    value, signal, _ = sndr.sndr(record, sample_rate, band_hz, tone_bin, window_name, tone_halfwidth=tone_halfwidth)
    floor = sndr.noise_floor_dbfs(record, sample_rate, band_hz, tone_bin, window_name, tone_halfwidth=tone_halfwidth)
    frequency = np.arange(power.size) * sample_rate / length

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    # an exactly empty bin has no logarithm, so it is drawn at the plot's floor
    level = 10 * np.log10(np.maximum(power[1:], 1e-30))
    axes.semilogx(frequency[1:], level, color="C0", lw=0.6)
    axes.axvline(band_hz, color="C3", lw=0.8, ls="--")
    axes.annotate(f"band edge {band_hz / 1e3:g} kHz", xy=(band_hz, 1), xycoords=("data", "axes fraction"),
                  xytext=(4, -12), textcoords="offset points", fontsize=7, color="C3")
    axes.set_ylim(max(np.min(level), floor - 40) - 5, 5)
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.grid(True, which="major", lw=0.4, color="0.85")
    finish(figure, out)

    caption = (f"Spectrum of the {length}-sample record {record_path}, {window_name} window, bin width "
               f"{sample_rate / length:.4g} Hz at {sample_rate / 1e6:g} MHz. The tone at "
               f"{tone_bin * sample_rate / length:.4g} Hz is {10 * math.log10(signal):.2f} dBFS and the SNDR "
               f"in the {band_hz / 1e3:g} kHz band is {value:.1f} dB, with a mean floor of {floor:.1f} dBFS "
               f"per bin.{made_by(source)}")
    return caption


def read_sndr_table(path):
    """Rows of input amplitude (dBFS) and SNDR (dB), sorted by amplitude."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read SNDR table {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.replace(",", " ").split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a row of two numbers")
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: expected amplitude (dBFS) and SNDR (dB)")
        if values[0] > 0:
            raise CurveError(f"{path}:{number}: amplitude {values[0]:g} dBFS is beyond full scale")
        rows.append(values)
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} rows, a curve needs 2 or more")
    table = np.array(sorted(rows))
    if np.any(np.diff(table[:, 0]) == 0):
        raise CurveError(f"{path}: an amplitude is given twice")
    return table


def plot_sndr_curve(table_path, out, source=None):
    _, rows = specification()
    table = read_sndr_table(table_path)
    bound = limit(rows, "sndr", "min")

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(table[:, 0], table[:, 1], "o-", color="C0", ms=3, lw=1)
    axes.plot(-6, bound, "x", color="C3", ms=7, mew=1.5)
    axes.annotate(f"{bound:g} dB at -6 dBFS", xy=(-6, bound), xytext=(-8, 0), textcoords="offset points",
                  ha="right", va="center", fontsize=7, color="C3")
    axes.set_xlim(min(-80.0, table[0, 0]) - 2, 2)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, lw=0.4, color="0.85")
    finish(figure, out)

    peak = table[np.argmax(table[:, 1])]
    caption = (f"SNDR in the {BAND_HZ / 1e3:g} kHz band against the input amplitude, from the table {table_path} "
               f"of {len(table)} runs. The peak is {peak[1]:.1f} dB at {peak[0]:g} dBFS, and the specification "
               f"asks {bound:g} dB at -6 dBFS (cross).{made_by(source)}")
    return caption


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m legrim.curves", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="curve", required=True)
    loop = commands.add_parser("loopgain", help="OTA1 loop gain from ota1_ac run folders")
    loop.add_argument("folders", nargs="+")
    trim = commands.add_parser("trim", help="trim residuals from trim run folders")
    trim.add_argument("folders", nargs="+")
    spectrum = commands.add_parser("spectrum", help="spectrum of a +-1 record file")
    spectrum.add_argument("record")
    spectrum.add_argument("--sample-rate", type=float, default=SAMPLE_RATE)
    spectrum.add_argument("--band", type=float, default=BAND_HZ)
    spectrum.add_argument("--tone-bin", type=int, help="default: the strongest bin in the band")
    spectrum.add_argument("--window", default="hann")
    spectrum.add_argument("--tone-halfwidth", type=int, default=1)
    curve = commands.add_parser("sndr", help="SNDR against amplitude from a two-column table")
    curve.add_argument("table")
    for command in (loop, trim, spectrum, curve):
        command.add_argument("--out", required=True, help="PNG file; the caption goes beside it in NAME.caption.txt")
        command.add_argument("--source", help="the run or command that made the input, for the caption")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    caption_path = out.with_name(out.stem + ".caption.txt")
    inputs = getattr(arguments, "folders", None) or [getattr(arguments, "record", None) or arguments.table]
    if out.suffix.lower() != ".png":
        parser.error("--out must name a .png file")
    if {out.resolve(), caption_path.resolve()} & {Path(path).resolve() for path in inputs}:
        parser.error("--out would overwrite an input")

    # a stale figure must not outlive a failed run
    for path in (out, caption_path):
        path.unlink(missing_ok=True)

    try:
        if arguments.curve == "loopgain":
            caption = plot_loop_gain(arguments.folders, arguments.out, arguments.source)
        elif arguments.curve == "trim":
            caption = plot_trim(arguments.folders, arguments.out, arguments.source)
        elif arguments.curve == "spectrum":
            caption = plot_spectrum(arguments.record, arguments.out, arguments.source, arguments.sample_rate,
                                    arguments.band, arguments.tone_bin, arguments.window, arguments.tone_halfwidth)
        else:
            caption = plot_sndr_curve(arguments.table, arguments.out, arguments.source)
    except (CurveError, sndr.RecordError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    caption_path.write_text(caption + "\n")
    print(f"{arguments.out}: {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
