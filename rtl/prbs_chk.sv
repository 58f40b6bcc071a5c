// Self-synchronising PRBS7 or PRBS31 checker with an error counter.
// Unlocked, it predicts each bit from the received ones and locks after a
// word of 32 correct predictions that is not all zeros, since zeros predict
// themselves and a dead lane would pass. Locked, it runs on its own bits and
// counts every received bit that differs, so one flipped bit counts once, and
// more than eight errors in one word drop the lock.

module prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs31,
  input  logic        clear,
  input  logic [31:0] word,
  output logic        locked,
  output logic [15:0] errors
);

  localparam int LOCK_LOSS_ERRORS = 8;

  logic [30:0] history;
  logic [30:0] received_line, own_line;
  logic [31:0] predicted, expected;
  logic [5:0]  wrong;
  logic [16:0] total;

  always_comb begin
    received_line = history;
    own_line = history;
    for (int k = 0; k < 32; k++) begin
      predicted[k] = prbs31 ? (received_line[27] ^ received_line[30]) : (received_line[5] ^ received_line[6]);
      expected[k] = prbs31 ? (own_line[27] ^ own_line[30]) : (own_line[5] ^ own_line[6]);
      received_line = {received_line[29:0], word[k]};
      own_line = {own_line[29:0], expected[k]};
    end
  end

  function automatic logic [5:0] ones(input logic [31:0] bits);
    logic [15:0][1:0] pairs;
    logic [7:0][2:0]  fours;
    logic [3:0][3:0]  eights;
    logic [1:0][4:0]  sixteens;
    for (int k = 0; k < 16; k++) pairs[k] = {1'b0, bits[2 * k]} + {1'b0, bits[2 * k + 1]};
    for (int k = 0; k < 8; k++) fours[k] = {1'b0, pairs[2 * k]} + {1'b0, pairs[2 * k + 1]};
    for (int k = 0; k < 4; k++) eights[k] = {1'b0, fours[2 * k]} + {1'b0, fours[2 * k + 1]};
    for (int k = 0; k < 2; k++) sixteens[k] = {1'b0, eights[2 * k]} + {1'b0, eights[2 * k + 1]};
    return {1'b0, sixteens[0]} + {1'b0, sixteens[1]};
  endfunction

  always_comb begin
    wrong = ones(expected ^ word);
    total = {1'b0, errors} + {11'd0, wrong};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      errors <= '0;
    end else if (clear) begin
      locked <= 1'b0;
      errors <= '0;
    end else if (!locked) begin
      locked <= (predicted == word) && (word != '0);
    end else begin
      errors <= total[16] ? '1 : total[15:0];
      if (wrong > 6'(LOCK_LOSS_ERRORS)) locked <= 1'b0;
    end
  end

  // Unlocked, the history fills from the received bits, so it needs no reset.
  always_ff @(posedge clk) history <= locked && !clear ? own_line : received_line;

endmodule
