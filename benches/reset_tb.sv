// Reset test of pll_ctrl: every output known after reset, registers at their reset values.

`timescale 1ns/1ps

module reset_tb;
  import pll_regs_pkg::*;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       div_clk = 1'b0;
  logic       div_running = 1'b1;
  logic       amp_ok = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       wr = 1'b0;
  logic       rd = 1'b0;
  logic [7:0] rdata;
  logic [3:0] band, amp;
  logic [1:0] icp;
  logic       preset, pfd_en, det_clk, lock, lol, cal_done, cal_err;

  pll_ctrl dut (.*);

  // CLOCKS
  always #10.0 ref_clk = ~ref_clk;                      // 50 MHz
  always #9.7 if (div_running) div_clk = ~div_clk;      // 51.5 MHz, drifts against ref_clk

  // OUTPUT CHECK
  localparam int OUTPUT_BITS = 27;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int samples = 0;
  int value_errors = 0;
  bit armed = 1'b0;

  assign outputs = {rdata, band, amp, icp, preset, pfd_en, det_clk, lock, lol, cal_done, cal_err};

  task automatic sample(input string when);
    samples++;
    for (int position = 0; position < OUTPUT_BITS; position++)
      if ($isunknown(outputs[position]) && !ever_unknown[position]) begin
        ever_unknown[position] = 1'b1;
        $display("@unknown bit %0d of the outputs at %0t ns (%s)", position, $time, when);
      end
  endtask

  always @(posedge ref_clk) if (armed) #1 sample("running");

  // REGISTER READS
  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    rd = 1'b1;
    @(negedge ref_clk);
    rd = 1'b0;
    value = rdata;
  endtask

  task automatic expect_resets(input string when);
    logic [7:0] value;
    logic [7:0] expected [7];
    logic [3:0] addresses [7];
    addresses = '{CTRL_ADDR, STATUS_ADDR, BAND_ADDR, AMP_ADDR, ICP_ADDR, COUNT_ADDR, LOCKCFG_ADDR};
    expected  = '{CTRL_RESET, STATUS_RESET, BAND_RESET, AMP_RESET, ICP_RESET, COUNT_RESET, LOCKCFG_RESET};
    foreach (addresses[index]) begin
      read_register(addresses[index], value);
      if (value !== expected[index]) begin
        value_errors++;
        $display("@value register %0d reads %h, reset value %h (%s)", addresses[index], value, expected[index], when);
      end
    end
  endtask

  task automatic assert_reset(input string when);
    rst_n = 1'b0;
    #1 sample({when, ", reset asserted"});
    #200 sample({when, ", in reset"});
    @(negedge ref_clk) rst_n = 1'b1;
    #1 sample({when, ", reset released"});
  endtask

  // SEQUENCE
  initial begin
    // Power-up: inputs known, rst_n low from the start
    rst_n = 1'b0;
    #1 sample("power-up reset");
    armed = 1'b1;
    #200;
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    expect_resets("after power-up");

    // Calibration runs against a divider clock and a toggling comparator
    fork
      forever begin
        @(posedge det_clk);
        amp_ok = ~amp_ok;
      end
    join_none
    repeat (600) @(posedge ref_clk);

    // Writes, then a reset in the middle of calibration
    @(negedge ref_clk);
    addr = ICP_ADDR;
    wdata = 8'h03;
    wr = 1'b1;
    @(negedge ref_clk);
    addr = LOCKCFG_ADDR;
    wdata = 8'h05;
    @(negedge ref_clk);
    wr = 1'b0;
    repeat (100) @(posedge ref_clk);
    amp_ok = 1'b0;
    assert_reset("mid calibration");
    repeat (3) @(posedge ref_clk);
    expect_resets("after a reset in calibration");

    // Reset with the divider stopped, as with a dead oscillator
    repeat (300) @(posedge ref_clk);
    div_running = 1'b0;
    assert_reset("divider stopped");
    repeat (3) @(posedge ref_clk);
    expect_resets("after a reset with the divider stopped");
    repeat (200) @(posedge ref_clk);

    $display("@result samples %0d", samples);
    $display("@result unknown_outputs %0d", $countones(ever_unknown));
    $display("@result reset_value_errors %0d", value_errors);
    $finish;
  end

endmodule
