// ===========================================================================
// hilrow_model_tb.sv    Controller and pattern on the core model
// ===========================================================================
`timescale 1ns/1ps

module hilrow_model_tb;

  localparam real PERIOD = 20.0;
  localparam integer LAST_EDGE = 200;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        u_ren, u_wen;
  logic [3:0]  u_addr;
  logic [15:0] u_din, u_dout;
  logic        c_ren, c_wen;
  logic [3:0]  c_addr, c_dly;
  logic [15:0] c_din, c_dout;
  logic        cal_done, cal_fail;
  logic [3:0]  cal_code;
  logic        mark, busy, late, bad, done;

  // first rise at 10 ns, as in the transistor decks
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  hilrow_controller controller (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .c_ren, .c_wen, .c_addr, .c_din, .c_dly, .c_dout,
    .cal_done, .cal_fail, .cal_code
  );

  hilrow_macro_driver driver (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .cal_done, .cal_fail, .cal_code,
    .mark, .busy, .late, .bad, .done
  );

  hilrow_core_model core (
    .clk, .ren(c_ren), .wen(c_wen), .addr(c_addr), .din(c_din), .dly(c_dly),
    .dout(c_dout)
  );

  // --------------------------------------------------------------------------
  // Read access
  // --------------------------------------------------------------------------
  // A pattern read (mark) is sampled by the core one edge after the driver
  // issues it, and the model has captured it before the next edge. A read
  // that is never captured times out at the period.

  integer edges = 0, timed = 0;
  logic   timing = 1'b0;
  real    read_access = 0.0;

  always @(posedge clk) begin
    edges = edges + 1;
    if (timing) begin
      timed = timed + 1;
      if (!core.captured || core.access < 0.0)
        read_access = PERIOD;
      else if (core.access > read_access)
        read_access = core.access;
    end
    timing = mark && c_ren && !c_wen;
    if (edges == LAST_EDGE)
      $fatal(1, "model bench: no end after %0d edges", LAST_EDGE);
  end

  always @(posedge done) begin
    #1;
    if (bad || timed != 32)
      read_access = PERIOD;
    $display("timed_reads = %0d", timed);
    $display("read_access_ns = %.4f", read_access);
    $finish;
  end

endmodule
