import pytest

from legrim.parallel_devices import NetlistError, main, merge

NFET = "sky130_fd_pr__nfet_01v8"

HEAD = ".subckt cell a b c vss\n"


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_become_one_instance_with_their_junctions():
    # the second finger is drawn with drain and source swapped
    text = HEAD + (
        f"X0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15\n"
        f"X1 c b a vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        f"X2 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        "C0 a vss 1.5f\n.ends\n")
    merged = merge(text)
    devices = instances(merged)
    assert list(devices) == ["X0"]
    nets, values = devices["X0"]
    assert nets == ["a", "b", "c", "vss", NFET]
    assert values["m"] == values["mult"] == "3"
    # a carries 0.29 + 0.29 + 0.29, c carries 0.58 + 0.29 + 0.29
    assert float(values["ad"]) == pytest.approx(0.87 / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx(1.16 / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx(7.74 / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx(9.74 / 3, rel=1e-5)
    assert float(values["w"]) == 1 and float(values["l"]) == 0.15
    assert "C0 a vss 1.5f" in merged


def test_different_sizes_or_gates_stay_apart():
    text = HEAD + (
        f"X0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        f"X1 a b c vss {NFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15\n"
        f"X2 a c b vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        ".ends\n")
    devices = instances(merge(text))
    assert sorted(devices) == ["X0", "X1", "X2"]
    assert all("m" not in values and "mult" not in values for _, values in devices.values())
    assert float(devices["X1"][1]["ad"]) == pytest.approx(0.58)


def test_shorted_dummy_shares_its_junctions():
    text = HEAD + (
        f"X0 vss vss vss vss {NFET} ad=0.29 pd=2.58 as=1.0 ps=6.0 w=1 l=0.5\n"
        f"X1 vss vss vss vss {NFET} ad=0.29 pd=2.58 as=0.0 ps=0.0 w=1 l=0.5\n"
        ".ends\n")
    _, values = instances(merge(text))["X0"]
    # 1.58 um2 over 2 fingers and 2 terminals
    assert float(values["ad"]) == pytest.approx(0.395)
    assert float(values["as"]) == pytest.approx(0.395)
    assert values["m"] == "2"


def test_other_devices_and_ports_pass_unchanged():
    text = (".subckt cell a b\n+ c vss\n"
            "X0 a b sky130_fd_pr__cap_mim_m3_1 l=4.33 w=4.33\n"
            "X1 a b sky130_fd_pr__cap_mim_m3_1 l=4.33 w=4.33\n"
            f"X2 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n.ends\n")
    merged = merge(text)
    assert merged.splitlines()[0] == ".subckt cell a b c vss"
    assert merged.count("cap_mim_m3_1") == 2


@pytest.mark.parametrize("line", [
    f"X0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 w=1 l=0.15",
    f"X0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l",
    f"X0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=one l=0.15",
    f"X0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 M=2",
    f"X0 a b c {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
])
def test_garbled_device_fails(line):
    with pytest.raises(NetlistError):
        merge(HEAD + line + "\n.ends\n")


def test_unfinished_or_empty_netlist_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + f"X0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n")
    with pytest.raises(NetlistError):
        merge(HEAD + ".ends\n")


def test_missing_input_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_capacitors_come_in_the_order_of_their_nets():
    text = HEAD + f"C0 c a 1f\nX0 a b c vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\nC1 b a 2f\n.ends\n"
    lines = merge(text).splitlines()
    assert lines[-3:] == ["C0 a b 2f", "C1 a c 1f", ".ends"]
    with pytest.raises(NetlistError):
        merge(HEAD + "C0 a b\n.ends\n")
