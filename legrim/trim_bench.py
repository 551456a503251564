import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from legrim import cpu, headroom, trim

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
LOAD = ROOT / "benches" / "loads.spice"
INTEGRATOR = ROOT / "circuits" / "legrim_int1.spice"

# slot timing, as in benches/trim.sp
PERIOD = 390.625e-9
CLOCK_DELAY = PERIOD / 4
HOLD = 8
SLOT = 45
RELEASE_CYCLE = 8
FIRST_FREEZE_CYCLE = 9
SECOND_FREEZE_CYCLE = 43
FREEZE_CYCLES = 2
FREEZE_DELAY = 40e-9
READ_WAIT = 0.65e-6
MAX_STEP = 4e-9
MAX_SLOTS = 12

TRIM_POINT = (1.8, 27.0)
RESIDUAL_TEMPERATURES = (-40.0, 85.0)
RESIDUAL_SUPPLIES = (1.62, 1.98)
# the largest codes go first, where the start-up's last drift weighs least against their step
SWEEP_CODES = [31, -31, 16, -16, 4, -4, 1, -1, 0]
NOMINAL_STEP = 0.5e-3

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def plain_header(path):
    # temperature and supply are set by each deck, so drop the corner's own
    lines = []
    for line in Path(path).read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".temp") or re.match(r"\.param\s+vdd\s*=", word):
            continue
        lines.append(line)
    return "\n".join(lines)


def rise(cycle):
    return CLOCK_DELAY + cycle * PERIOD


def slot_times(slot):
    start = HOLD + slot * SLOT
    return {
        # the window's start is read just before the release, ahead of the phase edges' kick
        "release": rise(start + RELEASE_CYCLE) - 5e-9,
        "first": rise(start + FIRST_FREEZE_CYCLE) + FREEZE_DELAY + READ_WAIT,
        "second": rise(start + SECOND_FREEZE_CYCLE) + FREEZE_DELAY + READ_WAIT,
    }


def deck_body():
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body)


def compose(header, netlist, temp, vdd_start, vdd_step, step_slot, case=None):
    parts = [f"legrim trim bench at {temp:g} C", header, f".temp {temp:g}", f".include {netlist}"]
    if not re.search(r"^\s*\.subckt\s+legrim_int1\s", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE):
        parts.append(f".include {INTEGRATOR}")
    parts += [f".include {LOAD}", deck_body(),
              f".param vdd_start={vdd_start:g} vdd_step={vdd_step:g} step_slot={step_slot:d}",
              f".param hold={HOLD:d} slot={SLOT:d}"]
    if case:
        parts.append(f".include {Path(case).resolve()}")
    parts.append(".end")
    return "\n".join(parts) + "\n"


def parse_value(name, text):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} missing or repeated in the simulator's answer")
    return float(found[0])


def tail_probes(netlist):
    """Node and device of the first amplifier's tail, in the schematic's or the extraction's names."""
    text = Path(netlist).read_text()
    if not re.search(r"^\s*\.subckt\s+legrim_int1\s", text, re.MULTILINE | re.IGNORECASE):
        text = INTEGRATOR.read_text()
    try:
        body = headroom.subcircuit(text, "legrim_int1")
        device = headroom.devices(body, "xint1")["tail"]
    except headroom.HeadroomError as error:
        raise BenchError(f"tail device: {error}") from error
    extracted = not device.startswith("m.xint1.xota.")
    node = "xint1.xota_tail" if extracted else "xint1.xota.tail"
    return node, f"@{device}.msky130_fd_pr__nfet_01v8[vdsat]"


class Transient:
    """One transient in ngspice's pipe mode, stopped at each read."""

    def __init__(self, workdir, name, text, probes):
        self.workdir = Path(workdir)
        self.tail, self.vdsat = probes
        self.marks = 0
        self.time = 0.0
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(f"save v(atestp) v(atestn) v(vcmx) v(sum1p) v(sum1m) v({self.tail})")
        self.started = False

    def send(self, *commands):
        self.marks += 1
        mark = f"@@mark{self.marks}"
        for command in commands + (f"echo {mark}",):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended before answering: {' | '.join(commands)}")
            self.log.write(line)
            if line.strip() == mark:
                break
            answer.append(line)
        text = "".join(answer)
        if re.search(r"^\s*(error|fatal)", text, re.MULTILINE | re.IGNORECASE) or "timestep too small" in text:
            raise BenchError(f"ngspice failed on {' | '.join(commands)}: {text.strip()[-300:]}")
        return text

    def advance(self, until):
        run = "resume" if self.started else f"tran {MAX_STEP:.6g} {rise(HOLD + MAX_SLOTS * SLOT):.6g} 0 {MAX_STEP:.6g} uic"
        self.started = True
        until = float(f"{until:.12g}")
        self.send("delete all", f"stop when time > {until:.12g}", run)
        text = self.send("let last_time = time[length(time) - 1]", "print last_time")
        reached = parse_value("last_time", text)
        if reached < until - 1e-12:
            raise BenchError(f"transient stopped at {reached:.6g} s before {until:.6g} s")
        self.time = reached

    def last(self, names):
        commands = []
        for name, vector in names.items():
            if vector.startswith("@"):
                # a device parameter reads as its present value, not as a saved vector
                commands += [f"let {name} = {vector}", f"print {name}"]
            else:
                commands += [f"let whole_{name} = {vector}", f"let {name} = whole_{name}[length(whole_{name}) - 1]",
                             f"print {name}"]
        text = self.send(*commands)
        return {name: parse_value(name, text) for name in names}

    def set_code(self, code):
        commands = [f"alter vtrim{k} dc={bit:d}" for k, bit in enumerate(trim.trim_bits(code))]
        self.send(*commands)

    def read_slot(self, slot):
        times = slot_times(slot)
        self.advance(times["release"])
        window = self.last({"window_sump": "v(sum1p)", "window_sumn": "v(sum1m)", "window_vcmx": "v(vcmx)",
                            "window_tail": f"v({self.tail})", "window_vdsat": self.vdsat})
        self.advance(times["first"])
        first = self.last({"atestp": "v(atestp)", "atestn": "v(atestn)"})
        self.advance(times["second"])
        second = self.last({"atestp": "v(atestp)", "atestn": "v(atestn)"})
        return {
            "first_read": first["atestp"] - first["atestn"],
            "second_read": second["atestp"] - second["atestn"],
            "window_cm_error": (window["window_sump"] + window["window_sumn"]) / 2 - window["window_vcmx"],
            "window_tail_margin": window["window_tail"] - window["window_vdsat"],
        }

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.communicate(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


class Bench:
    def __init__(self, workdir, header, netlist, case=None):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.case = case
        self.probes = tail_probes(netlist)
        self.reads = 0
        self.cycles = 0.0
        self.windows = []
        (self.workdir / ".spiceinit").write_text(SPICEINIT)

    def transient(self, name, temp, vdd_start, vdd_step=None, step_slot=1000):
        text = compose(self.header, self.netlist, temp, vdd_start,
                       vdd_start if vdd_step is None else vdd_step, step_slot, self.case)
        return Transient(self.workdir, name, text, self.probes)

    def finish(self, run):
        self.cycles += run.time / PERIOD
        run.close()

    def drifts(self, run, codes):
        # each code takes one slot of the same transient
        for slot, code in enumerate(codes):
            run.set_code(code)
            reads = run.read_slot(slot)
            self.reads += 1
            self.windows.append(reads)
            yield trim.drift_from_reads(reads["first_read"], reads["second_read"])


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def label(vdd, temp):
    return f"{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def trim_sample(bench):
    vdd, temp = TRIM_POINT
    search = bench.transient("search", temp, vdd)
    slots = iter(range(MAX_SLOTS))

    def measure(code):
        slot = next(slots, None)
        if slot is None:
            raise BenchError(f"the search needs more than {MAX_SLOTS} reads")
        search.set_code(code)
        reads = search.read_slot(slot)
        bench.reads += 1
        bench.windows.append(reads)
        return trim.drift_from_reads(reads["first_read"], reads["second_read"])

    try:
        result = trim.search(measure)
    finally:
        bench.finish(search)

    residuals = {TRIM_POINT: trim.offset_from_drift(result.drift)}
    for point_temp in RESIDUAL_TEMPERATURES:
        low, high = RESIDUAL_SUPPLIES
        run = bench.transient(f"residual_{label(low, point_temp)}", point_temp, low, high, step_slot=1)
        try:
            drifts = list(bench.drifts(run, [result.code, result.code]))
        finally:
            bench.finish(run)
        for supply, drift in zip(RESIDUAL_SUPPLIES, drifts):
            residuals[(supply, point_temp)] = trim.offset_from_drift(drift)

    for (point_vdd, point_temp), value in residuals.items():
        if (point_vdd, point_temp) != TRIM_POINT:
            report(f"residual_{label(point_vdd, point_temp)}_mv", 1e3 * value)
    report("offset_untrimmed_mv", 1e3 * abs(trim.offset_from_drift(result.untrimmed_drift)))
    report("offset_trimmed_mv", 1e3 * max(abs(value) for value in residuals.values()))
    report("trim_code", result.code)
    report("trim_step_mv", 1e3 * trim.offset_from_drift(result.step))
    report("trim_out_of_range", int(result.out_of_range))
    report("trim_beyond_full_scale", int(result.beyond_full_scale))
    report("window_cm_error_mv", 1e3 * max(abs(reads["window_cm_error"]) for reads in bench.windows))
    report("tail_margin_v", min(reads["window_tail_margin"] for reads in bench.windows))
    report("drift_reads", bench.reads)
    report("cycles_simulated", round(bench.cycles))
    return result


def sweep(bench, vdd, temp):
    run = bench.transient("sweep", temp, vdd)
    try:
        by_code = dict(zip(SWEEP_CODES, bench.drifts(run, SWEEP_CODES)))
    finally:
        bench.finish(run)
    for code in sorted(by_code):
        report(f"drift_code_{code:+d}_mv".replace("-", "m").replace("+", "p"), 1e3 * by_code[code])
    slopes = [(by_code[0] - by_code[code]) / code for code in SWEEP_CODES if code]
    nominal = trim.A1 * trim.CAL_CYCLES * NOMINAL_STEP
    ordered = [by_code[code] for code in sorted(by_code)]
    monotonic = all(a > b for a, b in zip(ordered, ordered[1:]))
    report("drift_per_code_mv", 1e3 * sum(slopes) / len(slopes))
    report("drift_per_code_error_pct", 100 * max(abs(slope / nominal - 1) for slope in slopes))
    report("monotonic", int(monotonic))
    report("cycles_simulated", round(bench.cycles))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m legrim.trim_bench")
    parser.add_argument("--sweep", action="store_true", help="cal drift against code at the corner")
    parser.add_argument("--case", help="deck lines included after the bench, such as an offset at the gate")
    args = parser.parse_args(argv)
    try:
        workdir = environment("SIGNOFF_DIR")
        header = plain_header(environment("SIGNOFF_HEADER"))
        netlist = environment("SIGNOFF_NETLIST")
        if args.case and not Path(args.case).is_file():
            raise BenchError(f"no case file {args.case}")
        bench = Bench(workdir, header, netlist, args.case)
        if args.sweep:
            sweep(bench, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
        else:
            trim_sample(bench)
    except (BenchError, trim.TrimError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    report("cpu_seconds", cpu.own_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
