// Zero-input trim of the data and error slicers of one path, run with cal
// asserted. Each trim steps toward balance once per vote window and ends on
// whichever of its last two codes had the votes nearer balance. A trim at its
// rail with one-sided votes asks the offset code to step toward it, one code
// at a window end, until that slicer balances, and then both trims of the path
// search again. Training fails when the offset code is held at its own rail
// with one-sided votes for 64 windows.

module trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,          // enter the trim step
  input  logic       reset_codes,    // codes to their start values
  input  logic       accumulate,
  input  logic       window_end,
  input  logic [5:0] data_sum,       // signed
  input  logic [5:0] error_sum,      // signed
  input  logic [1:0] force_enable,   // error, data
  input  logic [5:0] force_data,
  input  logic [5:0] force_error,
  input  logic [6:0] offset,         // signed
  input  logic       offset_forced,
  output logic [5:0] trim_data,
  output logic [5:0] trim_error,
  output logic       offset_step,
  output logic       offset_up,
  output logic       finished,       // after this window end
  output logic       fail,
  output logic       fail_up
);

  localparam logic [5:0] TRIM_CENTRE = 6'd32;
  localparam int RAIL_VOTES = 64;

  // index 0 is the data slicer, 1 the error slicer
  // a window of at most 8 words of 16 votes sums to +-128
  logic [1:0][8:0]  sums, totals;
  logic [1:0][5:0]  codes, next_codes, previous_code, next_previous_code;
  logic [1:0][8:0]  previous_size, next_previous_size;
  logic [1:0]       done, has_previous, previous_up;
  logic [1:0]       next_done, next_has_previous, next_previous_up;
  logic             shortfall, shortfall_slicer, shortfall_up;
  logic             next_shortfall, next_shortfall_slicer, next_shortfall_up;
  logic [6:0]       rail, next_rail;
  logic             railed, up, shortfall_vote_up, shortfall_vote_zero;
  logic [8:0]       size, total, shortfall_total;

  assign trim_data = codes[0];
  assign trim_error = codes[1];

  always_comb begin
    totals[0] = sums[0] + (accumulate ? {{3{data_sum[5]}}, data_sum} : 9'd0);
    totals[1] = sums[1] + (accumulate ? {{3{error_sum[5]}}, error_sum} : 9'd0);
  end

  // end of a window
  always_comb begin
    next_codes = codes;
    next_done = done;
    next_has_previous = has_previous;
    next_previous_up = previous_up;
    next_previous_code = previous_code;
    next_previous_size = previous_size;
    next_shortfall = shortfall;
    next_shortfall_slicer = shortfall_slicer;
    next_shortfall_up = shortfall_up;
    next_rail = rail;
    offset_step = 1'b0;
    offset_up = shortfall_up;
    fail = 1'b0;
    fail_up = shortfall_up;
    railed = 1'b0;
    up = 1'b0;
    size = '0;
    total = '0;
    shortfall_total = totals[shortfall_slicer];
    shortfall_vote_zero = shortfall_total == 9'd0;
    shortfall_vote_up = !shortfall_total[8];

    if (shortfall) begin
      if (!shortfall_vote_zero && shortfall_vote_up == shortfall_up) begin
        if (!offset_forced && (shortfall_up ? offset != 7'd63 : offset != 7'h41)) begin
          // the partial sum is one-sided long before the window ends
          offset_step = window_end;
          next_rail = '0;
        end else begin
          next_rail = rail + 7'd1;
          fail = window_end && next_rail >= 7'(RAIL_VOTES);
        end
      end else begin
        next_shortfall = 1'b0;
        next_rail = '0;
        next_done = '0;
        next_has_previous = '0;
      end
    end else begin
      for (int slicer = 0; slicer < 2; slicer++) begin
        total = totals[slicer];
        up = !total[8];
        size = total[8] ? -total : total;
        if (!done[slicer] && !force_enable[slicer]) begin
          if (total == 9'd0) begin
            next_done[slicer] = 1'b1;
          end else if (has_previous[slicer] && up != previous_up[slicer]) begin
            next_done[slicer] = 1'b1;
            if (previous_size[slicer] < size) next_codes[slicer] = previous_code[slicer];
          end else if (up ? codes[slicer] == 6'd63 : codes[slicer] == 6'd0) begin
            if (!railed) begin
              railed = 1'b1;
              next_shortfall = 1'b1;
              next_shortfall_slicer = slicer[0];
              next_shortfall_up = up;
            end
          end else begin
            next_has_previous[slicer] = 1'b1;
            next_previous_code[slicer] = codes[slicer];
            next_previous_size[slicer] = size;
            next_previous_up[slicer] = up;
            next_codes[slicer] = up ? codes[slicer] + 6'd1 : codes[slicer] - 6'd1;
          end
        end
      end
    end

    finished = !next_shortfall && (next_done[0] || force_enable[0]) && (next_done[1] || force_enable[1]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes <= {TRIM_CENTRE, TRIM_CENTRE};
      done <= '0;
      has_previous <= '0;
      shortfall <= 1'b0;
      rail <= '0;
    end else begin
      if (reset_codes) begin
        codes <= {TRIM_CENTRE, TRIM_CENTRE};
      end else if (window_end) begin
        codes <= next_codes;
      end

      // A restart clears the assist, and outside the trim step nothing moves,
      // because a one-sided sum left by a time-out would keep stepping O.
      if (start || reset_codes) begin
        done <= '0;
        has_previous <= '0;
        shortfall <= 1'b0;
        rail <= '0;
      end else if (window_end) begin
        done <= next_done;
        has_previous <= next_has_previous;
        shortfall <= next_shortfall;
        rail <= next_rail;
      end

      // forced codes win
      if (force_enable[0]) codes[0] <= force_data;
      if (force_enable[1]) codes[1] <= force_error;
    end
  end

  // The sums are cleared when trim starts, and the last code, its vote and
  // the shortfall's slicer are read only behind the flags above.
  always_ff @(posedge clk) begin
    if (start || reset_codes || window_end) sums <= '0;
    else if (accumulate) sums <= totals;

    if (window_end) begin
      previous_up <= next_previous_up;
      previous_code <= next_previous_code;
      previous_size <= next_previous_size;
      shortfall_slicer <= next_shortfall_slicer;
      shortfall_up <= next_shortfall_up;
    end
  end

endmodule
