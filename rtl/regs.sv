// Register block on a synchronous bus in the core clock domain.
// A write lands on the edge that samples we; rdata holds the addressed
// register from the edge after re. Pulse fields read 0.

module regs
  import sevrx_regs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [31:0] rdata,

  // read-only views
  input  logic [31:0] status,
  input  logic [31:0] cycles,
  input  logic [31:0] errors,
  input  logic [31:0] codes_e,
  input  logic [31:0] trims_e,
  input  logic [31:0] codes_o,
  input  logic [31:0] trims_o,

  output logic [31:0] control,
  output logic [31:0] pulses,
  output logic [31:0] check_words,
  output logic [31:0] timeout_trim,
  output logic [31:0] timeout_adapt,
  output logic [31:0] timeout_check,
  output logic [31:0] window,
  output logic [31:0] adapt_windows,
  output logic [31:0] force_e,
  output logic [31:0] force_trims_e,
  output logic [31:0] force_enable_e,
  output logic [31:0] force_o,
  output logic [31:0] force_trims_o,
  output logic [31:0] force_enable_o
);

  function automatic logic [31:0] merge(input logic [31:0] old, input logic [31:0] mask);
    return (old & ~mask) | (wdata & mask);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= RESET_CONTROL;
      pulses <= '0;
      check_words <= RESET_CHECK_WORDS;
      timeout_trim <= RESET_TIMEOUT_TRIM;
      timeout_adapt <= RESET_TIMEOUT_ADAPT;
      timeout_check <= RESET_TIMEOUT_CHECK;
      window <= RESET_WINDOW;
      adapt_windows <= RESET_ADAPT_WINDOWS;
      force_e <= RESET_FORCE_E;
      force_trims_e <= RESET_FORCE_TRIMS_E;
      force_enable_e <= RESET_FORCE_ENABLE_E;
      force_o <= RESET_FORCE_O;
      force_trims_o <= RESET_FORCE_TRIMS_O;
      force_enable_o <= RESET_FORCE_ENABLE_O;
    end else begin
      pulses <= '0;
      if (we) begin
        case (addr)
          ADDR_CONTROL: begin
            control <= merge(control, WRITABLE_CONTROL & ~PULSE_CONTROL);
            pulses <= wdata & PULSE_CONTROL;
          end
          ADDR_CHECK_WORDS: check_words <= merge(check_words, WRITABLE_CHECK_WORDS);
          ADDR_TIMEOUT_TRIM: timeout_trim <= merge(timeout_trim, WRITABLE_TIMEOUT_TRIM);
          ADDR_TIMEOUT_ADAPT: timeout_adapt <= merge(timeout_adapt, WRITABLE_TIMEOUT_ADAPT);
          ADDR_TIMEOUT_CHECK: timeout_check <= merge(timeout_check, WRITABLE_TIMEOUT_CHECK);
          ADDR_WINDOW: window <= merge(window, WRITABLE_WINDOW);
          ADDR_ADAPT_WINDOWS: adapt_windows <= merge(adapt_windows, WRITABLE_ADAPT_WINDOWS);
          ADDR_FORCE_E: force_e <= merge(force_e, WRITABLE_FORCE_E);
          ADDR_FORCE_TRIMS_E: force_trims_e <= merge(force_trims_e, WRITABLE_FORCE_TRIMS_E);
          ADDR_FORCE_ENABLE_E: force_enable_e <= merge(force_enable_e, WRITABLE_FORCE_ENABLE_E);
          ADDR_FORCE_O: force_o <= merge(force_o, WRITABLE_FORCE_O);
          ADDR_FORCE_TRIMS_O: force_trims_o <= merge(force_trims_o, WRITABLE_FORCE_TRIMS_O);
          ADDR_FORCE_ENABLE_O: force_enable_o <= merge(force_enable_o, WRITABLE_FORCE_ENABLE_O);
          default: ;
        endcase
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else if (re) begin
      case (addr)
        ADDR_ID: rdata <= RESET_ID;
        ADDR_CONTROL: rdata <= control;
        ADDR_STATUS: rdata <= status;
        ADDR_CYCLES: rdata <= cycles;
        ADDR_ERRORS: rdata <= errors;
        ADDR_CHECK_WORDS: rdata <= check_words;
        ADDR_TIMEOUT_TRIM: rdata <= timeout_trim;
        ADDR_TIMEOUT_ADAPT: rdata <= timeout_adapt;
        ADDR_TIMEOUT_CHECK: rdata <= timeout_check;
        ADDR_WINDOW: rdata <= window;
        ADDR_ADAPT_WINDOWS: rdata <= adapt_windows;
        ADDR_CODES_E: rdata <= codes_e;
        ADDR_TRIMS_E: rdata <= trims_e;
        ADDR_CODES_O: rdata <= codes_o;
        ADDR_TRIMS_O: rdata <= trims_o;
        ADDR_FORCE_E: rdata <= force_e;
        ADDR_FORCE_TRIMS_E: rdata <= force_trims_e;
        ADDR_FORCE_ENABLE_E: rdata <= force_enable_e;
        ADDR_FORCE_O: rdata <= force_o;
        ADDR_FORCE_TRIMS_O: rdata <= force_trims_o;
        ADDR_FORCE_ENABLE_O: rdata <= force_enable_o;
        default: rdata <= '0;
      endcase
    end
  end

endmodule
