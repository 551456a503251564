import pytest

from legrim import sndr_curve


def test_peak_of_a_known_curve():
    table = [(-80, 4.1), (-10, 76.0), (-6, 80.2), (-3, 82.5), (-1, 71.0), (0, 12.0)]
    assert sndr_curve.peak(table) == (-3.0, 82.5)


def test_peak_refuses_a_garbled_curve():
    for table in ([(-6, 80.2)], [(-6, 80.2, 1.0), (-3, 82.5, 1.0)], [(-6, float("nan")), (-3, 82.5)], []):
        with pytest.raises(ValueError):
            sndr_curve.peak(table)


def test_amplitude_names():
    assert [sndr_curve.name(level) for level in (-80, -6, 0)] == ["m80", "m6", "0"]
    assert sndr_curve.AMPLITUDES_DBFS[0] == -80 and sndr_curve.AMPLITUDES_DBFS[-1] == 0
