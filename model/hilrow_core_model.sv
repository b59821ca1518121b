// ===========================================================================
// hilrow_core_model.sv    Real-number timing model of the core
// ===========================================================================
`timescale 1ns/1ps

module hilrow_core_model (
  input  logic        clk,
  input  logic        ren,
  input  logic        wen,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [3:0]  dly,
  output logic [15:0] dout
);

  // --------------------------------------------------------------------------
  // Block timing, ns
  // --------------------------------------------------------------------------
  // Every figure comes from a read-path run at one corner, with times taken
  // at the 50% crossings and CLK at the core pin.
  //
  //   wordline      CLK rise to RWL rise, decoder and wordline driver
  //   sense_nominal RWL rise to SENSE ready, latest nominal cell
  //   sense_slow    RWL rise to SENSE ready, cell with 4 sigma less current
  //
  // SENSE is ready when the master of the column's flip-flop has taken it
  // (its node M at half supply), which is what a capture needs.
  //   replica       CLK rise to REPL rise, the replica's trip
  //   delay[c]      REPL rise to the capturing SAE rise at code c
  //   read_end      CLK fall to the end of the read phase that gates SAE
  //   capture_dout  SAE rise to DOUT

  real wordline, sense_nominal, sense_slow, replica, read_end, capture_dout;
  real delay [0:15];

  // word whose cells are all 4 sigma slow, or -1 for none
  integer slow_word = -1;

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------
  // One "name value" pair a line, as the model bench writes it. A missing or
  // unknown name stops the run, so a model is never timed by defaults.

  task automatic load(input string path);
    integer file, count, code, index;
    string  name;
    real    value;
    logic [21:0] seen;

    seen = '0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hilrow_core_model: can't read %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) begin
        if (!$feof(file))
          $fatal(1, "hilrow_core_model: unreadable line in %s", path);
        break;
      end
      index = -1;
      if      (name == "wordline_ns")      begin wordline      = value; index = 16; end
      else if (name == "sense_nominal_ns") begin sense_nominal = value; index = 17; end
      else if (name == "sense_slow_ns")    begin sense_slow    = value; index = 18; end
      else if (name == "replica_ns")       begin replica       = value; index = 19; end
      else if (name == "read_end_ns")      begin read_end      = value; index = 20; end
      else if (name == "capture_dout_ns")  begin capture_dout  = value; index = 21; end
      else if ($sscanf(name, "delay_code%d_ns", code) == 1 && code >= 0 && code < 16) begin
        delay[code] = value;
        index = code;
      end
      if (index < 0)
        $fatal(1, "hilrow_core_model: unknown parameter %s in %s", name, path);
      seen[index] = 1'b1;
    end
    $fclose(file);
    if (seen !== '1)
      $fatal(1, "hilrow_core_model: parameters missing in %s (%b)", path, seen);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "hilrow_core_model: +model_parameters=FILE is not given");
    load(path);
    void'($value$plusargs("slow_word=%d", slow_word));
  end

  // --------------------------------------------------------------------------
  // Storage
  // --------------------------------------------------------------------------
  // The latches power up holding 0. WEN has priority over REN, and a write
  // leaves DOUT alone.

  logic [15:0] memory [0:15];
  initial dout = '0;

  // --------------------------------------------------------------------------
  // Read timing
  // --------------------------------------------------------------------------
  //   capture = replica + delay[dly]
  //   ready   = wordline + sense (nominal or slow)
  //
  // A capture before SENSE is ready takes every bit as the precharged RBL
  // gives it, 0. A capture after the read phase has ended never comes, so
  // DOUT keeps its last value.

  real    clk_rise = 0.0, clk_fall = 0.0;
  real    capture, ready, access;
  logic   captured;
  integer reads = 0;

  always @(negedge clk)
    clk_fall = $realtime;

  always @(posedge clk) begin
    clk_rise = $realtime;
    if (wen) begin
      memory[addr] <= din;
    end else if (ren) begin
      capture = replica + delay[dly];
      ready   = wordline + (addr == slow_word ? sense_slow : sense_nominal);
      read_timed(addr, capture, ready);
    end
  end

  task automatic read_timed(input logic [3:0] word, input real capture_at,
                            input real ready_at);
    real start;
    start = $realtime;
    fork
      begin
        logic [15:0] value;
        #(capture_at);
        reads = reads + 1;
        if (clk_fall > start && $realtime - clk_fall > read_end) begin
          captured = 1'b0;
          access   = -1.0;
        end else begin
          value    = (capture_at >= ready_at) ? memory[word] : 16'h0000;
          captured = 1'b1;
          access   = capture_at + capture_dout;
          dout <= #(capture_dout) value;
        end
      end
    join_none
  endtask

endmodule
