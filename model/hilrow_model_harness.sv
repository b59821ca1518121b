// ===========================================================================
// hilrow_model_harness.sv    Controller and bench driver on the core model
// ===========================================================================
`timescale 1ns/1ps

module hilrow_model_harness #(
  parameter bit  MARCH  = 1'b0,
  parameter real PERIOD = 20.0
);

  // clock, first rise at half a period as in the transistor decks
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic        c_ren, c_wen;
  logic [3:0]  c_addr, c_dly;
  logic [15:0] c_din, c_dout;
  logic        cal_done, cal_fail;
  logic        mark, busy, late, bad, done;

  hilrow_bench_host #(.MARCH(MARCH)) host (.*);

  hilrow_core_model core (
    .clk, .ren(c_ren), .wen(c_wen), .addr(c_addr), .din(c_din), .dly(c_dly),
    .dout(c_dout)
  );

endmodule
