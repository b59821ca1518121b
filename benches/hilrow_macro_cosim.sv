// ===========================================================================
// hilrow_macro_cosim.sv    Controller and driver as one d_cosim instance
// ===========================================================================
// The ports are one input and one output vector, because the Verilator shim
// of d_cosim lists ports in its own order. Within a vector the first node of
// the instance's list is the most significant bit.
module hilrow_macro_cosim (
  input  wire [16:0] sense,
  output wire [31:0] drive
);

  logic        clk, rst_n;
  logic        u_ren, u_wen;
  logic [3:0]  u_addr;
  logic [15:0] u_din, u_dout;
  logic        c_ren, c_wen;
  logic [3:0]  c_addr, c_dly;
  logic [15:0] c_din;
  logic        cal_done, cal_fail;
  logic [3:0]  cal_code;
  logic        mark, busy, late, bad, done;
  logic [25:0] requests, late_requests;

  assign clk = sense[0];

  hilrow_controller controller (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .c_ren, .c_wen, .c_addr, .c_din, .c_dly, .c_dout(sense[16:1]),
    .cal_done, .cal_fail, .cal_code
  );

  hilrow_macro_driver driver (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .cal_done, .cal_fail, .cal_code,
    .mark, .busy, .late, .bad, .done
  );

  // late requests
  // In the address pass each request is passed on at the fall of CLK before
  // the edge that samples it, its latest arrival, so precharge and decode
  // have the least time.
  assign requests = {c_dly, c_din, c_addr, c_wen, c_ren};

  always @(negedge clk)
    late_requests <= requests;

  assign drive = {cal_fail, cal_done, done, bad, busy, mark,
                  late ? late_requests : requests};

endmodule
