"""legrim_ctrl through the stock OpenROAD flow on sky130hd, with its routing and slack figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from legrim import cpu

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "legrim_ctrl"
PLATFORM = "sky130hd"
SOURCES = ["rtl/legrim_ctrl.sv", "flow/config.mk", "flow/legrim_ctrl.sdc", "flow/ctrl_sta.tcl"]
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_MINUTES = 15
# the flow's own threads; the machine is shared with simulations
FLOW_CORES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SEQUENTIAL = re.compile(r"^\s*sky130_fd_sc_hd__(?:df|edf|sdf|sedf|dl[xr])\w*\s+\S+\s*\(", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run_folder():
    """A fresh run folder under build/, or in the signoff run's own folder."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        folder = ROOT / "build" / "ctrl_flow"
    inside = folder.is_relative_to(ROOT)
    if inside and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} is inside the source tree")
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "design").mkdir(parents=True)
    return folder


def route_drc_errors(path):
    """Violations in the detailed router's report, which is empty when there are none."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return len(re.findall(r"^\s*violation type:", path.read_text(), re.MULTILINE))


def route_metrics(path):
    """Router DRC errors and antenna nets from the flow's metrics of the route step."""
    try:
        metrics = json.loads(path.read_text())
        return (
            int(metrics["detailedroute__route__drc_errors"]),
            int(metrics["detailedroute__antenna__violating__nets"]),
        )
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"cannot read route metrics from {path}: {error}") from error


def gds_drc_errors(path):
    """Markers in KLayout's DRC database of the final GDS."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    items = tree.getroot().find("items")
    if tree.getroot().tag != "report-database" or items is None:
        raise FlowError(f"{path} is not a KLayout report database")
    return len(items.findall("item"))


def flip_flops(netlist):
    """Sequential cells in a sky130_fd_sc_hd netlist."""
    text = netlist.read_text()
    if not re.search(rf"^\s*module\s+{DESIGN}\b", text, re.MULTILINE):
        raise FlowError(f"{netlist} holds no module {DESIGN}")
    return len(SEQUENTIAL.findall(text))


def die_area_um2(path):
    """Die area of a DEF, from its DIEAREA rectangle and distance units."""
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    if not units or not die:
        raise FlowError(f"{path} has no units or die area")
    x0, y0, x1, y1 = (int(value) for value in die.groups())
    return (x1 - x0) * (y1 - y0) / int(units.group(1)) ** 2


def worst_slack_ns(log):
    """Worst slack from the timing script's log, in ns; a design with no timed path fails."""
    found = re.findall(rf"^worst_slack_s = ({NUMBER})\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the timing run printed no worst slack")
    slack = float(found[0]) * 1e9
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise FlowError("no constrained path was timed")
    warnings = [line for line in log.splitlines() if re.match(r"(Warning|Error)\b", line)]
    if warnings:
        raise FlowError("the timing run warned: " + "; ".join(warnings))
    return slack


def run(command, folder, log_name, minutes, environ=None):
    log = folder / log_name
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environ, timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}") from error
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{' '.join(command[:3])} failed, see {log}:\n{tail}")
    return text


def main():
    flow_home = Path(environment("FLOW_HOME"))
    liberty_folder = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder = run_folder()
    design = folder / "design"

    # run-time copies of the sources
    for source in SOURCES:
        shutil.copy(ROOT / source, design)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={design / 'config.mk'}",
            f"WORK_HOME={folder}", f"NUM_CORES={FLOW_CORES}"]
    run(make + ["finish"], folder, "flow.log", FLOW_MINUTES)
    run(make + ["drc"], folder, "drc.log", FLOW_MINUTES)

    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    # routing
    router_errors, antenna_nets = route_metrics(logs / "5_2_route.json")
    reported_errors = route_drc_errors(reports / "5_route_drc.rpt")
    if reported_errors != router_errors:
        raise FlowError(f"the router's report lists {reported_errors} violations "
                        f"and its metrics {router_errors}")
    gds_errors = gds_drc_errors(reports / "6_drc.lyrdb")

    # timing, one corner at a time
    slack = {}
    for corner, check in (("slow", "max"), ("fast", "min")):
        environ = dict(os.environ, LIBERTY=str(liberty_folder / LIBERTY[corner]),
                       NETLIST=str(results / "6_final.v"), SPEF=str(results / "6_final.spef"),
                       SDC=str(design / "legrim_ctrl.sdc"), CHECK=check)
        log = run(["sta", "-no_init", "-no_splash", "-exit", str(design / "ctrl_sta.tcl")],
                  folder, f"sta_{corner}.log", 5, environ)
        slack[corner] = worst_slack_ns(log)

    print(f"flip_flops = {flip_flops(results / '6_final.v')}")
    print(f"die_area_um2 = {die_area_um2(results / '6_final.def'):.0f}")
    print(f"route_drc_errors = {router_errors}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"gds_drc_errors = {gds_errors}")
    print(f"route_violations = {router_errors + antenna_nets + gds_errors}")
    print(f"setup_slack_ns = {slack['slow']:.3f}")
    print(f"hold_slack_ns = {slack['fast']:.3f}")
    print(f"cpu_seconds = {cpu.own_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
