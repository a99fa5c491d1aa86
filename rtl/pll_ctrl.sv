// Band search, amplitude trim, lock detection and registers of the arbgyr PLL.

module pll_ctrl
  import pll_regs_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       amp_ok,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  input  logic       rd,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [3:0] amp,
  output logic [1:0] icp,
  output logic       preset,
  output logic       pfd_en,
  output logic       det_clk,
  output logic       lock,
  output logic       lol,
  output logic       cal_done,
  output logic       cal_err
);

  // SEQUENCE CONSTANTS
  localparam int         STARTUP_CYCLES = 32;
  localparam int         SETTLE_CYCLES  = 16;
  localparam int         COUNT_CYCLES   = 64;
  localparam int         STROBE_CYCLES  = 4;   // strobe, two synchronizer stages, one spare
  localparam int         RELEASE_CYCLES = 64;  // loop settling before the first lock window
  localparam int         WINDOW_CYCLES  = 32;
  localparam int         LOCK_WINDOWS   = 4;
  localparam logic [7:0] TARGET         = 8'd64;
  localparam logic [7:0] WINDOW_TARGET  = 8'd32;
  localparam logic [3:0] FIRST_BAND     = 4'b1000;

  typedef enum logic [3:0] {
    IDLE, STARTUP, SETTLE, COUNTING, STROBING, DECIDING,
    RELEASED, LOCK_WINDOW, LOST, FAILED, HELD
  } state_t;

  typedef enum logic [2:0] {
    SEARCH, ZERO, NEIGHBOUR, TRIM, RECOUNT, RETRIM, FINAL, CHECK
  } step_t;

  function automatic logic [7:0] distance(input logic [7:0] count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  // RESET SYNCHRONIZER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // DIVIDER DOMAIN GRAY COUNTER
  logic [7:0] div_binary, div_gray, div_next;

  assign div_next = div_binary + 8'd1;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_next;
      div_gray   <= div_next ^ (div_next >> 1);
    end

  // SYNCHRONIZERS
  logic [7:0] gray_meta, gray_sync, div_count;
  logic [1:0] amp_pipe;
  logic       amp_ok_sync;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      amp_pipe  <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
      amp_pipe  <= {amp_pipe[0], amp_ok};
    end

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int position = 6; position >= 0; position--)
      binary[position] = binary[position + 1] ^ gray[position];
    return binary;
  endfunction

  assign div_count = gray_to_binary(gray_sync);

  assign amp_ok_sync = amp_pipe[1];

  // STATE
  state_t     state;
  step_t      step;
  logic [7:0] timer;
  logic [7:0] window_start;
  logic [7:0] last_count;        // COUNT register
  logic [3:0] band_code, amp_code, amp_start, reach;
  logic [1:0] icp_code;
  logic       ctrl_manual, ctrl_release, in_manual;
  logic       released;
  logic [3:0] test_bit;          // band bit under test in the search
  logic       found;             // some searched band counted at or below the target
  logic [7:0] kept_count;        // count of the band kept so far
  logic [7:0] rejected_count;    // count of the band rejected last
  logic [3:0] kept_band;
  logic [7:0] band_step;         // counts between the kept band and its neighbour
  logic [3:0] trim_low, trim_high;
  logic       strobe_ok;
  logic [7:0] final_count;
  logic signed [9:0] phase_error;
  logic [2:0] good_windows;

  // DECISIONS
  logic [7:0] window_count;
  logic       count_high;
  logic [3:0] search_band;
  logic [3:0] choice_band;
  logic [7:0] choice_count, fallback_count;
  logic [7:0] neighbour_step;
  logic [4:0] next_low, next_high;
  logic [8:0] short_by, long_by;
  logic signed [9:0] next_error;
  logic       start_request;

  assign window_count = div_count - window_start;
  assign count_high   = last_count > TARGET;
  assign search_band  = count_high ? band_code & ~test_bit : band_code;

  // Band kept at the end of the search, and its count. A search that ends at
  // band 0 with every count high has just counted band 0 (step ZERO).
  always_comb begin
    if (step == ZERO) begin
      choice_band  = 4'd0;
      choice_count = last_count;
    end else begin
      choice_band  = search_band;
      choice_count = count_high ? kept_count : last_count;
    end
  end

  // Without a neighbour beyond the target (band 15 below it, band 0 above it)
  // the step is taken from the search's own count of band 14 or band 1.
  assign fallback_count = (choice_band == 4'd15) ? kept_count : rejected_count;
  assign neighbour_step = (last_count > kept_count) ? last_count - kept_count : kept_count - last_count;

  assign next_low  = strobe_ok ? {1'b0, trim_low} : {1'b0, amp_code} + 5'd1;
  assign next_high = strobe_ok ? {1'b0, amp_code} : {1'b0, trim_high};

  assign short_by = {TARGET - last_count, 1'b0};
  assign long_by  = {last_count - TARGET, 1'b0};

  assign next_error = phase_error + $signed({2'b00, window_count}) - $signed({2'b00, WINDOW_TARGET});

  assign start_request = wr && addr == CTRL_ADDR && wdata[CTRL_START_LSB];

  // SEQUENCER AND REGISTERS
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state          <= STARTUP;
      step           <= SEARCH;
      timer          <= 8'(STARTUP_CYCLES - 1);
      window_start   <= '0;
      last_count     <= COUNT_RESET;
      band_code      <= FIRST_BAND;
      amp_code       <= AMP_START_RESET;
      amp_start      <= AMP_START_RESET;
      reach          <= LOCKCFG_REACH_RESET;
      icp_code       <= ICP_CODE_RESET;
      ctrl_manual    <= CTRL_MANUAL_RESET;
      ctrl_release   <= CTRL_RELEASE_RESET;
      in_manual      <= 1'b0;
      released       <= 1'b0;
      test_bit       <= FIRST_BAND;
      found          <= 1'b0;
      kept_count     <= '0;
      rejected_count <= '0;
      kept_band      <= '0;
      band_step      <= '0;
      trim_low       <= '0;
      trim_high      <= '1;
      strobe_ok      <= 1'b0;
      final_count    <= '0;
      phase_error    <= '0;
      good_windows   <= '0;
      det_clk        <= 1'b0;
      lock           <= 1'b0;
      lol            <= 1'b0;
      cal_done       <= 1'b0;
      cal_err        <= 1'b0;
    end else begin
      det_clk <= 1'b0;

      // REGISTER WRITES
      if (wr)
        case (addr)
          CTRL_ADDR: begin
            ctrl_manual  <= wdata[CTRL_MANUAL_LSB];
            ctrl_release <= wdata[CTRL_RELEASE_LSB];
          end
          BAND_ADDR:
            if (ctrl_manual) band_code <= wdata[BAND_CODE_LSB +: BAND_CODE_WIDTH];
          AMP_ADDR: begin
            amp_start <= wdata[AMP_START_LSB +: AMP_START_WIDTH];
            if (ctrl_manual) amp_code <= wdata[AMP_CODE_LSB +: AMP_CODE_WIDTH];
          end
          ICP_ADDR:     icp_code <= wdata[ICP_CODE_LSB +: ICP_CODE_WIDTH];
          LOCKCFG_ADDR: reach    <= wdata[LOCKCFG_REACH_LSB +: LOCKCFG_REACH_WIDTH];
          default: ;
        endcase

      // MODE CHANGES
      if (start_request && !ctrl_manual) begin
        state     <= STARTUP;
        timer     <= 8'(STARTUP_CYCLES - 1);
        band_code <= FIRST_BAND;
        amp_code  <= amp_start;
        in_manual <= 1'b0;
        released  <= 1'b0;
        lock      <= 1'b0;
        lol       <= 1'b0;
        cal_done  <= 1'b0;
        cal_err   <= 1'b0;
      end else if (ctrl_manual && state != HELD && !(in_manual && released && ctrl_release)) begin
        state     <= HELD;
        in_manual <= 1'b1;
        released  <= 1'b0;
        lock      <= 1'b0;
        lol       <= 1'b0;
        cal_done  <= 1'b0;
        cal_err   <= 1'b0;
      end else if (!ctrl_manual && in_manual) begin
        state     <= IDLE;
        in_manual <= 1'b0;
        released  <= 1'b0;
        lock      <= 1'b0;
        lol       <= 1'b0;
      end else
        case (state)
          HELD:
            if (ctrl_release) begin
              state    <= RELEASED;
              timer    <= 8'(RELEASE_CYCLES - 1);
              released <= 1'b1;
            end

          // Start-up at the first search band, long enough to serve as the
          // settling time of the first count.
          STARTUP:
            if (timer == 0) begin
              state        <= COUNTING;
              step         <= SEARCH;
              timer        <= 8'(COUNT_CYCLES - 1);
              window_start <= div_count;
              test_bit     <= FIRST_BAND;
              found        <= 1'b0;
              band_code    <= FIRST_BAND;
            end else
              timer <= timer - 8'd1;

          SETTLE:
            if (timer == 0) begin
              if (step == TRIM || step == RETRIM || step == CHECK) begin
                state   <= STROBING;
                timer   <= 8'(STROBE_CYCLES - 1);
                det_clk <= 1'b1;
              end else begin
                state        <= COUNTING;
                timer        <= 8'(COUNT_CYCLES - 1);
                window_start <= div_count;
              end
            end else
              timer <= timer - 8'd1;

          COUNTING:
            if (timer == 0) begin
              state      <= DECIDING;
              last_count <= window_count;
            end else
              timer <= timer - 8'd1;

          STROBING:
            if (timer == 0) begin
              state     <= DECIDING;
              strobe_ok <= amp_ok_sync;
            end else
              timer <= timer - 8'd1;

          DECIDING: begin
            state <= SETTLE;
            timer <= 8'(SETTLE_CYCLES - 1);
            case (step)

              // BAND SEARCH
              SEARCH: begin
                if (count_high)
                  rejected_count <= last_count;
                else begin
                  found      <= 1'b1;
                  kept_count <= last_count;
                end
                if (test_bit != 4'b0001) begin
                  test_bit  <= test_bit >> 1;
                  band_code <= search_band | (test_bit >> 1);
                end else if (!found && count_high) begin
                  step      <= ZERO;
                  band_code <= 4'd0;
                end else if (choice_count <= TARGET && choice_band != 4'd15) begin
                  step       <= NEIGHBOUR;
                  kept_band  <= choice_band;
                  kept_count <= choice_count;
                  band_code  <= choice_band + 4'd1;
                end else begin
                  step       <= TRIM;
                  band_code  <= choice_band;
                  kept_count <= choice_count;
                  band_step  <= (fallback_count > choice_count) ? fallback_count - choice_count
                                                                : choice_count - fallback_count;
                  trim_low   <= 4'd0;
                  trim_high  <= 4'd15;
                  amp_code   <= 4'd7;
                end
              end

              ZERO:
                if (choice_count <= TARGET) begin
                  step       <= NEIGHBOUR;
                  kept_band  <= 4'd0;
                  kept_count <= choice_count;
                  band_code  <= 4'd1;
                end else begin
                  step       <= TRIM;
                  kept_count <= choice_count;
                  band_step  <= (fallback_count > choice_count) ? fallback_count - choice_count
                                                                : choice_count - fallback_count;
                  trim_low   <= 4'd0;
                  trim_high  <= 4'd15;
                  amp_code   <= 4'd7;
                end

              // NEAREST OF THE TWO BANDS
              NEIGHBOUR: begin
                step      <= TRIM;
                band_step <= neighbour_step;
                if (distance(last_count) < distance(kept_count))
                  kept_count <= last_count;
                else
                  band_code <= kept_band;
                trim_low  <= 4'd0;
                trim_high <= 4'd15;
                amp_code  <= 4'd7;
              end

              // AMPLITUDE TRIM
              TRIM, RETRIM:
                if (next_low == next_high) begin
                  amp_code <= next_high[3:0];
                  if (step == TRIM) step <= RECOUNT;
                  else              step <= FINAL;
                end else begin
                  trim_low  <= next_low[3:0];
                  trim_high <= next_high[3:0];
                  amp_code  <= 4'((next_low + next_high) >> 1);
                end

              // RE-COUNT AND ONE MOVE
              RECOUNT:
                if (!count_high && short_by > {1'b0, band_step} && band_code != 4'd15) begin
                  step      <= RETRIM;
                  band_code <= band_code + 4'd1;
                  trim_low  <= 4'd0;
                  trim_high <= 4'd15;
                  amp_code  <= 4'd7;
                end else if (count_high && long_by > {1'b0, band_step} && band_code != 4'd0) begin
                  step      <= RETRIM;
                  band_code <= band_code - 4'd1;
                  trim_low  <= 4'd0;
                  trim_high <= 4'd15;
                  amp_code  <= 4'd7;
                end else begin
                  step        <= CHECK;
                  final_count <= last_count;
                  state       <= STROBING;
                  timer       <= 8'(STROBE_CYCLES - 1);
                  det_clk     <= 1'b1;
                end

              FINAL: begin
                step        <= CHECK;
                final_count <= last_count;
                state       <= STROBING;
                timer       <= 8'(STROBE_CYCLES - 1);
                det_clk     <= 1'b1;
              end

              // REACH TEST AND RELEASE
              CHECK: begin
                cal_done <= 1'b1;
                if (!strobe_ok || distance(final_count) > {4'd0, reach}) begin
                  cal_err <= 1'b1;
                  state   <= FAILED;
                end else begin
                  state    <= RELEASED;
                  timer    <= 8'(RELEASE_CYCLES - 1);
                  released <= 1'b1;
                end
              end

              default: state <= FAILED;
            endcase
          end

          // LOCK DETECTION
          RELEASED:
            if (timer == 0) begin
              state        <= LOCK_WINDOW;
              timer        <= 8'(WINDOW_CYCLES - 1);
              window_start <= div_count;
              phase_error  <= '0;
              good_windows <= '0;
            end else
              timer <= timer - 8'd1;

          LOCK_WINDOW:
            if (timer == 0) begin
              timer        <= 8'(WINDOW_CYCLES - 1);
              window_start <= div_count;
              phase_error  <= next_error;
              if (next_error >= 10'sd2 || next_error <= -10'sd2) begin
                lock  <= 1'b0;
                lol   <= 1'b1;
                state <= LOST;
              end else if (good_windows == 3'(LOCK_WINDOWS - 1))
                lock <= 1'b1;
              else
                good_windows <= good_windows + 3'd1;
            end else
              timer <= timer - 8'd1;

          default: ;
        endcase
    end

  // READ BACK
  logic [7:0] ctrl_value, status_value, band_value, amp_value, icp_value, lockcfg_value;
  logic       busy;

  assign busy = state == STARTUP || state == SETTLE || state == COUNTING
             || state == STROBING || state == DECIDING;

  always_comb begin
    ctrl_value = '0;
    ctrl_value[CTRL_MANUAL_LSB]  = ctrl_manual;
    ctrl_value[CTRL_RELEASE_LSB] = ctrl_release;

    status_value = '0;
    status_value[STATUS_LOCK_LSB]     = lock;
    status_value[STATUS_LOL_LSB]      = lol;
    status_value[STATUS_CAL_DONE_LSB] = cal_done;
    status_value[STATUS_CAL_ERR_LSB]  = cal_err;
    status_value[STATUS_AMP_OK_LSB]   = amp_ok_sync;
    status_value[STATUS_BUSY_LSB]     = busy;

    band_value = '0;
    band_value[BAND_CODE_LSB +: BAND_CODE_WIDTH] = band_code;

    amp_value = '0;
    amp_value[AMP_CODE_LSB +: AMP_CODE_WIDTH]   = amp_code;
    amp_value[AMP_START_LSB +: AMP_START_WIDTH] = amp_start;

    icp_value = '0;
    icp_value[ICP_CODE_LSB +: ICP_CODE_WIDTH] = icp_code;

    lockcfg_value = '0;
    lockcfg_value[LOCKCFG_REACH_LSB +: LOCKCFG_REACH_WIDTH] = reach;
  end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n)
      rdata <= '0;
    else if (rd)
      case (addr)
        CTRL_ADDR:    rdata <= ctrl_value;
        STATUS_ADDR:  rdata <= status_value;
        BAND_ADDR:    rdata <= band_value;
        AMP_ADDR:     rdata <= amp_value;
        ICP_ADDR:     rdata <= icp_value;
        COUNT_ADDR:   rdata <= last_count;
        LOCKCFG_ADDR: rdata <= lockcfg_value;
        default:      rdata <= '0;
      endcase

  // OUTPUTS
  assign band   = band_code;
  assign amp    = amp_code;
  assign icp    = icp_code;
  assign pfd_en = released;
  assign preset = ~released;

endmodule
