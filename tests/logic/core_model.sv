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

  // A read below the first passing code senses before any read bitline has
  // fallen, so every bit of a weak word comes back as zero.
  always @(posedge clk) begin
    if (wen) begin
      memory[addr] <= din;
    end else if (ren) begin
      early = ({1'b0, dly} < first_pass) && weak_words[addr[1:0]];
      dout <= #(ACCESS) (early ? 16'h0000 : memory[addr]);
    end
  end

endmodule
