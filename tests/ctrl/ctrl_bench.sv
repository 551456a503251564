`timescale 1ns / 1ps

module ctrl_bench;

  localparam realtime PERIOD = 390.625;

  // {rst, cal, en, frozen, busy}
  localparam logic [4:0] RESET = 5'b10101;
  localparam logic [4:0] IDLE = 5'b00100;
  localparam logic [4:0] CAL_RESET = 5'b11101;
  localparam logic [4:0] RUNNING = 5'b01101;
  localparam logic [4:0] FROZEN = 5'b01011;

  logic clk = 1'b0;
  logic por_n = 1'b1;
  logic cal_start = 1'b0;
  logic trim_load = 1'b0;
  logic [5:0] trim_code = 6'd0;
  logic rst, cal, en, frozen, busy, dout;
  logic [5:0] trim;

  int failures = 0;
  int cycles = 0;
  realtime last_rise = -1.0;

  legrim_ctrl dut (
      .clk(clk),
      .por_n(por_n),
      .cal_start(cal_start),
      .trim_load(trim_load),
      .trim_code(trim_code),
      .rst(rst),
      .cal(cal),
      .en(en),
      .trim(trim),
      .frozen(frozen),
      .busy(busy)
  );

  legrim_modulator_model modulator (
      .clk(clk),
      .rst(rst),
      .cal(cal),
      .en(en),
      .trim(trim),
      .dout(dout)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    cycles++;
    last_rise = $realtime;
  end

  function automatic logic [4:0] outputs();
    return {rst, cal, en, frozen, busy};
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns, cycle %0d: %s", $realtime, cycles, message);
  endtask

  // outputs move only on a rising edge, or at once when por_n is asserted
  always @(rst, cal, en, frozen, busy, trim)
    if (por_n && $realtime != last_rise) fail("an output changed away from a rising clock edge");

  // the model's bitstream is known once the power-up reset is over
  logic powered = 1'b0;
  always @(negedge clk)
    if (powered && !rst && dout !== 1'b0 && dout !== 1'b1) fail("dout unknown outside reset");

  // sequence checks, sampled mid-cycle
  task automatic expect_run(input string step, input logic [4:0] mode, input int shortest,
                            input int longest);
    int length = 0;
    while (outputs() === mode && length <= longest) begin
      length++;
      @(negedge clk);
    end
    if (length < shortest || length > longest)
      fail($sformatf("%s lasted %0d cycles, expected %0d to %0d (then rst cal en frozen busy = %b)",
                     step, length, shortest, longest, outputs()));
  endtask

  task automatic expect_steady(input string step, input logic [4:0] mode, input int length);
    int cycle;
    for (cycle = 0; cycle < length; cycle++) begin
      if (outputs() !== mode) begin
        fail($sformatf("%s: rst cal en frozen busy = %b after %0d cycles, expected %b", step,
                       outputs(), cycle, mode));
        break;
      end
      @(negedge clk);
    end
  endtask

  // power-on reset
  task automatic power_on_reset(input string step, input realtime low_time);
    por_n = 1'b0;
    #1;
    if (outputs() !== RESET || trim !== 6'd0)
      fail($sformatf("%s: rst cal en frozen busy = %b and trim = %b 1 ns after por_n fell", step,
                     outputs(), trim));
    #(low_time - 1) por_n = 1'b1;
    @(negedge clk);
    expect_run({step, ", reset after por_n"}, RESET, 32, 64);
    expect_steady({step, ", idle"}, IDLE, 4);
    if (trim !== 6'd0) fail($sformatf("%s: trim = %b after power-on reset", step, trim));
  endtask

  // cal_start rises a quarter period before a rising edge, which it is sampled on
  task automatic raise_cal_start(input int high_cycles);
    @(negedge clk);
    #(PERIOD / 4) cal_start = 1'b1;
    fork
      #(high_cycles * PERIOD) cal_start = 1'b0;
    join_none
  endtask

  task automatic expect_calibration(input string step);
    int edges;
    for (edges = 1; edges <= 6; edges++) begin
      @(posedge clk);
      #1;
      if (cal === 1'b1) break;
      if (busy !== 1'b0) fail($sformatf("%s: busy rose before cal", step));
    end
    if (edges != 3) fail($sformatf("%s: cal rose on edge %0d after cal_start, expected 3", step, edges));
    @(negedge clk);

    expect_run({step, ", calibration reset"}, CAL_RESET, 8, 8);
    expect_run({step, ", cycle after release"}, RUNNING, 1, 1);
    expect_run({step, ", first freeze"}, FROZEN, 25, 25);
    expect_run({step, ", window"}, RUNNING, 32, 32);
    expect_run({step, ", second freeze"}, FROZEN, 25, 25);
    expect_run({step, ", reset after calibration"}, RESET, 32, 64);
    expect_steady({step, ", idle"}, IDLE, 4);
  endtask

  // trim register
  task automatic load_trim(input logic [5:0] code);
    logic [5:0] previous;
    int edges;
    previous = modulator.trim;
    @(negedge clk);
    trim_code = code;
    #(PERIOD / 4) trim_load = 1'b1;
    for (edges = 1; edges <= 6; edges++) begin
      @(posedge clk);
      #1;
      if (edges == 2) trim_load = 1'b0;
      if (modulator.trim !== previous) break;
    end
    if (edges != 3 || modulator.trim !== code)
      fail($sformatf("trim pins = %b on edge %0d after trim_load, expected %b on edge 3",
                     modulator.trim, edges, code));

    // trim_code is held until the third rising edge after trim_load falls
    repeat (3) @(posedge clk);
    @(negedge clk);
    trim_code = ~code;
    repeat (10) @(negedge clk);
    if (modulator.trim !== code)
      fail($sformatf("trim pins = %b after trim_code changed, expected %b", modulator.trim, code));
  endtask

  initial begin
    #(20000 * PERIOD);
    fail("watchdog: the bench did not finish");
    $display("cycles_simulated = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    logic [5:0] held;

    // power-up, with a cal_start that must be ignored
    #(0.3 * PERIOD);
    fork
      begin
        #(12.4 * PERIOD) cal_start = 1'b1;
        #(3 * PERIOD) cal_start = 1'b0;
      end
    join_none
    power_on_reset("power-up", 3.6 * PERIOD);
    powered = 1'b1;
    expect_steady("no calibration from a cal_start in reset", IDLE, 40);

    // trim codes, each bit both ways
    load_trim(6'b101010);
    load_trim(6'b010101);
    load_trim(6'b111111);
    load_trim(6'b000000);
    load_trim(6'b100111);
    held = trim;

    // calibration
    raise_cal_start(2);
    expect_calibration("calibration");
    if (modulator.trim !== held) fail("trim pins changed during a calibration");

    raise_cal_start(1);
    expect_calibration("calibration on a one-cycle cal_start");

    // cal_start during a sequence is ignored
    raise_cal_start(2);
    fork
      begin
        #(45 * PERIOD) cal_start = 1'b1;
        #(3 * PERIOD) cal_start = 1'b0;
        #(57 * PERIOD) cal_start = 1'b1;
        #(3 * PERIOD) cal_start = 1'b0;
      end
    join_none
    expect_calibration("calibration with cal_start in the window and in the reset");
    expect_steady("no second calibration", IDLE, 40);

    raise_cal_start(300);
    expect_calibration("calibration with cal_start held");
    expect_steady("no second calibration while cal_start is held", IDLE, 200);
    expect_steady("no calibration on the fall of cal_start", IDLE, 40);

    // por_n asserted in the first freeze
    raise_cal_start(2);
    fork
      expect_calibration("calibration cut by por_n");
    join_none
    #((3 + 8 + 1 + 12.3) * PERIOD);
    if (frozen !== 1'b1) fail("first freeze not reached before por_n");
    disable fork;
    power_on_reset("por_n in the first freeze", 2.7 * PERIOD);

    // por_n asserted in the window
    load_trim(6'b011000);
    raise_cal_start(2);
    fork
      expect_calibration("calibration cut by por_n");
    join_none
    #((3 + 8 + 1 + 25 + 20.6) * PERIOD);
    if (cal !== 1'b1 || en !== 1'b1 || frozen !== 1'b0) fail("window not reached before por_n");
    disable fork;
    power_on_reset("por_n in the window", 1.2 * PERIOD);

    // a full calibration after the cut ones
    raise_cal_start(2);
    expect_calibration("calibration after por_n");
    expect_steady("idle at the end", IDLE, 20);

    $display("cycles_simulated = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
