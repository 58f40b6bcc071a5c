// Sign-sign LMS of one path: h1 and h2 step on every vote window, the error
// level L and the offset O on the sum of two windows of opposite polarity,
// because within one polarity L and O trade their errors. A code held at its
// rail while its votes stay one-sided for 64 votes raises fail. Every 64
// windows the codes are compared with the last checkpoint for settling.

module path_loop (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              reset_codes,    // codes to their start values
  input  logic              start,          // enter the adapt step
  input  logic              accumulate,
  input  logic              window_end,
  input  logic              pair,           // second window of a pair
  input  logic              settle,         // compare with the checkpoint at this window end
  input  logic              polarity,
  input  logic signed [5:0] e_sum,
  input  logic signed [5:0] h1_sum,
  input  logic signed [5:0] h2_sum,
  input  logic              offset_step,    // from trim
  input  logic              offset_up,
  input  logic        [3:0] force_enable,   // h1, h2, offset, level
  input  logic signed [6:0] force_h1,
  input  logic signed [6:0] force_h2,
  input  logic signed [6:0] force_offset,
  input  logic        [6:0] force_level,
  output logic signed [6:0] h1,
  output logic signed [6:0] h2,
  output logic signed [6:0] offset,
  output logic        [6:0] level,
  output logic              calm,
  output logic              fail,
  output logic        [2:0] fail_code,
  output logic              fail_up
);

  import sevrx_regs_pkg::*;

  localparam logic [6:0] LEVEL_START = 7'd64;
  localparam int RAIL_VOTES = 64;
  localparam int SETTLE_CODES = 2;

  // code order: h1, h2, offset, level; all held as 8-bit signed
  logic signed [7:0]  codes [4], next_codes [4], checkpoint [4], lows [4], highs [4], forces [4];
  logic        [6:0]  rail [4], next_rail [4];
  logic signed [10:0] sum_e, sum_h1, sum_h2, pair_e, pair_level;
  logic signed [10:0] total_e, total_h1, total_h2, total_offset, total_level;
  logic signed [1:0]  vote [4];
  logic        [3:0]  voting;
  logic        [2:0]  code_names [4];

  assign lows = '{-8'sd63, -8'sd63, -8'sd63, 8'sd0};
  assign highs = '{8'sd63, 8'sd63, 8'sd63, 8'sd127};
  assign forces = '{8'(force_h1), 8'(force_h2), 8'(force_offset), {1'b0, force_level}};
  assign code_names = '{CODE_H1, CODE_H2, CODE_OFFSET, CODE_LEVEL};

  assign h1 = codes[0][6:0];
  assign h2 = codes[1][6:0];
  assign offset = codes[2][6:0];
  assign level = codes[3][6:0];

  function automatic logic signed [1:0] sign_of(input logic signed [10:0] value);
    return value > 0 ? 2'sd1 : (value < 0 ? -2'sd1 : 2'sd0);
  endfunction

  function automatic logic [7:0] distance(input logic signed [7:0] a, input logic signed [7:0] b);
    logic signed [8:0] difference;
    difference = 9'(a) - 9'(b);
    return difference < 0 ? 8'(-difference) : 8'(difference);
  endfunction

  always_comb begin
    total_e = sum_e + (accumulate ? 11'(e_sum) : 11'sd0);
    total_h1 = sum_h1 + (accumulate ? 11'(h1_sum) : 11'sd0);
    total_h2 = sum_h2 + (accumulate ? 11'(h2_sum) : 11'sd0);
    total_offset = pair_e + total_e;
    total_level = pair_level + (polarity ? -total_e : total_e);

    vote[0] = sign_of(total_h1);
    vote[1] = sign_of(total_h2);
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
        if (force_enable[code] || vote[code] == 0) begin
          next_rail[code] = '0;
        end else if (vote[code] > 0 ? codes[code] != highs[code] : codes[code] != lows[code]) begin
          next_codes[code] = codes[code] + 8'(vote[code]);
          next_rail[code] = '0;
        end else begin
          next_rail[code] = rail[code] + 7'd1;
          if (next_rail[code] >= 7'(RAIL_VOTES) && !fail) begin
            fail = 1'b1;
            fail_code = code_names[code];
            fail_up = vote[code] > 0;
          end
        end
      end
    end

    calm = 1'b1;
    for (int code = 0; code < 4; code++) begin
      if (!force_enable[code] && (distance(codes[code], checkpoint[code]) > 8'(SETTLE_CODES) || rail[code] != 0))
        calm = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes <= '{default: '0};
      checkpoint <= '{default: '0};
      rail <= '{default: '0};
      sum_e <= '0;
      sum_h1 <= '0;
      sum_h2 <= '0;
      pair_e <= '0;
      pair_level <= '0;
    end else begin
      if (reset_codes) begin
        codes <= '{default: '0};
      end else if (start) begin
        codes[3] <= 8'(LEVEL_START);
        checkpoint <= '{codes[0], codes[1], codes[2], 8'(LEVEL_START)};
        rail <= '{default: '0};
      end else if (offset_step) begin
        codes[2] <= codes[2] + (offset_up ? 8'sd1 : -8'sd1);
      end else if (window_end) begin
        codes <= next_codes;
        rail <= next_rail;
        if (settle) checkpoint <= codes;
      end

      if (start) begin
        sum_e <= '0;
        sum_h1 <= '0;
        sum_h2 <= '0;
        pair_e <= '0;
        pair_level <= '0;
      end else if (window_end) begin
        sum_e <= '0;
        sum_h1 <= '0;
        sum_h2 <= '0;
        pair_e <= pair ? 11'sd0 : total_e;
        pair_level <= pair ? 11'sd0 : (polarity ? -total_e : total_e);
      end else if (accumulate) begin
        sum_e <= total_e;
        sum_h1 <= total_h1;
        sum_h2 <= total_h2;
      end

      // forced codes win
      for (int code = 0; code < 4; code++)
        if (force_enable[code]) codes[code] <= forces[code];
    end
  end

endmodule
