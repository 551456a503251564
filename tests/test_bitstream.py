import numpy as np
import pytest

from legrim import bitstream

PERIOD = 390.625e-9
VDD = 1.8


def waveform(bits, late_change=False, reset_cycles=8, inputs=None, first=None):
    """Every saved vector as ngspice would write them, in the order of bitstream.VECTORS.

    o2 holds inputs[k] through phase 1 of cycle k and moves to the next value in phase 2, the strobe
    rises 2 ns into phase 1 and dout settles after it. Without inputs o2 agrees with every decision.
    """
    bits = [0] * reset_cycles + list(bits)
    if inputs is None:
        inputs = [0.2 * (2 * bit - 1) for bit in bits]
    else:
        inputs = [0.0] * reset_cycles + list(inputs)
    if first is None:
        first = [0.1] * len(bits)
    else:
        first = [0.0] * reset_cycles + list(first)
    inputs = inputs + inputs[-1:]
    first = first + first[-1:]
    rows = []
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD
        level = VDD * bit
        previous = rows[-1][2] if rows else 0.0
        late = VDD * (1 - bit) if late_change else level
        level_reset = VDD if cycle < reset_cycles else 0.0
        now, after = inputs[cycle], inputs[cycle + 1]
        held, next_first = first[cycle], first[cycle + 1]
        # time, clock, strobe, dout, o1, o2
        points = [
            (start, 0.0, 0.0, previous, held, now),
            (start + 1e-9, VDD, 0.0, previous, held, now),
            (start + 2e-9, VDD, 0.0, previous, held, now),
            (start + 3e-9, VDD, VDD, previous, held, now),
            (start + 5e-9, VDD, VDD, level, held, now),
            (start + PERIOD / 2, VDD, VDD, level, held, now),
            (start + PERIOD / 2 + 1e-9, 0.0, 0.0, level, held, now),
            (start + PERIOD - 2e-9, 0.0, 0.0, late, next_first, after),
        ]
        for t, clock, strobe, dout, o1, o2 in points:
            rows.append((t, clock, dout, level_reset, strobe, 0.9 + o1 / 2, 0.9 - o1 / 2, 0.9 + o2 / 2, 0.9 - o2 / 2))
    columns = np.array(rows).T
    return columns[0], dict(zip(bitstream.VECTORS, columns[1:]))


def write(path, time, vectors):
    columns = []
    for name in bitstream.VECTORS:
        columns += [time, vectors[name]]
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
    time, vectors = waveform([1] * 300)
    np.savetxt(tmp_path / "bitstream.txt", np.column_stack([time, vectors["clk"], time, vectors["dout"]]))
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


def test_glitch_on_the_supply_ramp_is_no_release(tmp_path):
    # reset follows the supply up and crosses the threshold twice within a nanosecond
    bits = [1] * 32 + pattern(192, 256)
    time, vectors = waveform(bits, reset_cycles=40)
    rst = np.where(time <= PERIOD, 0.0, vectors["rst"])
    rst = np.where(np.isclose(time, PERIOD + 2e-9, rtol=0, atol=1e-13), 0.0, rst)
    write(tmp_path / "bitstream.txt", time, dict(vectors, rst=rst))
    mean, _, _, resets = bitstream.measure(tmp_path / "bitstream.txt", 0.5, VDD)
    assert mean == pytest.approx(0.5) and resets == 0
    assert bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)[0] == 0


def test_reset_never_released_or_never_asserted_fails(tmp_path):
    time, vectors = waveform([1] * 300)
    write(tmp_path / "bitstream.txt", time, dict(vectors, rst=np.full_like(time, VDD)))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)
    write(tmp_path / "bitstream.txt", time, dict(vectors, rst=np.zeros_like(time)))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(tmp_path / "bitstream.txt", 0.0, VDD)


def test_reset_inside_window_counted(tmp_path):
    bits = [0] * 32 + pattern(192, 256)
    time, vectors = waveform(bits)
    pulse = (time > 100 * PERIOD) & (time < 103 * PERIOD)
    vectors["rst"] = np.where(pulse, VDD, vectors["rst"])
    write(tmp_path / "bitstream.txt", time, vectors)
    _, _, _, resets = bitstream.measure(tmp_path / "bitstream.txt", 0.5, VDD)
    assert resets == 3


def decisions(tmp_path, bits, inputs, **options):
    write(tmp_path / "bitstream.txt", *waveform(bits, inputs=inputs, **options))
    return bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)


def test_known_wrong_decisions(tmp_path):
    bits = [0] * 32 + pattern(192, 256)
    inputs = [0.2 * (2 * bit - 1) for bit in bits]
    # four wrong decisions above the deadband, one inside it and one in the settling cycles
    inputs[40] = -inputs[40]
    inputs[100] = 0.49 if bits[100] == 0 else -0.49
    inputs[287] = -inputs[287]
    inputs[150] = 0.015 if bits[150] == 0 else -0.015
    inputs[200] = 0.008 if bits[200] == 0 else -0.008
    inputs[10] = -inputs[10]
    wrong, largest, _ = decisions(tmp_path, bits, inputs)
    assert wrong == 4
    assert largest == pytest.approx(0.49)


def test_decisions_that_agree_count_none(tmp_path):
    bits = [1] * 32 + pattern(192, 256)
    wrong, largest, _ = decisions(tmp_path, bits, None)
    assert wrong == 0 and largest == 0.0


def test_swapped_sign_caught(tmp_path):
    bits = [0] * 32 + pattern(192, 256)
    time, vectors = waveform(bits)
    vectors["o2p"], vectors["o2m"] = vectors["o2m"], vectors["o2p"]
    write(tmp_path / "bitstream.txt", time, vectors)
    wrong, largest, _ = bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)
    assert wrong == 256
    assert largest == pytest.approx(0.2)


def test_input_read_at_strobe_not_after(tmp_path):
    # o2 follows the decision 2 ns after the strobe rises; the input before it decides
    bits = [0] * 32 + pattern(192, 256)
    inputs = [0.1 * (2 * bit - 1) for bit in bits]
    time, vectors = waveform(bits, inputs=inputs)
    kick = np.zeros_like(time)
    for start in 8 * PERIOD + np.arange(288) * PERIOD:
        inside = (time >= start + 5e-9) & (time <= start + PERIOD / 2)
        kick[inside] = -0.3
    vectors["o2p"] = vectors["o2p"] + kick / 2
    vectors["o2m"] = vectors["o2m"] - kick / 2
    write(tmp_path / "bitstream.txt", time, vectors)
    wrong, _, _ = bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)
    assert wrong == 0


def test_integrator_ranges_over_window(tmp_path):
    bits = [1] * 32 + pattern(128, 256)
    inputs = [0.3 * (2 * bit - 1) for bit in bits]
    inputs[0] = 1.5
    inputs[150] = 0.45
    first = [0.25] * 288
    first[0] = -1.2
    first[60] = -0.35
    first[61] = 0.6
    time, vectors = waveform(bits, inputs=inputs, first=first)
    # a phase-2 spike on o1 is not a state of the loop
    spike = (time > 100.5 * PERIOD) & (time < 100.9 * PERIOD)
    vectors["o1p"] = np.where(spike, vectors["o1p"] + 0.5, vectors["o1p"])
    write(tmp_path / "bitstream.txt", time, vectors)
    _, _, ranges = bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)
    assert ranges["o2"] == (pytest.approx(-0.3), pytest.approx(0.45))
    assert ranges["o1"] == (pytest.approx(-0.35), pytest.approx(0.6))


def test_short_or_garbled_records_fail(tmp_path):
    with pytest.raises(bitstream.BitstreamError):
        decisions(tmp_path, [1] * 250, None)
    time, vectors = waveform([0] * 32 + pattern(192, 256))
    write(tmp_path / "bitstream.txt", time, vectors)
    data = np.loadtxt(tmp_path / "bitstream.txt")
    shifted = data.copy()
    shifted[5, 6] += 1e-9
    np.savetxt(tmp_path / "bitstream.txt", shifted)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)
    np.savetxt(tmp_path / "bitstream.txt", data[:, :-2])
    with pytest.raises(bitstream.BitstreamError):
        bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)
    np.savetxt(tmp_path / "bitstream.txt", data)
    bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)
    lines = (tmp_path / "bitstream.txt").read_text().splitlines()
    (tmp_path / "bitstream.txt").write_text("\n".join(lines[:100] + [lines[100][:40]] + lines[101:]))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)


def test_missing_strobe_fails(tmp_path):
    time, vectors = waveform([0] * 32 + pattern(192, 256))
    vectors["strobe"] = np.where(time > 150 * PERIOD, 0.0, vectors["strobe"])
    write(tmp_path / "bitstream.txt", time, vectors)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.check_decisions(tmp_path / "bitstream.txt", VDD)
