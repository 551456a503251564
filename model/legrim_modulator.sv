`timescale 1ns/1ps

module legrim_modulator_model (
  input  logic       clk,
  input  logic       rst,
  input  logic       cal,
  input  logic       en,
  input  logic [5:0] trim,
  output logic       dout
);

  // loop
  localparam real A1 = 0.4;
  localparam real A2 = 0.5;
  localparam real FULL_SCALE = 0.8;
  localparam real OSR = 128.0;
  localparam real PI = 3.141592653589793;

  // parameters, nominal until a file is read
  real temperature_c = 27.0;
  real phase_time_s = 180.0e-9;
  real ota1_dc_gain_db = 72.0;
  real ota1_loop_ugf_hz = 25.0e6;
  real ota1_beta = 0.56;
  real ota1_phase_margin_deg = 60.0;
  real ota1_slew_v_per_us = 8.0;
  real ota1_offset_v = 0.0;
  real ota1_noise_inband_v = 8.0e-6;
  real noise_sample_phase1_v = 75.0e-6;
  real noise_sample_phase2_v = 100.0e-6;
  real ota1_swing_v = 1.3;
  real ota2_dc_gain_db = 66.0;
  real ota2_loop_ugf_hz = 25.0e6;
  real ota2_beta = 0.6;
  real ota2_phase_margin_deg = 60.0;
  real ota2_slew_v_per_us = 8.0;
  real ota2_offset_v = 0.0;
  real ota2_swing_v = 1.3;
  real comparator_offset_v = 0.0;
  real trim_step_v = 0.5e-3;

  // stimulus
  real x = 0.0;
  real amplitude = 0.0;
  integer tone_bin = 0;
  integer record = 65536;
  integer seed = 1;
  string parameter_file;
  string out_file;
  string states_file;
  integer out = 0;
  integer states = 0;

  // derived, all in full-scale units
  real gain1, gain2, inverse_gain1, inverse_gain2;
  real omega1, omega2, slew1, slew2, swing1, swing2;
  real phase1_sigma, phase2_sigma, ota1_sigma;
  real ota1_offset, ota2_offset, comparator_offset, trim_step;

  // state
  real first = 0.0;
  real second = 0.0;
  real input_sample, first_sample;
  integer cycle = 0;

  initial dout = 1'b0;

  task automatic read_parameters(input string path);
    integer file, count;
    string line, key;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "legrim_modulator_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fgets(line, file);
      if (count > 0 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%s = %f", key, value);
        if (count == 2) begin
          if (key == "temperature_c") temperature_c = value;
          else if (key == "phase_time_s") phase_time_s = value;
          else if (key == "ota1_dc_gain_db") ota1_dc_gain_db = value;
          else if (key == "ota1_loop_ugf_hz") ota1_loop_ugf_hz = value;
          else if (key == "ota1_beta") ota1_beta = value;
          else if (key == "ota1_phase_margin_deg") ota1_phase_margin_deg = value;
          else if (key == "ota1_slew_v_per_us") ota1_slew_v_per_us = value;
          else if (key == "ota1_offset_v") ota1_offset_v = value;
          else if (key == "ota1_noise_inband_v") ota1_noise_inband_v = value;
          else if (key == "noise_sample_phase1_v") noise_sample_phase1_v = value;
          else if (key == "noise_sample_phase2_v") noise_sample_phase2_v = value;
          else if (key == "ota1_swing_v") ota1_swing_v = value;
          else if (key == "ota2_dc_gain_db") ota2_dc_gain_db = value;
          else if (key == "ota2_loop_ugf_hz") ota2_loop_ugf_hz = value;
          else if (key == "ota2_beta") ota2_beta = value;
          else if (key == "ota2_phase_margin_deg") ota2_phase_margin_deg = value;
          else if (key == "ota2_slew_v_per_us") ota2_slew_v_per_us = value;
          else if (key == "ota2_offset_v") ota2_offset_v = value;
          else if (key == "ota2_swing_v") ota2_swing_v = value;
          else if (key == "comparator_offset_v") comparator_offset_v = value;
          else if (key == "trim_step_v") trim_step_v = value;
          else $fatal(1, "legrim_modulator_model: unknown parameter %s in %s", key, path);
        end else if (count > 0) begin
          $fatal(1, "legrim_modulator_model: cannot read %s in %s", line, path);
        end
      end
    end
    $fclose(file);
  endtask

  // unit gaussian, box-muller on the seeded generator
  function automatic real gaussian();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // step error left after t of linear settling, two-pole loop of given ugf and margin
  function automatic real linear_error(real omega, real margin_deg, real t);
    real pole2, pole1, zeta, natural, root, fast, slow;
    if (omega * t > 1.0e3) return 0.0;
    pole2 = omega * $tan(margin_deg * PI / 180.0);
    pole1 = omega * $sqrt(1.0 + (omega / pole2) ** 2);
    zeta = 0.5 * $sqrt(pole2 / pole1);
    natural = $sqrt(pole1 * pole2);
    if (zeta < 1.0) begin
      root = $sqrt(1.0 - zeta * zeta);
      return $exp(-zeta * natural * t) * ($cos(natural * root * t) + zeta / root * $sin(natural * root * t));
    end
    root = $sqrt(zeta * zeta - 1.0);
    if (root == 0.0) return (1.0 + natural * t) * $exp(-natural * t);
    slow = natural * (zeta - root);
    fast = natural * (zeta + root);
    return (fast * $exp(-slow * t) - slow * $exp(-fast * t)) / (fast - slow);
  endfunction

  // part of a step that the output reaches by the end of the phase
  function automatic real settled(real step, real omega, real margin_deg, real slew, real t);
    real size, direction, slewing;
    size = (step < 0.0) ? -step : step;
    direction = (step < 0.0) ? -1.0 : 1.0;
    if (size * omega <= slew) return step - step * linear_error(omega, margin_deg, t);
    slewing = (size - slew / omega) / slew;
    if (slewing >= t) return direction * slew * t;
    return step - direction * (slew / omega) * linear_error(omega, margin_deg, t - slewing);
  endfunction

  function automatic real clip(real value, real bound);
    if (value > bound) return bound;
    if (value < -bound) return -bound;
    return value;
  endfunction

  function automatic real trim_code();
    return (trim[5] ? -1.0 : 1.0) * trim[4:0];
  endfunction

  initial begin
    if ($value$plusargs("params=%s", parameter_file)) read_parameters(parameter_file);
    void'($value$plusargs("x=%f", x));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("tone_bin=%d", tone_bin));
    void'($value$plusargs("record=%d", record));
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("out=%s", out_file)) begin
      out = $fopen(out_file, "w");
      if (out == 0) $fatal(1, "legrim_modulator_model: cannot write %s", out_file);
    end
    if ($value$plusargs("states=%s", states_file)) begin
      states = $fopen(states_file, "w");
      if (states == 0) $fatal(1, "legrim_modulator_model: cannot write %s", states_file);
    end

    // closed-loop gain 1/(1 + 1/(A beta)), and the leak of a1/A a cycle on the held output
    inverse_gain1 = 10.0 ** (-ota1_dc_gain_db / 20.0);
    inverse_gain2 = 10.0 ** (-ota2_dc_gain_db / 20.0);
    gain1 = 1.0 / (1.0 + inverse_gain1 / ota1_beta);
    gain2 = 1.0 / (1.0 + inverse_gain2 / ota2_beta);

    omega1 = 2.0 * PI * ota1_loop_ugf_hz;
    omega2 = 2.0 * PI * ota2_loop_ugf_hz;
    slew1 = ota1_slew_v_per_us * 1.0e6 / FULL_SCALE;
    slew2 = ota2_slew_v_per_us * 1.0e6 / FULL_SCALE;
    swing1 = ota1_swing_v / FULL_SCALE;
    swing2 = ota2_swing_v / FULL_SCALE;

    // each phase leaves its own charge on the cs1 top plates, a sample apart. The ota's flicker
    // is drawn white with the in-band power of the estimate, since only its in-band total reaches the figures.
    phase1_sigma = noise_sample_phase1_v / FULL_SCALE;
    phase2_sigma = noise_sample_phase2_v / FULL_SCALE;
    ota1_sigma = ota1_noise_inband_v * $sqrt(OSR) / FULL_SCALE;

    ota1_offset = ota1_offset_v / FULL_SCALE;
    ota2_offset = ota2_offset_v / FULL_SCALE;
    comparator_offset = comparator_offset_v / FULL_SCALE;
    trim_step = trim_step_v / FULL_SCALE;
  end

  // comparator, at the start of phase 1
  always @(posedge clk) begin
    if (rst) begin
      first = 0.0;
      second = 0.0;
    end
    if (en) dout <= (second + comparator_offset >= 0.0);
  end

  // end of phase 1, then the charge transfer of phase 2
  always @(negedge clk) begin
    real feedback, drive1, drive2, step1, step2;
    if (out != 0) $fwrite(out, "%0d %0d\n", rst, dout);
    // the states held at the strobe that made dout
    if (states != 0) $fwrite(states, "%.9g %.9g\n", first, second);
    if (en) begin
      // phase 1 samples
      input_sample = cal ? 0.0 : x + amplitude * $sin(2.0 * PI * tone_bin * cycle / record);
      input_sample = input_sample + phase1_sigma * gaussian();
      first_sample = first;

      // phase 2 charge transfer
      feedback = dout ? 1.0 : -1.0;
      drive1 = input_sample
               + (ota1_offset - trim_code() * trim_step + phase2_sigma * gaussian() + ota1_sigma * gaussian())
               - (cal ? 0.0 : feedback);
      drive2 = first_sample + ota2_offset - feedback;
      step1 = gain1 * A1 * (drive1 - first * inverse_gain1);
      step2 = gain2 * A2 * (drive2 - second * inverse_gain2);
      // each output stops at its amplifier's swing, a hard clip of the state
      first = clip(first + settled(step1, omega1, ota1_phase_margin_deg, slew1, phase_time_s), swing1);
      second = clip(second + settled(step2, omega2, ota2_phase_margin_deg, slew2, phase_time_s), swing2);

      cycle = cycle + 1;
    end
    if (rst) begin
      first = 0.0;
      second = 0.0;
      cycle = 0;
    end
  end

endmodule
