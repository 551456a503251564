import dataclasses
import math
import subprocess

import numpy as np
import pytest

from legrim import model, sndr

CLEAN = dataclasses.replace(model.Parameters.ideal(), temperature_c=27.0)


def noiseless(**changes):
    return dataclasses.replace(CLEAN, **changes)


def test_parameters_round_trip(tmp_path):
    fitted = dataclasses.replace(model.Parameters(), ota1_dc_gain_db=71.25, ota1_offset_v=-1.5e-3)
    fitted.write(tmp_path / "p.params")
    assert model.Parameters.read(tmp_path / "p.params") == fitted


def test_garbled_parameters_fail(tmp_path):
    (tmp_path / "unknown.params").write_text("ota3_dc_gain_db = 70\n")
    with pytest.raises(model.ModelError):
        model.Parameters.read(tmp_path / "unknown.params")
    (tmp_path / "text.params").write_text("ota1_beta = high\n")
    with pytest.raises(model.ModelError):
        model.Parameters.read(tmp_path / "text.params")
    with pytest.raises(model.ModelError):
        dataclasses.replace(model.Parameters(), ota1_beta=math.inf).write(tmp_path / "inf.params")
    with pytest.raises(OSError):
        model.Parameters.read(tmp_path / "absent.params")


@pytest.mark.parametrize("x", [0.0, 0.5, -0.5, 0.3, -0.123456789])
def test_ideal_parameters_give_the_ideal_loop_at_dc(tmp_path, x):
    bits, _ = model.run(model.Parameters.ideal(), tmp_path, 256, settle=32, x=x)
    assert np.array_equal(2 * bits - 1, sndr.ideal_loop(np.full(288, x)))


def test_ideal_parameters_give_the_ideal_loop_on_a_tone(tmp_path):
    length, settle, tone_bin = 4096, 256, 3
    bits, _ = model.run(model.Parameters.ideal(), tmp_path, length, settle=settle, amplitude=0.5, tone_bin=tone_bin)
    tone = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(settle + length) / length)
    assert np.array_equal(2 * bits - 1, sndr.ideal_loop(tone))


def test_reset_and_window_follow_the_release(tmp_path):
    # released in phase 2 of cycle 19, the record starts at the fall of cycle 20
    # numpy scalars, as a record's release time is, must reach the bench as plain numbers
    bits, cycles = model.run(model.Parameters.ideal(), tmp_path, 64, x=np.float64(0.3),
                             release=np.float64(20.5 * model.PERIOD))
    assert cycles >= 20 + 64
    assert np.array_equal(2 * bits - 1, sndr.ideal_loop(np.full(64, 0.3)))
    held = np.loadtxt(tmp_path / "model.bits", dtype=int)[:, 0]
    assert np.array_equal(held[:20], np.ones(20)) and not np.any(held[20:])


def test_offset_moves_the_mean_with_its_sign(tmp_path):
    for offset in (4e-3, -4e-3):
        bits, _ = model.run(noiseless(ota1_offset_v=offset), tmp_path, 4096, settle=256)
        assert model.FULL_SCALE * model.weighted_mean(bits[256:]) == pytest.approx(offset, abs=2e-6)


def test_trim_step_lowers_the_mean(tmp_path):
    parameters = noiseless(ota1_offset_v=4e-3, trim_step_v=0.45e-3)
    for code in (8, -8):
        bits, _ = model.run(parameters, tmp_path, 4096, settle=256, trim_code=code)
        expected = 4e-3 - code * 0.45e-3
        assert model.FULL_SCALE * model.weighted_mean(bits[256:]) == pytest.approx(expected, abs=2e-6)


def test_cal_ignores_the_input(tmp_path):
    parameters = noiseless(ota1_offset_v=1e-3)
    positive, _ = model.run(parameters, tmp_path, 256, x=0.5, cal=True)
    negative, _ = model.run(parameters, tmp_path, 256, x=-0.5, cal=True)
    normal, _ = model.run(parameters, tmp_path, 256, x=0.5)
    assert np.array_equal(positive, negative)
    assert not np.array_equal(positive, normal)


@pytest.mark.parametrize("changes", [dict(ota1_noise_inband_v=40e-6), dict(noise_sample_phase1_v=40e-6 * math.sqrt(128)),
                                     dict(noise_sample_phase2_v=40e-6 * math.sqrt(128))])
def test_noise_sets_the_floor(tmp_path, changes):
    # one part alone at 40 uV in band, well above the quantization floor
    # a full record, so the in-band estimate of the noise scatters by about 0.4 dB
    length, settle, tone_bin = 2 ** 16, 256, 25
    parameters = noiseless(**changes)
    assert parameters.noise_inband_v() == pytest.approx(40e-6)
    bits, _ = model.run(parameters, tmp_path, length, settle=settle, amplitude=0.5, tone_bin=tone_bin)
    measured, signal, noise = sndr.sndr(2.0 * bits[settle:] - 1.0, 2.56e6, 10e3, tone_bin)
    tone = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(settle + length) / length)
    _, _, quantization = sndr.sndr(sndr.ideal_loop(tone)[settle:], 2.56e6, 10e3, tone_bin)
    added = (40e-6 / model.FULL_SCALE) ** 2 / (0.5 ** 2 / 2)
    expected = -10 * math.log10(quantization / signal + added)
    assert measured == pytest.approx(expected, abs=1.0)


def test_finite_gain_slew_and_settling_stay_near_ideal(tmp_path):
    typical = noiseless(ota1_dc_gain_db=72, ota1_loop_ugf_hz=25e6, ota1_beta=0.56, ota1_phase_margin_deg=60,
                        ota1_slew_v_per_us=8, ota2_dc_gain_db=66, ota2_loop_ugf_hz=25e6, ota2_beta=0.6,
                        ota2_phase_margin_deg=60, ota2_slew_v_per_us=8)
    starved = dataclasses.replace(typical, ota1_slew_v_per_us=0.5, ota1_loop_ugf_hz=0.5e6)
    length, settle, tone_bin = 2 ** 14, 256, 7
    figures = []
    for parameters in (typical, starved):
        bits, _ = model.run(parameters, tmp_path, length, settle=settle, amplitude=0.5, tone_bin=tone_bin)
        figures.append(sndr.sndr(2.0 * bits[settle:] - 1.0, 2.56e6, 10e3, tone_bin)[0])
    assert figures[0] > 80
    assert figures[1] < figures[0] - 10


@pytest.mark.parametrize("offset_mv, code", [(15.4, 31), (-15.4, -31), (3.29, 7), (-0.49, -1)])
def test_trim_on_the_model_finds_the_nearest_code(tmp_path, offset_mv, code):
    found = model.trim_search(model.Parameters(ota1_offset_v=offset_mv * 1e-3), tmp_path)
    assert found.code == code
    assert not found.out_of_range
    assert abs(found.drift) <= 0.25e-3 + 2e-5


@pytest.mark.parametrize("offset_mv", [20.0, -20.0])
def test_trim_on_the_model_reports_out_of_range(tmp_path, offset_mv):
    found = model.trim_search(model.Parameters(ota1_offset_v=offset_mv * 1e-3), tmp_path)
    assert found.out_of_range
    assert found.code == math.copysign(31, offset_mv)


def test_instantiated_by_another_bench(tmp_path):
    bench = tmp_path / "host.sv"
    bench.write_text("""`timescale 1ns/1ps
module host;
  logic clk = 0, rst = 1, cal = 0, en = 1, dout;
  logic [5:0] trim = 6'd0;
  integer ones = 0;
  legrim_modulator_model dut (.clk(clk), .rst(rst), .cal(cal), .en(en), .trim(trim), .dout(dout));
  always #195.3125 clk = ~clk;
  initial begin
    repeat (4) @(negedge clk);
    rst = 0;
    repeat (256) begin
      @(negedge clk);
      if (dout === 1'bx) $fatal(1, "dout unknown");
      ones = ones + dout;
    end
    $display("ones %0d", ones);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "host.vvp"), str(model.MODEL), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "host.vvp")], capture_output=True, text=True, check=True)
    ones = int(done.stdout.split("ones")[1].split()[0])
    assert abs(ones - 128) <= 8


def test_step_slew_reads_a_known_ramp(tmp_path):
    time = np.arange(0, 200e-9, 0.5e-9)
    ramp1 = np.clip((time - 20e-9) * -20e6, -0.64, 0)
    ramp2 = np.clip((time - 20e-9) * -10e6, -0.8, 0)
    np.savetxt(tmp_path / "step.txt", np.column_stack([time, ramp1, time, ramp2]))
    slew1, slew2 = model.step_slew(tmp_path / "step.txt")
    assert slew1 == pytest.approx(20, rel=0.01)
    assert slew2 == pytest.approx(10, rel=0.01)
    np.savetxt(tmp_path / "flat.txt", np.column_stack([time, 0 * time, time, ramp2]))
    with pytest.raises(model.ModelError):
        model.step_slew(tmp_path / "flat.txt")
    with pytest.raises(model.ModelError):
        model.step_slew(tmp_path / "absent.txt")


def test_ota_offset_from_the_bench_loop():
    # the bench holds the gates at minus a fiftieth of the output, so 10 mV out is 0.2 mV in
    assert model.ota_offset(10e-3, 1e9) == pytest.approx(0.2e-3)
    assert model.ota_offset(-10e-3, 40) == pytest.approx(-10e-3 * (1 / 50 + 1 / 100))


def test_header_from_a_deck_run(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nx1 a b c\n")
    header = model.header_text({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_DIR": str(tmp_path)})
    assert header.splitlines() == [".lib models tt", ".temp 27", ".param vdd=1.8"]
    (tmp_path / "run.sp").write_text("* no cells\n.temp 27\n")
    with pytest.raises(model.ModelError):
        model.header_text({"SIGNOFF_DIR": str(tmp_path)})


def test_compose_drops_cell_includes_and_renames_extracted_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt legrim_int1 a b\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include circuits/legrim_int1.spice\n.include benches/loads.spice\n"
                    "xint1 n1\n+ n2 legrim_int1\nb1 x 0 v=v(xint1.xota.s1p)\n.end\n")
    text = model.compose(deck, "* header", netlist, {"xcm": 0.75})
    assert "circuits/legrim_int1.spice" not in text
    assert f".include {model.ROOT / 'benches' / 'loads.spice'}" in text
    assert "v(xint1.xota_s1p)" in text
    assert text.rstrip().endswith(".param xcm=0.75\n.end")


CASES = model.ROOT / "tests" / "cases"


def test_output_swing_reads_a_known_transfer(tmp_path):
    # vout = V tanh(A vin / V), so the gain A (1 - (vout / V)^2) is 2000 at 0.7746 V and half of A at V / sqrt(2)
    _, _, centre, _ = model.incremental_gain(CASES / "ota_swing_tanh.txt")
    assert centre == pytest.approx(5000, rel=3e-3)
    low, high = model.output_swing(CASES / "ota_swing_tanh.txt", 2000)
    assert low == pytest.approx(-0.9 * math.sqrt(0.6), rel=2e-3)
    assert high == pytest.approx(1.2 * math.sqrt(0.6), rel=2e-3)
    assert model.output_swing(CASES / "ota_swing_tanh.txt", centre / 2) == pytest.approx(
        (-0.9 / math.sqrt(2), 1.2 / math.sqrt(2)), rel=2e-3)

    # twice the output is twice the swing at the same relative gain, and a wider gate range is a lower gain
    data = np.loadtxt(CASES / "ota_swing_tanh.txt")
    np.savetxt(tmp_path / "double.txt", data * [1, 1, 1, 2])
    assert model.output_swing(tmp_path / "double.txt", 4000) == pytest.approx((2 * low, 2 * high), rel=1e-6)
    np.savetxt(tmp_path / "gate.txt", data * [1, 2, 1, 1])
    assert model.output_swing(tmp_path / "gate.txt", 1000) == pytest.approx((low, high), rel=1e-6)


def test_swing_gain_falls_back_to_half_a_low_centre_gain():
    least = model.least_gain()
    assert model.swing_gain(10 * least) == pytest.approx(least)
    assert model.swing_gain(1.5 * least) == pytest.approx(0.75 * least)


def test_least_gain_is_the_specifications():
    assert 20 * math.log10(model.least_gain()) == pytest.approx(66)


def test_output_swing_refuses_a_bad_sweep(tmp_path):
    data = np.loadtxt(CASES / "ota_swing_tanh.txt")
    cases = {"columns.txt": data[:, :3], "inverted.txt": data * [1, 1, 1, -1],
             "linear.txt": np.column_stack([data[:, :3], 5000 * data[:, 1]])}
    for name, values in cases.items():
        np.savetxt(tmp_path / name, values)
    with_nan = data.copy()
    with_nan[100, 3] = np.nan
    np.savetxt(tmp_path / "nan.txt", with_nan)
    lines = (CASES / "ota_swing_tanh.txt").read_text().splitlines()
    (tmp_path / "text.txt").write_text("\n".join(lines[:50] + ["-1.0 -2.0 -1.0 rail"] + lines[50:]) + "\n")
    for name in [*cases, "nan.txt", "text.txt", "absent.txt"]:
        with pytest.raises(model.ModelError):
            model.output_swing(tmp_path / name, 2000)
    # a gain that never reaches the least gain at the centre has no swing
    with pytest.raises(model.ModelError):
        model.output_swing(CASES / "ota_swing_tanh.txt", 6000)


def ideal_states(x, a1=0.4, a2=0.5):
    first = second = 0.0
    states = []
    for value in x:
        decision = 1.0 if second >= 0 else -1.0
        states.append((first, second))
        second += a2 * (first - decision)
        first += a1 * (value - decision)
    return model.FULL_SCALE * np.array(states)


def test_ideal_model_states_are_the_ideal_loops(tmp_path):
    assert model.Parameters.ideal().ota1_swing_v >= 1e300 and model.Parameters.ideal().ota2_swing_v >= 1e300
    bits, _, states = model.run(model.Parameters.ideal(), tmp_path, 256, settle=32, x=0.8, with_states=True)
    assert np.array_equal(2 * bits - 1, sndr.ideal_loop(np.full(288, 0.8)))
    assert np.allclose(states, ideal_states(np.full(288, 0.8)), rtol=0, atol=1e-9)
    # the ideal loop's second integrator reaches 1.28 FS at x = 0.8
    assert np.max(states[:, 1]) == pytest.approx(1.28 * model.FULL_SCALE)


def test_swing_limits_each_state(tmp_path):
    unlimited = np.max(ideal_states(np.full(288, 0.8)), axis=0)
    assert unlimited == pytest.approx([1.36 * model.FULL_SCALE, 1.28 * model.FULL_SCALE])
    for swings in ((0.96, 1e300), (1e300, 0.8)):
        parameters = noiseless(ota1_swing_v=swings[0], ota2_swing_v=swings[1])
        bits, _, states = model.run(parameters, tmp_path, 256, settle=32, x=0.8, with_states=True)
        reached = np.max(np.abs(states), axis=0)
        for k, swing in enumerate(swings):
            if swing < 1e300:
                assert reached[k] == pytest.approx(swing, abs=1e-9)
        assert not np.array_equal(2 * bits - 1, sndr.ideal_loop(np.full(288, 0.8)))
