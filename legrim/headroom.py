"""Vds - Vdsat of an OTA's stack devices, from ngspice's show table and the netlist's connections."""

import re

# role: (gate, the two channel nets, model), in the OTA's own net names
STACK = {
    "tail": ("vbn", {"tail", "vss"}, "nfet_01v8"),
    "inp": ("inp", {"cascp", "tail"}, "nfet_01v8"),
    "inm": ("inm", {"cascm", "tail"}, "nfet_01v8"),
    "ncascp": ("vcn", {"s1p", "cascp"}, "nfet_01v8_lvt"),
    "ncascm": ("vcn", {"s1m", "cascm"}, "nfet_01v8_lvt"),
    "pcascp": ("vcp", {"s1p", "loadp"}, "pfet_01v8_lvt"),
    "pcascm": ("vcp", {"s1m", "loadm"}, "pfet_01v8_lvt"),
    "loadp": ("cmfb1", {"loadp", "vdd"}, "pfet_01v8_lvt"),
    "loadm": ("cmfb1", {"loadm", "vdd"}, "pfet_01v8_lvt"),
    "drivep": ("s1p", {"outp", "vdd"}, "pfet_01v8_lvt"),
    "drivem": ("s1m", {"outm", "vdd"}, "pfet_01v8_lvt"),
    "sinkp": ("cmfb2", {"outp", "vss"}, "nfet_01v8"),
    "sinkm": ("cmfb2", {"outm", "vss"}, "nfet_01v8"),
}


# the OTA's ports, joined to integrator nets of the same names but for the gates
OTA_PORTS = {"inp": "ota_inp", "inm": "ota_inm", "outp": "outp", "outm": "outm", "cmfb1": "cmfb1",
             "cmfb2": "cmfb2", "vbn": "vbn", "vcn": "vcn", "vcp": "vcp", "vdd": "vdd", "vss": "vss"}


class HeadroomError(ValueError):
    pass


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise HeadroomError(f"no subcircuit {name} in the netlist")
    # join continuation lines
    return re.sub(r"\n\+", " ", match.group(1))


def devices(integrator, parent, instance="xota"):
    """Device name in the show table for each role, from the schematic or an extracted netlist."""
    _, _, rest = integrator.partition("\n")

    def net(name):
        return OTA_PORTS.get(name, f"{instance}_{name}")

    if re.search(rf"^{instance}\s", rest, re.MULTILINE | re.IGNORECASE):
        return {role: f"m.{parent}.{instance}.x{role}" for role in STACK}
    found = {}
    for line in rest.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source, _, model = words[1:6]
        for role, (role_gate, channel, role_model) in STACK.items():
            if role in found or not model.endswith("__" + role_model):
                continue
            if gate == net(role_gate) and {drain, source} == {net(name) for name in channel}:
                found[role] = f"m.{parent}.{words[0].lower()}"
    missing = [role for role in STACK if role not in found]
    if missing:
        raise HeadroomError(f"no device found for {', '.join(missing)}")
    return found


def show_table(log):
    """vds and vdsat of every device in ngspice's show output, by its (truncated) name."""
    table = {}
    names = []
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] in ("vds", "vdsat") and names:
            if len(words) - 1 != len(names):
                raise HeadroomError(f"show table row does not match its devices: {line.strip()}")
            for name, value in zip(names, words[1:]):
                table.setdefault(name, {})[words[0]] = float(value)
    return table


def headroom(log, netlist, integrator="legrim_int1", parent="xint1"):
    roles = devices(subcircuit(netlist, integrator), parent)
    table = show_table(log)
    result = {}
    for role, prefix in roles.items():
        # show cuts names to 20 characters; an instance's prefix stays unique within them
        matches = [values for name, values in table.items() if (prefix + ".")[:len(name)] == name[:len(prefix) + 1]
                   or name.startswith(prefix + ".")]
        if len(matches) != 1 or set(matches[0]) != {"vds", "vdsat"}:
            raise HeadroomError(f"{role}: {len(matches)} entries for {prefix} in the show table")
        values = matches[0]
        result[role] = abs(values["vds"]) - abs(values["vdsat"])
    return result
