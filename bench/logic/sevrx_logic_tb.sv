// Cosimulation harness: serialises one 32-bit word a core cycle onto the
// demux bus and packs the lane pins for the Python side

module sevrx_logic_tb (
  input  logic        clk_word,
  input  logic        rst,
  input  logic [31:0] next_d,
  input  logic [31:0] next_e,
  input  logic [7:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [31:0] rdata,
  output logic        clk_core,
  output logic        core_ready,
  output logic [2:0]  state,
  output logic [82:0] codes,
  output logic [31:0] core_d,
  output logic [31:0] core_e,
  output logic [31:0] data_word
);

  logic [7:0]  d, e;
  logic [31:0] current_d, current_e;
  logic [1:0]  phase;

  logic        cal, e_h1s, o_h1s, e_h2s, o_h2s, e_os, o_os, e_pol, o_pol;
  logic [5:0]  e_h1c, o_h1c, e_h2c, o_h2c, e_oc, o_oc, e_td, o_td, e_te, o_te;
  logic [6:0]  e_lc, o_lc;
  logic [31:0] pattern_word;

  sevrx_logic dut (.*);

  assign phase = dut.phase;
  assign core_ready = dut.rst_n;
  assign state = dut.state;

  // the word that the core takes on its next edge
  assign core_d = dut.d_core;
  assign core_e = dut.e_core;

  // the demux launches on the falling edge; byte 0 goes out while phase is 0
  always_ff @(negedge clk_word) begin
    if (phase == 2'd0) begin
      current_d <= next_d;
      current_e <= next_e;
      d <= next_d[7:0];
      e <= next_e[7:0];
    end else begin
      d <= current_d[8 * phase +: 8];
      e <= current_e[8 * phase +: 8];
    end
  end

  // per path: h1, h2, offset as sign and magnitude, level, polarity, trims
  assign codes = {cal,
                  o_te, o_td, o_pol, o_lc, o_os, o_oc, o_h2s, o_h2c, o_h1s, o_h1c,
                  e_te, e_td, e_pol, e_lc, e_os, e_oc, e_h2s, e_h2c, e_h1s, e_h1c};

endmodule
