package pll_regs_pkg;
  localparam logic [3:0] AMP_CODE_RESET = 4'hC;
  localparam logic [3:0] AMP_START_RESET = 4'hA;
  localparam logic [3:0] LOCKCFG_REACH_RESET = 4'h2;
endpackage
