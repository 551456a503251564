import os
import shutil
import subprocess

import numpy as np
import pytest

from legrim import loopgain

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_two_pole(directory):
    deck = os.path.join(directory, "two_pole_amp.sp")
    shutil.copy(os.path.join(CASES, "two_pole_amp.sp"), deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(directory, "two_pole_amp.txt")


@pytest.fixture(scope="module")
def two_pole(tmp_path_factory):
    return run_two_pole(str(tmp_path_factory.mktemp("two_pole")))


def test_two_pole_margin(two_pole):
    values = loopgain.figures(*loopgain.read_wrdata(two_pole))
    assert values["phase_margin_deg"] == pytest.approx(60, abs=2)
    assert values["ugf_hz"] == pytest.approx(57.77e6, rel=0.03)
    assert values["beta"] == pytest.approx(0.5, rel=0.01)
    # open-loop gain 1e4, beta 0.5
    assert values["dc_gain_db"] == pytest.approx(80, abs=0.1)


def synthetic(path, margin_deg, ugf=10e6, gain=1e4):
    # one dominant pole and a second pole placed for the wanted margin
    frequency = np.logspace(0, 10, 401)
    second = ugf / np.tan(np.radians(90 - margin_deg))
    first = ugf * np.sqrt(1 + (ugf / second) ** 2) / (gain * 0.5)
    vgate = np.ones_like(frequency) + 0j
    vout = -gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    vsum = 0.5 * vout
    with open(path, "w") as handle:
        for f, s, g, o in zip(frequency, vsum, vgate, vout):
            handle.write(f"{f:.10e} {s.real:.10e} {s.imag:.10e} {f:.10e} {g.real:.10e} {g.imag:.10e} {f:.10e} {o.real:.10e} {o.imag:.10e}\n")


def test_sign_of_loop(tmp_path):
    # a non-inverting amplifier closes a positive loop and must not read as a margin near 60
    path = tmp_path / "flipped.txt"
    synthetic(path, 60)
    lines = []
    for line in open(path):
        v = [float(x) for x in line.split()]
        v[1], v[2] = -v[1], -v[2]
        lines.append(" ".join(f"{x:.10e}" for x in v))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loopgain.LoopDataError):
        loopgain.figures(*loopgain.read_wrdata(path))


def test_worst_network_either_order(tmp_path, capsys):
    synthetic(tmp_path / "a_low.txt", 45)
    synthetic(tmp_path / "a_high.txt", 70)
    for order in (["a_low.txt", "a_high.txt"], ["a_high.txt", "a_low.txt"]):
        _, lines = loopgain.report(order, ["first", "second"], str(tmp_path))
        worst = [line for line in lines if line.startswith("phase_margin_deg")]
        assert float(worst[0].split("=")[1]) == pytest.approx(45, abs=1)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["absent_phase1.txt"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "bad_phase1.txt"
    synthetic(path, 60)
    text = path.read_text().splitlines()
    text[10] = "1.0e3 nonsense"
    path.write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["bad_phase1.txt"]) == 1


def test_empty_file_fails(tmp_path, monkeypatch):
    (tmp_path / "empty_phase1.txt").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["empty_phase1.txt"]) == 1


def test_lead_at_crossing_reads_as_failure(tmp_path):
    # a right-half-plane pole turns the loop phase towards +90 deg at the crossing
    frequency = np.logspace(0, 10, 401)
    vgate = np.ones_like(frequency) + 0j
    vout = -1e4 / (1 - 1j * frequency / 1e3)
    vsum = 0.5 * vout
    margin = loopgain.figures(frequency, vsum, vgate, vout)["phase_margin_deg"]
    assert margin < 0


def test_operating_point_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    loopgain.check_operating_point(str(log))
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(loopgain.LoopDataError):
        loopgain.check_operating_point(str(log))
    with pytest.raises(OSError):
        loopgain.check_operating_point(str(tmp_path / "absent.log"))
