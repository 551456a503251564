import pytest

from legrim import headroom

ROLES = list(headroom.STACK)


def show(names, vds, vdsat):
    lines = [" BSIM4v5: Berkeley Short Channel IGFET Model-4"]
    for start in range(0, len(names), 3):
        group = names[start:start + 3]
        lines.append("     device " + " ".join(name[:20] for name in group))
        lines.append("        vds " + " ".join(f"{vds[name]:g}" for name in group))
        lines.append("      vdsat " + " ".join(f"{vdsat[name]:g}" for name in group))
        lines.append("")
    return "\n".join(lines)


def extracted_netlist():
    nets = headroom.OTA_PORTS
    lines = [".subckt legrim_int1 outp outm ota_inp ota_inm vbn vcn vcp vdd vss"]
    # a dummy finger first, which must not be taken for the tail
    lines.append("X0 xota_tail xota_tail xota_tail vss sky130_fd_pr__nfet_01v8 w=10 l=3")
    for number, (role, (gate, channel, model)) in enumerate(headroom.STACK.items(), 1):
        first, second = sorted(nets.get(net, f"xota_{net}") for net in channel)
        lines.append(f"X{number} {first} {nets.get(gate, 'xota_' + gate)} {second} vss sky130_fd_pr__{model} w=1 l=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_extracted_devices_by_connection():
    netlist = extracted_netlist()
    names = [f"m.xint1.x{number}.msky130_fd_pr__nfet" for number in range(0, len(ROLES) + 1)]
    vds = {name: 0.5 + 0.01 * k for k, name in enumerate(names)}
    vdsat = {name: 0.1 for name in names}
    margins = headroom.headroom(show(names, vds, vdsat), netlist)
    assert margins["tail"] == pytest.approx(0.41)
    assert margins["sinkm"] == pytest.approx(0.5 + 0.01 * len(ROLES) - 0.1)


def test_schematic_devices_by_name():
    netlist = ".subckt legrim_int2 inp inn\nxota ota_inp ota_inm legrim_ota2\n.ends\n"
    names = [f"m.xint2.xota.x{role}.msky130_fd_pr__pfet" for role in ROLES]
    vds = {name: -0.6 for name in names}
    vdsat = {name: -0.2 for name in names}
    margins = headroom.headroom(show(names, vds, vdsat), netlist, "legrim_int2", "xint2")
    assert set(margins) == set(ROLES)
    assert all(value == pytest.approx(0.4) for value in margins.values())


def test_missing_device_or_table_fails():
    netlist = extracted_netlist().replace("xota_s1p", "xota_s9p")
    with pytest.raises(headroom.HeadroomError):
        headroom.headroom("", netlist)
    with pytest.raises(headroom.HeadroomError):
        headroom.headroom("     device m.a m.b\n        vds 1\n", extracted_netlist())
    with pytest.raises(headroom.HeadroomError):
        headroom.headroom("", extracted_netlist())
