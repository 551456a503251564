import pytest

from legrim import crossings


def test_table_reads_run_logs(tmp_path):
    run = tmp_path / "startup.slow_cold" / "spec" / "startup" / "slow_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("noise\nsettle_cycles = 10\nsettle_cycles_note = x\n")
    other = tmp_path / "ota1_ac.fast_hot_low_supply"
    other.mkdir()
    (other / "post.log").write_text("phase_margin_deg = 65.5\n")
    rows = crossings.table(tmp_path)
    assert rows[0] == ("ota1_ac", "fast_hot_low_supply", "dc_gain_db missing, phase_margin_deg 65.5, headroom_min_v missing")
    assert rows[1] == ("startup", "slow_cold", "settle_cycles 10")


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        crossings.table(tmp_path)
    assert crossings.main([str(tmp_path / "absent")]) == 1
