// Control logic whose settle wait is not a number
module pll_ctrl;
  localparam int         STARTUP_CYCLES = 32;
  localparam int         SETTLE_CYCLES  = SETTLE_DEFAULT;
endmodule
