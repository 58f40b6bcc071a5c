// Divide clk_word by 4; the core clock is the top bit of the counter

module clkdiv (
  input  logic       clk_word,
  input  logic       rst_n,
  output logic [1:0] phase,
  output logic       clk_core
);

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) phase <= 2'd0;
    else phase <= phase + 2'd1;
  end

  assign clk_core = phase[1];

endmodule
