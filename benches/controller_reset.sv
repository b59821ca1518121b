// ===========================================================================
// controller_reset.sv    Unknown controller outputs after reset
// ===========================================================================
`timescale 1ns/1ps

module controller_reset;

  localparam real    HALF_PERIOD = 10.0;
  localparam integer EDGE_LIMIT  = 100;
  localparam integer SHOWN       = 20;

  // --------------------------------------------------------------------------
  // Clock and ports
  // --------------------------------------------------------------------------

  logic clk = 1'b0;
  always #(HALF_PERIOD) clk = ~clk;

  logic        rst_n;
  logic        u_ren, u_wen;
  logic [3:0]  u_addr;
  logic [15:0] u_din;
  wire  [15:0] u_dout;
  wire         c_ren, c_wen;
  wire  [3:0]  c_addr, c_dly;
  wire  [15:0] c_din, c_dout, model_dout;
  wire         cal_done, cal_fail;
  wire  [3:0]  cal_code;

  // DOUT of the core is unknown from power-up to its first read
  logic dout_unknown = 1'b0;
  assign c_dout = dout_unknown ? 16'bx : model_dout;

  hilrow_controller controller (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .c_ren, .c_wen, .c_addr, .c_din, .c_dly, .c_dout,
    .cal_done, .cal_fail, .cal_code
  );

  hilrow_core_model core (
    .clk, .ren(c_ren), .wen(c_wen), .addr(c_addr), .din(c_din), .dly(c_dly), .dout(model_dout)
  );

  // --------------------------------------------------------------------------
  // Unknown outputs at every edge
  // --------------------------------------------------------------------------
  // Each output that holds an X or Z bit at an edge counts once, and so it
  // does 1 ps after the reset in the high phase. u_dout is a wire from
  // c_dout, so it is left out while the bench itself makes c_dout unknown.

  integer unknown_outputs = 0, edges_checked = 0;
  logic   watching = 1'b0;
  string  phase = "power-up";

  task automatic check_output(input string name, input logic [15:0] value);
    if (^value === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN)
        $display("unknown output at %0.3f ns, %s: %s = %b", $realtime, phase, name, value);
    end
  endtask

  task automatic check_outputs();
    check_output("c_ren",    {15'd0, c_ren});
    check_output("c_wen",    {15'd0, c_wen});
    check_output("c_addr",   {12'd0, c_addr});
    check_output("c_din",    c_din);
    check_output("c_dly",    {12'd0, c_dly});
    check_output("cal_done", {15'd0, cal_done});
    check_output("cal_fail", {15'd0, cal_fail});
    check_output("cal_code", {12'd0, cal_code});
    if (!dout_unknown)
      check_output("u_dout", u_dout);
  endtask

  always @(posedge clk or negedge clk)
    if (watching) begin
      edges_checked++;
      check_outputs();
    end

  // --------------------------------------------------------------------------
  // Calibration and a user write and read
  // --------------------------------------------------------------------------
  // The user port goes idle once the sweep reaches code last, four edges or
  // more before cal_done, so that unknown inputs never reach it.

  task automatic calibrate(input integer last, input logic unknown_inputs);
    integer edges;

    edges = 0;
    @(posedge clk);
    rst_n <= 1'b1;
    while (cal_done !== 1'b1 && edges < EDGE_LIMIT) begin
      @(posedge clk);
      edges++;
      if (edges == 6)
        fork
          begin
            @(negedge clk);
            dout_unknown = 1'b0;
          end
        join_none
      if (unknown_inputs && c_dly === 4'(last))
        {u_ren, u_wen, u_addr, u_din} <= '0;
    end
    if (cal_done !== 1'b1)
      $fatal(1, "controller_reset: no cal_done within %0d edges, %s", EDGE_LIMIT, phase);

    @(negedge clk);
    {u_ren, u_wen, u_addr, u_din} = {1'b0, 1'b1, 4'd9, 16'h3C5A};
    @(negedge clk);
    {u_ren, u_wen} = 2'b10;
    @(negedge clk);
    u_ren = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  // First a reset from power-up with every input known, then one in the
  // middle of the high phase with the user port unknown, and DOUT unknown up
  // to the first read.

  initial begin
    integer first_pass;

    if (!$value$plusargs("first_pass=%d", first_pass) || first_pass < 0 || first_pass > 16)
      $fatal(1, "controller_reset: +first_pass=0..16 is not given");

    rst_n = 1'b0;
    {u_ren, u_wen, u_addr, u_din} = {1'b1, 1'b1, 4'd7, 16'h1234};
    phase    = "reset with known inputs";
    watching = 1'b1;
    repeat (3) @(posedge clk);
    phase = "calibration after known inputs";
    {u_ren, u_wen, u_addr, u_din} <= '0;
    calibrate(first_pass > 15 ? 15 : first_pass, 1'b0);

    #3;
    phase        = "reset with unknown inputs";
    rst_n        = 1'b0;
    dout_unknown = 1'b1;
    {u_ren, u_wen, u_addr, u_din} = 'x;
    #0.001;
    check_outputs();
    repeat (3) @(posedge clk);
    phase = "calibration after unknown inputs";
    calibrate(first_pass > 15 ? 15 : first_pass, 1'b1);

    $display("edges_checked = %0d", edges_checked);
    $display("cal_fail = %0d", cal_fail);
    $display("cal_code = %0d", cal_code);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
