// ===========================================================================
// hilrow_march_driver.sv    March C- driver and checker
// ===========================================================================
module hilrow_march_driver (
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

  // The march starts at the edge that sees cal_done, edge 4c + 9 for
  // locked code c (73 when calibration fails), and its last read is checked
  // 161 edges later. The run therefore ends at edge 4c + 170 (182 at code 3,
  // 234 when calibration fails), so RUN_END only cuts a run that never locks.
  localparam integer WORDS    = 16;
  localparam integer STEPS    = 10 * WORDS;
  localparam integer READS    = 5 * WORDS;
  localparam integer RUN_END  = 240;
  localparam integer PROGRESS = 10;

  // Solid backgrounds only. One word is one row and every column has its
  // own bitlines, so a checkerboard pass would mainly add coupling between
  // neighbouring columns, and it would double a transistor run of 44 CPU
  // minutes at tt.
  localparam logic [15:0] ZERO = 16'h0000;
  localparam logic [15:0] ONE  = 16'hFFFF;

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
  // March C- order
  // --------------------------------------------------------------------------
  //   M0  up/down  (w0)       steps   0 to  15
  //   M1  up       (r0, w1)   steps  16 to  47
  //   M2  up       (r1, w0)   steps  48 to  79
  //   M3  down     (r0, w1)   steps  80 to 111
  //   M4  down     (r1, w0)   steps 112 to 143
  //   M5  up/down  (r0)       steps 144 to 159
  // Each entry holds read, address and the data written or expected.

  function automatic logic [20:0] access(input integer index);
    integer      element, offset, word;
    logic        read;
    logic [15:0] data;

    if (index < WORDS) begin
      element = 0;
      offset  = index;
    end else if (index < STEPS - WORDS) begin
      element = 1 + (index - WORDS) / (2 * WORDS);
      offset  = (index - WORDS) % (2 * WORDS);
    end else begin
      element = 5;
      offset  = index - (STEPS - WORDS);
    end

    case (element)
      0: begin
        word = offset;
        read = 1'b0;
        data = ZERO;
      end
      5: begin
        word = offset;
        read = 1'b1;
        data = ZERO;
      end
      default: begin
        word = (element <= 2) ? offset / 2 : WORDS - 1 - offset / 2;
        read = (offset % 2 == 0);
        if (element % 2 == 1)
          data = read ? ZERO : ONE;
        else
          data = read ? ONE : ZERO;
      end
    endcase

    return {read, 4'(word), data};
  endfunction

  // --------------------------------------------------------------------------
  // Reset, march and checks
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

      // issue, with DIN held through reads
      issued_read = 1'b0;
      u_ren <= 1'b0;
      u_wen <= 1'b0;
      mark  <= 1'b0;
      busy  <= 1'b0;
      late  <= 1'b0;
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
      end

      // progress
      if (edges % PROGRESS == 0) begin
        $display("march test: cycle %0d of at most %0d", edges, RUN_END);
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
        done  <= 1'b1;
        $display("march_errors = %0d", errors);
        $display("lock_cycles = %0d", lock_cycles);
        $display("calibration_fail = %0d", (locked && !cal_fail) ? 0 : 1);
        $display("locked_code = %0d", locked ? cal_code : 4'd15);
        $fflush;
      end
    end
  end

endmodule
