// Control logic cut down to its timing constants
module pll_ctrl;
  localparam int         STARTUP_CYCLES = 32;
  localparam int         SETTLE_CYCLES  = 12;
  localparam int         COUNT_CYCLES   = 64;
endmodule
