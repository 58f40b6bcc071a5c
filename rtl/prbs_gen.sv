// PRBS7 or PRBS31 generator, 32 bits a core cycle, bit 0 the oldest

module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs31,
  output logic [31:0] word
);

  logic [30:0] history;
  logic [30:0] line;
  logic [31:0] next_word;

  // history bit m-1 is the bit m places back
  always_comb begin
    line = history;
    for (int k = 0; k < 32; k++) begin
      next_word[k] = prbs31 ? (line[27] ^ line[30]) : (line[5] ^ line[6]);
      line = {line[29:0], next_word[k]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '1;
      word <= '0;
    end else begin
      history <= line;
      word <= next_word;
    end
  end

endmodule
