package pll_regs_pkg;
  localparam logic [3:0] AMP_START_RESET = 4'hA;
endpackage
