// Formal harness of the training logic: the sequencer and both paths' trims
// and loops, wired as in sevrx_logic, with the vote sums and registers free.
// Each property is chosen by a define from training.sby. The state is only
// compared with the package constants, and one helper invariant of the
// time-out proof names the sequencer's step counter.

module training
  import sevrx_regs_pkg::*;
#(
  parameter int PATHS = 2              // 1: path 1 is left out, its outputs to the sequencer free
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start_pulse,
  input  logic              auto_start,
  input  logic [2:0]        drop,
  input  logic [15:0]       timeout_trim,
  input  logic [15:0]       timeout_adapt,
  input  logic [15:0]       timeout_check,
  input  logic [15:0]       check_words,
  input  logic [12:0]       adapt_windows,
  input  logic              locked,
  input  logic              errors_seen,
  input  logic [1:0][5:0]   data_sum,        // signed vote sums of one word, per path
  input  logic [1:0][5:0]   error_sum,
  input  logic [1:0][5:0]   e_sum,
  input  logic [1:0][5:0]   h1_sum,
  input  logic [1:0][5:0]   h2_sum,
  input  logic [1:0][5:0]   force_enable,    // per path, as FORCE_ENABLE_*: trim_error, trim_data, level, offset, h2, h1
  input  logic [1:0][6:0]   force_h1,
  input  logic [1:0][6:0]   force_h2,
  input  logic [1:0][6:0]   force_offset,
  input  logic [1:0][6:0]   force_level,
  input  logic [1:0][5:0]   force_trim_data,
  input  logic [1:0][5:0]   force_trim_error,
  input  logic [8:0]        free_path        // path 1 left out: its trim's finished, fail, fail_up, its loop's
                                             // fail, fail_code, fail_up, calm
);

  // the logic

  logic        reset_codes, trim_start, trim_accumulate, trim_window_end;
  logic        adapt_start, adapt_accumulate, adapt_window_end, pair, settle, polarity, cal, checker_clear;
  logic [1:0]  trim_finished, trim_fail, trim_fail_up, loop_fail, loop_fail_up, loop_calm;
  logic [1:0][2:0] loop_fail_code;
  state_e      state, fail_step;
  reason_e     fail_reason;
  logic [2:0]  fail_code;
  logic        fail_path, fail_rail;
  logic [17:0] cycles;
  logic        adapting;
  logic [2:0]  position;

  sequencer control_sequence (
    .clk, .rst_n, .start_pulse, .auto_start, .drop,
    .timeout_trim, .timeout_adapt, .timeout_check, .check_words, .adapt_windows,
    .trim_finished, .trim_fail, .trim_fail_up, .loop_fail, .loop_fail_code, .loop_fail_up, .loop_calm,
    .locked, .errors_seen,
    .reset_codes, .trim_start, .trim_accumulate, .trim_window_end,
    .adapt_start, .adapt_accumulate, .adapt_window_end, .adapting, .window(position), .pair, .settle, .polarity,
    .cal, .checker_clear, .state, .fail_reason, .fail_step, .fail_code, .fail_path, .fail_rail, .cycles
  );

  logic [1:0][6:0] h1, h2, offset, level;
  logic [1:0][5:0] trim_data, trim_error;
  logic [1:0]      offset_step, offset_up;

  for (genvar path = 0; path < PATHS; path++) begin : paths
    trim slicer_trim (
      .clk, .rst_n, .start(trim_start), .reset_codes,
      .accumulate(trim_accumulate), .window_end(trim_window_end),
      .data_sum(data_sum[path]), .error_sum(error_sum[path]),
      .force_enable({force_enable[path][FORCE_ENABLE_E_TRIM_ERROR_LSB],
                     force_enable[path][FORCE_ENABLE_E_TRIM_DATA_LSB]}),
      .force_data(force_trim_data[path]), .force_error(force_trim_error[path]),
      .offset(offset[path]), .offset_forced(force_enable[path][FORCE_ENABLE_E_OFFSET_LSB]),
      .trim_data(trim_data[path]), .trim_error(trim_error[path]),
      .offset_step(offset_step[path]), .offset_up(offset_up[path]),
      .finished(trim_finished[path]), .fail(trim_fail[path]), .fail_up(trim_fail_up[path])
    );

    path_loop loop (
      .clk, .rst_n, .reset_codes, .start(adapt_start), .cal,
      .accumulate(adapt_accumulate), .adapting, .position, .window_end(adapt_window_end), .pair, .settle,
      .finish(checker_clear),
      .polarity,
      .e_sum(e_sum[path]), .h1_sum(h1_sum[path]), .h2_sum(h2_sum[path]),
      .offset_step(offset_step[path]), .offset_up(offset_up[path]),
      .force_enable({force_enable[path][FORCE_ENABLE_E_LEVEL_LSB], force_enable[path][FORCE_ENABLE_E_OFFSET_LSB],
                     force_enable[path][FORCE_ENABLE_E_H2_LSB], force_enable[path][FORCE_ENABLE_E_H1_LSB]}),
      .force_h1(force_h1[path]), .force_h2(force_h2[path]),
      .force_offset(force_offset[path]), .force_level(force_level[path]),
      .h1(h1[path]), .h2(h2[path]), .offset(offset[path]), .level(level[path]),
      .calm(loop_calm[path]), .fail(loop_fail[path]), .fail_code(loop_fail_code[path]), .fail_up(loop_fail_up[path])
    );
  end

  // A left-out path 1 may tell the sequencer anything at any cycle, which
  // covers whatever the real path 1 could do; its codes stay at zero.
  if (PATHS == 1) begin : free
    assign {trim_finished[1], trim_fail[1], trim_fail_up[1], loop_fail[1], loop_fail_code[1], loop_fail_up[1],
            loop_calm[1]} = free_path;
    assign offset_step[1] = 1'b0;
    assign offset_up[1] = 1'b0;
    assign {h1[1], h2[1], offset[1], level[1]} = '0;
    assign {trim_data[1], trim_error[1]} = '0;
  end

  // the environment

  // Reset in the first cycle, then never again. In the induction step init
  // may start high for one cycle, which only adds a reset.
  logic init = 1'b1;
  always_ff @(posedge clk) init <= 1'b0;

  always_comb begin
    if (init) assume (!rst_n);
    else assume (rst_n);
  end

  // A vote sum of one word counts 16 bits of one path, each +1 or -1.
  function automatic logic legal_sum(input logic [5:0] value);
    return $signed(value) >= -6'sd16 && $signed(value) <= 6'sd16;
  endfunction

  always_comb begin
    for (int path = 0; path < 2; path++) begin
      assume (legal_sum(data_sum[path]));
      assume (legal_sum(error_sum[path]));
      assume (legal_sum(e_sum[path]));
      assume (legal_sum(h1_sum[path]));
      assume (legal_sum(h2_sum[path]));
    end
  end

  // the codes, one cycle back

  // code order in the arrays below: h1, h2, offset, level, trim_data, trim_error
  localparam int CODES = 6;
  localparam int OFFSET = 2;
  localparam int LEVEL = 3;

  logic [1:0][CODES-1:0][7:0] now, then;     // 8 bits, sign- or zero-extended
  logic [1:0][CODES-1:0]      forced_now, forced_then;
  logic [1:0][CODES-1:0]      signed_code;

  always_comb begin
    for (int path = 0; path < 2; path++) begin
      now[path][0] = {h1[path][6], h1[path]};
      now[path][1] = {h2[path][6], h2[path]};
      now[path][2] = {offset[path][6], offset[path]};
      now[path][3] = {1'b0, level[path]};
      now[path][4] = {2'b00, trim_data[path]};
      now[path][5] = {2'b00, trim_error[path]};
      forced_now[path] = {force_enable[path][FORCE_ENABLE_E_TRIM_ERROR_LSB],
                          force_enable[path][FORCE_ENABLE_E_TRIM_DATA_LSB],
                          force_enable[path][FORCE_ENABLE_E_LEVEL_LSB],
                          force_enable[path][FORCE_ENABLE_E_OFFSET_LSB],
                          force_enable[path][FORCE_ENABLE_E_H2_LSB],
                          force_enable[path][FORCE_ENABLE_E_H1_LSB]};
      signed_code[path] = 6'b000111;
    end
  end

  // values of the last cycle; past is low until one cycle out of reset has passed
  logic       past;
  logic [2:0] state_then;
  logic       reset_codes_then, start_pulse_then, adapt_start_then, finish_then;

  always_ff @(posedge clk) begin
    past <= rst_n;
    then <= now;
    forced_then <= forced_now;
    state_then <= state;
    reset_codes_then <= reset_codes;
    start_pulse_then <= start_pulse;
    adapt_start_then <= adapt_start;
    finish_then <= checker_clear;
  end

`ifdef OFFSET_WINDOW
  // O of a path changes by the trim's assist at most once in any 8 cycles of
  // the trim step. Changes by a restart or a force are not the assist.
  logic [1:0][3:0] age;       // cycles since the last assist change, saturating at 8
  logic [1:0]      assist;

  always_comb begin
    for (int path = 0; path < 2; path++)
      assist[path] = past && state_then == STATE_TRIM && !reset_codes_then && !forced_then[path][OFFSET]
                     && now[path][OFFSET] != then[path][OFFSET];
  end

  always_ff @(posedge clk) begin
    for (int path = 0; path < 2; path++)
      if (!rst_n) age[path] <= 4'd8;
      else if (assist[path]) age[path] <= 4'd1;
      else if (age[path] < 4'd8) age[path] <= age[path] + 4'd1;
  end

  always_comb begin
    for (int path = 0; path < 2; path++) begin
      if (rst_n) begin
        assert (!assist[path] || age[path] >= 4'd8);
        assert (age[path] >= 4'd1 && age[path] <= 4'd8);
      end
    end
  end
`endif

`ifdef RAILS
  // A forced -64 is taken as -63, so no force is assumed.
  logic [1:0][CODES-1:0][8:0] change;
  logic [1:0][1:0]            touched;   // trim_error, trim_data forced since the trim step began

  always_comb begin
    for (int path = 0; path < 2; path++) begin
      for (int code = 0; code < CODES; code++) begin
        change[path][code] = signed_code[path][code]
                             ? {now[path][code][7], now[path][code]} - {then[path][code][7], then[path][code]}
                             : {1'b0, now[path][code]} - {1'b0, then[path][code]};
      end
    end
  end

  // A trim whose votes change sign ends on the better of its last two codes.
  // If it was forced in between, the other code can lie anywhere in 0..63,
  // so for a trim the step of one code is asserted until it is forced, and
  // again from the next start of the trim step.
  always_ff @(posedge clk) begin
    for (int path = 0; path < 2; path++)
      if (!rst_n || reset_codes || trim_start) touched[path] <= 2'b00;
      else touched[path] <= touched[path] | forced_now[path][5:4];
  end

  always_comb begin
    for (int path = 0; path < 2; path++) begin
      if (rst_n) begin
        assert (h1[path] != 7'h40);
        assert (h2[path] != 7'h40);
        assert (offset[path] != 7'h40);
      end
      // Outside a restart, a force, the start of adapt (L to 64) and the end
      // of adapt (codes to their means) a code moves by one at most, so it
      // never wraps from one rail to the other.
      for (int code = 0; code < CODES; code++) begin
        if (rst_n && past && !reset_codes_then && !forced_then[path][code] && !finish_then
            && !(code == LEVEL && adapt_start_then) && !(code >= 4 && touched[path][code - 4]))
          assert (change[path][code] == 9'd0 || change[path][code] == 9'd1 || change[path][code] == 9'h1ff);
      end
    end
  end
`endif

`ifdef FAIL_HOLD
  // Once failed, no code of either path moves until a start pulse, except a
  // code that is forced.
  always_comb begin
    for (int path = 0; path < 2; path++)
      for (int code = 0; code < CODES; code++)
        if (rst_n && past && state_then == STATE_FAIL && !start_pulse_then && !forced_then[path][code])
          assert (now[path][code] == then[path][code]);
  end
`endif

`ifdef CAL_CODES
  // While cal is high, h1, h2 and L of both paths are zero, forced or not.
  // The helper keeps cal out of adapt, check and done, where the loops step
  // these codes; without it an induction may start in adapt with cal high.
  always_comb begin
    if (rst_n) begin
      assert (!cal || !(state == STATE_ADAPT || state == STATE_CHECK || state == STATE_DONE));
      for (int path = 0; path < 2; path++) begin
        if (cal) begin
          assert (h1[path] == 7'd0);
          assert (h2[path] == 7'd0);
          assert (level[path] == 7'd0);
        end
      end
    end
  end
`endif

`ifdef TIMEOUTS
  // Cycles spent in the current step, counted from the ports: zero in the
  // first cycle after reset, after a restart, and in the first cycle of trim,
  // adapt or check; saturating as the limit registers are 16 bits.
  logic        timed, fresh;
  logic [16:0] count, count_then;
  logic [15:0] limit, limit_then;
  logic        timed_then;

  always_comb begin
    timed = state == STATE_TRIM || state == STATE_ADAPT || state == STATE_CHECK;
    fresh = !past || reset_codes_then || (timed && state != state_then);
    count = fresh ? 17'd0 : (count_then == 17'h0ffff ? count_then : count_then + 17'd1);
    case (state)
      STATE_TRIM: limit = timeout_trim;
      STATE_ADAPT: limit = timeout_adapt;
      default: limit = timeout_check;
    endcase
  end

  always_ff @(posedge clk) begin
    count_then <= count;
    timed_then <= timed;
    limit_then <= limit;
  end

  always_comb begin
    if (rst_n && past && !reset_codes_then) begin
      // a timed step whose count had reached its limit has ended
      if (timed_then && count_then >= {1'b0, limit_then}) assert (state != state_then);
      // reset lasts 16 cycles exactly, then trim
      if (state_then == STATE_RESET) begin
        if (count_then >= 17'd15) assert (state == STATE_TRIM);
        else assert (state == STATE_RESET);
      end
    end
  end

  // STEP_COUNTER: the helper invariant that makes the property k-inductive.
  // The count above is the sequencer's own step counter; without saying so,
  // an induction could start from a state in which the two differ. This is
  // the one reference to a signal inside the RTL.
  always_comb if (rst_n) assert (count == 17'(control_sequence.step_cycles));
`endif

endmodule
