"""Parallel MOSFET fingers of a flat extracted netlist merged into one instance each."""

import argparse
import re
import sys

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mosfet(number, words):
    """Terminals, model and parameters of an X line that calls a kit MOSFET, else None."""
    models = [k for k, word in enumerate(words) if MOSFET.match(word)]
    if not models:
        return None
    if models != [5]:
        raise NetlistError(f"line {number}: expected d g s b before the model")
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"line {number}: not a parameter: {word}")
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {name} is not a number: {value}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"line {number}: already multiplied")
    missing = [name for name in JUNCTION + ("w", "l") if name not in parameters]
    if missing:
        raise NetlistError(f"line {number}: no {', '.join(missing)}")
    return words[1:5], words[5], parameters


def merge(text):
    """The netlist with every set of MOSFETs that share gate, bulk, model, sizes and the pair of
    channel nets written as one instance with m = mult = the count. mult makes the kit draw the
    mismatch of the whole set, and each net keeps the junction area and perimeter of its fingers.
    Capacitors are renamed in the order of their nets, because Magic's order changes from run to run."""
    out = []
    groups = {}
    capacitors = []
    inside = False
    for number, line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
            out += [f"C{k} {' '.join(key)}" for k, key in enumerate(sorted(capacitors))]
            capacitors = []
        elif inside and words and words[0][0] in "cC":
            if len(words) < 4:
                raise NetlistError(f"line {number}: capacitor without two nets and a value")
            capacitors.append(tuple(sorted(words[1:3])) + tuple(words[3:]))
            continue
        device = parse_mosfet(number, words) if inside and words and words[0][0] in "xX" else None
        if device is None:
            out.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = device
        sizes = tuple(sorted((name, value) for name, value in parameters.items() if name not in JUNCTION))
        key = (model, gate, bulk, tuple(sorted((drain, source))), sizes)
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "count": 0,
                           "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + parameters[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + parameters[perimeter]
    if inside:
        raise NetlistError("no .ends")
    if not groups:
        raise NetlistError("no kit MOSFET in the netlist")

    lines = []
    for entry in out:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        model, gate, bulk, _, sizes = entry
        group = groups[entry]
        count, drain, source = group["count"], group["drain"], group["source"]
        # a finger with drain and source on one net shares its junctions between the two
        share = 2 if drain == source else 1
        fields = [group["name"], drain, gate, source, bulk, model]
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            fields.append(f"{area}={group['area'][net] / count / share:.6g}")
            fields.append(f"{perimeter}={group['perimeter'][net] / count / share:.6g}")
        fields += [f"{name}={value:.6g}" for name, value in sizes]
        if count > 1:
            fields += [f"mult={count}", f"m={count}"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist from ext2spice with merge none")
    parser.add_argument("output")
    parser.add_argument("--title", default="", help="comment line that heads the output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            merged = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"parallel_devices: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        if arguments.title:
            handle.write(f"* {arguments.title}\n")
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
