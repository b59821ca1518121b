// ===========================================================================
// hilrow_controller.sv    Read-timing calibration and port multiplexer
// ===========================================================================
module hilrow_controller (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        u_ren,
  input  logic        u_wen,
  input  logic [3:0]  u_addr,
  input  logic [15:0] u_din,
  output logic [15:0] u_dout,

  output logic        c_ren,
  output logic        c_wen,
  output logic [3:0]  c_addr,
  output logic [15:0] c_din,
  output logic [3:0]  c_dly,
  input  logic [15:0] c_dout,

  output logic        cal_done,
  output logic        cal_fail,
  output logic [3:0]  cal_code
);

  // --------------------------------------------------------------------------
  // Calibration words
  // --------------------------------------------------------------------------

  function automatic logic [15:0] pattern(input logic [1:0] word);
    return (word == 2'd1 || word == 2'd2) ? 16'hAAAA : 16'h5555;
  endfunction

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  logic        reading;
  logic [6:0]  count;
  logic        cal_ren, cal_wen;
  logic [3:0]  cal_addr;
  logic [15:0] cal_din;
  logic [3:0]  dly;

  // read tags, issued and one edge old
  logic        issued_valid, pending_valid;
  logic [5:0]  issued_tag,   pending_tag;

  // check of the read issued two edges ago
  logic [3:0]  check_code;
  logic [1:0]  check_word;
  logic        word_pass, code_pass, code_ok;

  assign check_code = pending_tag[5:2];
  assign check_word = pending_tag[1:0];

  // An unknown DOUT must fail the word, so the match is the condition that
  // is tested and never its negation.
  always_comb begin
    word_pass = 1'b0;
    if (c_dout == pattern(check_word))
      word_pass = 1'b1;
    code_pass = word_pass && (check_word == 2'd0 || code_ok);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reading       <= 1'b0;
      count         <= '0;
      cal_ren       <= 1'b0;
      cal_wen       <= 1'b0;
      cal_addr      <= '0;
      cal_din       <= '0;
      dly           <= '0;
      issued_valid  <= 1'b0;
      issued_tag    <= '0;
      pending_valid <= 1'b0;
      pending_tag   <= '0;
      code_ok       <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (!cal_done) begin

      // issue
      if (!reading) begin
        cal_wen  <= 1'b1;
        cal_addr <= {2'b00, count[1:0]};
        cal_din  <= pattern(count[1:0]);
        count    <= (count[1:0] == 2'd3) ? '0 : count + 7'd1;
        reading  <= (count[1:0] == 2'd3);
      end else begin
        cal_wen      <= 1'b0;
        cal_ren      <= !count[6];
        cal_addr     <= {2'b00, count[1:0]};
        dly          <= count[5:2];
        issued_valid <= !count[6];
        issued_tag   <= count[5:0];
        if (!count[6])
          count <= count + 7'd1;
      end

      pending_valid <= issued_valid;
      pending_tag   <= issued_tag;

      // check
      if (pending_valid) begin
        code_ok <= code_pass;
        if (check_word == 2'd3 && (code_pass || check_code == 4'd15)) begin
          cal_done <= 1'b1;
          if (code_pass && check_code != 4'd15) begin
            dly <= check_code + 4'd1;
          end else begin
            dly      <= 4'd15;
            cal_fail <= 1'b1;
          end
        end
      end

    end
  end

  // --------------------------------------------------------------------------
  // Ports
  // --------------------------------------------------------------------------
  // After calibration the user port drives the core with no register between.
  // cal_code follows the sweep until cal_done and then holds the lock.

  assign c_ren    = cal_done ? u_ren  : cal_ren;
  assign c_wen    = cal_done ? u_wen  : cal_wen;
  assign c_addr   = cal_done ? u_addr : cal_addr;
  assign c_din    = cal_done ? u_din  : cal_din;
  assign c_dly    = dly;
  assign cal_code = dly;
  assign u_dout   = c_dout;

endmodule
