import numpy as np
import pytest

from legrim import bitstream

PERIOD = 390.625e-9
VDD = 1.8


def waveform(bits, late_change=False, reset_cycles=8):
    """Clock, dout and rst as ngspice would write them: dout settles after the rising edge."""
    time, clock, dout, reset = [], [], [], []
    bits = [0] * reset_cycles + list(bits)
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD
        level = VDD * bit
        previous = dout[-1] if dout else 0.0
        points = [
            (start, 0.0, previous),
            (start + 1e-9, VDD, previous),
            (start + 5e-9, VDD, level),
            (start + PERIOD / 2, VDD, level),
            (start + PERIOD / 2 + 1e-9, 0.0, level),
            (start + PERIOD - 2e-9, 0.0, level),
        ]
        if late_change:
            # a decision that moves dout late in the low phase only
            points[-1] = (start + PERIOD - 2e-9, 0.0, VDD * (1 - bit))
        level_reset = VDD if cycle < reset_cycles else 0.0
        for t, c, d in points:
            time.append(t)
            clock.append(c)
            dout.append(d)
            reset.append(level_reset)
    return np.array(time), np.array(clock), np.array(dout), np.array(reset)


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def pattern(ones, cycles):
    """A pattern with `ones` ones spread over `cycles` cycles."""
    return [int((k + 1) * ones // cycles - k * ones // cycles) for k in range(cycles)]


def test_known_mean(tmp_path):
    bits = [0] * 32 + pattern(192, 256)
    write(tmp_path / "bitstream.txt", *waveform(bits))
    mean, error, cycles, resets = bitstream.measure(tmp_path / "bitstream.txt", 0.5, VDD)
    assert cycles == 296 and resets == 0
    assert mean == pytest.approx(0.5)
    assert error == pytest.approx(0.0)


def test_negative_input_and_settling_cycles_skipped(tmp_path):
    bits = [1] * 32 + pattern(64, 256)
    write(tmp_path / "bitstream.txt", *waveform(bits))
    mean, error, _, _ = bitstream.measure(tmp_path / "bitstream.txt", -0.5, VDD)
    assert mean == pytest.approx(-0.5)
    assert error == pytest.approx(0.0)
    mean, error, _, _ = bitstream.measure(tmp_path / "bitstream.txt", 0.5, VDD)
    assert error == pytest.approx(1.0)


def test_sampled_on_falling_edge(tmp_path):
    # dout is inverted late in each cycle; the falling-edge sample still sees the decision
    bits = [0] * 32 + [1] * 256
    write(tmp_path / "bitstream.txt", *waveform(bits, late_change=True))
    mean, _, _, _ = bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)
    assert mean == pytest.approx(1.0)


def test_too_few_cycles_fail(tmp_path):
    write(tmp_path / "bitstream.txt", *waveform([1] * 200))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "absent.txt", 0.0, VDD)
    (tmp_path / "bitstream.txt").write_text("0 0 0 x\n1 1 1 1\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)
    time, clock, _, _ = waveform([1] * 300)
    write(tmp_path / "bitstream.txt", time, clock)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)


def test_main_fails_without_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_XIN", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bitstream.main() == 1


def test_window_counted_from_reset_release(tmp_path):
    # a longer reset moves the window: the 32 settling cycles start at the release
    bits = [1] * 32 + pattern(192, 256)
    write(tmp_path / "bitstream.txt", *waveform(bits, reset_cycles=40))
    mean, _, cycles, resets = bitstream.measure(tmp_path / "bitstream.txt", 0.5, VDD)
    assert mean == pytest.approx(0.5) and cycles == 328 and resets == 0


def test_reset_never_released_or_never_asserted_fails(tmp_path):
    time, clock, dout, reset = waveform([1] * 300)
    write(tmp_path / "bitstream.txt", time, clock, dout, np.full_like(reset, VDD))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)
    write(tmp_path / "bitstream.txt", time, clock, dout, np.zeros_like(reset))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)


def test_reset_inside_window_counted(tmp_path):
    bits = [0] * 32 + pattern(192, 256)
    time, clock, dout, reset = waveform(bits)
    pulse = (time > 100 * PERIOD) & (time < 103 * PERIOD)
    reset = np.where(pulse, VDD, reset)
    write(tmp_path / "bitstream.txt", time, clock, dout, reset)
    _, _, _, resets = bitstream.measure(tmp_path / "bitstream.txt", 0.5, VDD)
    assert resets == 3
