// ===========================================================================
// hilrow_shmoo_tb.sv    Lock at one point, read at every point
// ===========================================================================
`timescale 1ns/1ps

module hilrow_shmoo_tb;

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        u_ren = 1'b0, u_wen = 1'b0;
  logic [3:0]  u_addr = '0;
  logic [15:0] u_din = '0;
  logic [15:0] u_dout, c_din, c_dout;
  logic [3:0]  c_addr, c_dly, cal_code;
  logic        c_ren, c_wen, cal_done, cal_fail;

  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  hilrow_controller controller (.*);

  hilrow_core_model core (
    .clk, .ren(c_ren), .wen(c_wen), .addr(c_addr), .din(c_din), .dly(c_dly),
    .dout(c_dout)
  );

  // --------------------------------------------------------------------------
  // Accesses through the user port
  // --------------------------------------------------------------------------
  // After the lock the user port reaches the core with no register, so a
  // request set up in the low phase is sampled at the next rise and its
  // data is checked at the rise after.

  task automatic access(input logic write, input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    u_wen  = write;
    u_ren  = !write;
    u_addr = word;
    u_din  = data;
    @(negedge clk);
    u_wen = 1'b0;
    u_ren = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Lock, then every point
  // --------------------------------------------------------------------------
  // Word 8 holds the slow cell. Reading all ones and then all zeros moves
  // every bit, so a capture that comes too early or never both show.

  initial begin
    string  points, name, path;
    integer list, count, errors;

    if (!$value$plusargs("points=%s", points))
      $fatal(1, "shmoo: +points=FILE is not given");

    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    wait (cal_done);
    @(posedge clk);
    $display("locked_code = %0d", cal_code);
    $display("calibration_fail = %0d", cal_fail);

    list = $fopen(points, "r");
    if (list == 0)
      $fatal(1, "shmoo: can't read %s", points);
    while ($fscanf(list, "%s %s\n", name, path) == 2) begin
      @(negedge clk);
      core.load(path);
      errors = 0;
      access(1'b1, 4'd8, 16'hFFFF);
      access(1'b0, 4'd8, 16'h0000);
      @(posedge clk);
      errors += hilrow_bench_pkg::wrong_bits(u_dout, 16'hFFFF);
      access(1'b1, 4'd8, 16'h0000);
      access(1'b0, 4'd8, 16'h0000);
      @(posedge clk);
      errors += hilrow_bench_pkg::wrong_bits(u_dout, 16'h0000);
      $display("point %s errors %0d", name, errors);
    end
    $fclose(list);
    $finish;
  end

endmodule
