// ===========================================================================
// march_tb.sv    March cosim top on a behavioural or dead core
// ===========================================================================
`timescale 1ns/1ps

module march_tb;

  logic        clk = 1'b0;
  logic        dead = 1'b0;
  logic [4:0]  first_pass = 5'd4;
  wire  [15:0] core_dout, dout;
  wire  [31:0] drive;
  integer      edges = 0, marks = 0, busy_edges = 0, failures = 0;
  logic [20:0] order [0:159];

  always #10 clk = ~clk;

  hilrow_cosim #(.MARCH(1'b1)) dut (.sense({dout, clk}), .drive);

  core_model core (
    .clk, .ren(drive[0]), .wen(drive[1]), .addr(drive[5:2]), .din(drive[21:6]),
    .dly(drive[25:22]), .first_pass, .weak_words(4'b1111), .dout(core_dout)
  );

  // a dead core leaves DOUT floating
  assign dout = dead ? 16'bz : core_dout;

  // --------------------------------------------------------------------------
  // Expected accesses
  // --------------------------------------------------------------------------
  // Each entry holds read, address and data. Elements are listed as
  // direction, then the read and write of each word, where 0 is 0x0000,
  // 1 is 0xFFFF and 2 is none.

  initial begin
    integer count, word, direction [0:5], reads [0:5], writes [0:5];

    direction = '{0, 0, 0, 1, 1, 0};
    reads     = '{2, 0, 1, 0, 1, 0};
    writes    = '{0, 1, 0, 1, 0, 2};
    count = 0;
    for (integer element = 0; element < 6; element++)
      for (integer k = 0; k < 16; k++) begin
        word = direction[element] ? 15 - k : k;
        if (reads[element] != 2) begin
          order[count] = {1'b1, 4'(word), reads[element] ? 16'hFFFF : 16'h0000};
          count++;
        end
        if (writes[element] != 2) begin
          order[count] = {1'b0, 4'(word), writes[element] ? 16'hFFFF : 16'h0000};
          count++;
        end
      end
  end

  // --------------------------------------------------------------------------
  // Core port and run length
  // --------------------------------------------------------------------------

  always @(posedge clk) begin
    edges++;
    if (drive[27]) begin
      if (busy_edges >= 160 || drive[0] !== order[busy_edges][20] ||
          drive[1] !== !order[busy_edges][20] ||
          drive[5:2] !== order[busy_edges][19:16] ||
          (drive[1] && drive[21:6] !== order[busy_edges][15:0])) begin
        failures++;
        $display("FAIL access %0d is ren=%b wen=%b addr=%0d din=%h", busy_edges,
                 drive[0], drive[1], drive[5:2], drive[21:6]);
      end
      busy_edges++;
    end else if (drive[30] && !drive[29] && (drive[0] || drive[1])) begin
      failures++;
      $display("FAIL access outside the march at edge %0d", edges);
    end
    if (drive[26]) begin
      marks++;
      if (!drive[0] || drive[1] || !drive[27]) begin
        failures++;
        $display("FAIL mark without a read at edge %0d", edges);
      end
    end
  end

  // reset released at a rising edge
  always @(posedge dut.host.rst_n)
    if (clk !== 1'b1) begin
      failures++;
      $display("FAIL rst_n released with the clock low");
    end

  initial begin
    if ($test$plusargs("dead"))
      dead = 1'b1;
    if ($test$plusargs("stuck"))
      force dut.host.cal_done = 1'b0;
    void'($value$plusargs("first_pass=%d", first_pass));

    while (drive[29] !== 1'b1 && edges < 300)
      @(posedge clk);
    if (drive[29] !== 1'b1 || dut.host.driver.edges > 240) begin
      failures++;
      $display("FAIL done at edge %0d", dut.host.driver.edges);
    end
    repeat (10) @(posedge clk);
    if (drive[30] && (marks != 80 || busy_edges != 160)) begin
      failures++;
      $display("FAIL %0d marked reads and %0d busy edges", marks, busy_edges);
    end
    if (drive[28] !== (dut.host.driver.errors != 0 || drive[31])) begin
      failures++;
      $display("FAIL bad flag %b", drive[28]);
    end

    $display("run_edges = %0d", dut.host.driver.edges);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "march testbench failed");
    $finish;
  end

endmodule
