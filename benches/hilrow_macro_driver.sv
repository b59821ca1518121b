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
  output logic        late,
  output logic        bad,
  output logic        done
);

  // Steps after lock: the pattern, one idle edge, then the address pass,
  // whose requests reach the core with the fall of CLK (see late). The
  // run ends at edge 4c + 85 for locked code c (125 at code 10, 149 when
  // calibration fails), so RUN_END only cuts a run that never locks.
  localparam integer STEPS         = 64;
  localparam integer ADDRESS_START = STEPS + 1;
  localparam integer ADDRESS_STEPS = 10;
  localparam integer ADDRESS_END   = ADDRESS_START + ADDRESS_STEPS;
  localparam integer READS         = 32 + ADDRESS_STEPS / 2;
  localparam integer RUN_END       = 150;
  localparam integer PROGRESS      = 10;

  integer      edges, released_edges, lock_cycles, step;
  integer      checked, errors;
  logic        locked;
  logic        step_read;
  logic [3:0]  step_addr;
  logic [15:0] step_data;

  // read pipeline, issued and one edge old
  logic        issued_read, pending_read;
  logic [15:0] issued_data, pending_data;

  // DOUT held since the last checked read
  logic        holding;
  logic [15:0] held;

  initial begin
    rst_n          = 1'b0;
    u_ren          = 1'b0;
    u_wen          = 1'b0;
    u_addr         = '0;
    u_din          = '0;
    mark           = 1'b0;
    busy           = 1'b0;
    late           = 1'b0;
    bad            = 1'b0;
    done           = 1'b0;
    edges          = 0;
    released_edges = 0;
    lock_cycles    = 0;
    step           = 0;
    checked        = 0;
    errors         = 0;
    locked         = 1'b0;
    issued_read    = 1'b0;
    pending_read   = 1'b0;
    issued_data    = '0;
    pending_data   = '0;
    holding        = 1'b0;
    held           = '0;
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
  // Address pass
  // --------------------------------------------------------------------------
  // W0 W1 W2 W4 W8 R0 R1 R2 R4 R8, with data unique to each word, so a word
  // that shares its cells with another through a dead or stuck address bit
  // reads the other's data. The pattern's last read leaves 0x5555 on DOUT,
  // and the first write of 0xAAAA moves every bit of a DOUT that follows a
  // write.

  function automatic logic [20:0] address_access(input integer index);
    logic [2:0]  slot;
    logic [3:0]  addr;
    logic [15:0] data;

    slot = 3'(index % 5);
    addr = (slot == 3'd0) ? 4'd0 : 4'(1 << (slot - 3'd1));
    case (slot)
      3'd0:    data = 16'hAAAA;
      3'd1:    data = 16'h3333;
      3'd2:    data = 16'hCCCC;
      3'd3:    data = 16'h0F0F;
      default: data = 16'hF0F0;
    endcase
    return {index >= 5, addr, data};
  endfunction

  // --------------------------------------------------------------------------
  // Reset, pattern and checks
  // --------------------------------------------------------------------------

  always @(posedge clk) begin
    if (!done) begin
      edges = edges + 1;

      // reset, released at a rising edge, and lock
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

      // The read issued two edges ago is due now, and its result may have
      // appeared only since the last edge. At every other edge from the
      // first checked read on, DOUT must still hold, and each moved bit is
      // counted once.
      if (pending_read) begin
        checked = checked + 1;
        for (integer bit_index = 0; bit_index < 16; bit_index++)
          if (u_dout[bit_index] !== pending_data[bit_index]) begin
            errors = errors + 1;
            bad   <= 1'b1;
          end
        holding = 1'b1;
        held    = u_dout;
      end else if (holding) begin
        for (integer bit_index = 0; bit_index < 16; bit_index++)
          if (u_dout[bit_index] !== held[bit_index]) begin
            errors = errors + 1;
            bad   <= 1'b1;
          end
        held = u_dout;
      end
      pending_read = issued_read;
      pending_data = issued_data;

      // The idle step between the pattern and the address pass keeps the
      // inputs steady up to the rise that closes the power window, which
      // would otherwise hold the latches and bitline precharge of a write.
      issued_read = 1'b0;
      u_ren <= 1'b0;
      u_wen <= 1'b0;
      mark  <= 1'b0;
      busy  <= 1'b0;
      late  <= 1'b0;
      if (locked && step < STEPS)
        {step_read, step_addr, step_data} = access(step);
      else if (locked && step >= ADDRESS_START && step < ADDRESS_END)
        {step_read, step_addr, step_data} = address_access(step - ADDRESS_START);
      if (locked && step < ADDRESS_END && step != STEPS) begin
        u_ren       <= step_read;
        u_wen       <= !step_read;
        u_addr      <= step_addr;
        mark        <= step_read && step < STEPS;
        busy        <= step < STEPS;
        late        <= step >= ADDRESS_START;
        if (!step_read)
          u_din     <= step_data;
        issued_read = step_read;
        issued_data = step_data;
      end
      if (locked && step < ADDRESS_END)
        step = step + 1;

      // progress
      if (edges % PROGRESS == 0) begin
        $display("macro bench: cycle %0d of at most %0d", edges, RUN_END);
        $fflush;
      end

      // report
      if (checked == READS || edges == RUN_END) begin
        errors = errors + 16 * (READS - checked);
        if (!locked)
          lock_cycles = edges;
        if (errors != 0 || !locked)
          bad <= 1'b1;
        u_ren <= 1'b0;
        u_wen <= 1'b0;
        mark  <= 1'b0;
        busy  <= 1'b0;
        late  <= 1'b0;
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
