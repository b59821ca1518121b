// ===========================================================================
// hilrow_macro_driver.sv    Pattern driver and checker of the macro bench
// ===========================================================================
module hilrow_macro_driver (
  input  logic        clk,
  output logic        rst_n,

  output logic        u_ren,
  output logic        u_wen,
  output logic [3:0]  u_addr,
  output logic [15:0] u_din,
  input  logic [15:0] u_dout,

  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [3:0]  cal_code,

  output logic        mark,
  output logic        busy,
  output logic        bad,
  output logic        done
);

  localparam integer STEPS   = 64;
  localparam integer READS   = 32;
  localparam integer RUN_END = 150;

  integer      edges, released_edges, lock_cycles, step, tail;
  integer      checked, errors;
  logic        locked;
  logic        step_read;
  logic [3:0]  step_addr;
  logic [15:0] step_data;

  // read pipeline, issued and one edge old
  logic        issued_read, pending_read;
  logic [15:0] issued_data, pending_data;

  initial begin
    rst_n          = 1'b0;
    u_ren          = 1'b0;
    u_wen          = 1'b0;
    u_addr         = '0;
    u_din          = '0;
    mark           = 1'b0;
    busy           = 1'b0;
    bad            = 1'b0;
    done           = 1'b0;
    edges          = 0;
    released_edges = 0;
    lock_cycles    = 0;
    step           = 0;
    tail           = 0;
    checked        = 0;
    errors         = 0;
    locked         = 1'b0;
    issued_read    = 1'b0;
    pending_read   = 1'b0;
    issued_data    = '0;
    pending_data   = '0;
  end

  // --------------------------------------------------------------------------
  // Pattern order
  // --------------------------------------------------------------------------
  // The first pass runs W0 W1 R0 W2 R1 ... W15 R14 R15 on the checkerboard and
  // the second runs the mirror order on its complement, so every read follows
  // a write of opposite data to a neighbour and toggles every DOUT bit. DIN
  // holds through reads to avoid toggling the input latches.

  function automatic logic [20:0] access(input integer index);
    logic [4:0]  position;
    logic [3:0]  word, addr;
    logic        read;

    position = 5'(index % 32);
    if (position == 5'd0) begin
      read = 1'b0;
      word = 4'd0;
    end else if (position == 5'd31) begin
      read = 1'b1;
      word = 4'd15;
    end else if (position % 2 == 1) begin
      read = 1'b0;
      word = 4'((position + 5'd1) >> 1);
    end else begin
      read = 1'b1;
      word = 4'((position >> 1) - 5'd1);
    end

    addr = (index < 32) ? word : 4'd15 - word;
    return {read, addr, ((addr % 2 == 1) == (index < 32)) ? 16'h5555 : 16'hAAAA};
  endfunction

  // --------------------------------------------------------------------------
  // Reset, pattern and checks
  // --------------------------------------------------------------------------

  always @(posedge clk) begin
    if (!done) begin
      edges = edges + 1;

      // reset and lock
      if (rst_n)
        released_edges = released_edges + 1;
      if (edges == 2)
        rst_n <= 1'b1;
      if (rst_n && cal_done && !locked) begin
        locked      = 1'b1;
        lock_cycles = released_edges - 1;
      end
      if (cal_fail)
        bad <= 1'b1;

      // check the read issued two edges ago
      if (pending_read) begin
        checked = checked + 1;
        for (integer bit_index = 0; bit_index < 16; bit_index++)
          if (u_dout[bit_index] !== pending_data[bit_index]) begin
            errors = errors + 1;
            bad   <= 1'b1;
          end
      end
      pending_read = issued_read;
      pending_data = issued_data;

      // issue
      issued_read = 1'b0;
      if (locked && step < STEPS) begin
        {step_read, step_addr, step_data} = access(step);
        u_ren       <= step_read;
        u_wen       <= !step_read;
        u_addr      <= step_addr;
        mark        <= step_read;
        busy        <= 1'b1;
        if (!step_read)
          u_din     <= step_data;
        issued_read = step_read;
        issued_data = step_data;
        step        = step + 1;
      end else begin
        u_ren <= 1'b0;
        u_wen <= 1'b0;
        mark  <= 1'b0;
        busy  <= 1'b0;
        if (step == STEPS)
          tail = tail + 1;
      end

      // report
      if (tail == 5 || edges == RUN_END) begin
        errors = errors + 16 * (READS - checked);
        if (!locked)
          lock_cycles = edges;
        if (errors != 0 || !locked)
          bad <= 1'b1;
        u_ren <= 1'b0;
        u_wen <= 1'b0;
        mark  <= 1'b0;
        busy  <= 1'b0;
        done  <= 1'b1;
        $display("pattern_errors = %0d", errors);
        $display("lock_cycles = %0d", lock_cycles);
        $display("calibration_fail = %0d", (locked && !cal_fail) ? 0 : 1);
        $display("locked_code = %0d", locked ? cal_code : 4'd15);
        $fflush;
      end
    end
  end

endmodule
