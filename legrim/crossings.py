"""Table of each block's shortest bench at the crossings, from the runs that make crossings leaves."""

import re
import sys
from pathlib import Path

FIGURES = {
    "ota1_ac": ["dc_gain_db", "phase_margin_deg", "headroom_min_v"],
    "ota2_ac": ["dc_gain_db", "phase_margin_deg", "headroom_min_v"],
    "comparator_tran": ["wrong_decisions", "decision_delay_ns"],
    "clkgen_tran": ["gap_min_ns", "gap_max_ns", "delay_min_ns", "delay_max_ns", "strobe_lead_ns"],
    "startup": ["settle_cycles"],
    "int1_step": ["dynamic_error_180ns", "step_error_180ns"],
    "trim_cal_sweep": ["drift_per_code_error_pct", "monotonic"],
}
LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """Every 'name = number' line of the run's logs."""
    found = {}
    for log in sorted(Path(folder).rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                found[match.group(1)] = match.group(2)
    return found


def table(root):
    rows = []
    for folder in sorted(Path(root).iterdir()):
        if not folder.is_dir() or folder.name.count(".") != 1:
            continue
        bench, corner = folder.name.split(".")
        if bench not in FIGURES:
            continue
        values = figures(folder)
        cells = [f"{name} {values[name]}" if name in values else f"{name} missing" for name in FIGURES[bench]]
        rows.append((bench, corner, ", ".join(cells)))
    if not rows:
        raise ValueError(f"no runs under {root}")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = argv[0] if argv else "build/crossings"
    try:
        rows = table(root)
    except (OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for bench, corner, cells in rows:
        print(f"{bench:16s} {corner:24s} {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
