// ===========================================================================
// hilrow_bench_driver.sv    Pattern or March C- driver and checker
// ===========================================================================
module hilrow_bench_driver #(
  parameter bit MARCH = 1'b0
) (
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

  // --------------------------------------------------------------------------
  // Run length
  // --------------------------------------------------------------------------
  // Pattern test: the pattern, one idle step, then the address pass, whose
  // requests reach the core with the fall of CLK (see late). The run ends
  // at edge 4c + 85 for locked code c (125 at code 10, 149 when calibration
  // fails).
  //
  // March C-: the march starts at the edge that sees cal_done, edge 4c + 9
  // for locked code c (73 when calibration fails), and its last read is
  // checked 161 edges later. The run ends at edge 4c + 170 (182 at code 3,
  // 234 when calibration fails).
  //
  // RUN_END therefore only cuts a run that never locks.

  localparam integer PATTERN_STEPS = 64;
  localparam integer ADDRESS_START = PATTERN_STEPS + 1;
  localparam integer ADDRESS_STEPS = 10;
  localparam integer WORDS         = 16;
  localparam integer MARCH_STEPS   = 10 * WORDS;

  localparam integer STEPS    = MARCH ? MARCH_STEPS : ADDRESS_START + ADDRESS_STEPS;
  localparam integer READS    = MARCH ? 5 * WORDS   : 32 + ADDRESS_STEPS / 2;
  localparam integer RUN_END  = MARCH ? 240         : 150;
  localparam integer PROGRESS = 10;

  // Solid backgrounds only in the march. One word is one row and every
  // column has its own bitlines, so a checkerboard pass would mainly add
  // coupling between neighbouring columns, and it would double a transistor
  // run of 44 CPU minutes at tt.
  localparam logic [15:0] ZERO = 16'h0000;
  localparam logic [15:0] ONE  = 16'hFFFF;

  // one step of either test
  typedef struct packed {
    logic        issue;
    logic        read;
    logic        mark;
    logic        busy;
    logic        late;
    logic [3:0]  addr;
    logic [15:0] data;
  } step_t;

  integer      edges, released_edges, lock_cycles, step;
  integer      checked, errors, wrong;
  logic        locked;
  step_t       entry;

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
  // holds through reads to avoid toggling the input latches. Each entry holds
  // read, address and the data written or expected.

  function automatic logic [20:0] pattern_access(input integer index);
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
  // March C- order
  // --------------------------------------------------------------------------
  //   M0  up/down  (w0)       steps   0 to  15
  //   M1  up       (r0, w1)   steps  16 to  47
  //   M2  up       (r1, w0)   steps  48 to  79
  //   M3  down     (r0, w1)   steps  80 to 111
  //   M4  down     (r1, w0)   steps 112 to 143
  //   M5  up/down  (r0)       steps 144 to 159

  function automatic logic [20:0] march_access(input integer index);
    integer      element, offset, word;
    logic        read;
    logic [15:0] data;

    if (index < WORDS) begin
      element = 0;
      offset  = index;
    end else if (index < MARCH_STEPS - WORDS) begin
      element = 1 + (index - WORDS) / (2 * WORDS);
      offset  = (index - WORDS) % (2 * WORDS);
    end else begin
      element = 5;
      offset  = index - (MARCH_STEPS - WORDS);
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
  // Steps
  // --------------------------------------------------------------------------
  // The idle step between the pattern and the address pass keeps the inputs
  // steady up to the rise that closes the power window, which would
  // otherwise hold the latches and bitline precharge of a write.

  function automatic step_t schedule(input integer index);
    step_t planned;

    planned = '0;
    if (MARCH || index < PATTERN_STEPS) begin
      {planned.read, planned.addr, planned.data} =
        MARCH ? march_access(index) : pattern_access(index);
      planned.issue = 1'b1;
      planned.mark  = planned.read;
      planned.busy  = 1'b1;
    end else if (index >= ADDRESS_START) begin
      {planned.read, planned.addr, planned.data} = address_access(index - ADDRESS_START);
      planned.issue = 1'b1;
      planned.late  = 1'b1;
    end
    return planned;
  endfunction

  // --------------------------------------------------------------------------
  // Reset, steps and checks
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
      wrong = 0;
      if (pending_read) begin
        checked = checked + 1;
        wrong   = hilrow_bench_pkg::wrong_bits(u_dout, pending_data);
        holding = 1'b1;
        held    = u_dout;
      end else if (holding) begin
        wrong = hilrow_bench_pkg::wrong_bits(u_dout, held);
        held  = u_dout;
      end
      errors = errors + wrong;
      if (wrong != 0)
        bad <= 1'b1;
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
        entry = schedule(step);
        if (entry.issue) begin
          u_ren       <= entry.read;
          u_wen       <= !entry.read;
          u_addr      <= entry.addr;
          mark        <= entry.mark;
          busy        <= entry.busy;
          late        <= entry.late;
          if (!entry.read)
            u_din     <= entry.data;
          issued_read = entry.read;
          issued_data = entry.data;
        end
        step = step + 1;
      end

      // progress
      if (edges % PROGRESS == 0) begin
        if (MARCH)
          $display("march test: cycle %0d of at most %0d", edges, RUN_END);
        else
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
        if (MARCH)
          $display("march_errors = %0d", errors);
        else
          $display("pattern_errors = %0d", errors);
        $display("lock_cycles = %0d", lock_cycles);
        $display("calibration_fail = %0d", (locked && !cal_fail) ? 0 : 1);
        $display("locked_code = %0d", locked ? cal_code : 4'd15);
        $fflush;
      end
    end
  end

endmodule
