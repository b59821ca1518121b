// ===========================================================================
// cosim_tb.sv    Cosim top on a behavioural or dead core
// ===========================================================================
`timescale 1ns/1ps

module cosim_tb #(
  parameter bit MARCH = 1'b0
);

  localparam integer ACCESSES      = MARCH ? 160 : 64;
  localparam integer MARKS         = MARCH ? 80  : 32;
  localparam integer ADDRESS_STEPS = MARCH ? 0   : 10;
  localparam integer RUN_END       = MARCH ? 240 : 150;
  localparam integer EDGE_LIMIT    = MARCH ? 300 : 200;

  logic        clk = 1'b0;
  logic        dead = 1'b0;
  logic [4:0]  first_pass = 5'd4;
  wire  [15:0] core_dout, dout;
  wire  [31:0] drive;
  integer      edges = 0, marks = 0, busy_edges = 0, failures = 0;
  integer      idle_edges = 0, address_edges = 0, pattern_only_errors = -1;
  logic [20:0] order [0:ACCESSES - 1];
  logic [20:0] address_order [0:9];

  always #10 clk = ~clk;

  hilrow_cosim #(.MARCH(MARCH)) dut (.sense({dout, clk}), .drive);

  core_model core (
    .clk, .ren(drive[0]), .wen(drive[1]), .addr(drive[5:2]), .din(drive[21:6]),
    .dly(drive[25:22]), .first_pass, .weak_words(4'b1111), .dout(core_dout)
  );

  // a dead core leaves DOUT floating
  assign dout = dead ? 16'bz : core_dout;

  // --------------------------------------------------------------------------
  // Expected accesses
  // --------------------------------------------------------------------------
  // Each entry holds read, address and data. March elements are listed as
  // direction, then the read and write of each word, where 0 is 0x0000,
  // 1 is 0xFFFF and 2 is none.

  task automatic pattern_order();
    integer count, word;

    count = 0;
    for (integer pass = 0; pass < 2; pass++)
      for (integer k = 0; k <= 16; k++) begin
        if (k < 16) begin
          word = pass ? 15 - k : k;
          order[count] = {1'b0, 4'(word), (word % 2 != pass) ? 16'h5555 : 16'hAAAA};
          count++;
        end
        if (k > 0) begin
          word = pass ? 16 - k : k - 1;
          order[count] = {1'b1, 4'(word), (word % 2 != pass) ? 16'h5555 : 16'hAAAA};
          count++;
        end
      end

    for (integer slot = 0; slot < 10; slot++)
      address_order[slot] = {slot >= 5, 4'(slot % 5 == 0 ? 0 : 1 << (slot % 5 - 1)),
                             slot % 5 == 0 ? 16'hAAAA : slot % 5 == 1 ? 16'h3333 :
                             slot % 5 == 2 ? 16'hCCCC : slot % 5 == 3 ? 16'h0F0F :
                                             16'hF0F0};
  endtask

  task automatic march_order();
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
  endtask

  initial
    if (MARCH)
      march_order();
    else
      pattern_order();

  function automatic logic differs(input logic [20:0] expected);
    return drive[0] !== expected[20] || drive[1] !== !expected[20] ||
           drive[5:2] !== expected[19:16] || (drive[1] && drive[21:6] !== expected[15:0]);
  endfunction

  // --------------------------------------------------------------------------
  // Core port and run length
  // --------------------------------------------------------------------------

  always @(posedge clk) begin
    edges++;
    if (drive[27]) begin
      if (busy_edges >= ACCESSES || differs(order[busy_edges])) begin
        failures++;
        $display("FAIL access %0d is ren=%b wen=%b addr=%0d din=%h", busy_edges,
                 drive[0], drive[1], drive[5:2], drive[21:6]);
      end
      busy_edges++;
    end else if (MARCH && drive[30] && !drive[29] && (drive[0] || drive[1])) begin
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

    // address pass after one idle edge, with mark and busy low
    if (!MARCH && busy_edges == ACCESSES && !drive[27]) begin
      if (drive[0] || drive[1]) begin
        if (idle_edges != 1 || address_edges >= ADDRESS_STEPS ||
            differs(address_order[address_edges])) begin
          failures++;
          $display("FAIL address access %0d after %0d idle edges is ren=%b wen=%b addr=%0d din=%h",
                   address_edges, idle_edges, drive[0], drive[1], drive[5:2], drive[21:6]);
        end
        address_edges++;
      end else if (address_edges == 0) begin
        idle_edges++;
      end
    end
  end

  // Errors up to the first edge after the pattern, before the address pass
  // and the hold of DOUT through its writes can add any
  always @(negedge clk)
    if (!MARCH && busy_edges == ACCESSES && idle_edges == 1 && pattern_only_errors < 0)
      pattern_only_errors = dut.host.driver.errors;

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

    while (drive[29] !== 1'b1 && edges < EDGE_LIMIT)
      @(posedge clk);
    if (drive[29] !== 1'b1 || dut.host.driver.edges > RUN_END) begin
      failures++;
      $display("FAIL done at edge %0d", dut.host.driver.edges);
    end
    repeat (10) @(posedge clk);
    if (drive[30] && (marks != MARKS || busy_edges != ACCESSES ||
                      address_edges != ADDRESS_STEPS)) begin
      failures++;
      $display("FAIL %0d marked reads, %0d busy edges and %0d address accesses",
               marks, busy_edges, address_edges);
    end
    if (drive[28] !== (dut.host.driver.errors != 0 || drive[31])) begin
      failures++;
      $display("FAIL bad flag %b", drive[28]);
    end

    $display("run_edges = %0d", dut.host.driver.edges);
    if (!MARCH)
      $display("errors_before_address_pass = %0d", pattern_only_errors);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "cosim testbench failed");
    $finish;
  end

endmodule
