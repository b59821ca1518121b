// ===========================================================================
// hilrow_march_cosim.sv    Controller and march driver as one d_cosim instance
// ===========================================================================
// The ports follow hilrow_macro_cosim, so the two libraries share the
// macro deck's bridges.
module hilrow_march_cosim (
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

  assign clk = sense[0];

  hilrow_controller controller (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .c_ren, .c_wen, .c_addr, .c_din, .c_dly, .c_dout(sense[16:1]),
    .cal_done, .cal_fail, .cal_code
  );

  hilrow_march_driver driver (
    .clk, .rst_n,
    .u_ren, .u_wen, .u_addr, .u_din, .u_dout,
    .cal_done, .cal_fail, .cal_code,
    .mark, .busy, .late, .bad, .done
  );

  // The march has no late requests, so late is left unused.
  assign drive = {cal_fail, cal_done, done, bad, busy, mark,
                  c_dly, c_din, c_addr, c_wen, c_ren};

endmodule
