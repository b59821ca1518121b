// ===========================================================================
// hilrow_model_tb.sv    Controller and pattern on the core model
// ===========================================================================
`timescale 1ns/1ps

module hilrow_model_tb;

  localparam real    PERIOD    = 20.0;
  localparam integer LAST_EDGE = 200;

  hilrow_model_harness #(.PERIOD(PERIOD)) harness ();

  // --------------------------------------------------------------------------
  // Read access
  // --------------------------------------------------------------------------
  // A pattern read (mark) is sampled by the core one edge after the driver
  // issues it, and the model has captured it before the next edge. A read
  // that is never captured times out at the period.

  integer edges = 0, timed = 0;
  logic   timing = 1'b0;
  real    read_access = 0.0;

  always @(posedge harness.clk) begin
    edges = edges + 1;
    if (timing) begin
      timed = timed + 1;
      if (!harness.core.captured || harness.core.access < 0.0)
        read_access = PERIOD;
      else if (harness.core.access > read_access)
        read_access = harness.core.access;
    end
    timing = harness.mark && harness.c_ren && !harness.c_wen;
    if (edges == LAST_EDGE)
      $fatal(1, "model bench: no end after %0d edges", LAST_EDGE);
  end

  always @(posedge harness.done) begin
    #1;
    if (harness.bad || timed != 32)
      read_access = PERIOD;
    $display("timed_reads = %0d", timed);
    $display("read_access_ns = %.4f", read_access);
    $finish;
  end

endmodule
