`timescale 1ns / 1ps

// ngspice's d_cosim links one input vector and one output vector, most significant bit first
module legrim_ctrl_cosim (
    input  logic [9:0]  host,
    output logic [10:0] pins
);

  legrim_ctrl ctrl (
      .clk      (host[9]),
      .por_n    (host[8]),
      .cal_start(host[7]),
      .trim_load(host[6]),
      .trim_code(host[5:0]),
      .rst      (pins[10]),
      .cal      (pins[9]),
      .en       (pins[8]),
      .trim     (pins[7:2]),
      .frozen   (pins[1]),
      .busy     (pins[0])
  );

endmodule
