`timescale 1ns/1ps

module legrim_model_bench;

  real period_ns = 390.625;
  real release_ns = 3125.0;
  integer cycles = 296;
  integer code = 0;
  integer cal_on = 0;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic cal;
  logic en = 1'b1;
  logic [5:0] trim;
  logic dout;

  legrim_modulator_model dut (.clk, .rst, .cal, .en, .trim, .dout);

  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("release_ns=%f", release_ns));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("trim=%d", code));
    void'($value$plusargs("cal=%d", cal_on));
    if (code < -31 || code > 31) $fatal(1, "legrim_model_bench: trim code %0d out of range", code);
    trim = {code < 0, 5'(code < 0 ? -code : code)};
    cal = (cal_on != 0);
  end

  // clock rises a quarter period in, as in the transistor benches
  initial begin
    #(period_ns / 4.0);
    forever begin
      clk = 1'b1;
      #(period_ns / 2.0);
      clk = 1'b0;
      #(period_ns / 2.0);
    end
  end

  initial begin
    #(release_ns) rst = 1'b0;
  end

  initial begin
    repeat (cycles) @(negedge clk);
    #1 $finish;
  end

endmodule
