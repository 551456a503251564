"""Integrator states at the strobe, transistors beside the model, from a bitstream run's post log."""

import argparse
import math
import sys

from legrim import curves

STATES = (("o1", "ota1_swing_v"), ("o2", "ota2_swing_v"))
FULL_SCALE = 0.8


class RangeError(ValueError):
    pass


def figures(path):
    try:
        return curves.named_figures(path)
    except curves.CurveError as error:
        raise RangeError(str(error)) from None


def ranges(path):
    """Rows of state, transistor min and max, model min and max and the model's swing, in V."""
    found = figures(path)
    rows = []
    for state, swing in STATES:
        names = [f"{state}_min_v", f"{state}_max_v", f"model_{state}_min_v", f"model_{state}_max_v", swing]
        missing = [name for name in names if name not in found]
        if missing:
            raise RangeError(f"{path}: no {', '.join(missing)}, so the run or its model comparison did not finish")
        values = [found[name] for name in names]
        if not all(math.isfinite(value) for value in values):
            raise RangeError(f"{path}: a {state} figure is not finite")
        if values[0] > values[1] or values[2] > values[3]:
            raise RangeError(f"{path}: a {state} minimum is above its maximum")
        rows.append((state, *values))
    return rows


def table(rows):
    lines = [f"{'state':<6}{'transistors (V)':>22}{'model (V)':>22}{'model (FS)':>20}{'model swing (V)':>18}"]
    for state, low, high, model_low, model_high, swing in rows:
        lines.append(f"{state:<6}{low:>11.4f}{high:>11.4f}{model_low:>11.4f}{model_high:>11.4f}"
                     f"{model_low / FULL_SCALE:>10.3f}{model_high / FULL_SCALE:>10.3f}{swing:>18.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m legrim.state_ranges", description=__doc__.splitlines()[0])
    parser.add_argument("post_log", help="post.log of one bitstream run")
    arguments = parser.parse_args(argv)
    try:
        rows = ranges(arguments.post_log)
    except RangeError as error:
        print(f"state_ranges: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
