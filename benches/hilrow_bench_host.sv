// ===========================================================================
// hilrow_bench_host.sv    Controller and bench driver on the core port
// ===========================================================================
module hilrow_bench_host #(
  parameter bit MARCH = 1'b0
) (
  input  logic        clk,

  output logic        c_ren,
  output logic        c_wen,
  output logic [3:0]  c_addr,
  output logic [15:0] c_din,
  output logic [3:0]  c_dly,
  input  logic [15:0] c_dout,

  output logic        cal_done,
  output logic        cal_fail,

  output logic        mark,
  output logic        busy,
  output logic        late,
  output logic        bad,
  output logic        done
);

  logic        rst_n;
  logic        u_ren, u_wen;
  logic [3:0]  u_addr;
  logic [15:0] u_din, u_dout;
  logic [3:0]  cal_code;

  hilrow_controller controller (.*);

  hilrow_bench_driver #(.MARCH(MARCH)) driver (.*);

endmodule
