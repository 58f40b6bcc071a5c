// Zero-input trim of the data and error slicers of one path, run with cal
// asserted. Each trim steps toward balance once per vote window and ends on
// whichever of its last two codes had the votes nearer balance. A trim at its
// rail with one-sided votes asks the offset code to step toward it until that
// slicer balances, and then both trims of the path search again. The offset
// code held at its rail with one-sided votes for 64 windows is a failure.

module trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,          // enter the trim step
  input  logic              reset_codes,    // codes to their start values
  input  logic              accumulate,
  input  logic              window_end,
  input  logic signed [5:0] data_sum,
  input  logic signed [5:0] error_sum,
  input  logic        [1:0] force_enable,   // data, error
  input  logic        [5:0] force_data,
  input  logic        [5:0] force_error,
  input  logic signed [6:0] offset,
  input  logic              offset_forced,
  output logic        [5:0] trim_data,
  output logic        [5:0] trim_error,
  output logic              offset_step,
  output logic              offset_up,
  output logic              finished,       // after this window end
  output logic              fail,
  output logic              fail_up
);

  localparam logic [5:0] TRIM_CENTRE = 6'd32;
  localparam int RAIL_VOTES = 64;

  logic signed [10:0] sums [2], totals [2];
  logic        [5:0]  codes [2], next_codes [2];
  logic        [1:0]  done, has_previous, previous_up;
  logic        [1:0]  next_done, next_has_previous, next_previous_up;
  logic        [5:0]  previous_code [2], next_previous_code [2];
  logic        [10:0] previous_size [2], next_previous_size [2];
  logic               shortfall, shortfall_slicer, shortfall_up;
  logic               next_shortfall, next_shortfall_slicer, next_shortfall_up;
  logic        [6:0]  rail, next_rail;
  logic        [1:0]  forced;
  logic               railed;

  assign forced = force_enable;
  assign trim_data = codes[0];
  assign trim_error = codes[1];

  always_comb begin
    totals[0] = sums[0] + (accumulate ? 11'(data_sum) : 11'sd0);
    totals[1] = sums[1] + (accumulate ? 11'(error_sum) : 11'sd0);
  end

  function automatic logic [10:0] magnitude(input logic signed [10:0] value);
    return value < 0 ? 11'(-value) : 11'(value);
  endfunction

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

    if (shortfall) begin
      if (totals[shortfall_slicer] != 0 && (totals[shortfall_slicer] > 0) == shortfall_up) begin
        if (!offset_forced && (shortfall_up ? offset != 7'sd63 : offset != -7'sd63)) begin
          offset_step = 1'b1;
          next_rail = '0;
        end else begin
          next_rail = rail + 7'd1;
          fail = (next_rail >= 7'(RAIL_VOTES));
        end
      end else begin
        next_shortfall = 1'b0;
        next_rail = '0;
        next_done = '0;
        next_has_previous = '0;
      end
    end else begin
      for (int slicer = 0; slicer < 2; slicer++) begin
        if (!done[slicer] && !forced[slicer]) begin
          if (totals[slicer] == 0) begin
            next_done[slicer] = 1'b1;
          end else if (has_previous[slicer] && (totals[slicer] > 0) != previous_up[slicer]) begin
            next_done[slicer] = 1'b1;
            if (previous_size[slicer] < magnitude(totals[slicer])) next_codes[slicer] = previous_code[slicer];
          end else if (totals[slicer] > 0 ? codes[slicer] == 6'd63 : codes[slicer] == 6'd0) begin
            if (!railed) begin
              railed = 1'b1;
              next_shortfall = 1'b1;
              next_shortfall_slicer = 1'(slicer);
              next_shortfall_up = totals[slicer] > 0;
            end
          end else begin
            next_has_previous[slicer] = 1'b1;
            next_previous_code[slicer] = codes[slicer];
            next_previous_size[slicer] = magnitude(totals[slicer]);
            next_previous_up[slicer] = totals[slicer] > 0;
            next_codes[slicer] = totals[slicer] > 0 ? codes[slicer] + 6'd1 : codes[slicer] - 6'd1;
          end
        end
      end
    end

    finished = !next_shortfall && (next_done[0] || forced[0]) && (next_done[1] || forced[1]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes <= '{TRIM_CENTRE, TRIM_CENTRE};
      sums <= '{default: '0};
      done <= '0;
      has_previous <= '0;
      previous_up <= '0;
      previous_code <= '{default: '0};
      previous_size <= '{default: '0};
      shortfall <= 1'b0;
      shortfall_slicer <= 1'b0;
      shortfall_up <= 1'b0;
      rail <= '0;
    end else begin
      if (reset_codes) begin
        codes <= '{TRIM_CENTRE, TRIM_CENTRE};
      end else if (window_end) begin
        codes <= next_codes;
      end

      if (start) begin
        sums <= '{default: '0};
        done <= '0;
        has_previous <= '0;
        shortfall <= 1'b0;
        rail <= '0;
      end else if (window_end) begin
        sums <= '{default: '0};
        done <= next_done;
        has_previous <= next_has_previous;
        previous_up <= next_previous_up;
        previous_code <= next_previous_code;
        previous_size <= next_previous_size;
        shortfall <= next_shortfall;
        shortfall_slicer <= next_shortfall_slicer;
        shortfall_up <= next_shortfall_up;
        rail <= next_rail;
      end else if (accumulate) begin
        sums <= totals;
      end

      // forced codes win
      if (forced[0]) codes[0] <= force_data;
      if (forced[1]) codes[1] <= force_error;
    end
  end

endmodule
