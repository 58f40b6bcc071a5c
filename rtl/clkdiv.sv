// Divide clk_word by 4; the core clock comes from a register of its own

module clkdiv (
  input  logic       clk_word,
  input  logic       rst_n,
  output logic [1:0] phase,
  output logic       clk_core
);

  logic clock_register;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) phase <= 2'd0;
    else phase <= phase + 2'd1;
  end

  // The clock register toggles with phase[1] but is fed back from itself, so
  // synthesis cannot merge it with the counter, and no data logic loads the
  // clock root.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) clock_register <= 1'b0;
    else clock_register <= clock_register ^ phase[0];
  end

  // The AND changes nothing, because reset clears the register as well. It
  // gives the layout flow a gate that is neither the register nor an inverter
  // to define clk_core on, since its clock repair removes inverters there.
  assign clk_core = clock_register & rst_n;

endmodule
