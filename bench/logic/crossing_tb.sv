// Crossing test: the gearbox word must not change within one clk_word cycle
// of a clk_core rise, because the layout flow's SDC relies on two cycles either side

`timescale 1ps / 1ps

module crossing_tb;

  localparam int HALF_PS = 333;
  localparam int CYCLES_AFTER_RELEASE = 200;
  localparam logic [15:0] SEED = 16'hACE1;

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

  // demux bytes
  logic [15:0] lfsr = SEED;

  function automatic logic [15:0] advance(input logic [15:0] state);
    return {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
  endfunction

  always @(negedge clk_word) begin
    logic [15:0] next;
    next = lfsr;
    for (int k = 0; k < 8; k++) next = advance(next);
    lfsr <= next;
    d <= next[7:0];
    e <= next[15:8];
  end

  // Sampled at the falling edge, half a cycle after the logic moved, so each
  // sample shows what the rising edge before it did.
  logic [31:0] last_d, last_e;
  logic        last_core = 1'b0;
  logic [2:0]  loads = '0, rises = '0;   // bit 0 the newest edge
  int          load_count = 0, rise_count = 0, violations = 0;
  logic        checking = 1'b0;

  always @(negedge clk_word) if (checking) begin
    logic load, rise;
    load = dut.gear.d_word !== last_d || dut.gear.e_word !== last_e;
    rise = clk_core && !last_core;
    loads = {loads[1:0], load};
    rises = {rises[1:0], rise};
    load_count += load;
    rise_count += rise;

    // the load one edge back against rises on that edge and either side
    assert (!(loads[1] && |rises)) else begin
      violations++;
      $error("gearbox word changed within one cycle of a clk_core rise");
    end

    last_d = dut.gear.d_word;
    last_e = dut.gear.e_word;
    last_core = clk_core;
  end

  initial begin
    // reset arrives with the clock stopped, as in the lane
    rst = 1'b1;
    #(20 * HALF_PS);
    rst = 1'b0;
    #(HALF_PS);
    running = 1'b1;

    @(negedge clk_word);
    last_d = dut.gear.d_word;
    last_e = dut.gear.e_word;
    last_core = clk_core;
    checking = 1'b1;
    repeat (CYCLES_AFTER_RELEASE) @(posedge clk_word);
    @(negedge clk_word);
    #1;

    $display("crossing_loads = %0d", load_count);
    $display("crossing_rises = %0d", rise_count);
    $display("crossing_violations = %0d", violations);
    $finish;
  end

endmodule
