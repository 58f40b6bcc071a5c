// Reset test: clk_word held low while rst is high, as the lane does, then
// every output checked for x or z 8 clk_word cycles after the release

`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF_PS = 333;
  localparam int CYCLES_AFTER_RELEASE = 8;

  logic        clk_word = 1'b0;
  logic        rst;
  logic [7:0]  d = 8'h00, e = 8'h00;
  logic [7:0]  addr = 8'h00;
  logic [31:0] wdata = 32'h0;
  logic        we = 1'b0, re = 1'b0;
  logic [31:0] rdata, data_word, pattern_word;
  logic        clk_core, cal;
  logic [5:0]  e_h1c, o_h1c, e_h2c, o_h2c, e_oc, o_oc, e_td, o_td, e_te, o_te;
  logic        e_h1s, o_h1s, e_h2s, o_h2s, e_os, o_os, e_pol, o_pol;
  logic [6:0]  e_lc, o_lc;
  logic        running = 1'b0;

  sevrx_logic dut (.*);

  always #HALF_PS if (running) clk_word = !clk_word;

  function automatic int unknown_bits(input logic [255:0] value, input int width);
    int count = 0;
    for (int k = 0; k < width; k++)
      if ($isunknown(value[k])) count++;
    return count;
  endfunction

  initial begin
    int unknown;

    // reset arrives with the clock already stopped
    rst = 1'b1;
    #(20 * HALF_PS);
    rst = 1'b0;
    #(HALF_PS);
    running = 1'b1;
    repeat (CYCLES_AFTER_RELEASE) @(posedge clk_word);
    #(HALF_PS / 2);

    unknown = unknown_bits(256'(rdata), 32) + unknown_bits(256'(data_word), 32)
            + unknown_bits(256'(pattern_word), 32) + unknown_bits(256'(clk_core), 1) + unknown_bits(256'(cal), 1)
            + unknown_bits(256'({e_h1c, e_h1s, e_h2c, e_h2s, e_oc, e_os, e_lc, e_pol, e_td, e_te}), 41)
            + unknown_bits(256'({o_h1c, o_h1s, o_h2c, o_h2s, o_oc, o_os, o_lc, o_pol, o_td, o_te}), 41);
    $display("reset_unknown = %0d", unknown);
    $display("reset_output_bits = %0d", 32 + 32 + 32 + 1 + 1 + 41 + 41);
    $finish;
  end

endmodule
