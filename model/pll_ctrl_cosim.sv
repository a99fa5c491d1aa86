// pll_ctrl with one input and one output vector, for d_cosim.

`timescale 1ps/1ps

module pll_ctrl_cosim (
  input  logic [17:0] inputs,
  output logic [24:0] outputs
);

  pll_ctrl logic_core (
    .ref_clk  (inputs[17]),
    .rst_n    (inputs[16]),
    .div_clk  (inputs[15]),
    .amp_ok   (inputs[14]),
    .addr     (inputs[13:10]),
    .wdata    (inputs[9:2]),
    .wr       (inputs[1]),
    .rd       (inputs[0]),
    .rdata    (outputs[24:17]),
    .band     (outputs[16:13]),
    .amp      (outputs[12:9]),
    .icp      (outputs[8:7]),
    .preset   (outputs[6]),
    .pfd_en   (outputs[5]),
    .det_clk  (outputs[4]),
    .lock     (outputs[3]),
    .lol      (outputs[2]),
    .cal_done (outputs[1]),
    .cal_err  (outputs[0])
  );

endmodule
