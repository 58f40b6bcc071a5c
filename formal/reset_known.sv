// Miter for known outputs after reset: two copies of sevrx_logic start from
// arbitrary and independent states, see the same inputs and must agree on
// every output from the step after reset. Read with -formal for the solver's
// global clock, since clk_core comes from a register on clk_word.

module reset_known (
  input  wire        clk_word,
  input  wire        rst,
  input  wire [7:0]  d,
  input  wire [7:0]  e,
  input  wire [7:0]  addr,
  input  wire [31:0] wdata,
  input  wire        we,
  input  wire        re
);

  localparam W = 32 + 1 + 32 + 32 + 1 + 2 * 41;

  wire [W-1:0] out_a, out_b;

  sevrx_logic a (
    .clk_word(clk_word), .rst(rst), .d(d), .e(e), .addr(addr), .wdata(wdata), .we(we), .re(re),
    .rdata(out_a[31:0]), .clk_core(out_a[32]), .data_word(out_a[64:33]), .pattern_word(out_a[96:65]),
    .cal(out_a[97]),
    .e_h1c(out_a[103:98]), .o_h1c(out_a[109:104]), .e_h1s(out_a[110]), .o_h1s(out_a[111]),
    .e_h2c(out_a[117:112]), .o_h2c(out_a[123:118]), .e_h2s(out_a[124]), .o_h2s(out_a[125]),
    .e_oc(out_a[131:126]), .o_oc(out_a[137:132]), .e_os(out_a[138]), .o_os(out_a[139]),
    .e_lc(out_a[146:140]), .o_lc(out_a[153:147]), .e_pol(out_a[154]), .o_pol(out_a[155]),
    .e_td(out_a[161:156]), .o_td(out_a[167:162]), .e_te(out_a[173:168]), .o_te(out_a[179:174])
  );

  sevrx_logic b (
    .clk_word(clk_word), .rst(rst), .d(d), .e(e), .addr(addr), .wdata(wdata), .we(we), .re(re),
    .rdata(out_b[31:0]), .clk_core(out_b[32]), .data_word(out_b[64:33]), .pattern_word(out_b[96:65]),
    .cal(out_b[97]),
    .e_h1c(out_b[103:98]), .o_h1c(out_b[109:104]), .e_h1s(out_b[110]), .o_h1s(out_b[111]),
    .e_h2c(out_b[117:112]), .o_h2c(out_b[123:118]), .e_h2s(out_b[124]), .o_h2s(out_b[125]),
    .e_oc(out_b[131:126]), .o_oc(out_b[137:132]), .e_os(out_b[138]), .o_os(out_b[139]),
    .e_lc(out_b[146:140]), .o_lc(out_b[153:147]), .e_pol(out_b[154]), .o_pol(out_b[155]),
    .e_td(out_b[161:156]), .o_td(out_b[167:162]), .e_te(out_b[173:168]), .o_te(out_b[179:174])
  );

  // reset in the first step; after that the inputs are free
  reg init = 1'b1;
  reg clk_then;

  always @($global_clock) begin
    init <= 1'b0;
    clk_then <= clk_word;
  end

  always @* if (init) assume (rst); else assume (!rst);

  // The lane may stop clk_word while rst is high; otherwise it is a clock
  // that changes on every step.
  always @* if (!init && !rst) assume (clk_word != clk_then);

  // one step after reset is applied, and on every step after that
  always @* if (!init) assert (out_a == out_b);

endmodule
