"""Processor time of a bench run, and the sign-off run's cycles and CPU by bench."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a first-integrator cycle with its clock generator and bias counts as this much of a modulator cycle
INTEGRATOR_WEIGHT = 0.75
INTEGRATOR_BENCHES = ("trim", "trim_cal_sweep", "trim_offset_case", "int1_step", "slew_step")
# their cycles are the model's or the logic's own, not transistor cycles
UNWEIGHTED_BENCHES = ("model_sndr", "sndr_curve", "ctrl_bench", "ctrl_reset", "ctrl_flow")


class CpuError(RuntimeError):
    pass


def process_seconds(pid):
    """User and system time of a live process, from /proc."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError as error:
        raise CpuError(f"cannot read process {pid}: {error}") from error
    # the command name is in parentheses and may hold spaces
    fields = text[text.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    return (int(fields[11]) + int(fields[12])) / ticks


def parent(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    return int(text[text.rindex(")") + 2:].split()[1])


def command_name(pid):
    return Path(f"/proc/{pid}/comm").read_text().strip()


def simulator_seconds(pid=None, name="ngspice"):
    """Time of the nearest ancestor called `name`: a deck's shell command is its child."""
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        try:
            if command_name(pid).startswith(name):
                return process_seconds(pid)
            pid = parent(pid)
        except OSError as error:
            raise CpuError(f"cannot follow process {pid}: {error}") from error
    raise CpuError(f"no {name} process above this one")


def own_seconds():
    """This process and every child it has waited for: a command bench's whole cost."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def figures(text):
    """A run's cycles, and its CPU summed over the simulator and any post script or command."""
    found = {}
    cycles = re.findall(rf"^\s*cycles_simulated\s*=\s*({NUMBER})\s*$", text, re.M)
    if cycles:
        found["cycles_simulated"] = float(cycles[-1])
    times = dict(re.findall(rf"^\s*(\w*cpu_seconds)\s*=\s*({NUMBER})\s*$", text, re.M))
    if times:
        found["cpu_seconds"] = sum(float(value) for value in times.values())
    return found


def run_folders(folder):
    """Every run folder under a signoff output folder, named by its bench and by what ran it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuError(f"{folder} is not a folder")
    runs = {}
    for log in sorted(folder.rglob("*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        parts = log.parent.relative_to(folder).parts
        if "spec" not in parts:
            continue
        at = len(parts) - 1 - parts[::-1].index("spec")
        if at + 1 >= len(parts):
            continue
        # runs under a planted fault's folder are counted apart from the clean ones
        owner = "/".join(parts[:at])
        bench = parts[at + 1] + (f" ({owner})" if owner else "")
        runs[log.parent] = bench
    if not runs:
        raise CpuError(f"no run logs under {folder}")
    return runs


def tally(folders):
    benches = {}
    missing = []
    for folder in folders:
        for run, bench in run_folders(folder).items():
            text = "\n".join(path.read_text(errors="replace") for path in sorted(run.glob("*.log")))
            found = figures(text)
            entry = benches.setdefault(bench, {"runs": 0, "cycles": 0.0, "seconds": 0.0, "longest": 0.0})
            entry["runs"] += 1
            entry["cycles"] += found.get("cycles_simulated", 0.0)
            if "cpu_seconds" in found:
                entry["seconds"] += found["cpu_seconds"]
                entry["longest"] = max(entry["longest"], found["cpu_seconds"])
            else:
                missing.append(str(run))
    return benches, missing


def report(benches, missing, cores):
    lines = ["| Bench | Runs | Cycles | CPU-minutes | Longest run (min) |", "|---|---|---|---|---|"]
    cycles = equivalents = seconds = 0.0
    for bench, entry in sorted(benches.items(), key=lambda item: -item[1]["seconds"]):
        name = bench.split()[0]
        weight = INTEGRATOR_WEIGHT if name in INTEGRATOR_BENCHES else 0.0 if name in UNWEIGHTED_BENCHES else 1.0
        cycles += entry["cycles"]
        equivalents += weight * entry["cycles"]
        seconds += entry["seconds"]
        lines.append(f"| {bench} | {entry['runs']} | {entry['cycles']:,.0f} | {entry['seconds'] / 60:.1f} "
                     f"| {entry['longest'] / 60:.1f} |")
    lines.append(f"| total | {sum(entry['runs'] for entry in benches.values())} | {cycles:,.0f} "
                 f"| {seconds / 60:.1f} | |")
    lines.append("")
    lines.append(f"transistor modulator-cycle equivalents: {equivalents:,.0f}")
    lines.append(f"cpu_minutes = {seconds / 60:.1f}")
    lines.append(f"cores = {cores}")
    if missing:
        lines.append(f"runs without a cpu_seconds figure ({len(missing)}), not counted:")
        lines.extend(f"  {path}" for path in missing)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    sub.add_parser("deck", help="print the calling ngspice's processor time")
    table = sub.add_parser("table", help="cycles and CPU of every run under signoff output folders")
    table.add_argument("folders", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "deck":
            print(f"cpu_seconds = {simulator_seconds():.2f}", flush=True)
            return 0
        benches, missing = tally(arguments.folders)
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(report(benches, missing, os.cpu_count()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
