"""Real-number model of the modulator, fitted from the product's block simulations and run in Icarus."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from legrim import loopgain, noise_estimate, sndr, trim

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "legrim_modulator.sv"
MODEL_BENCH = ROOT / "model" / "legrim_model_bench.sv"
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "legrim.limits.toml"

PERIOD = 390.625e-9
FULL_SCALE = 0.8
RESET_CYCLES = 8
NOMINAL_TRIM_STEP = 0.5e-3
# settling time left in a phase once the gaps and the delayed edges are taken off
PHASE_TIME = 180e-9

# the step deck flips the decision at 20 ns, a step of twice a1 and a2 times full scale
STEP_TIME = 20e-9
SLEW_LEVELS = (0.3, 0.7)

TRIM_SETTLE = 256
TRIM_LENGTH = 4096

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Parameters:
    temperature_c: float = 27.0
    phase_time_s: float = PHASE_TIME
    ota1_dc_gain_db: float = 72.0
    ota1_loop_ugf_hz: float = 25.0e6
    ota1_beta: float = 0.56
    ota1_phase_margin_deg: float = 60.0
    ota1_slew_v_per_us: float = 8.0
    ota1_offset_v: float = 0.0
    ota1_noise_inband_v: float = 8.0e-6
    noise_sample_phase1_v: float = 75.0e-6
    noise_sample_phase2_v: float = 100.0e-6
    ota1_swing_v: float = 1.3
    ota2_dc_gain_db: float = 66.0
    ota2_loop_ugf_hz: float = 25.0e6
    ota2_beta: float = 0.6
    ota2_phase_margin_deg: float = 60.0
    ota2_slew_v_per_us: float = 8.0
    ota2_offset_v: float = 0.0
    ota2_swing_v: float = 1.3
    comparator_offset_v: float = 0.0
    trim_step_v: float = NOMINAL_TRIM_STEP

    @classmethod
    def ideal(cls):
        # values that drive every error term of the model to exactly zero, with unlimited swing
        return cls(ota1_dc_gain_db=1e6, ota1_loop_ugf_hz=1e300, ota1_slew_v_per_us=1e300,
                   ota1_noise_inband_v=0.0, noise_sample_phase1_v=0.0, noise_sample_phase2_v=0.0,
                   ota1_swing_v=1e300, ota2_dc_gain_db=1e6,
                   ota2_loop_ugf_hz=1e300, ota2_slew_v_per_us=1e300, ota2_swing_v=1e300)

    def write(self, path):
        lines = []
        for name, value in dataclasses.asdict(self).items():
            value = float(value)
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} = {value} is not finite")
            lines.append(f"{name} = {value!r}")
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        known = {field.name for field in dataclasses.fields(cls)}
        values = {}
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match or match.group(1) not in known:
                raise ModelError(f"{path}:{number}: not a model parameter: {line.strip()}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}:{number}: {match.group(1)} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: {match.group(1)} is not finite")
            values[match.group(1)] = value
        return cls(**values)

    def noise_inband_v(self):
        """In-band input noise that the model draws, as the estimate adds its parts."""
        sampled = (self.noise_sample_phase1_v ** 2 + self.noise_sample_phase2_v ** 2) / noise_estimate.OSR
        return math.sqrt(sampled + self.ota1_noise_inband_v ** 2)


@dataclasses.dataclass
class Fit:
    parameters: Parameters
    notes: list
    figures: dict
    cycles: float


# decks at the run's corner

def header_text(environment):
    """The run's models and corner; a deck's post finds them at the head of its own run.sp."""
    path = Path(environment.get("SIGNOFF_HEADER", ""))
    if path.is_file():
        return path.read_text()
    deck = Path(environment.get("SIGNOFF_DIR", ".")) / "run.sp"
    if not deck.is_file():
        raise ModelError("neither $SIGNOFF_HEADER nor the run's run.sp can be read")
    lines = deck.read_text().splitlines()
    try:
        end = next(k for k, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
    except StopIteration:
        raise ModelError(f"{deck}: no cells include, so the header cannot be found") from None
    return "\n".join(lines[1:end]) + "\n"


def subcircuits(text):
    return {match.group(1).lower(): match.group(2) for match in SUBCIRCUIT.finditer(text)}


def compose(deck, header, netlist, params=None):
    """A bench deck on the run's models and cells, with the cells' own includes dropped."""
    cells = subcircuits(Path(netlist).read_text())
    product = set()
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        product |= set(subcircuits(path.read_text()))
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            continue
        if words and words[0].lower() == ".include":
            path = ROOT / words[1].strip("\"'")
            if set(subcircuits(path.read_text())) <= set(cells):
                continue
            line = f".include {path}"
        body.append(line)
    # decks name the project's files from $ROOT, as a sign-off run reads them
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), "\n".join(body))

    # an extracted cell holds only kit devices, and its inner nodes are named xdut.x1_n
    for cell, content in cells.items():
        if set(re.findall(r"\w+", content.lower())) & product:
            continue
        joined = re.sub(r"\n\+", " ", text)
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", joined):
            text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), text)

    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return f"{lines[0]}\n{header}\n.include {netlist}\n{text}\n{extra}.end\n"


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failure = FAILURE.search(output)
    if done.returncode != 0 or failure:
        where = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise ModelError(f"{name}: ngspice failed ({where}); see {log}")
    try:
        loopgain.check_operating_point(log)
    except loopgain.LoopDataError as error:
        raise ModelError(str(error)) from None
    return output


def printed(name, text):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{name} missing or repeated in the simulator's output")
    return float(found[0])


def wrdata_pairs(path, what):
    """Two vectors of ngspice's wrdata, each beside its own scale column, at ten points or more."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: not {what}")
    return data


def step_slew(path):
    """Slew rate of each output in V/us, from the 30 to 70% part of its step."""
    data = wrdata_pairs(path, "a record of two outputs")
    time = data[:, 0]
    rates = []
    for column in (1, 3):
        output = data[:, column]
        before = output[time <= STEP_TIME][-1]
        size = output[-1] - before
        if abs(size) < 0.1:
            raise ModelError(f"{path}: output {column // 2 + 1} moved only {size:.3g} V")
        share = (output - before) / size
        crossings = []
        for level in SLEW_LEVELS:
            index = np.nonzero((share[:-1] < level) & (share[1:] >= level))[0]
            if index.size == 0:
                raise ModelError(f"{path}: output {column // 2 + 1} never crosses {level:.0%} of its step")
            k = index[-1]
            crossings.append(time[k] + (level - share[k]) / (share[k + 1] - share[k]) * (time[k + 1] - time[k]))
        rates.append((SLEW_LEVELS[1] - SLEW_LEVELS[0]) * abs(size) / (crossings[1] - crossings[0]) / 1e6)
    return rates


def incremental_gain(path):
    """Differential output (V) and incremental gain d vout / d vin of the dc sweep, the gain at zero output and
    the index of the first step above zero output.

    The record is the sweep's wrdata of the differential gate and output voltages.
    """
    data = wrdata_pairs(path, "a sweep of the gate and output voltages")
    if np.any(data[:, 0] != data[:, 2]) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the sweep columns differ or do not increase")
    gate, output = data[:, 1], data[:, 3]
    if np.any(np.diff(gate) <= 0):
        raise ModelError(f"{path}: the gate voltage does not rise with the sweep, so the loop is not negative feedback")

    gain = np.diff(output) / np.diff(gate)
    middle = (output[1:] + output[:-1]) / 2
    crossing = np.nonzero((middle[:-1] < 0) & (middle[1:] >= 0))[0]
    if crossing.size != 1:
        raise ModelError(f"{path}: the output rises through zero {crossing.size} times, once expected")
    k = int(crossing[0])
    share = -middle[k] / (middle[k + 1] - middle[k])
    centre = gain[k] + share * (gain[k + 1] - gain[k])
    if centre <= 0:
        raise ModelError(f"{path}: the gain at the centre is not positive")
    return middle, gain, centre, k + 1


def output_swing(path, least_gain):
    """Differential output (V) on each side at which the incremental gain falls to least_gain."""
    middle, gain, centre, start = incremental_gain(path)
    if centre <= least_gain:
        raise ModelError(f"{path}: the gain at the centre, {centre:.4g}, is not above {least_gain:.4g}")
    sides = []
    for step in (1, -1):
        outward = np.arange(start, len(gain)) if step == 1 else np.arange(start - 1, -1, -1)
        below = outward[gain[outward] < least_gain]
        if below.size == 0 or below[0] == outward[0]:
            raise ModelError(f"{path}: the gain does not fall to {least_gain:.4g} inside the sweep on each side")
        k = below[0]
        share = (gain[k - step] - least_gain) / (gain[k - step] - gain[k])
        sides.append(middle[k - step] + share * (middle[k] - middle[k - step]))
    high, low = sides
    return low, high


def swing_gain(centre):
    """Gain that bounds the linear range: the least dc gain of the specification, or half the centre gain
    of an amplifier that has less, so a model is fitted to a failing amplifier too."""
    return min(least_gain(), centre / 2)


def least_gain():
    """The specification's least DC gain of the first OTA, as a ratio."""
    try:
        with open(LIMITS, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
        return 10 ** (float(rows["ota1_gain"]["min"]) / 20)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ModelError(f"no least gain of the first OTA in {LIMITS}: {error}") from None


def loop_figures(folder, filename):
    try:
        return loopgain.figures(*loopgain.read_wrdata(folder / filename))
    except (OSError, loopgain.LoopDataError) as error:
        raise ModelError(f"{filename}: {error}") from None


def ota_offset(output_offset, dc_gain_db):
    # the bench's dc loop puts a fiftieth of the differential output back on the gates
    return output_offset * (1 / 50 + 10 ** (-dc_gain_db / 20))


def fit(folder, header, netlist, temp_c, xcm=None):
    """Parameters at the corner of the header and netlist, from the product's own benches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    params = {"xcm": xcm} if xcm is not None else None
    notes = []

    # amplifiers in their own networks
    log1 = simulate(folder, "ota1_ac", compose(BENCHES / "ota1_ac.sp", header, netlist, params))
    ota1 = loop_figures(folder, "ota1_phase2.txt")
    log2 = simulate(folder, "ota2_ac", compose(BENCHES / "ota2_ac.sp", header, netlist))
    ota2 = loop_figures(folder, "ota2_phase2.txt")

    # output swing, where each amplifier's incremental gain falls to the first ota's least dc gain
    swing1 = output_swing(folder / "ota1_swing.txt", swing_gain(incremental_gain(folder / "ota1_swing.txt")[2]))
    swing2 = output_swing(folder / "ota2_swing.txt", swing_gain(incremental_gain(folder / "ota2_swing.txt")[2]))
    halves = []
    for record in (folder / "ota1_swing.txt", folder / "ota2_swing.txt"):
        halves.append(output_swing(record, incremental_gain(record)[2] / 2))

    # noise estimate
    simulate(folder, "noise", compose(BENCHES / "noise.sp", header, netlist))
    try:
        parts = noise_estimate.read_parts(folder / "noise.log")
        frequency, density = noise_estimate.read_spectrum(folder / noise_estimate.SPECTRUM)
        estimate = noise_estimate.estimate(parts["noise_cs1_f"], parts["noise_top_f"], frequency, density, temp_c)
    except (OSError, noise_estimate.NoiseDataError) as error:
        raise ModelError(str(error)) from None

    # slew
    step_log = simulate(folder, "slew_step", compose(BENCHES / "slew_step.sp", header, netlist, params))
    slew1, slew2 = step_slew(folder / "slew_step.txt")
    cycles = printed("cycles_simulated", step_log)
    notes.append("slew rates are from the feedback step of both integrators in a static phase 2")
    notes.append("trim step is the nominal 0.5 mV, no code sweep was run")
    notes.append("comparator offset is taken as zero, since a corner without mismatch has none")
    notes.append("noise is an estimate from .noise of the phase-2 network plus kT/C of phase 1")
    notes.append("swing is the smaller side of the differential output at which the incremental dc gain falls to "
                 "the first ota's least gain of the specification, or to half its centre gain where that is lower")

    parameters = Parameters(
        temperature_c=temp_c,
        phase_time_s=PHASE_TIME,
        ota1_dc_gain_db=ota1["dc_gain_db"],
        ota1_loop_ugf_hz=ota1["ugf_hz"],
        ota1_beta=ota1["beta"],
        ota1_phase_margin_deg=ota1["phase_margin_deg"],
        ota1_slew_v_per_us=slew1,
        ota1_offset_v=ota_offset(printed("output_offset_v", log1), ota1["dc_gain_db"]),
        ota1_noise_inband_v=estimate["inband"],
        noise_sample_phase1_v=estimate["sample_phase1"],
        noise_sample_phase2_v=estimate["sample_phase2"],
        ota1_swing_v=min(-swing1[0], swing1[1]),
        ota2_dc_gain_db=ota2["dc_gain_db"],
        ota2_loop_ugf_hz=ota2["ugf_hz"],
        ota2_beta=ota2["beta"],
        ota2_phase_margin_deg=ota2["phase_margin_deg"],
        ota2_slew_v_per_us=slew2,
        ota2_offset_v=ota_offset(printed("output_offset_v", log2), ota2["dc_gain_db"]),
        ota2_swing_v=min(-swing2[0], swing2[1]),
        comparator_offset_v=0.0,
        trim_step_v=NOMINAL_TRIM_STEP,
    )
    parameters.write(folder / "legrim_model.params")
    figures = {"noise_estimate_uv": estimate["total"] * 1e6,
               "model_noise_inband_uv": parameters.noise_inband_v() * 1e6,
               "ota1_swing_negative_v": swing1[0], "ota1_swing_positive_v": swing1[1],
               "ota2_swing_negative_v": swing2[0], "ota2_swing_positive_v": swing2[1],
               "ota1_half_gain_v": min(-halves[0][0], halves[0][1]), "ota2_half_gain_v": min(-halves[1][0], halves[1][1])}
    return Fit(parameters, notes, figures, cycles)


def report(result):
    lines = [f"fit: {note}" for note in result.notes]
    for name, value in dataclasses.asdict(result.parameters).items():
        lines.append(f"{name} = {value:.6g}")
    for name, value in result.figures.items():
        lines.append(f"{name} = {value:.4f}")
    lines.append(f"fit_cycles_simulated = {result.cycles:.4g}")
    return lines


def fit_from_environment(folder):
    environment = os.environ
    try:
        netlist = environment["SIGNOFF_NETLIST"]
        temp_c = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"the signoff environment is incomplete: {error}") from None
    xcm = environment.get("SIGNOFF_XCM")
    return fit(folder, header_text(environment), netlist, temp_c, float(xcm) if xcm else None)


# model runs

def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "legrim_model.vvp"
    if not program.exists():
        done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL), str(MODEL_BENCH)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {done.stderr.strip()[-500:]}")
    return program


def run(parameters, folder, length, settle=0, x=0.0, amplitude=0.0, tone_bin=0, record=None,
        release=RESET_CYCLES * PERIOD, seed=1, trim_code=0, cal=False, name="model", with_states=False):
    """Host samples of dout (1 or 0) from the first falling clock edge after the release of rst.

    with_states adds each integrator's differential output (V) held at the strobe of each decision.
    """
    folder = Path(folder)
    program = compile_model(folder)
    parameter_file = folder / f"{name}.params"
    out_file = folder / f"{name}.bits"
    states_file = folder / f"{name}.states"
    parameters.write(parameter_file)
    cycles = math.ceil(release / PERIOD) + settle + length + 1
    arguments = [f"+params={parameter_file}", f"+out={out_file}", f"+x={float(x)!r}",
                 f"+amplitude={float(amplitude)!r}", f"+tone_bin={int(tone_bin):d}",
                 f"+record={int(record or length):d}", f"+seed={int(seed):d}", f"+cycles={cycles:d}",
                 f"+release_ns={float(release) * 1e9!r}", f"+trim={int(trim_code):d}", f"+cal={int(cal)}"]
    if with_states:
        states_file.unlink(missing_ok=True)
        arguments.append(f"+states={states_file}")
    done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise ModelError(f"vvp failed: {(done.stdout + done.stderr).strip()[-500:]}")
    try:
        samples = np.loadtxt(out_file, dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {out_file}: {error}") from None
    reset, bits = samples[:, 0], samples[:, 1]
    # the host's first sample is a quarter period after the first rise of the clock
    held = int(np.count_nonzero(reset == 1))
    expected = max(0, math.ceil((release - 0.75 * PERIOD) / PERIOD))
    if held != expected or np.any(reset[:held] != 1):
        raise ModelError(f"model held rst for {held} samples, {expected} expected from a release at {release:.6g} s")
    start = held
    bits = bits[start:start + settle + length]
    if bits.size < settle + length:
        raise ModelError(f"model gave {bits.size} samples after the release, {settle + length} needed")
    if not with_states:
        return bits, cycles
    try:
        states = np.loadtxt(states_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {states_file}: {error}") from None
    if states.shape != (len(samples), 2) or not np.all(np.isfinite(states)):
        raise ModelError(f"{states_file}: not one pair of states for each sample")
    return bits, cycles, FULL_SCALE * states[start:start + settle + length]


# trim on the model

def weighted_mean(bits):
    """Hann-weighted mean of the +1/-1 bitstream, far finer than the plain mean over a short record."""
    weights = sndr.window("hann", len(bits))
    return float(np.sum(weights * (2 * np.asarray(bits) - 1)) / np.sum(weights))


def trim_search(parameters, folder, length=TRIM_LENGTH):
    """The trim search of the transistor bench, with each drift read as the model's input offset at x = 0."""

    def measure(code):
        bits, _ = run(parameters, folder, length, settle=TRIM_SETTLE, trim_code=code, name=f"trim_{code:+d}")
        return FULL_SCALE * weighted_mean(bits[TRIM_SETTLE:])

    return trim.search(measure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m legrim.model")
    parser.add_argument("action", choices=["fit", "trim"], help="fit at the signoff corner, or fit and trim on the model")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    try:
        result = fit_from_environment(folder)
        print("\n".join(report(result)), flush=True)
        if arguments.action == "trim":
            found = trim_search(result.parameters, folder)
            print(f"trim_code = {found.code}")
            print(f"offset_untrimmed_mv = {1e3 * found.untrimmed_drift:.4f}")
            print(f"offset_trimmed_mv = {1e3 * found.drift:.4f}")
            print(f"trim_out_of_range = {int(found.out_of_range)}")
    except (ModelError, trim.TrimError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
