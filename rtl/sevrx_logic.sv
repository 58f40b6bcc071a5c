// Logic of one sevrx lane. The gearbox widens the demux's 8-bit words to 32
// bits on clk_word, and everything else runs on the core clock, clk_word
// divided by 4. The sequencer trims the slicers, adapts the taps, levels and
// offsets of both paths and checks the PRBS, and the codes drive the lane's
// DACs as magnitude and sign. Because clk_word stops while the lane's rst is
// high, reset asserts at once and releases through synchronisers after the
// clock resumes, and the logic never drives rst itself.

module sevrx_logic
  import sevrx_regs_pkg::*;
(
  input  logic        clk_word,
  input  logic        rst,
  input  logic [7:0]  d,
  input  logic [7:0]  e,

  input  logic [7:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [31:0] rdata,

  output logic        clk_core,
  output logic [31:0] data_word,
  output logic [31:0] pattern_word,

  output logic        cal,
  output logic [5:0]  e_h1c, o_h1c,
  output logic        e_h1s, o_h1s,
  output logic [5:0]  e_h2c, o_h2c,
  output logic        e_h2s, o_h2s,
  output logic [5:0]  e_oc, o_oc,
  output logic        e_os, o_os,
  output logic [6:0]  e_lc, o_lc,
  output logic        e_pol, o_pol,
  output logic [5:0]  e_td, o_td,
  output logic [5:0]  e_te, o_te
);

  logic        rst_word_n, rst_n;
  logic [1:0]  phase;
  logic [31:0] d_word, e_word, d_core, e_core;
  logic [1:0]  history;

  // clocks and resets
  reset_sync #(.STAGES(4)) word_reset (.clk(clk_word), .rst_n_in(!rst), .rst_n(rst_word_n));
  clkdiv divider (.clk_word, .rst_n(rst_word_n), .phase, .clk_core);
  reset_sync #(.STAGES(2)) core_reset (.clk(clk_core), .rst_n_in(rst_word_n), .rst_n);

  gearbox gear (.clk_word, .phase, .d, .e, .d_word, .e_word);

  // The core takes the gearbox word into its own register, two clk_word
  // cycles after the word is complete, so that no logic sits on the crossing.
  // d_core is the data_word output, so it alone keeps a reset.
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) d_core <= '0;
    else d_core <= d_word;
  end

  always_ff @(posedge clk_core) begin
    e_core <= e_word;
    history <= d_core[31:30];
  end

  assign data_word = d_core;

  // registers
  logic [31:0] status, cycles, errors, codes_e, trims_e, codes_o, trims_o;
  logic [17:0] cycle_count;
  logic [15:0] error_count;
  logic [31:0] control, pulses, check_words, timeout_trim, timeout_adapt, timeout_check, window, adapt_windows;
  logic [31:0] force_e, force_trims_e, force_enable_e, force_o, force_trims_o, force_enable_o;

  regs registers (
    .clk(clk_core), .rst_n, .addr, .wdata, .we, .re, .rdata,
    .status, .cycles, .errors, .codes_e, .trims_e, .codes_o, .trims_o,
    .control, .pulses, .check_words, .timeout_trim, .timeout_adapt, .timeout_check, .window, .adapt_windows,
    .force_e, .force_trims_e, .force_enable_e, .force_o, .force_trims_o, .force_enable_o
  );

  logic prbs31, loopback;
  assign prbs31 = control[CONTROL_PRBS31_LSB];
  assign loopback = control[CONTROL_LOOPBACK_LSB];

  // PRBS
  logic        locked, checker_clear;
  logic [31:0] checked;

  prbs_gen pattern_source (.clk(clk_core), .rst_n, .prbs31, .word(pattern_word));

  assign checked = loopback ? pattern_word ^ {31'd0, pulses[CONTROL_INJECT_LSB]} : d_core;

  prbs_chk pattern_check (
    .clk(clk_core), .rst_n, .prbs31,
    .clear(checker_clear || pulses[CONTROL_CLEAR_ERRORS_LSB]),
    .word(checked), .locked, .errors(error_count)
  );

  // votes
  logic               polarity;
  logic [1:0][5:0]    data_sum, error_sum, e_sum, h1_sum, h2_sum;

  votes counter (
    .d_word(d_core), .e_word(e_core), .history, .polarity, .trim(cal),
    .data_sum, .error_sum, .e_sum, .h1_sum, .h2_sum
  );

  // sequencer
  logic        reset_codes, trim_start, trim_accumulate, trim_window_end;
  logic        adapt_start, adapt_accumulate, adapt_window_end, adapting, pair, settle;
  logic [2:0]  position;
  logic [1:0]  trim_finished, trim_fail, trim_fail_up, loop_fail, loop_fail_up, loop_calm;
  logic [1:0][2:0] loop_fail_code;
  state_e      state, fail_step;
  reason_e     fail_reason;
  logic [2:0]  fail_code;
  logic        fail_path, fail_rail;

  sequencer control_sequence (
    .clk(clk_core), .rst_n,
    .start_pulse(pulses[CONTROL_START_LSB]), .auto_start(control[CONTROL_AUTO_START_LSB]),
    .drop(window[WINDOW_DROP_LSB +: WINDOW_DROP_WIDTH]),
    .timeout_trim(timeout_trim[15:0]), .timeout_adapt(timeout_adapt[15:0]),
    .timeout_check(timeout_check[15:0]), .check_words(check_words[15:0]),
    .adapt_windows(adapt_windows[12:0]),
    .trim_finished, .trim_fail, .trim_fail_up, .loop_fail, .loop_fail_code, .loop_fail_up, .loop_calm,
    .locked, .errors_seen(error_count != 0),
    .reset_codes, .trim_start, .trim_accumulate, .trim_window_end,
    .adapt_start, .adapt_accumulate, .adapt_window_end, .adapting, .window(position), .pair, .settle, .polarity, .cal, .checker_clear,
    .state, .fail_reason, .fail_step, .fail_code, .fail_path, .fail_rail, .cycles(cycle_count)
  );

  // per path: trims, then the adaptive codes
  logic [1:0][6:0]  h1, h2, offset, level;
  logic [1:0][5:0]  trim_data, trim_error;
  logic [1:0]       offset_step, offset_up;
  logic [1:0][31:0] forces, force_trims, force_enables;

  assign forces = {force_o, force_e};
  assign force_trims = {force_trims_o, force_trims_e};
  assign force_enables = {force_enable_o, force_enable_e};

  for (genvar path = 0; path < 2; path++) begin : paths
    trim slicer_trim (
      .clk(clk_core), .rst_n, .start(trim_start), .reset_codes,
      .accumulate(trim_accumulate), .window_end(trim_window_end),
      .data_sum(data_sum[path]), .error_sum(error_sum[path]),
      .force_enable({force_enables[path][FORCE_ENABLE_E_TRIM_ERROR_LSB],
                     force_enables[path][FORCE_ENABLE_E_TRIM_DATA_LSB]}),
      .force_data(force_trims[path][FORCE_TRIMS_E_TRIM_DATA_LSB +: 6]),
      .force_error(force_trims[path][FORCE_TRIMS_E_TRIM_ERROR_LSB +: 6]),
      .offset(offset[path]), .offset_forced(force_enables[path][FORCE_ENABLE_E_OFFSET_LSB]),
      .trim_data(trim_data[path]), .trim_error(trim_error[path]),
      .offset_step(offset_step[path]), .offset_up(offset_up[path]),
      .finished(trim_finished[path]), .fail(trim_fail[path]), .fail_up(trim_fail_up[path])
    );

    path_loop loop (
      .clk(clk_core), .rst_n, .reset_codes, .start(adapt_start), .cal,
      .accumulate(adapt_accumulate), .adapting, .position, .window_end(adapt_window_end), .pair, .settle, .finish(checker_clear),
      .polarity,
      .e_sum(e_sum[path]), .h1_sum(h1_sum[path]), .h2_sum(h2_sum[path]),
      .offset_step(offset_step[path]), .offset_up(offset_up[path]),
      .force_enable({force_enables[path][FORCE_ENABLE_E_LEVEL_LSB], force_enables[path][FORCE_ENABLE_E_OFFSET_LSB],
                     force_enables[path][FORCE_ENABLE_E_H2_LSB], force_enables[path][FORCE_ENABLE_E_H1_LSB]}),
      .force_h1(forces[path][FORCE_E_H1_LSB +: 7]), .force_h2(forces[path][FORCE_E_H2_LSB +: 7]),
      .force_offset(forces[path][FORCE_E_OFFSET_LSB +: 7]), .force_level(forces[path][FORCE_E_LEVEL_LSB +: 7]),
      .h1(h1[path]), .h2(h2[path]), .offset(offset[path]), .level(level[path]),
      .calm(loop_calm[path]), .fail(loop_fail[path]), .fail_code(loop_fail_code[path]), .fail_up(loop_fail_up[path])
    );
  end

  // read-only views
  assign cycles = 32'(cycle_count);
  assign errors = 32'(error_count);

  always_comb begin
    status = '0;
    status[STATUS_STATE_LSB +: STATUS_STATE_WIDTH] = state;
    status[STATUS_REASON_LSB +: STATUS_REASON_WIDTH] = fail_reason;
    status[STATUS_FAIL_STEP_LSB +: STATUS_FAIL_STEP_WIDTH] = fail_step;
    status[STATUS_FAIL_CODE_LSB +: STATUS_FAIL_CODE_WIDTH] = fail_code;
    status[STATUS_FAIL_PATH_LSB] = fail_path;
    status[STATUS_FAIL_RAIL_LSB] = fail_rail;
    status[STATUS_LOCKED_LSB] = locked;
    status[STATUS_CAL_LSB] = cal;

    codes_e = '0;
    codes_e[CODES_E_H1_LSB +: 8] = {h1[0][6], h1[0]};
    codes_e[CODES_E_H2_LSB +: 8] = {h2[0][6], h2[0]};
    codes_e[CODES_E_OFFSET_LSB +: 8] = {offset[0][6], offset[0]};
    codes_e[CODES_E_LEVEL_LSB +: 7] = level[0];
    codes_o = '0;
    codes_o[CODES_O_H1_LSB +: 8] = {h1[1][6], h1[1]};
    codes_o[CODES_O_H2_LSB +: 8] = {h2[1][6], h2[1]};
    codes_o[CODES_O_OFFSET_LSB +: 8] = {offset[1][6], offset[1]};
    codes_o[CODES_O_LEVEL_LSB +: 7] = level[1];

    trims_e = '0;
    trims_e[TRIMS_E_TRIM_DATA_LSB +: 6] = trim_data[0];
    trims_e[TRIMS_E_TRIM_ERROR_LSB +: 6] = trim_error[0];
    trims_e[TRIMS_E_POLARITY_LSB] = polarity;
    trims_o = '0;
    trims_o[TRIMS_O_TRIM_DATA_LSB +: 6] = trim_data[1];
    trims_o[TRIMS_O_TRIM_ERROR_LSB +: 6] = trim_error[1];
    trims_o[TRIMS_O_POLARITY_LSB] = polarity;
  end

  // lane pins: magnitude and sign, sign high for a negative code
  function automatic logic [5:0] magnitude(input logic [6:0] code);
    logic [6:0] negated;
    negated = -code;
    return code[6] ? negated[5:0] : code[5:0];
  endfunction

  assign e_h1c = magnitude(h1[0]);
  assign e_h1s = h1[0][6];
  assign e_h2c = magnitude(h2[0]);
  assign e_h2s = h2[0][6];
  assign e_oc = magnitude(offset[0]);
  assign e_os = offset[0][6];
  assign e_lc = level[0];
  assign e_pol = polarity;
  assign e_td = trim_data[0];
  assign e_te = trim_error[0];

  assign o_h1c = magnitude(h1[1]);
  assign o_h1s = h1[1][6];
  assign o_h2c = magnitude(h2[1]);
  assign o_h2s = h2[1][6];
  assign o_oc = magnitude(offset[1]);
  assign o_os = offset[1][6];
  assign o_lc = level[1];
  assign o_pol = polarity;
  assign o_td = trim_data[1];
  assign o_te = trim_error[1];

endmodule
