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
