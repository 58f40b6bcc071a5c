// 8 to 32 bits on clk_word, bit 0 the oldest

module gearbox (
  input  logic        clk_word,
  input  logic [1:0]  phase,
  input  logic [7:0]  d,
  input  logic [7:0]  e,
  output logic [31:0] d_word,
  output logic [31:0] e_word
);

  logic [23:0] d_shift, e_shift;

  // Data only, so no reset. The phase is held at 0 in reset, and the first
  // word loads from four fresh bytes.
  always_ff @(posedge clk_word) begin
    d_shift <= {d, d_shift[23:8]};
    e_shift <= {e, e_shift[23:8]};

    // the word is complete on the fourth byte; the core edge follows two cycles later
    if (phase == 2'd3) begin
      d_word <= {d, d_shift};
      e_word <= {e, e_shift};
    end
  end

endmodule
