// ===========================================================================
// core_model.sv    Behavioural core with a delay-code threshold
// ===========================================================================
`timescale 1ns/1ps

module core_model #(
  parameter real ACCESS = 6.0
) (
  input  logic        clk,
  input  logic        ren,
  input  logic        wen,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [3:0]  dly,
  input  logic [4:0]  first_pass,
  input  logic [3:0]  weak_words,
  output logic [15:0] dout
);

  logic [15:0] memory [0:15];
  logic        early;
  logic [3:0]  word;

  // --------------------------------------------------------------------------
  // Faults and access time
  // --------------------------------------------------------------------------
  // +alias_bit=N drops address bit N, so two words share their cells.
  // +dout_on_write lets the write data through to DOUT.
  // +access_ns=T moves DOUT T ns after the edge that samples a read.

  integer      alias_bit = -1;
  logic        dout_on_write = 1'b0;
  real         access = ACCESS;
  logic [3:0]  alias_mask;

  initial begin
    void'($value$plusargs("alias_bit=%d", alias_bit));
    void'($value$plusargs("access_ns=%f", access));
    dout_on_write = $test$plusargs("dout_on_write");
    alias_mask = (alias_bit >= 0 && alias_bit < 4) ? ~(4'd1 << alias_bit) : 4'hF;
  end

  // --------------------------------------------------------------------------
  // Access
  // --------------------------------------------------------------------------
  // A read below the first passing code senses before any read bitline has
  // fallen, so every bit of a weak word comes back as zero.

  always @(posedge clk) begin
    word = addr & alias_mask;
    if (wen) begin
      memory[word] <= din;
      if (dout_on_write)
        dout <= #(access) din;
    end else if (ren) begin
      early = ({1'b0, dly} < first_pass) && weak_words[word[1:0]];
      dout <= #(access) (early ? 16'h0000 : memory[word]);
    end
  end

endmodule
