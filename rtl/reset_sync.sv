// Reset that asserts at once and releases on the clock

module reset_sync #(
  parameter int STAGES = 4
) (
  input  logic clk,
  input  logic rst_n_in,
  output logic rst_n
);

  logic [STAGES-1:0] chain;

  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) chain <= '0;
    else chain <= {chain[STAGES-2:0], 1'b1};
  end

  assign rst_n = chain[STAGES-1];

endmodule
