// Vote sums of one core word for each path, with d, e and s taken as +-1.
// Even bits belong to the even path. d[k-1] of an even bit is the odd bit
// before it, so the last two data bits of the previous word are carried in
// history (bit 1 the newest). Only bits whose decision equals s (s = +1 for
// polarity 0) enter the e, h1 and h2 sums. A sum of n votes of +-1 is twice
// the count of its +1 votes less n, so each sum is a popcount tree.

module votes (
  input  logic [31:0]     d_word,
  input  logic [31:0]     e_word,
  input  logic [1:0]      history,
  input  logic            polarity,
  input  logic            trim,         // the trim sums, else the adapt sums
  output logic [1:0][5:0] data_sum,     // signed, one a path
  output logic [1:0][5:0] error_sum,
  output logic [1:0][5:0] e_sum,
  output logic [1:0][5:0] h1_sum,
  output logic [1:0][5:0] h2_sum
);

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] fours;
    logic [1:0][3:0] eights;
    for (int k = 0; k < 8; k++) pairs[k] = {1'b0, bits[2 * k]} + {1'b0, bits[2 * k + 1]};
    for (int k = 0; k < 4; k++) fours[k] = {1'b0, pairs[2 * k]} + {1'b0, pairs[2 * k + 1]};
    for (int k = 0; k < 2; k++) eights[k] = {1'b0, fours[2 * k]} + {1'b0, fours[2 * k + 1]};
    return {1'b0, eights[0]} + {1'b0, eights[1]};
  endfunction

  logic [33:0] line;

  assign line = {d_word, history};

  // Trim and adapt never run together, so the data and error sums of trim
  // share their trees with the e and h1 sums of adapt. Each output is valid
  // only in its own step.
  for (genvar path = 0; path < 2; path++) begin : paths
    logic [15:0] d_bits, e_bits, chosen, h1_agree, h2_agree;
    logic [4:0]  votes_in, first_ones, second_ones;

    for (genvar k = 0; k < 16; k++) begin : bits
      assign d_bits[k] = d_word[2 * k + path];
      assign e_bits[k] = e_word[2 * k + path];

      // d equal to s: d = 1 with polarity 0, d = 0 with polarity 1
      assign chosen[k] = d_word[2 * k + path] != polarity;
      assign h1_agree[k] = e_word[2 * k + path] ~^ line[2 * k + path + 1];
      assign h2_agree[k] = e_word[2 * k + path] ~^ line[2 * k + path];
    end

    assign votes_in = trim ? 5'd16 : ones(chosen);
    assign first_ones = ones(trim ? d_bits : e_bits & chosen);
    assign second_ones = ones(trim ? e_bits : h1_agree & chosen);

    assign data_sum[path] = {first_ones, 1'b0} - {1'b0, votes_in};
    assign e_sum[path] = data_sum[path];
    assign error_sum[path] = {second_ones, 1'b0} - {1'b0, votes_in};
    assign h1_sum[path] = error_sum[path];
    assign h2_sum[path] = {ones(h2_agree & chosen), 1'b0} - {1'b0, votes_in};
  end

endmodule
