// ===========================================================================
// controller_bench.sv    Self-checking bench of the calibration controller
// ===========================================================================
`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// Core with bench faults
// ---------------------------------------------------------------------------
// +drop_address_bit=N ties address bit N low on the way to the model, so two
// words share their cells. +dout_on_write puts the write data on DOUT 1 ns
// after the edge of a write, until the next read.

module controller_bench_core (
  input  logic        clk,
  input  logic        ren,
  input  logic        wen,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [3:0]  dly,
  output logic [15:0] dout
);

  integer      dropped_bit = -1;
  logic        dout_on_write = 1'b0;
  logic [3:0]  address_mask = 4'hF;
  logic [15:0] model_dout, leaked = '0;
  logic        leaking = 1'b0;

  initial begin
    void'($value$plusargs("drop_address_bit=%d", dropped_bit));
    dout_on_write = $test$plusargs("dout_on_write");
    if (dropped_bit >= 0 && dropped_bit < 4)
      address_mask = ~(4'd1 << dropped_bit);
  end

  hilrow_core_model model (
    .clk, .ren, .wen, .addr(addr & address_mask), .din, .dly, .dout(model_dout)
  );

  always @(posedge clk)
    if (dout_on_write && wen === 1'b1) begin
      leaked  <= #1 din;
      leaking <= #1 1'b1;
    end else if (ren === 1'b1) begin
      leaking <= 1'b0;
    end

  assign dout = leaking ? leaked : model_dout;

endmodule

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------

module controller_bench;

  localparam real    HALF_PERIOD = 10.0;
  localparam integer LOCK_LIMIT  = 80;
  localparam integer EDGE_LIMIT  = 200;
  localparam integer RESET_EDGE  = 20;
  localparam integer SHOWN       = 12;

  // --------------------------------------------------------------------------
  // Case
  // --------------------------------------------------------------------------

  string  case_name = "unnamed";
  integer first_pass = -1, dropped_bit = -1;
  logic   dout_on_write, reset_mid_calibration, reset_after_lock, pass_through;
  logic   fault_case;
  logic   expect_fail;
  integer expect_code, expect_lock;

  integer checks_made = 0, checks_failed = 0;
  string  first_failure = "";

  // --------------------------------------------------------------------------
  // Clock, reset and ports
  // --------------------------------------------------------------------------

  logic clk = 1'b0;
  always #(HALF_PERIOD) clk = ~clk;

  logic        driver_rst_n, bench_rst_n = 1'b1, rst_n;
  logic        bench_port = 1'b1;
  logic        bench_ren = 1'b1, bench_wen = 1'b1;
  logic [3:0]  bench_addr = 4'd7;
  logic [15:0] bench_din = 16'h1234;
  logic        driver_ren, driver_wen;
  logic [3:0]  driver_addr;
  logic [15:0] driver_din;
  logic        driver_bad, driver_done;

  logic        u_ren, u_wen;
  logic [3:0]  u_addr;
  logic [15:0] u_din, u_dout;
  logic        c_ren, c_wen;
  logic [3:0]  c_addr, c_dly;
  logic [15:0] c_din, c_dout;
  logic        cal_done, cal_fail;
  logic [3:0]  cal_code;

  assign rst_n  = driver_rst_n & bench_rst_n;
  assign u_ren  = bench_port ? bench_ren  : driver_ren;
  assign u_wen  = bench_port ? bench_wen  : driver_wen;
  assign u_addr = bench_port ? bench_addr : driver_addr;
  assign u_din  = bench_port ? bench_din  : driver_din;

  hilrow_controller controller (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .c_ren, .c_wen, .c_addr, .c_din, .c_dly, .c_dout,
    .cal_done, .cal_fail, .cal_code
  );

  hilrow_bench_driver driver (
    .clk, .rst_n(driver_rst_n),
    .u_ren(driver_ren), .u_wen(driver_wen), .u_addr(driver_addr), .u_din(driver_din),
    .u_dout,
    .cal_done, .cal_fail, .cal_code,
    .mark(), .busy(), .late(), .bad(driver_bad), .done(driver_done)
  );

  controller_bench_core core (
    .clk, .ren(c_ren), .wen(c_wen), .addr(c_addr), .din(c_din), .dly(c_dly), .dout(c_dout)
  );

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------

  function automatic logic [15:0] pattern(input integer word);
    return (word == 1 || word == 2) ? 16'hAAAA : 16'h5555;
  endfunction

  task automatic check(input logic ok, input string what);
    checks_made++;
    if (ok !== 1'b1) begin
      checks_failed++;
      if (first_failure == "")
        first_failure = what;
      if (checks_failed <= SHOWN)
        $display("check failed at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_reset_values(input string when);
    check(c_ren === 1'b0 && c_wen === 1'b0 && c_addr === 4'd0 && c_din === 16'd0 &&
          c_dly === 4'd0 && cal_done === 1'b0 && cal_fail === 1'b0 && cal_code === 4'd0,
          $sformatf("reset values %s: ren %b wen %b addr %h din %h dly %h done %b fail %b code %h",
                    when, c_ren, c_wen, c_addr, c_din, c_dly, cal_done, cal_fail, cal_code));
  endtask

  // --------------------------------------------------------------------------
  // Requests move only at a rising edge
  // --------------------------------------------------------------------------
  // The core's input latches are open in the low phase.

  always @(c_ren, c_wen, c_addr, c_din, c_dly)
    if (rst_n === 1'b1 && cal_done === 1'b0 && clk !== 1'b1)
      check(1'b0, "request changed with the clock low");

  // --------------------------------------------------------------------------
  // Pass-through and lock after cal_done
  // --------------------------------------------------------------------------

  logic       locked = 1'b0;
  logic [3:0] locked_code;
  logic       locked_fail;

  task automatic check_locked_port(input string when);
    check(c_ren === u_ren && c_wen === u_wen && c_addr === u_addr && c_din === u_din &&
          u_dout === c_dout,
          $sformatf("user port not passed through %s: u %b %b %h %h, c %b %b %h %h",
                    when, u_ren, u_wen, u_addr, u_din, c_ren, c_wen, c_addr, c_din));
    check(cal_done === 1'b1 && c_dly === locked_code && cal_code === locked_code &&
          cal_fail === locked_fail,
          $sformatf("lock not held %s: done %b fail %b dly %0d code %0d", when,
                    cal_done, cal_fail, c_dly, cal_code));
  endtask

  // Each edge is checked 1 ps late, once the driver's new requests have
  // reached the core port.
  always @(posedge clk or negedge clk) begin
    #0.001;
    if (locked && rst_n === 1'b1)
      check_locked_port($sformatf("after the %s edge", clk ? "rising" : "falling"));
  end

  // --------------------------------------------------------------------------
  // Calibration as seen at the core port
  // --------------------------------------------------------------------------
  // Edge 1 after the release is idle, edges 2 to 5 write words 0 to 3, and
  // from edge 6 on four reads a code. The last check lands two edges after
  // the last read's request, so cal_done follows edge 10 + 4c for the last
  // code c read. The requests are those sampled by each rising edge.

  task automatic watch_calibration(input integer stop_edge, output integer lock_edge);
    integer edges, index;

    edges     = 0;
    lock_edge = -1;
    while (edges < stop_edge) begin
      @(posedge clk);
      edges++;
      if (cal_done === 1'b1) begin
        lock_edge = edges - 1;
        break;
      end
      if (edges == 1) begin
        check(c_ren === 1'b0 && c_wen === 1'b0, $sformatf("idle at edge %0d", edges));
      end else if (edges <= 5) begin
        check(c_ren === 1'b0 && c_wen === 1'b1 && c_addr === 4'(edges - 2) &&
              c_din === pattern(edges - 2) && c_dly === 4'd0,
              $sformatf("write at edge %0d: ren %b wen %b addr %h din %h", edges,
                        c_ren, c_wen, c_addr, c_din));
      end else begin
        index = edges - 6;
        if (index < 64)
          check(c_ren === 1'b1 && c_wen === 1'b0 && c_addr === 4'(index % 4) &&
                c_dly === 4'(index / 4),
                $sformatf("read at edge %0d: ren %b wen %b addr %h dly %0d", edges,
                          c_ren, c_wen, c_addr, c_dly));
        else
          check(c_ren === 1'b0 && c_wen === 1'b0, $sformatf("idle at edge %0d", edges));
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Calibration and lock
  // --------------------------------------------------------------------------
  // Called at the release of rst_n. The user port passes to the driver at
  // the lock, or stays with the bench once the driver is done.

  task automatic calibrate();
    integer lock_edge;

    watch_calibration(EDGE_LIMIT, lock_edge);
    check(lock_edge >= 0, "cal_done never rose");
    if (lock_edge >= 0) begin
      locked      = 1'b1;
      locked_code = c_dly;
      locked_fail = cal_fail;
      bench_port  = driver_done === 1'b1;
      if (bench_port)
        {bench_ren, bench_wen} = 2'b00;
      check(lock_edge == expect_lock, $sformatf("lock at edge %0d, not %0d", lock_edge, expect_lock));
      check(lock_edge <= LOCK_LIMIT, $sformatf("lock at edge %0d, over %0d", lock_edge, LOCK_LIMIT));
      check(cal_fail === expect_fail, $sformatf("cal_fail %b", cal_fail));
      check(c_dly === 4'(expect_code) && cal_code === 4'(expect_code),
            $sformatf("locked code %0d, not %0d", c_dly, expect_code));
      for (integer word = 0; word < 4; word++)
        check(core.model.memory[word] === pattern(word),
              $sformatf("word %0d holds %h", word, core.model.memory[word]));
    end
  endtask

  // --------------------------------------------------------------------------
  // Pass-through stimulus
  // --------------------------------------------------------------------------
  // Requests change at odd times within the cycle and must reach the core
  // at once, with no register between. Then a write and a read of word 9
  // come back at the locked code.

  task automatic drive_user_port();
    integer seed, value;

    seed = 7;
    @(negedge clk);
    bench_ren  = 1'b0;
    bench_wen  = 1'b0;
    bench_port = 1'b1;
    repeat (48) begin
      value = $random(seed);
      #(0.3 + (value & 16'h3FFF) * 0.001);
      value = $random(seed);
      {bench_ren, bench_wen, bench_addr} = value[5:0];
      bench_din = value[31:16];
      #0.001;
      check_locked_port("after a change of the user port");
    end

    @(negedge clk);
    {bench_ren, bench_wen, bench_addr, bench_din} = {1'b0, 1'b1, 4'd9, 16'h3C5A};
    @(negedge clk);
    {bench_ren, bench_wen} = 2'b10;
    @(negedge clk);
    bench_ren = 1'b0;
    @(posedge clk);
    check(u_dout === 16'h3C5A, $sformatf("word 9 read back as %h", u_dout));
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    integer lock_edge, edges;

    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("first_pass=%d", first_pass));
    void'($value$plusargs("drop_address_bit=%d", dropped_bit));
    dout_on_write         = $test$plusargs("dout_on_write");
    reset_mid_calibration = $test$plusargs("reset_mid_calibration");
    reset_after_lock      = $test$plusargs("reset_after_lock");
    pass_through          = $test$plusargs("pass_through");
    fault_case            = dropped_bit >= 0 || dout_on_write;
    if (first_pass < 0 || first_pass > 16)
      $fatal(1, "controller_bench: +first_pass=0..16 is not given");

    expect_fail = first_pass >= 15;
    expect_code = expect_fail ? 15 : first_pass + 1;
    expect_lock = 10 + 4 * (expect_fail ? 15 : first_pass);

    // reset, with the user port busy to show that it is ignored
    #1;
    check(driver_rst_n === 1'b0, "driver holds rst_n low");
    check_reset_values("in reset");
    @(posedge rst_n);
    check(clk === 1'b1, "rst_n released with the clock low");

    // reset in the middle of the read sweep, away from any edge
    if (reset_mid_calibration) begin
      watch_calibration(RESET_EDGE, lock_edge);
      check(lock_edge < 0 && c_dly !== 4'd0, "still sweeping when reset");
      #3;
      bench_rst_n = 1'b0;
      #0.001;
      check_reset_values("at once after the reset");
      repeat (2) @(posedge clk);
      check_reset_values("two edges into the reset");
      bench_rst_n <= 1'b1;
      @(posedge rst_n);
    end

    // calibration
    calibrate();

    // driver's pattern and address pass
    edges = 0;
    while (driver_done !== 1'b1 && edges < EDGE_LIMIT) begin
      @(posedge clk);
      edges++;
    end
    check(driver_done === 1'b1, "driver never finished");
    if (!expect_fail) begin
      check(driver.errors == 0, $sformatf("pattern errors %0d", driver.errors));
      check(driver_bad === 1'b0, "driver flags the run bad");
      if (!reset_mid_calibration)
        check(driver.lock_cycles == expect_lock,
              $sformatf("driver's lock cycles %0d", driver.lock_cycles));
    end else begin
      check(driver_bad === 1'b1 && driver.locked && cal_fail === 1'b1,
            "driver does not see the calibration fail");
    end

    if (pass_through && locked)
      drive_user_port();

    // reset from the lock, with the user port busy again
    if (reset_after_lock) begin
      @(negedge clk);
      locked = 1'b0;
      {bench_port, bench_ren, bench_wen, bench_addr, bench_din} = {1'b1, 1'b1, 1'b1, 4'd7, 16'h1234};
      bench_rst_n = 1'b0;
      #0.001;
      check_reset_values("at once after a reset from the lock");
      repeat (2) @(posedge clk);
      bench_rst_n <= 1'b1;
      @(posedge rst_n);
      calibrate();
      repeat (4) @(posedge clk);
    end

    // verdict
    $display("checks_made = %0d", checks_made);
    $display("checks_failed = %0d", checks_failed);
    if (!fault_case && checks_failed == 0)
      $display("case %s: pass", case_name);
    else if (!fault_case)
      $display("case %s: fail, %s", case_name, first_failure);
    else if (checks_failed > 0)
      $display("case %s: pass, detected by %s", case_name, first_failure);
    else
      $display("case %s: fail, not detected", case_name);
    $display("case_failures = %0d", (checks_failed > 0) != fault_case);
    $finish;
  end

endmodule
