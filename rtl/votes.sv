// Vote sums of one core word for each path, with d, e and s taken as +-1.
// Even bits belong to the even path. d[k-1] of an even bit is the odd bit
// before it, so the last two data bits of the previous word are carried in
// history (bit 1 the newest). Only bits whose decision equals s (s = +1 for
// polarity 0) enter the e, h1 and h2 sums.

module votes (
  input  logic [31:0]     d_word,
  input  logic [31:0]     e_word,
  input  logic [1:0]      history,
  input  logic            polarity,
  output logic [1:0][5:0] data_sum,     // signed, one a path
  output logic [1:0][5:0] error_sum,
  output logic [1:0][5:0] e_sum,
  output logic [1:0][5:0] h1_sum,
  output logic [1:0][5:0] h2_sum
);

  logic [33:0] line;

  function automatic logic [5:0] pm(input logic level);
    return level ? 6'd1 : 6'h3f;
  endfunction

  assign line = {d_word, history};

  always_comb begin
    for (int path = 0; path < 2; path++) begin
      data_sum[path] = '0;
      error_sum[path] = '0;
      e_sum[path] = '0;
      h1_sum[path] = '0;
      h2_sum[path] = '0;
    end

    for (int k = 0; k < 32; k++) begin
      data_sum[k % 2] = data_sum[k % 2] + pm(d_word[k]);
      error_sum[k % 2] = error_sum[k % 2] + pm(e_word[k]);

      // d equal to s: d = 1 with polarity 0, d = 0 with polarity 1
      if (d_word[k] != polarity) begin
        e_sum[k % 2] = e_sum[k % 2] + pm(e_word[k]);
        h1_sum[k % 2] = h1_sum[k % 2] + pm(e_word[k] ~^ line[k + 1]);
        h2_sum[k % 2] = h2_sum[k % 2] + pm(e_word[k] ~^ line[k]);
      end
    end
  end

endmodule
