// ===========================================================================
// march_model_tb.sv    March C- on the controller and core model
// ===========================================================================
`timescale 1ns/1ps

module march_model_tb;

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

  // clock, 50 MHz, first rise at 10 ns as in the macro deck
  always #10 clk = ~clk;

  hilrow_controller controller (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .c_ren, .c_wen, .c_addr, .c_din, .c_dly, .c_dout,
    .cal_done, .cal_fail, .cal_code
  );

  hilrow_march_driver driver (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .cal_done, .cal_fail, .cal_code,
    .mark, .busy, .late, .bad, .done
  );

  hilrow_core_model core (
    .clk, .ren(c_ren), .wen(c_wen), .addr(c_addr), .din(c_din), .dly(c_dly),
    .dout(c_dout)
  );

  initial begin
    wait (done === 1'b1);
    #1;
    $display("run_edges = %0d", driver.edges);
    $finish;
  end

endmodule
