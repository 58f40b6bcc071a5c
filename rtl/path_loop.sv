// Sign-sign LMS of one path: h1 and h2 step on every vote window, the error
// level L and the offset O on the sum of two windows of opposite polarity,
// because within one polarity L and O trade their errors. A code held at its
// rail while its votes stay one-sided for 64 votes raises fail. Every 64
// windows the rounded mean of each code over those windows is compared with
// the last one, and adapt may end when none has moved by more than one code.
// Adapt then sets each code to that mean, because a sign-sign code dithers a
// code or two about its target and its last value can land on either side.
// One adder keeps the four running sums, since the codes only move at window
// ends: code k joins its sum at position k of a window, and its mean is
// checked against the checkpoint at position k + 4.

module path_loop
  import sevrx_regs_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reset_codes,    // codes to their start values
  input  logic       start,          // enter the adapt step
  input  logic       cal,
  input  logic       accumulate,
  input  logic       adapting,       // in the adapt step this cycle
  input  logic [2:0] position,       // cycle within the vote window
  input  logic       window_end,
  input  logic       pair,           // second window of a pair
  input  logic       settle,         // compare with the checkpoint at this window end
  input  logic       finish,         // adapt ends at this window end
  input  logic       polarity,
  input  logic [5:0] e_sum,          // signed vote sums
  input  logic [5:0] h1_sum,
  input  logic [5:0] h2_sum,
  input  logic       offset_step,    // from trim
  input  logic       offset_up,
  input  logic [3:0] force_enable,   // level, offset, h2, h1
  input  logic [6:0] force_h1,
  input  logic [6:0] force_h2,
  input  logic [6:0] force_offset,
  input  logic [6:0] force_level,
  output logic [6:0] h1,             // signed
  output logic [6:0] h2,             // signed
  output logic [6:0] offset,         // signed
  output logic [6:0] level,
  output logic       calm,
  output logic       fail,
  output logic [2:0] fail_code,
  output logic       fail_up
);

  localparam logic [7:0] LEVEL_START = 8'd64;
  localparam int RAIL_VOTES = 64;
  localparam int SETTLE_CODES = 1;
  localparam int AVERAGE_SHIFT = 6;
  localparam logic [13:0] AVERAGE_START = 14'(1 << (AVERAGE_SHIFT - 1));

  // code order h1, h2, offset, level (index 0 to 3), each 8-bit two's complement
  logic [3:0][7:0]  lows, highs;
  logic [3:0][2:0]  names;
  logic [3:0][7:0]  codes, next_codes, checkpoint, forces;
  logic [3:0][6:0]  rail, next_rail;
  logic [3:0][13:0] average;
  logic [3:0][7:0]  means;
  logic [13:0]      total;
  logic [1:0]       slot;
  logic [3:0]       moved, moved_now;
  logic [3:0][1:0]  vote;              // 01 up, 11 down, 00 none
  logic [3:0]       voting;
  // One window holds at most 8 words of 16 votes, so its sums reach +-128
  // and a pair of windows +-256.
  logic [8:0]       sum_e, sum_h1, sum_h2, pair_e, pair_level;
  logic [8:0]       total_e, total_h1, total_h2, signed_e;
  logic [9:0]       total_offset, total_level;
  logic [8:0]       difference;
  logic [7:0]       code_now, code_then;
  logic [1:0]       step;
  logic             cal_next;
  logic [3:0]       held;

  assign lows = {8'd0, 8'hc1, 8'hc1, 8'hc1};
  assign highs = {8'd127, 8'd63, 8'd63, 8'd63};
  assign names = {CODE_LEVEL, CODE_OFFSET, CODE_H2, CODE_H1};
  // a forced -64 would sit past the lower rail, so it is taken as -63
  function automatic logic [7:0] railed(input logic [6:0] value);
    return value == 7'h40 ? 8'hc1 : {value[6], value};
  endfunction

  assign forces = {{1'b0, force_level}, railed(force_offset), railed(force_h2), railed(force_h1)};

  // h1, h2 and L stay at zero while cal is high, forced or not, and a force
  // on them takes effect from the first cycle of adapt. Forced during the
  // trims they would act on the summer and the error threshold, and a forced
  // h1 latches the two data slicers into alternating decisions. cal changes
  // on the edges of reset_codes and start, so the gate takes its value after
  // this edge. O keeps its force, because the trims centre the slicers on
  // whatever O the summer carries.
  assign cal_next = reset_codes || cal && !start;
  assign held = {cal_next, 1'b0, cal_next, cal_next};

  for (genvar code = 0; code < 4; code++) begin : mean_of
    assign means[code] = average[code][AVERAGE_SHIFT +: 8];
  end

  assign h1 = codes[0][6:0];
  assign h2 = codes[1][6:0];
  assign offset = codes[2][6:0];
  assign level = codes[3][6:0];

  function automatic logic [1:0] sign_of(input logic [9:0] value);
    return value == 10'd0 ? 2'b00 : (value[9] ? 2'b11 : 2'b01);
  endfunction

  function automatic logic [8:0] widen(input logic [5:0] value);
    return {{3{value[5]}}, value};
  endfunction

  function automatic logic [9:0] pair_sum(input logic [8:0] first, input logic [8:0] second);
    return {first[8], first} + {second[8], second};
  endfunction

  always_comb begin
    total_e = sum_e + (accumulate ? widen(e_sum) : 9'd0);
    total_h1 = sum_h1 + (accumulate ? widen(h1_sum) : 9'd0);
    total_h2 = sum_h2 + (accumulate ? widen(h2_sum) : 9'd0);
    signed_e = polarity ? -total_e : total_e;
    total_offset = pair_sum(pair_e, total_e);
    total_level = pair_sum(pair_level, signed_e);

    step = '0;
    vote[0] = sign_of({total_h1[8], total_h1});
    vote[1] = sign_of({total_h2[8], total_h2});
    vote[2] = sign_of(total_offset);
    vote[3] = sign_of(total_level);
    voting = {pair, pair, 1'b1, 1'b1};

    next_codes = codes;
    next_rail = rail;
    fail = 1'b0;
    fail_code = CODE_NONE;
    fail_up = 1'b0;
    for (int code = 0; code < 4; code++) begin
      if (voting[code]) begin
        if (force_enable[code] || vote[code] == 2'b00) begin
          next_rail[code] = '0;
        end else if (vote[code] == 2'b01 ? codes[code] != highs[code] : codes[code] != lows[code]) begin
          step = vote[code];
          next_codes[code] = codes[code] + {{6{step[1]}}, step};
          next_rail[code] = '0;
        end else begin
          next_rail[code] = rail[code] + 7'd1;
          if (next_rail[code] >= 7'(RAIL_VOTES) && !fail) begin
            fail = 1'b1;
            fail_code = names[code];
            fail_up = vote[code] == 2'b01;
          end
        end
      end
    end

    // Running sums for the mean. Each block's sum starts at half an LSB of
    // the mean, so the shift rounds half up.
    slot = position[1:0];
    code_now = codes[slot];
    total = average[slot] + {{6{code_now[7]}}, code_now};

    // calm: no mean more than one code from its checkpoint
    code_now = means[slot];
    code_then = checkpoint[slot];
    difference = {code_now[7], code_now} - {code_then[7], code_then} + 9'(SETTLE_CODES);
    moved_now = moved;
    moved_now[slot] = difference > 9'(2 * SETTLE_CODES);
    calm = 1'b1;
    for (int code = 0; code < 4; code++)
      if (!force_enable[code] && (moved_now[code] || rail[code] != 7'd0)) calm = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes <= '0;
      rail <= '0;
    end else begin
      if (reset_codes) begin
        codes <= '0;
      end else if (start) begin
        codes[3] <= LEVEL_START;
        rail <= '0;
      end else if (offset_step) begin
        codes[2] <= offset_up ? codes[2] + 8'd1 : codes[2] - 8'd1;
      end else if (window_end) begin
        codes <= finish ? means : next_codes;
        rail <= next_rail;
      end

      // forced codes win
      for (int code = 0; code < 4; code++)
        if (force_enable[code] && !held[code]) codes[code] <= forces[code];
    end
  end

  // Sums, means and checkpoints are all set when adapt starts, so they
  // carry no reset.
  always_ff @(posedge clk) begin
    if (start) checkpoint <= {LEVEL_START, codes[2], codes[1], codes[0]};
    else if (window_end && settle) checkpoint <= means;

    if (start || window_end && settle) average <= {4{AVERAGE_START}};
    else if (adapting && !position[2]) average[slot] <= total;
    if (position[2]) moved[slot] <= moved_now[slot];

    if (start || window_end) begin
      sum_e <= '0;
      sum_h1 <= '0;
      sum_h2 <= '0;
    end else if (accumulate) begin
      sum_e <= total_e;
      sum_h1 <= total_h1;
      sum_h2 <= total_h2;
    end

    if (start) begin
      pair_e <= '0;
      pair_level <= '0;
    end else if (window_end) begin
      pair_e <= pair ? 9'd0 : total_e;
      pair_level <= pair ? 9'd0 : signed_e;
    end
  end

endmodule
