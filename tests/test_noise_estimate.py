import math
import os
import re
import subprocess

import pytest

from legrim import loopgain, noise_estimate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
TEMP_C = 85.0


def test_estimate_parts():
    # 2 pf at 85 c and osr 128: 4kT/(C OSR) is 8.79 uv rms
    parts = noise_estimate.estimate(2e-12, 5e-6, 10e-9, 0.1e-12, 25e6, 85)
    assert parts["ktc"] * 1e6 == pytest.approx(8.79, rel=0.01)
    assert parts["inband"] == pytest.approx(5.25e-6)
    assert parts["folded"] == pytest.approx(math.sqrt(1e-16 * math.pi / 2 * 25e6 / 128))
    assert parts["total"] == pytest.approx(math.sqrt(parts["inband"] ** 2 + parts["folded"] ** 2 + parts["ktc"] ** 2))


def test_missing_part_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_cs1_f = 2e-12\nnoise_ota_inband_vrms = 6e-6\n")
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.read_parts(str(log))


def test_garbled_part_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_cs1_f = 2e-12\nnoise_ota_inband_vrms = 6e-6\nnoise_ota_white_vrthz = nan\nnoise_top_parasitic_f = 5e-14\n")
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.read_parts(str(log))


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_estimate.main([]) == 1


def run_noise(directory, series):
    # the bench with the kit models at tt and 85 c, optionally with a kit resistor in series with one gate
    body = open(os.path.join(ROOT, "benches", "noise.sp")).read().split("\n", 1)[1]
    for name in ("circuits/legrim_int1.spice", "benches/loads.spice"):
        body = body.replace(f".include {name}", f".include {os.path.join(ROOT, name)}")
    if series:
        gate = "cbreakp testp gatep 1"
        assert gate in body and ".control\n" in body
        body = body.replace(gate, "cbreakp testp seriesin 1\nxseries seriesin gatep 0 sky130_fd_pr__res_high_po_0p69 l=21\n"
                                  "xcopy copyin 0 0 sky130_fd_pr__res_high_po_0p69 l=21\nvcopy copyin 0 1")
        body = body.replace(".control\n", ".control\nop\nlet resistance = 1 / abs(i(vcopy))\necho \"series_ohm = $&resistance\"\n", 1)
    cells = "".join(f".include {os.path.join(ROOT, 'circuits', name)}\n" for name in ("legrim_ota1.spice", "legrim_bias.spice", "legrim_trimdac.spice"))
    deck = f"* noise known answer\n.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp {TEMP_C}\n.param vdd=1.8\n{cells}{body}"
    path = os.path.join(directory, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Transient op" not in result.stdout, "the operating point fell back to a transient one"
    log = os.path.join(directory, "run.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    parts = noise_estimate.read_parts(log)
    loop = loopgain.figures(*loopgain.read_wrdata(os.path.join(directory, "noise_loop.txt")))
    resistance = None
    match = re.search(r"series_ohm = (\S+)", result.stdout)
    if match:
        resistance = float(match.group(1))
    value = noise_estimate.estimate(parts["noise_cs1_f"], parts["noise_ota_inband_vrms"], parts["noise_ota_white_vrthz"],
                                    parts["noise_top_parasitic_f"], loop["ugf_hz"], TEMP_C)
    return value, loop["ugf_hz"], resistance


def test_series_resistor_known_answer(tmp_path):
    plain_dir = tmp_path / "plain"
    series_dir = tmp_path / "series"
    plain_dir.mkdir()
    series_dir.mkdir()
    plain, _, _ = run_noise(str(plain_dir), False)
    series, ugf, resistance = run_noise(str(series_dir), True)
    assert resistance is not None and 5e3 < resistance < 20e3
    density = 4 * noise_estimate.BOLTZMANN * (TEMP_C + 273.15) * resistance
    expected = (plain["gain"] ** 2 * density * (10e3 - 20)
                + density * math.pi / 2 * ugf / noise_estimate.OSR)
    measured = series["total"] ** 2 - plain["total"] ** 2
    print(f"series {resistance:.0f} ohm: measured {measured:.4g} V2, expected {expected:.4g} V2")
    assert measured == pytest.approx(expected, rel=0.10)
