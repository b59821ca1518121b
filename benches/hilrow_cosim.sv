// ===========================================================================
// hilrow_cosim.sv    Controller and bench driver as one d_cosim instance
// ===========================================================================
// The ports are one input and one output vector, because the Verilator shim
// of d_cosim lists ports in its own order. Within a vector the first node of
// the instance's list is the most significant bit. The macro and march
// libraries are built from this module with MARCH at 0 and 1, so both
// share the macro deck's bridges.
module hilrow_cosim #(
  parameter bit MARCH = 1'b0
) (
  input  wire [16:0] sense,
  output wire [31:0] drive
);

  logic        clk;
  logic        c_ren, c_wen;
  logic [3:0]  c_addr, c_dly;
  logic [15:0] c_din;
  logic        cal_done, cal_fail;
  logic        mark, busy, late, bad, done;
  logic [25:0] requests, late_requests;

  assign clk = sense[0];

  hilrow_bench_host #(.MARCH(MARCH)) host (.*, .c_dout(sense[16:1]));

  // late requests
  // In the pattern test's address pass each request is passed on at the
  // fall of CLK before the edge that samples it, its latest arrival, so
  // precharge and decode have the least time. The march never raises late.
  assign requests = {c_dly, c_din, c_addr, c_wen, c_ren};

  always @(negedge clk)
    late_requests <= requests;

  assign drive = {cal_fail, cal_done, done, bad, busy, mark,
                  late ? late_requests : requests};

endmodule
