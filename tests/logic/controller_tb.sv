// ===========================================================================
// controller_tb.sv    Calibration testbench for hilrow_controller
// ===========================================================================
`timescale 1ns/1ps

module controller_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        u_ren = 1'b0, u_wen = 1'b0;
  logic [3:0]  u_addr = '0;
  logic [15:0] u_din = '0;
  logic [4:0]  first_pass = '0;
  logic [3:0]  weak_words = '1;
  wire  [15:0] u_dout, c_din, c_dout;
  wire  [3:0]  c_addr, c_dly, cal_code;
  wire         c_ren, c_wen, cal_done, cal_fail;
  integer      failures = 0;

  always #10 clk = ~clk;

  hilrow_controller dut (.*);

  core_model core (
    .clk, .ren(c_ren), .wen(c_wen), .addr(c_addr), .din(c_din), .dly(c_dly),
    .first_pass, .weak_words, .dout(c_dout)
  );

  function automatic logic [15:0] pattern(input integer word);
    return (word == 1 || word == 2) ? 16'hAAAA : 16'h5555;
  endfunction

  task automatic expect_true(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL first_pass=%0d weak=%b: %s", first_pass, weak_words, what);
    end
  endtask

  // The input latches are open in the low phase, so the controller may move
  // its requests only at a rising edge from the release of rst_n on.
  always @(c_ren, c_wen, c_addr, c_din, c_dly)
    if (rst_n && !cal_done && clk !== 1'b1)
      expect_true(1'b0, $sformatf("request changed with the clock low at %0t", $time));

  // --------------------------------------------------------------------------
  // One calibration
  // --------------------------------------------------------------------------

  task automatic run_case(input integer threshold, input logic [3:0] weak_mask,
                          input logic expect_fail, input integer expect_code);
    integer edges, lock, index, last;
    logic [15:0] stored;

    // reset, with the user port busy to show that it is ignored
    @(negedge clk);
    rst_n      = 1'b0;
    first_pass = threshold[4:0];
    weak_words = weak_mask;
    u_ren      = 1'b1;
    u_wen      = 1'b1;
    u_addr     = 4'd7;
    u_din      = 16'h1234;
    #1;
    expect_true(^{c_ren, c_wen, c_addr, c_din, c_dly, cal_done, cal_fail, cal_code} !== 1'bx,
                "output unknown in reset");
    expect_true(!c_ren && !c_wen && !cal_done && !cal_fail, "reset values");
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;

    // request seen by the core at each edge
    edges = 0;
    forever begin
      @(posedge clk);
      edges++;
      if (cal_done || edges > 100)
        break;
      if (edges == 1) begin
        expect_true(!c_ren && !c_wen, $sformatf("idle at edge %0d", edges));
      end else if (edges <= 5) begin
        expect_true(c_wen && c_addr == edges - 2 && c_din == pattern(edges - 2),
                    $sformatf("write at edge %0d", edges));
      end else begin
        index = edges - 6;
        if (index < 64)
          expect_true(c_ren && !c_wen && c_addr == index % 4 && c_dly == index / 4,
                      $sformatf("read at edge %0d", edges));
        else
          expect_true(!c_ren && !c_wen, $sformatf("idle at edge %0d", edges));
      end
    end
    lock = edges - 1;
    last = (threshold < 15) ? threshold : 15;

    // lock
    expect_true(cal_done, "cal_done never rose");
    expect_true(lock == 10 + 4 * last, $sformatf("lock at edge %0d", lock));
    expect_true(lock <= 80, $sformatf("lock at edge %0d is late", lock));
    expect_true(cal_fail == expect_fail, "cal_fail");
    expect_true(c_dly == expect_code && cal_code == expect_code,
                $sformatf("locked code %0d", c_dly));
    for (integer word = 0; word < 4; word++)
      expect_true(core.memory[word] === pattern(word), $sformatf("word %0d", word));

    // pass-through
    @(negedge clk);
    u_ren  = 1'b0;
    u_wen  = 1'b1;
    u_addr = 4'd9;
    u_din  = 16'h3C5A;
    #1;
    expect_true(!c_ren && c_wen && c_addr == 4'd9 && c_din == 16'h3C5A,
                "write not passed through");
    @(negedge clk);
    u_ren = 1'b1;
    u_wen = 1'b0;
    #1;
    expect_true(c_ren && !c_wen && c_dly == expect_code, "read not passed through");
    @(negedge clk);
    u_ren = 1'b0;
    @(posedge clk);
    stored = (expect_code >= threshold) ? 16'h3C5A : 16'h0000;
    expect_true(u_dout === stored && u_dout === c_dout, "read data");
    expect_true(cal_done && c_dly == expect_code, "lock lost");
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  initial begin
    run_case( 0, 4'b1111, 1'b0,  1);
    run_case( 5, 4'b1111, 1'b0,  6);
    run_case(14, 4'b1111, 1'b0, 15);
    run_case( 5, 4'b0001, 1'b0,  6);
    run_case( 5, 4'b1000, 1'b0,  6);
    run_case(15, 4'b1111, 1'b1, 15);
    run_case(16, 4'b1111, 1'b1, 15);

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
