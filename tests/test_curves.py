import re
import struct

import numpy as np
import pytest

from legrim import curves, sndr

MARGINS = {"tt": (62.0, 70.0, 66.0), "fast_hot": (48.0, 57.0, 52.0)}


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def assert_small_png(path):
    assert png_size(path) == (640, 400)
    assert path.stat().st_size < 100_000


def two_pole(path, margin_deg, ugf=20e6, gain=5e3):
    # one dominant pole and a second pole placed for the wanted margin, beta 0.5
    frequency = np.logspace(1, 10, 361)
    second = ugf / np.tan(np.radians(90 - margin_deg))
    first = ugf * np.sqrt(1 + (ugf / second) ** 2) / (gain * 0.5)
    vout = -gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    vsum = 0.5 * vout
    with open(path, "w") as handle:
        for f, s, o in zip(frequency, vsum, vout):
            handle.write(f" {f:.10e} {s.real:.10e} {s.imag:.10e} {f:.10e} 1.0 0.0 {f:.10e} {o.real:.10e} {o.imag:.10e}\n")


def ota1_runs(root, margins=MARGINS):
    for corner, values in margins.items():
        folder = root / "spec" / "ota1_ac" / corner
        folder.mkdir(parents=True)
        for network, margin in zip(("phase1", "phase2", "frozen"), values):
            two_pole(folder / f"ota1_{network}.txt", margin)
    return root


def trim_log(path, residuals, untrimmed=2.0):
    lines = [f"residual_{name}_mv = {value:g}" for name, value in residuals.items()]
    worst = max(abs(value) for value in residuals.values())
    lines += [f"offset_untrimmed_mv = {untrimmed:g}", f"offset_trimmed_mv = {worst:g}", "trim_code = 4"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def trim_runs(root, worst_corner, worst_sample):
    for corner in ("tt", "fast_hot"):
        for sample in (1, 2, 3):
            scale = 3.0 if (corner, sample) == (worst_corner, worst_sample) else 1.0
            residuals = {"1p62v_m40c": -0.05 * scale * sample, "1p98v_m40c": 0.04 * scale,
                         "1p62v_85c": 0.1 * scale, "1p98v_85c": -0.07 * scale}
            trim_log(root / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log", residuals)
    return root


def ideal_record(amplitude, length=4096, tone_bin=3, settle=64):
    n = np.arange(settle + length)
    return sndr.ideal_loop(amplitude * np.sin(2 * np.pi * tone_bin * n / length))[settle:]


# loop gain

def test_loop_gain_plot(tmp_path):
    runs = ota1_runs(tmp_path / "run")
    # a parameter sweep's runs are not corners of the plot
    sweep_folder = runs / "spec" / "ota1_ac" / "tt_xcm_0.75"
    sweep_folder.mkdir()
    out = tmp_path / "loop.png"
    caption = curves.plot_loop_gain([runs], out)
    assert_small_png(out)
    assert str(runs) in caption
    margins = re.findall(r"(tt|fast_hot) (\d+\.\d), (\d+\.\d), (\d+\.\d)", caption)
    assert [corner for corner, *_ in margins] == ["tt", "fast_hot"]
    for corner, *values in margins:
        expected = MARGINS[corner]
        # printed in phase 2, phase 1, frozen order
        assert [float(value) for value in values] == pytest.approx([expected[1], expected[0], expected[2]], abs=1)


def test_loop_gain_from_one_run_folder(tmp_path):
    runs = ota1_runs(tmp_path / "run")
    out = tmp_path / "loop.png"
    caption = curves.plot_loop_gain([runs / "spec" / "ota1_ac" / "fast_hot"], out, source="signoff sim x")
    assert out.is_file()
    assert "fast_hot 57.0, 48.0, 52.0" in caption
    assert "Made by signoff sim x." in caption


def test_loop_gain_missing_network_fails(tmp_path):
    runs = ota1_runs(tmp_path / "run")
    (runs / "spec" / "ota1_ac" / "tt" / "ota1_frozen.txt").unlink()
    out = tmp_path / "loop.png"
    with pytest.raises(curves.CurveError, match="ota1_frozen.txt"):
        curves.plot_loop_gain([runs], out)
    assert not out.exists()


def test_loop_gain_garbled_file_fails(tmp_path):
    runs = ota1_runs(tmp_path / "run")
    path = runs / "spec" / "ota1_ac" / "fast_hot" / "ota1_phase1.txt"
    lines = path.read_text().splitlines()
    lines[20] = "1.0e3 nonsense"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(curves.CurveError, match="not a number row"):
        curves.plot_loop_gain([runs], tmp_path / "loop.png")


@pytest.mark.parametrize("make", ["absent", "empty"])
def test_loop_gain_without_runs_fails(tmp_path, make):
    folder = tmp_path / "run"
    if make == "empty":
        folder.mkdir()
    with pytest.raises(curves.CurveError, match="no run folder|holds no ota1_ac run"):
        curves.plot_loop_gain([folder], tmp_path / "loop.png")
    with pytest.raises(curves.CurveError, match="no ota1_ac run folder given"):
        curves.plot_loop_gain([], tmp_path / "loop.png")


# trim residuals

@pytest.mark.parametrize("worst", [("tt", 2), ("fast_hot", 3)])
def test_trim_plot_names_the_worst_sample(tmp_path, worst):
    runs = trim_runs(tmp_path / "run", *worst)
    # another bench's runs beside the trim runs are not read
    (runs / "spec" / "trim_cal_sweep" / "tt").mkdir(parents=True)
    (runs / "spec" / "trim_cal_sweep" / "tt" / "command.log").write_text("garbage\n")
    out = tmp_path / "trim.png"
    caption = curves.plot_trim([runs], out)
    assert_small_png(out)
    assert f"({worst[0]} sample {worst[1]})" in caption
    assert "6 trim runs (3 at tt, 3 at fast_hot)" in caption
    assert "specification's 1 mV" in caption


def test_trim_plot_takes_folders_of_several_corners(tmp_path):
    trim_runs(tmp_path / "all", "tt", 1)
    folders = [tmp_path / "all" / "spec" / "trim" / f"{corner}_sample_{sample}"
               for corner in ("fast_hot", "tt") for sample in (1, 2)]
    caption = curves.plot_trim(folders, tmp_path / "trim.png")
    assert "4 trim runs (2 at tt, 2 at fast_hot)" in caption


def test_trim_plot_refuses_a_run_twice(tmp_path):
    runs = trim_runs(tmp_path / "run", "tt", 1)
    with pytest.raises(curves.CurveError, match="more than once"):
        curves.plot_trim([runs, runs / "spec" / "trim" / "tt_sample_1"], tmp_path / "trim.png")


def test_trim_unfinished_run_fails(tmp_path):
    runs = trim_runs(tmp_path / "run", "tt", 1)
    (runs / "spec" / "trim" / "tt_sample_2" / "command.log").write_text("trim bench failed: ngspice ended\n")
    out = tmp_path / "trim.png"
    with pytest.raises(curves.CurveError, match="tt_sample_2.*no residual"):
        curves.plot_trim([runs], out)
    assert not out.exists()


def test_trim_missing_log_fails(tmp_path):
    runs = trim_runs(tmp_path / "run", "tt", 1)
    (runs / "spec" / "trim" / "fast_hot_sample_3" / "command.log").unlink()
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.plot_trim([runs], tmp_path / "trim.png")


def test_trim_inconsistent_log_fails(tmp_path):
    runs = trim_runs(tmp_path / "run", "tt", 1)
    path = runs / "spec" / "trim" / "tt_sample_3" / "command.log"
    path.write_text(re.sub(r"offset_trimmed_mv = .*", "offset_trimmed_mv = 0.01", path.read_text()))
    with pytest.raises(curves.CurveError, match="below the largest residual"):
        curves.plot_trim([runs], tmp_path / "trim.png")


def test_trim_repeated_figure_fails(tmp_path):
    runs = trim_runs(tmp_path / "run", "tt", 1)
    path = runs / "spec" / "trim" / "tt_sample_3" / "command.log"
    path.write_text(path.read_text() + "offset_trimmed_mv = 0.5\n")
    with pytest.raises(curves.CurveError, match="printed twice"):
        curves.plot_trim([runs], tmp_path / "trim.png")


# model spectrum

def test_spectrum_plot(tmp_path):
    record = tmp_path / "record.txt"
    np.savetxt(record, ideal_record(0.5), fmt="%d")
    out = tmp_path / "spectrum.png"
    caption = curves.plot_spectrum(record, out, source="legrim.sndr.ideal_loop")
    assert_small_png(out)
    assert str(record) in caption and "Made by legrim.sndr.ideal_loop." in caption
    assert "-6.02 dBFS" in caption
    measured = float(re.search(r"SNDR in the 10 kHz band is ([\d.]+) dB", caption)[1])
    assert measured == pytest.approx(sndr.sndr(ideal_record(0.5), 2.56e6, 10e3, 3)[0], abs=0.05)


def test_spectrum_plot_finds_the_tone(tmp_path):
    record = tmp_path / "record.txt"
    np.savetxt(record, ideal_record(0.1, tone_bin=7), fmt="%d")
    caption = curves.plot_spectrum(record, tmp_path / "spectrum.png")
    assert f"tone at {7 * 2.56e6 / 4096:.4g} Hz is -20.00 dBFS" in caption


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("", "0 samples"),
                                           ("1\n-1\n0.5 0.5\n" * 50, "columns|one number"),
                                           ("1\nx\n" * 100, "one number a line")])
def test_spectrum_bad_record_fails(tmp_path, text, message):
    record = tmp_path / "record.txt"
    if text is not None:
        record.write_text(text)
    out = tmp_path / "spectrum.png"
    with pytest.raises(sndr.RecordError, match=message):
        curves.plot_spectrum(record, out)
    assert not out.exists()


# sndr against amplitude

def test_sndr_curve_plot(tmp_path):
    amplitudes = np.arange(-80, 1, 10)
    values = [sndr.sndr(ideal_record(10 ** (a / 20)), 2.56e6, 10e3, 3)[0] for a in amplitudes]
    table = tmp_path / "sndr.txt"
    # written highest amplitude first, so the reader must sort
    np.savetxt(table, np.column_stack([amplitudes, values])[::-1], fmt="%.2f", header="amplitude_dbfs sndr_db")
    out = tmp_path / "sndr.png"
    caption = curves.plot_sndr_curve(table, out, source="legrim.sndr.ideal_loop")
    assert_small_png(out)
    peak = int(np.argmax(values))
    assert f"peak is {values[peak]:.1f} dB at {amplitudes[peak]:g} dBFS" in caption
    assert f"{len(amplitudes)} runs" in caption and str(table) in caption


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("", "0 rows"), ("-6 80\n", "1 rows"),
                                           ("-6\n-12\n", "expected amplitude"), ("-6 80\n-12 x\n", "two numbers"),
                                           ("-6 80\n3 70\n", "beyond full scale"), ("-6 80\n-6 81\n", "twice"),
                                           ("-6 80\n-12 nan\n", "expected amplitude")])
def test_sndr_curve_bad_table_fails(tmp_path, text, message):
    table = tmp_path / "sndr.txt"
    if text is not None:
        table.write_text(text)
    out = tmp_path / "sndr.png"
    with pytest.raises(curves.CurveError, match=message):
        curves.plot_sndr_curve(table, out)
    assert not out.exists()


# command line

def test_command_writes_figure_and_caption(tmp_path, capsys):
    runs = trim_runs(tmp_path / "run", "tt", 1)
    out = tmp_path / "figures" / "trim.png"
    assert curves.main(["trim", str(runs), "--out", str(out), "--source", "signoff run"]) == 0
    assert out.is_file()
    assert "Made by signoff run." in (tmp_path / "figures" / "trim.caption.txt").read_text()


def test_command_failure_leaves_no_figure(tmp_path, capsys):
    runs = trim_runs(tmp_path / "run", "tt", 1)
    out = tmp_path / "trim.png"
    assert curves.main(["trim", str(runs), "--out", str(out)]) == 0
    (runs / "spec" / "trim" / "tt_sample_1" / "command.log").write_text("")
    assert curves.main(["trim", str(runs), "--out", str(out)]) == 1
    assert "no residual" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "trim.caption.txt").exists()


def test_command_never_overwrites_its_input(tmp_path):
    table = tmp_path / "sndr.caption.txt"
    table.write_text("-6 80\n-12 75\n")
    with pytest.raises(SystemExit):
        curves.main(["sndr", str(table), "--out", str(tmp_path / "sndr.png")])
    assert table.read_text() == "-6 80\n-12 75\n"
