import math
import os
import re
import subprocess

import numpy as np
import pytest

from legrim import noise_estimate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
TEMP_C = 85.0


def grid(low=20.0, high=100e9, per_decade=40):
    # the bench's own grid, dec 40 from 20 Hz to 100 GHz
    count = int(round(per_decade * math.log10(high / low))) + 1
    return low * 10 ** (np.arange(count) / per_decade)


def lorentzian(frequency, density, corner):
    return density / np.sqrt(1 + (frequency / corner) ** 2)


def test_band_power_single_pole():
    frequency = grid()
    corner = 50e6
    power = noise_estimate.band_power(frequency, lorentzian(frequency, 10e-9, corner), 1e4, frequency[-1])
    expected = 1e-16 * corner * (math.atan(frequency[-1] / corner) - math.atan(1e4 / corner))
    assert power == pytest.approx(expected, rel=1e-3)


def test_band_power_flicker_between_grid_points():
    frequency = grid()
    # 1/f power: the integral from 20 Hz to 10 kHz is K ln(500), and 10 kHz is not a grid point
    power = noise_estimate.band_power(frequency, np.sqrt(1e-12 / frequency), 20, 1e4)
    assert power == pytest.approx(1e-12 * math.log(500), rel=1e-6)


def test_band_outside_spectrum_fails():
    frequency = grid(low=1e3)
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.band_power(frequency, np.full(frequency.size, 1e-9), 20, 1e4)


def rolled_off_power(flicker, white, corner, low, high):
    # integral of (flicker / f + white) / (1 + (f / corner)^2) from low to high
    def primitive(f):
        return (flicker * (math.log(f) - 0.5 * math.log(corner ** 2 + f ** 2))
                + white * corner * math.atan(f / corner))
    return primitive(high) - primitive(low)


def test_estimate_parts():
    frequency = grid()
    # flicker of 100 nV/rtHz at 1 kHz over 12 nV/rtHz of white noise, both rolled off at 40 MHz
    flicker, white, corner = 1e-11, 1.44e-16, 40e6
    density = np.sqrt((flicker / frequency + white) / (1 + (frequency / corner) ** 2))
    parts = noise_estimate.estimate(2e-12, 2.2e-12, frequency, density, 85)
    inband = rolled_off_power(flicker, white, corner, 20, 1e4)
    sampled = rolled_off_power(flicker, white, corner, 1e4, frequency[-1])
    assert parts["inband"] == pytest.approx(math.sqrt(inband), rel=1e-3)
    assert parts["sample_phase2"] == pytest.approx(math.sqrt(sampled), rel=1e-3)
    assert parts["phase2"] == pytest.approx(math.sqrt(sampled / 128), rel=1e-3)
    # kT of 2.2 pF on each side at 85 C over 2 pF is 73.8 uV a sample, 6.52 uV in band
    assert parts["sample_phase1"] * 1e6 == pytest.approx(73.8, rel=0.01)
    assert parts["phase1"] * 1e6 == pytest.approx(6.52, rel=0.01)
    assert parts["gain"] == pytest.approx(1.1)
    assert parts["total"] == pytest.approx(math.sqrt(parts["inband"] ** 2 + parts["phase2"] ** 2 + parts["phase1"] ** 2))


def test_spectrum_not_fallen_off_fails():
    frequency = grid()
    with pytest.raises(noise_estimate.NoiseDataError, match="fallen off"):
        noise_estimate.estimate(2e-12, 2.2e-12, frequency, np.full(frequency.size, 1e-9), 85)


def test_spectrum_without_band_fails():
    frequency = grid(low=1e3)
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.estimate(2e-12, 2.2e-12, frequency, lorentzian(frequency, 1e-8, 40e6), 85)


def test_missing_part_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_cs1_f = 2e-12\n")
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.read_parts(str(log))


def test_garbled_part_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_cs1_f = 2e-12\nnoise_top_f = nan\n")
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.read_parts(str(log))


def test_top_below_cs1_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_cs1_f = 2e-12\nnoise_top_f = 1.9e-12\n")
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.read_parts(str(log))


@pytest.mark.parametrize("rows", [
    "1e3 1e-9\n1e4 x\n1e5 1e-9\n",
    "1e3 1e-9\n1e4 1e-9 1\n1e5 1e-9\n",
    "1e3 1e-9\n1e4 nan\n1e5 1e-9\n",
    "1e3 1e-9\n1e5 1e-9\n1e4 1e-9\n",
    "1e3 1e-9\n1e4 1e-9\n",
])
def test_garbled_spectrum_fails(tmp_path, rows):
    path = tmp_path / "noise_phase2.txt"
    path.write_text(rows)
    with pytest.raises(noise_estimate.NoiseDataError):
        noise_estimate.read_spectrum(str(path))


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_estimate.main([]) == 1


def test_missing_spectrum_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("noise_cs1_f = 2e-12\nnoise_top_f = 2.2e-12\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_estimate.main([]) == 1


def run_noise(directory, change=None):
    # the bench on the schematic with the kit models at tt and 85 c, changed by change(body)
    body = open(os.path.join(ROOT, "benches", "noise.sp")).read().split("\n", 1)[1]
    for name in ("circuits/legrim_int1.spice", "benches/loads.spice"):
        body = body.replace(f".include {name}", f".include {os.path.join(ROOT, name)}")
    if change:
        body = change(body)
    cells = "".join(f".include {os.path.join(ROOT, 'circuits', name)}\n"
                    for name in ("legrim_ota1.spice", "legrim_bias.spice", "legrim_trimdac.spice"))
    deck = f"* noise known answer\n.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp {TEMP_C}\n.param vdd=1.8\n{cells}{body}"
    body = deck.replace("$ROOT", ROOT)
    path = os.path.join(directory, "deck.sp")
    with open(path, "w") as handle:
        handle.write(body)
    result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Transient op" not in result.stdout, "the operating point fell back to a transient one"
    log = os.path.join(directory, "run.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    parts = noise_estimate.read_parts(log)
    frequency, density = noise_estimate.read_spectrum(os.path.join(directory, noise_estimate.SPECTRUM))
    value = noise_estimate.estimate(parts["noise_cs1_f"], parts["noise_top_f"], frequency, density, TEMP_C)
    return parts, value, result.stdout


def added_units(body):
    # one more cs1 unit from each top plate to ground
    anchor = "* sampling capacitor probe"
    assert anchor in body
    return body.replace(anchor, "xextrap xint1.topp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65\n"
                                "xextram xint1.topn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65\n" + anchor, 1)


def series_gate(body):
    # a kit resistor between one summing node and its gate, and a copy that measures its value
    ports = "outp outm sump summ sump summ vrefp"
    assert ports in body and ".control\n" in body
    body = body.replace(ports, "outp outm sump summ seriesin summ vrefp")
    body = body.replace("* sampling capacitor probe",
                        "xseries sump seriesin 0 sky130_fd_pr__res_high_po_0p69 l=21\n"
                        "xcopy copyin 0 0 sky130_fd_pr__res_high_po_0p69 l=21\nvcopy copyin 0 1\n"
                        "* sampling capacitor probe", 1)
    return body.replace(".control\n", ".control\nop\nlet resistance = 1 / abs(i(vcopy))\n"
                                      "echo \"series_ohm = $&resistance\"\n", 1)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_noise(str(tmp_path_factory.mktemp("plain")))


def test_top_capacitance_known_answer(plain, tmp_path):
    parts, _, _ = plain
    extra, _, _ = run_noise(str(tmp_path), added_units)
    unit = parts["noise_cs1_f"] / 4
    print(f"top node {parts['noise_top_f']:.4g} F, with a unit more {extra['noise_top_f']:.4g} F, unit {unit:.4g} F")
    assert extra["noise_top_f"] - parts["noise_top_f"] == pytest.approx(unit, rel=0.02)


def test_series_resistor_known_answer(plain, tmp_path):
    _, base, _ = plain
    _, series, output = run_noise(str(tmp_path), series_gate)
    resistance = float(re.search(r"series_ohm = (\S+)", output).group(1))
    assert 5e3 < resistance < 20e3
    # in band the resistor's noise adds to the ota's like offset, through the top-plate divider
    density = 4 * noise_estimate.BOLTZMANN * (TEMP_C + 273.15) * resistance
    expected = base["gain"] ** 2 * density * (noise_estimate.BAND_HZ - noise_estimate.BAND_LOW_HZ)
    measured = series["inband"] ** 2 - base["inband"] ** 2
    print(f"series {resistance:.0f} ohm: measured {measured:.4g} V2, expected {expected:.4g} V2")
    assert measured == pytest.approx(expected, rel=0.10)
