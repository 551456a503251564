import math

import pytest

from legrim import trim

GAIN = trim.A1 * trim.CAL_CYCLES


def part(offset_mv, step_mv, reset_gain=20.0):
    """Model first integrator in cal: atest reads after 1 and after 33 cycles."""
    calls = []

    def measure(code):
        calls.append(code)
        per_cycle = trim.A1 * (offset_mv - code * step_mv)
        reset_step = reset_gain * offset_mv
        first = reset_step + per_cycle
        second = reset_step + (1 + trim.CAL_CYCLES) * per_cycle
        return trim.drift_from_reads(first, second)

    measure.calls = calls
    return measure


def best_code(offset_mv, step_mv):
    codes = range(-trim.MAGNITUDE_MAX, trim.MAGNITUDE_MAX + 1)
    return min(codes, key=lambda code: abs(offset_mv - code * step_mv))


STEPS = [0.45, 0.5, 0.55]
FRACTIONS = [0.45, 0.55]


def offsets(step):
    values = [0.49, 3.29]
    values += [(k + fraction) * step for k in (0, 3, 12, 29) for fraction in FRACTIONS]
    return values + [-value for value in values]


@pytest.mark.parametrize("step", STEPS)
def test_rounds_to_nearest_code(step):
    for offset in offsets(step):
        result = trim.search(part(offset, step))
        assert result.code == best_code(offset, step), offset
        assert not result.out_of_range
        residual = trim.offset_from_drift(result.drift)
        assert abs(residual) <= step / 2 + 1e-9
        assert result.step == pytest.approx(GAIN * step)


@pytest.mark.parametrize("step", STEPS)
def test_fraction_picks_side(step):
    for k in (0, 5, 20):
        assert trim.search(part((k + 0.45) * step, step)).code == k
        assert trim.search(part((k + 0.55) * step, step)).code == k + 1
        assert trim.search(part(-(k + 0.45) * step, step)).code == -k
        assert trim.search(part(-(k + 0.55) * step, step)).code == -(k + 1)


def test_sign_bit_follows_drift():
    assert trim.search(part(3.29, 0.5)).code == 7
    assert trim.search(part(-3.29, 0.5)).code == -7
    assert trim.trim_bits(7) == [1, 1, 1, 0, 0, 0]
    assert trim.trim_bits(-7) == [1, 1, 1, 0, 0, 1]
    assert trim.trim_bits(-16) == [0, 0, 0, 0, 1, 1]


def test_reads_without_difference_mistrim():
    # the reset step alone would push a single late read far off
    measure = part(3.29, 0.5)
    late_only = trim.search(lambda code: 20.0 * 3.29 + 33 * trim.A1 * (3.29 - code * 0.5))
    assert late_only.code != trim.search(measure).code


def test_edge_of_range_in_range():
    for offset in (15.4, -15.4):
        result = trim.search(part(offset, 0.5))
        assert result.code == math.copysign(31, offset)
        assert not result.out_of_range
        assert not result.beyond_full_scale


def test_just_past_full_scale():
    for offset in (15.6, -15.6):
        result = trim.search(part(offset, 0.5))
        assert result.code == math.copysign(31, offset)
        assert result.beyond_full_scale
        # 0.1 mV left is within half a step, so the part still trims
        assert not result.out_of_range
        assert trim.offset_from_drift(result.drift) == pytest.approx(math.copysign(0.1, offset))


@pytest.mark.parametrize("step", STEPS)
def test_out_of_range(step):
    for offset in (20.0, -20.0):
        result = trim.search(part(offset, step))
        assert result.out_of_range
        assert result.beyond_full_scale
        assert result.code == math.copysign(31, offset)
    for offset in (15.6, -15.6):
        expected = abs(offset) > 31.5 * step
        assert trim.search(part(offset, step)).out_of_range == expected


def test_search_cost():
    measure = part(7.3, 0.5)
    trim.search(measure)
    assert len(set(measure.calls)) <= 8


def test_offset_conversion():
    assert trim.offset_from_drift(3.2) == pytest.approx(0.25)
    assert trim.offset_from_drift(-6.4) == pytest.approx(-0.5)


@pytest.mark.parametrize("bad", [None, "1.5", float("nan"), float("inf"), True])
def test_garbled_measurement_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: bad)
    with pytest.raises(trim.TrimError):
        trim.drift_from_reads(bad, 1.0)
    with pytest.raises(trim.TrimError):
        trim.drift_from_reads(1.0, bad)


def test_measurement_lost_midway_fails():
    good = part(5.0, 0.5)

    def flaky(code):
        return None if code == 16 else good(code)

    with pytest.raises(trim.TrimError):
        trim.search(flaky)


def test_bad_code_rejected():
    with pytest.raises(trim.TrimError):
        trim.trim_bits(32)
    with pytest.raises(trim.TrimError):
        trim.trim_bits(1.0)


ANSWER = """\
ngspice 51 -> print last_time
last_time = 9.4747061169e-06
window_sump = 9.6961417617e-01
"""


def test_bench_values_parsed():
    from legrim import trim_bench
    assert trim_bench.parse_value("last_time", ANSWER) == pytest.approx(9.4747061169e-06)
    assert trim_bench.parse_value("window_sump", ANSWER) == pytest.approx(0.96961417617)


@pytest.mark.parametrize("broken", [
    ANSWER.replace("window_sump = 9.6961417617e-01\n", ""),
    ANSWER.replace("9.6961417617e-01", "nan"),
    ANSWER.replace("9.6961417617e-01", "9.6961417617e-01 V"),
    ANSWER + "window_sump = 0.1\n",
    "",
])
def test_bench_values_broken_fail(broken):
    from legrim import trim_bench
    with pytest.raises(trim_bench.BenchError):
        trim_bench.parse_value("window_sump", broken)


def test_bench_header_override(tmp_path):
    from legrim import trim_bench
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n.temp -40\n.param vdd=1.62\n.param vddx=2\n")
    text = trim_bench.plain_header(header)
    assert ".temp" not in text and "vdd=1.62" not in text
    assert ".option seed=3" in text and ".param vddx=2" in text


def test_bench_slot_sequence():
    from legrim import trim_bench
    window = trim_bench.SECOND_FREEZE_CYCLE - (trim_bench.FIRST_FREEZE_CYCLE + trim_bench.FREEZE_CYCLES)
    assert window == trim.CAL_CYCLES
    assert trim_bench.SLOT == trim_bench.SECOND_FREEZE_CYCLE + trim_bench.FREEZE_CYCLES
    assert trim_bench.RELEASE_CYCLE == 8
    first, second = trim_bench.slot_times(0), trim_bench.slot_times(1)
    assert second["release"] - first["release"] == pytest.approx(trim_bench.SLOT * trim_bench.PERIOD)
    assert first["release"] < first["first"] < first["second"] < second["release"]
    # each read falls inside its freeze
    start = trim_bench.HOLD
    for key, cycle in (("first", trim_bench.FIRST_FREEZE_CYCLE), ("second", trim_bench.SECOND_FREEZE_CYCLE)):
        freeze_end = trim_bench.rise(start + cycle + trim_bench.FREEZE_CYCLES) - 2e-9
        assert trim_bench.rise(start + cycle) + trim_bench.FREEZE_DELAY < first[key] < freeze_end
    deck = trim_bench.DECK.read_text()
    assert "(hold + 43)*period + 40n}" in deck and "(hold + 9)*period + 40n}" in deck
    assert "(hold + 8)*period}" in deck


def test_bench_deck_includes(tmp_path):
    from legrim import trim_bench
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt legrim_ota1 inp inm\n.ends legrim_ota1\n")
    case = tmp_path / "case.spice"
    case.write_text(".param gate_offset=3m\n")
    deck = trim_bench.compose("* header", netlist, -40, 1.62, 1.98, 1, case)
    assert ".temp -40" in deck and "vdd_start=1.62 vdd_step=1.98 step_slot=1" in deck
    assert f".include {trim_bench.INTEGRATOR}" in deck
    assert deck.index("gate_offset=0") < deck.index(f".include {case}")
    netlist.write_text(".SUBCKT legrim_int1 inp inn\n.ends legrim_int1\n")
    deck = trim_bench.compose("* header", netlist, 27, 1.8, 1.8, 1000)
    assert str(trim_bench.INTEGRATOR) not in deck


def test_bench_without_signoff_fails(monkeypatch, capsys):
    from legrim import trim_bench
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1
