// Training sequence: reset, trim, adapt and check, then done or fail. Trim
// and adapt run in vote windows of 8 core cycles whose first cycles are
// dropped, because their words were sampled before the last code change had
// reached the slicers. Adapt alternates the error polarity every window and
// ends on a block of 64 windows once the codes have settled, or after a set
// number of windows. Every step after reset has a cycle limit, and a failure
// holds the codes.

module sequencer
  import sevrx_regs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_pulse,
  input  logic        auto_start,
  input  logic [2:0]  drop,
  input  logic [15:0] timeout_trim,
  input  logic [15:0] timeout_adapt,
  input  logic [15:0] timeout_check,
  input  logic [15:0] check_words,
  input  logic [12:0] adapt_windows,

  input  logic [1:0]  trim_finished,
  input  logic [1:0]  trim_fail,
  input  logic [1:0]  trim_fail_up,
  input  logic [1:0]  loop_fail,
  input  logic [1:0][2:0] loop_fail_code,
  input  logic [1:0]  loop_fail_up,
  input  logic [1:0]  loop_calm,
  input  logic        locked,
  input  logic        errors_seen,

  output logic        reset_codes,
  output logic        trim_start,
  output logic        trim_accumulate,
  output logic        trim_window_end,
  output logic        adapt_start,
  output logic        adapt_accumulate,
  output logic        adapt_window_end,
  output logic        adapting,
  output logic [2:0]  window,
  output logic        pair,
  output logic        settle,
  output logic        polarity,
  output logic        cal,
  output logic        checker_clear,

  output state_e      state,
  output reason_e     fail_reason,
  output state_e      fail_step,
  output logic [2:0]  fail_code,
  output logic        fail_path,
  output logic        fail_rail,
  output logic [17:0] cycles          // three full time-outs and reset fit
);

  localparam int RESET_STEP_CYCLES = 16;
  localparam int WINDOW = 8;
  localparam int SETTLE_WINDOWS = 64;

  logic [15:0] step_cycles, check_count, limit;
  logic [12:0] windows;                // the adapt time-out holds at most 8191
  logic        timed_out, used, window_end, restart, active;
  logic        trim_failed, loop_failed, long_enough;

  always_comb begin
    unique case (state)
      STATE_TRIM: limit = timeout_trim;
      STATE_ADAPT: limit = timeout_adapt;
      default: limit = timeout_check;
    endcase
    timed_out = (state == STATE_TRIM || state == STATE_ADAPT || state == STATE_CHECK) && step_cycles >= limit;
    restart = start_pulse || (state == STATE_IDLE && auto_start);
    active = !restart && !timed_out;
    used = window >= drop;
    window_end = window == 3'(WINDOW - 1);

    reset_codes = restart;
    trim_start = active && state == STATE_RESET && step_cycles == 16'(RESET_STEP_CYCLES - 1);
    trim_accumulate = active && state == STATE_TRIM && used;
    trim_window_end = active && state == STATE_TRIM && window_end;
    adapt_accumulate = active && state == STATE_ADAPT && used;
    adapt_window_end = active && state == STATE_ADAPT && window_end;
    adapting = active && state == STATE_ADAPT;
    settle = windows[5:0] == 6'(SETTLE_WINDOWS - 1);
    long_enough = {1'b0, windows} + 14'd1 >= {1'b0, adapt_windows};

    trim_failed = |trim_fail;
    loop_failed = |loop_fail;
    adapt_start = trim_window_end && !trim_failed && &trim_finished;
    checker_clear = adapt_window_end && !loop_failed && settle && (&loop_calm || long_enough);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      step_cycles <= '0;
      cycles <= '0;
      check_count <= '0;
      window <= '0;
      windows <= '0;
      pair <= 1'b0;
      polarity <= 1'b0;
      cal <= 1'b0;
      fail_reason <= REASON_NONE;
      fail_step <= STATE_IDLE;
      fail_code <= CODE_NONE;
      fail_path <= 1'b0;
      fail_rail <= 1'b0;
    end else begin
      step_cycles <= step_cycles == 16'hffff ? step_cycles : step_cycles + 16'd1;
      if (state == STATE_RESET || state == STATE_TRIM || state == STATE_ADAPT || state == STATE_CHECK)
        cycles <= cycles == '1 ? cycles : cycles + 18'd1;

      if (restart) begin
        state <= STATE_RESET;
        step_cycles <= '0;
        cycles <= '0;
        cal <= 1'b1;
        polarity <= 1'b0;
        fail_reason <= REASON_NONE;
        fail_step <= STATE_IDLE;
        fail_code <= CODE_NONE;
        fail_path <= 1'b0;
        fail_rail <= 1'b0;
      end else if (timed_out) begin
        state <= STATE_FAIL;
        fail_reason <= REASON_TIMEOUT;
        fail_step <= state;
      end else begin
        unique case (state)
          STATE_RESET: begin
            if (trim_start) begin
              state <= STATE_TRIM;
              step_cycles <= '0;
              window <= '0;
              windows <= '0;
              pair <= 1'b0;
              polarity <= 1'b0;
            end
          end

          STATE_TRIM: begin
            if (!window_end) begin
              window <= window + 3'd1;
            end else if (trim_failed) begin
              state <= STATE_FAIL;
              fail_reason <= REASON_RAIL;
              fail_step <= STATE_TRIM;
              fail_code <= CODE_OFFSET;
              fail_path <= !trim_fail[0];
              fail_rail <= trim_fail[0] ? trim_fail_up[0] : trim_fail_up[1];
            end else if (adapt_start) begin
              state <= STATE_ADAPT;
              cal <= 1'b0;
              step_cycles <= '0;
              window <= '0;
              windows <= '0;
              pair <= 1'b0;
              polarity <= 1'b0;
            end else begin
              window <= '0;
            end
          end

          STATE_ADAPT: begin
            if (!window_end) begin
              window <= window + 3'd1;
            end else if (loop_failed) begin
              state <= STATE_FAIL;
              fail_reason <= REASON_RAIL;
              fail_step <= STATE_ADAPT;
              fail_code <= loop_fail[0] ? loop_fail_code[0] : loop_fail_code[1];
              fail_path <= !loop_fail[0];
              fail_rail <= loop_fail[0] ? loop_fail_up[0] : loop_fail_up[1];
            end else if (checker_clear) begin
              state <= STATE_CHECK;
              check_count <= '0;
              step_cycles <= '0;
            end else begin
              pair <= !pair;
              polarity <= !polarity;
              windows <= windows + 13'd1;
              window <= '0;
            end
          end

          STATE_CHECK: begin
            if (check_count >= check_words) begin
              if (errors_seen) begin
                state <= STATE_FAIL;
                fail_reason <= REASON_ERRORS;
                fail_step <= STATE_CHECK;
              end else begin
                state <= STATE_DONE;
              end
            end else if (locked) begin
              check_count <= check_count + 16'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
