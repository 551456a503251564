import pytest

from legrim import state_ranges

POST = """cycles_simulated = 323
o1_min_v = 0.1900
o1_max_v = 1.0900
o2_min_v = -0.2700
o2_max_v = 1.0200
ota1_swing_v = 1.2
ota2_swing_v = 1.05
model_bitstream_mean = 0.796875
model_o1_min_v = 0.1920
model_o1_max_v = 1.0880
model_o2_min_v = -0.2720
model_o2_max_v = 0.9200
"""


def test_ranges_from_a_post_log(tmp_path):
    (tmp_path / "post.log").write_text(POST)
    rows = state_ranges.ranges(tmp_path / "post.log")
    assert rows == [("o1", 0.19, 1.09, 0.192, 1.088, 1.2), ("o2", -0.27, 1.02, -0.272, 0.92, 1.05)]
    lines = state_ranges.table(rows)
    assert len(lines) == 3 and lines[2].split()[-3:] == ["-0.340", "1.150", "1.0500"]


def test_missing_or_repeated_figures_fail(tmp_path):
    (tmp_path / "short.log").write_text(POST.replace("model_o2_max_v = 0.9200\n", ""))
    (tmp_path / "twice.log").write_text(POST + "o1_min_v = 0.1\n")
    (tmp_path / "swapped.log").write_text(POST.replace("o2_min_v = -0.2700", "o2_min_v = 1.2700"))
    for name in ("short.log", "twice.log", "swapped.log", "absent.log"):
        with pytest.raises(state_ranges.RangeError):
            state_ranges.ranges(tmp_path / name)
    assert state_ranges.main([str(tmp_path / "short.log")]) == 1
