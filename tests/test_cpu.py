import os

import pytest

from legrim import cpu


def write_run(folder, bench, where, text, name="run.log"):
    path = folder / "spec" / bench / where
    path.mkdir(parents=True)
    (path / name).write_text(text)


def test_figures_add_simulator_and_post():
    text = "cycles_simulated = 296\ncpu_seconds = 120.5\nmean_error = 0.01\npost_cpu_seconds = 30\n"
    assert cpu.figures(text) == {"cycles_simulated": 296.0, "cpu_seconds": 150.5}


def test_figures_take_the_last_value_of_a_name():
    text = "cpu_seconds = 10\ncpu_seconds = 25\n"
    assert cpu.figures(text)["cpu_seconds"] == 25.0


def test_figures_ignore_text_around_a_name():
    assert cpu.figures("total cpu_seconds were 12\nxcycles_simulated = 3\n") == {}


def test_own_process_time_is_read():
    seconds = cpu.process_seconds(os.getpid())
    assert 0 <= seconds <= cpu.own_seconds() + 1


def test_no_simulator_above_fails():
    with pytest.raises(cpu.CpuError):
        cpu.simulator_seconds(name="no-such-simulator")


def test_tally_by_bench_with_weights(tmp_path):
    write_run(tmp_path, "bitstream", "tt_0.5", "cycles_simulated = 300\ncpu_seconds = 600\n")
    write_run(tmp_path, "bitstream", "tt_-0.5", "cycles_simulated = 300\ncpu_seconds = 540\n")
    write_run(tmp_path, "trim", "tt_sample1", "cycles_simulated = 400\ncpu_seconds = 1200\n", "command.log")
    benches, missing = cpu.tally([tmp_path])
    assert missing == []
    assert benches["bitstream"] == {"runs": 2, "cycles": 600.0, "seconds": 1140.0, "longest": 600.0}
    text = cpu.report(benches, missing, 2)
    assert "cpu_minutes = 39.0" in text
    # 600 modulator cycles and 400 first-integrator cycles at 0.75
    assert "modulator-cycle equivalents: 900" in text


def test_model_cycles_are_no_transistor_cycles(tmp_path):
    write_run(tmp_path, "model_sndr", "tt", "cycles_simulated = 66560\ncpu_seconds = 20\n", "command.log")
    write_run(tmp_path, "power", "tt", "cycles_simulated = 99\ncpu_seconds = 60\n")
    benches, missing = cpu.tally([tmp_path])
    assert "modulator-cycle equivalents: 99" in cpu.report(benches, missing, 2)


def test_run_without_cpu_is_listed(tmp_path):
    write_run(tmp_path, "power", "tt", "cycles_simulated = 99\n")
    benches, missing = cpu.tally([tmp_path])
    assert len(missing) == 1 and missing[0].endswith("power/tt")
    assert "not counted" in cpu.report(benches, missing, 2)


def test_post_log_adds_to_its_run(tmp_path):
    write_run(tmp_path, "bitstream", "tt_0", "cycles_simulated = 296\ncpu_seconds = 100\n")
    (tmp_path / "spec" / "bitstream" / "tt_0" / "post.log").write_text("post_cpu_seconds = 20\n")
    benches, _ = cpu.tally([tmp_path])
    assert benches["bitstream"]["seconds"] == 120.0


def test_fault_runs_counted_apart(tmp_path):
    write_run(tmp_path, "ota1_ac", "tt", "cpu_seconds = 5\n")
    write_run(tmp_path / "fault_1", "ota1_ac", "tt", "cpu_seconds = 6\n")
    benches, _ = cpu.tally([tmp_path])
    assert benches["ota1_ac"]["seconds"] == 5.0
    assert benches["ota1_ac (fault_1)"]["seconds"] == 6.0


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.tally([tmp_path])
