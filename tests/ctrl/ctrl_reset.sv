`timescale 1ns / 1ps

module ctrl_reset;

  localparam realtime PERIOD = 390.625;

  logic clk = 1'b0;
  logic por_n = 1'b1;
  logic cal_start = 1'bx;
  logic trim_load = 1'bx;
  logic [5:0] trim_code = 6'bx;
  logic rst, cal, en, frozen, busy;
  logic [5:0] trim;
  logic running = 1'b0;

  int unknown_outputs = 0;
  int samples = 0;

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

  always #(PERIOD / 2) if (running) clk = ~clk;

  // one count for every output bit that is x or z
  task automatic check(input string when);
    logic [10:0] bits;
    int bit_index;
    int unknown = 0;
    bits = {rst, cal, en, frozen, busy, trim};
    for (bit_index = 0; bit_index < 11; bit_index++)
      if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1) unknown++;
    if (unknown > 0)
      $display("unknown output at %0.3f ns (%s): rst cal en frozen busy trim = %b %b %b %b %b %b",
               $realtime, when, rst, cal, en, frozen, busy, trim);
    unknown_outputs += unknown;
    samples++;
  endtask

  always @(negedge clk) if (!por_n || samples > 0) check("falling edge");
  always @(posedge clk) #1 if (!por_n || samples > 0) check("after a rising edge");

  initial begin
    // por_n falls with the clock stopped and every input unknown
    #100 por_n = 1'b0;
    #1 check("por_n asserted, no clock");

    running = 1'b1;
    #(5.3 * PERIOD);
    cal_start = 1'b0;
    trim_load = 1'b0;
    trim_code = 6'b010110;
    #(2 * PERIOD) por_n = 1'b1;
    #(60 * PERIOD);

    // a trim load and a calibration
    trim_load = 1'b1;
    #(3 * PERIOD) trim_load = 1'b0;
    #(5 * PERIOD) cal_start = 1'b1;
    #(3 * PERIOD) cal_start = 1'b0;
    #(150 * PERIOD);

    // por_n again, in the middle of a calibration, with the inputs unknown
    cal_start = 1'b1;
    #(40.4 * PERIOD) por_n = 1'b0;
    cal_start = 1'bx;
    trim_load = 1'bx;
    trim_code = 6'bx;
    #1 check("por_n asserted in a calibration");
    #(3 * PERIOD);
    cal_start = 1'b0;
    trim_load = 1'b0;
    trim_code = 6'b000000;
    por_n = 1'b1;
    #(80 * PERIOD);

    $display("output_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
